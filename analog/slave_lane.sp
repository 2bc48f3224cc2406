.subckt slave_lane dqs_in vbn vbp band0 band1 band2 sel0 sel1 sel2 sel3 dqs_out vdd vss

xinput dqs_in line_in vdd vss dqs_buffer

xline line_in line_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn vbp band0 band1 band2 vdd vss delay_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel0 sel1 sel2 sel3 strobe vdd vss tap_mux
xstrobe strobe dqs_out vdd vss strobe_buffer

Cw0 sel0 vss {1f*wire_scale}
Cw1 sel1 vss {1f*wire_scale}
Cw2 sel2 vss {1f*wire_scale}
Cw3 sel3 vss {1f*wire_scale}

* bias branch from the master
Cw4 vbn vss {2f*wire_scale}
Cw5 vbp vss {2f*wire_scale}
.ends
