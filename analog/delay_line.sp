.subckt delay_line in out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn vbp band0 band1 band2 vdd vss

Xdecoder band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss band_decoder

Xcell0 in n1 tap0 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell1 n1 n2 tap1 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell2 n2 n3 tap2 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell3 n3 n4 tap3 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell4 n4 n5 tap4 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell5 n5 n6 tap5 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell6 n6 n7 tap6 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell7 n7 n8 tap7 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell8 n8 n9 tap8 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell9 n9 n10 tap9 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell10 n10 n11 tap10 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell11 n11 n12 tap11 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell12 n12 n13 tap12 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell13 n13 n14 tap13 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell14 n14 n15 tap14 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell
Xcell15 n15 out tap15 vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss delay_cell

* code bits from the logic
Cw0 band0 vss {1f*wire_scale}
Cw1 band1 vss {1f*wire_scale}
Cw2 band2 vss {1f*wire_scale}
.ends
