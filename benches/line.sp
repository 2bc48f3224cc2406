line: master line delay of every band at both ends of the control range and at vpreset
.include ../analog/bias_gen.sp
.include ../analog/ctrl_bias.sp
.include ../analog/preset_replica.sp
.include ../analog/band_decoder.sp
.include ../analog/delay_cell.sp
.include ../analog/delay_line.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
* KLU takes a tenth off the run at tt (130 against 145 s of CPU on the deck of run AL) with the same time points, and
* moves no voltage in its records by more than 0.5 uV
.option method=trap klu

vsupply vdd 0 {vdd}
xbias nbias vdd 0 bias_gen
vctrl vctrl 0 0
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica

* the rest of the master's starving gates on vbn and vbp, and the lanes' branch wire; the lanes' own gates sit behind
* their bias filters, which carry no current
Nbias_load0 0 vbn 0 0 nmos_lvt nfin=20 l=42n
Nbias_load1 vdd vbp vdd vdd pmos_lvt nfin=20 l=42n
Cbias_wire0 0 vbn {2f*wire_scale + 2f*wire_scale + 2f*wire_scale + 2f*wire_scale}
Cbias_wire1 0 vbp {2f*wire_scale + 2f*wire_scale + 2f*wire_scale + 2f*wire_scale}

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
let top = v(vdd)
set preset_level = "$&preset"
set top_level = "$&top"
echo "vpreset_v = $preset_level"

* Values that outlive a plot are kept in variables, not vectors.
* The rows need each band's two ends only, and vpreset is printed beside them.
* Every point is a running line: a train of four rising edges at the band's own period, which lies under
* the band's fastest delay, and the post script reads the last edge. Each band starts at vctrl = 0, its
* slowest point, with a tail after the last edge that any band fits in, and the rest of the band stops
* 200 ps after that point's last output edge. Every stop is unique and goes into the file beside the
* waves, so the post script can tell a finished transient from a failed one that left the last plot in place.
set count = 0
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
let level2 = $bit2 * v(vdd)
let level1 = $bit1 * v(vdd)
let level0 = $bit0 * v(vdd)
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
let band = $bit2 * 4 + $bit1 * 2 + $bit0
let period = 280p * 1.17^band
let width = period / 2 - 15p
let edge = 50p + 3 * period
set last_edge = "$&edge"
alter @vref[pulse] = [ 0 $top_level 50p 15p 15p $&width $&period ]
set band_tail = 2.0e-9

* -1 stands for vpreset and -2 for vdd
foreach point 0 -1 -2
set level = $point
set tag = $point
if $point = -1
  set level = $preset_level
  set tag = preset
end
if $point = -2
  set level = $top_level
  set tag = top
end
alter vctrl dc = $level
let next = $count + 1
set count = "$&next"
let stop = $last_edge + $band_tail + $count * 0.1e-12
set stop_value = "$&stop"
tran 5p $stop_value
let stop_time = time * 0 + $stop_value
wrdata line_{$bit2}{$bit1}{$bit0}_{$tag}.txt v(line_in) v(line_out) v(vctrl) stop_time
if $point = 0
  let half = v(vdd)[0] / 2
  meas tran arrival when v(line_out)=$&half rise=4
  let band_tail = arrival - $last_edge + 200p
  if band_tail > 2.0n
    let band_tail = 2.0n
  end
  set band_tail = "$&band_tail"
end
end
end
end
end
.endc
.end
