line: master line delay over every band and the whole control range
.include ../analog/bias_gen.sp
.include ../analog/ctrl_bias.sp
.include ../analog/preset_replica.sp
.include ../analog/band_decoder.sp
.include ../analog/delay_cell.sp
.include ../analog/delay_line.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.option method=trap

vsupply vdd 0 {vdd}
xbias nbias vdd 0 bias_gen
vctrl vctrl 0 0
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* reference through a real driver
vref ref_source 0 pulse(0 {vdd} 50p 15p 15p 4n 8n)
rref ref_source ref_pin 200
xdriver1 0 vdd ref_pin ref_a INVx1_ASAP7_75t_L
xdriver2 0 vdd ref_a line_in INVx1_ASAP7_75t_L
cref line_in 0 {2f*wire_scale}

xline line_in line_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn vbp band0 band1 band2 vdd 0 delay_line

* the detector's feedback buffer as load
xload 0 vdd line_out feedback INVx1_ASAP7_75t_L
cfeedback feedback 0 {0.15f*wire_scale}

.control
set wr_singlescale
set wr_vecnames
op
let preset = v(vpreset)
set preset_level = "$&preset"
echo "vpreset_v = $preset_level"
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
let level2 = $bit2 * v(vdd)
let level1 = $bit1 * v(vdd)
let level0 = $bit0 * v(vdd)
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
foreach point 0 0.25 $preset_level 0.35 0.45 0.7
alter vctrl dc = $point
tran 5p 1.6n
wrdata line_{$bit2}{$bit1}{$bit0}_{$point}.txt v(line_in) v(line_out)
end
end
end
end
.endc
.end
