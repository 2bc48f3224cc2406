.subckt master ref_master ref_pd line_en band0 band1 band2 code0 code1 code2 code3 preset_en nbias vctrl vbn vbp early in_window late vdd vss

* gated line input, and a gate held open in the reference path to match it
xgate ref_master line_en line_in en_sync vdd vss line_gate
xref_copy ref_pd vdd ref_detector ref_spare vdd vss line_gate

* The two gates carry the same load, so the edges that the detector compares leave matched paths.
* line_in also drives a copy of the detector's input, and ref_detector a copy of cells 0 and 1 of the line.
xline_in_load line_in vdd vss detector_input
xref_decoder band0 band1 band2 ref_en1 ref_en2 ref_en3 ref_en4 ref_en5 ref_en6 ref_en7 ref_enb1 ref_enb2 ref_enb3 ref_enb4 ref_enb5 ref_enb6 ref_enb7 vdd vss band_decoder
xref_cell0 ref_detector ref_n1 ref_tap0 vbn vbp ref_en1 ref_en2 ref_en3 ref_en4 ref_en5 ref_en6 ref_en7 ref_enb1 ref_enb2 ref_enb3 ref_enb4 ref_enb5 ref_enb6 ref_enb7 vdd vss delay_cell
xref_cell1 ref_n1 ref_n2 ref_tap1 vbn vbp ref_en1 ref_en2 ref_en3 ref_en4 ref_en5 ref_en6 ref_en7 ref_enb1 ref_enb2 ref_enb3 ref_enb4 ref_enb5 ref_enb6 ref_enb7 vdd vss delay_cell

xbias vctrl nbias vbn vbp vdd vss ctrl_bias
xpreset nbias vpreset vdd vss preset_replica
xline line_in line_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn vbp band0 band1 band2 vdd vss delay_line

xdetector ref_detector line_out en_sync up upb dn dnb early in_window late vdd vss phase_detector
xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd vss charge_pump
xcap vctrl vss loop_cap

* code bits and control from the logic
Cw0 line_en vss {1f*wire_scale}
Cw1 preset_en vss {1f*wire_scale}
Cw2 code0 vss {1f*wire_scale}
Cw3 code1 vss {1f*wire_scale}
Cw4 code2 vss {1f*wire_scale}
Cw5 code3 vss {1f*wire_scale}
Cw6 vctrl vss {2f*wire_scale}
.ends
