.subckt dll_top ref_in dqs_in0 dqs_in1 dqs_in2 dqs_in3 line_en preset_en div_rst_n band0 band1 band2 code0 code1 code2 code3
+ sel0_0 sel0_1 sel0_2 sel0_3 sel1_0 sel1_1 sel1_2 sel1_3 sel2_0 sel2_1 sel2_2 sel2_3 sel3_0 sel3_1 sel3_2 sel3_3
+ dqs_out0 dqs_out1 dqs_out2 dqs_out3 clk_div4 early in_window late vctrl vdd vss

xbias nbias vdd vss bias_gen
xclock ref_in ref_master ref_pd ref_div vdd vss clk_buffer
xmaster ref_master ref_pd line_en band0 band1 band2 code0 code1 code2 code3 preset_en nbias vctrl vbn vbp early in_window late vdd vss master
xlane0 dqs_in0 vbn vbp band0 band1 band2 sel0_0 sel0_1 sel0_2 sel0_3 dqs_out0 vdd vss slave_lane
xlane1 dqs_in1 vbn vbp band0 band1 band2 sel1_0 sel1_1 sel1_2 sel1_3 dqs_out1 vdd vss slave_lane
xlane2 dqs_in2 vbn vbp band0 band1 band2 sel2_0 sel2_1 sel2_2 sel2_3 dqs_out2 vdd vss slave_lane
xlane3 dqs_in3 vbn vbp band0 band1 band2 sel3_0 sel3_1 sel3_2 sel3_3 dqs_out3 vdd vss slave_lane
xdivider ref_div div_rst_n clk_div4 vdd vss div4_tspc

* bias branch to the master
Cw0 nbias vss {2f*wire_scale}
Cw1 clk_div4 vss {1f*wire_scale}
Cw2 div_rst_n vss {1f*wire_scale}
.ends
