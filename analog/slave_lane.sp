.subckt slave_lane dqs_in vbn vbp band0 band1 band2 sel0 sel1 sel2 sel3 dqs_out vdd vss

xinput dqs_in line_in vdd vss dqs_buffer

xline line_in line_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn_line vbp_line band0 band1 band2 vdd vss delay_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel0 sel1 sel2 sel3 strobe vdd vss tap_mux
xstrobe strobe dqs_out vdd vss strobe_buffer

* bias filter from the master
* A burst after idle moves every starving device's drain and kicks the bias through its gate-drain capacitance.
* Straight on the master's nodes the four lanes moved the master line by 5.5 ps and a lane's first edge by 2 ps at
* tt. Behind 100 kohm the kick stays on the lane's own 400 fF, and the master sees the lanes' gates only below
* 4 MHz, so its vbn and vbp keep a pole near 4 GHz and lose under 9% of their response above it at slow.
Rfilter_n vbn vbn_line {100k*res_scale} $ 43 ns with the capacitor, about 110 reference cycles at 2.5 GHz
Rfilter_p vbp vbp_line {100k*res_scale}
Cfilter_n vbn_line vss {400f*cap_scale} $ holds a lane's own kick to a few tenths of a ps on its first edge
Cfilter_p vbp_line vdd {400f*cap_scale} $ to vdd, as the pmos gates' source

Cw0 sel0 vss {1f*wire_scale}
Cw1 sel1 vss {1f*wire_scale}
Cw2 sel2 vss {1f*wire_scale}
Cw3 sel3 vss {1f*wire_scale}

* bias branch from the master, and along the lane
Cw4 vbn vss {2f*wire_scale}
Cw5 vbp vss {2f*wire_scale}
Cw6 vbn_line vss {0.15f*wire_scale}
Cw7 vbp_line vss {0.15f*wire_scale}
.ends
