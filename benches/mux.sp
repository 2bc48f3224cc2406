mux: tap mux and strobe buffer paths, select changes while the strobe is idle, clock buffer branches
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param period=400p edge=15p start=100p spacing=25p
* A linear 45 ps ramp has the 27 ps 20 to 80% edge of a cell's output in a running line.
.param tap_edge=45p
.param tap_width={period/2-tap_edge} width={period/2-edge}

.include ../analog/tap_mux.sp
.include ../analog/strobe_buffer.sp
.include ../analog/clk_buffer.sp
.include ../analog/dqs_buffer.sp

.option method=trap

.csparam supply={vdd}
.csparam spacing={spacing}
.csparam tap_edge={tap_edge}
.csparam select_edge={edge}

* minimum tap buffer with its wire to the mux, as in the delay cell
.subckt tap_buffer in out vdd vss
Nbuffer_n out in vss vss nmos_lvt l=21n nfin=1
Nbuffer_p out in vdd vdd pmos_lvt l=21n nfin=1
Cw_out out vss {0.5f*wire_scale}
.ends tap_buffer

Vsupply vdd 0 {vdd}

* cell outputs of a line whose input rises at start, cell k switching k*25 ps after it
* Cell k's output carries k+1 inversions and its tap buffer one more, so even cells fall where the strobe rises.
Vdrive0 drive0_source 0 pulse({vdd} 0 {start+0*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive1 drive1_source 0 pulse(0 {vdd} {start+1*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive2 drive2_source 0 pulse({vdd} 0 {start+2*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive3 drive3_source 0 pulse(0 {vdd} {start+3*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive4 drive4_source 0 pulse({vdd} 0 {start+4*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive5 drive5_source 0 pulse(0 {vdd} {start+5*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive6 drive6_source 0 pulse({vdd} 0 {start+6*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive7 drive7_source 0 pulse(0 {vdd} {start+7*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive8 drive8_source 0 pulse({vdd} 0 {start+8*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive9 drive9_source 0 pulse(0 {vdd} {start+9*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive10 drive10_source 0 pulse({vdd} 0 {start+10*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive11 drive11_source 0 pulse(0 {vdd} {start+11*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive12 drive12_source 0 pulse({vdd} 0 {start+12*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive13 drive13_source 0 pulse(0 {vdd} {start+13*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive14 drive14_source 0 pulse({vdd} 0 {start+14*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Vdrive15 drive15_source 0 pulse(0 {vdd} {start+15*spacing} {tap_edge} {tap_edge} {tap_width} {period})
Rdrive0 drive0_source drive0 200
Rdrive1 drive1_source drive1 200
Rdrive2 drive2_source drive2 200
Rdrive3 drive3_source drive3 200
Rdrive4 drive4_source drive4 200
Rdrive5 drive5_source drive5 200
Rdrive6 drive6_source drive6 200
Rdrive7 drive7_source drive7 200
Rdrive8 drive8_source drive8 200
Rdrive9 drive9_source drive9 200
Rdrive10 drive10_source drive10 200
Rdrive11 drive11_source drive11 200
Rdrive12 drive12_source drive12 200
Rdrive13 drive13_source drive13 200
Rdrive14 drive14_source drive14 200
Rdrive15 drive15_source drive15 200

* tap buffers
Xbuffer0 drive0 tap0 vdd 0 tap_buffer
Xbuffer1 drive1 tap1 vdd 0 tap_buffer
Xbuffer2 drive2 tap2 vdd 0 tap_buffer
Xbuffer3 drive3 tap3 vdd 0 tap_buffer
Xbuffer4 drive4 tap4 vdd 0 tap_buffer
Xbuffer5 drive5 tap5 vdd 0 tap_buffer
Xbuffer6 drive6 tap6 vdd 0 tap_buffer
Xbuffer7 drive7 tap7 vdd 0 tap_buffer
Xbuffer8 drive8 tap8 vdd 0 tap_buffer
Xbuffer9 drive9 tap9 vdd 0 tap_buffer
Xbuffer10 drive10 tap10 vdd 0 tap_buffer
Xbuffer11 drive11 tap11 vdd 0 tap_buffer
Xbuffer12 drive12 tap12 vdd 0 tap_buffer
Xbuffer13 drive13 tap13 vdd 0 tap_buffer
Xbuffer14 drive14 tap14 vdd 0 tap_buffer
Xbuffer15 drive15 tap15 vdd 0 tap_buffer

* select bits from the logic, set by the control section
Vsel0 sel0_source 0 pwl(0 0 1n 0)
Vsel1 sel1_source 0 pwl(0 0 1n 0)
Vsel2 sel2_source 0 pwl(0 0 1n 0)
Vsel3 sel3_source 0 pwl(0 0 1n 0)
Rsel0 sel0_source sel0 200
Rsel1 sel1_source sel1 200
Rsel2 sel2_source sel2 200
Rsel3 sel3_source sel3 200
Cw_sel0 sel0 0 {1f*wire_scale}
Cw_sel1 sel1 0 {1f*wire_scale}
Cw_sel2 sel2 0 {1f*wire_scale}
Cw_sel3 sel3 0 {1f*wire_scale}

* mux, strobe buffer and the strobe load
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel0 sel1 sel2 sel3 mux_out vdd 0 tap_mux
Xstrobe mux_out dqs_out vdd 0 strobe_buffer
Cstrobe dqs_out 0 20f

* reference pin, clock buffer and its loads
Vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Rref ref_source ref 200
Xclock ref master pd div vdd 0 clk_buffer
Xgate_master 0 vdd master vdd master_gate NAND2xp5_ASAP7_75t_L
Xgate_pd 0 vdd pd vdd pd_gate NAND2xp5_ASAP7_75t_L
Xdivider0 0 vdd div divider0 INVx1_ASAP7_75t_L
Xdivider1 0 vdd div divider1 INVx1_ASAP7_75t_L
Xdivider2 0 vdd div divider2 INVx1_ASAP7_75t_L

* lane strobe pin and its buffer
Rdqs ref_source dqs 200
Xdqs dqs dqs_line vdd 0 dqs_buffer
Xgate_dqs 0 vdd dqs_line vdd dqs_gate NAND2xp5_ASAP7_75t_L

.control
set wr_singlescale
set wr_vecnames
shell rm -f mux_paths.txt mux_select.txt

let value = supply/2
set half = "$&value"
let value = 0.2*supply
set low = "$&value"
let value = 0.8*supply
set high = "$&value"
set window = 475p

* paths at tap 0, tap 4 and tap 1, in the second cycle of a running line
* Every time in a record starts at -1, since a failed measure keeps its old value, and the post script
* rejects a record with any time out of order.
foreach code 0 4 1
  let odd = $code - 2*floor($code/2)
  let level0 = supply*odd
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter @vsel0[pwl] = [ 0 $&level0 1n $&level0 ]
  alter @vsel1[pwl] = [ 0 $&level1 1n $&level1 ]
  alter @vsel2[pwl] = [ 0 $&level2 1n $&level2 ]
  alter @vsel3[pwl] = [ 0 $&level3 1n $&level3 ]
  set in_rise = fall
  set in_fall = rise
  if odd > 0.5
    set in_rise = rise
    set in_fall = fall
  end
  tran 1p 1400p 0 1p

  let rise_in = -1
  let rise_out = -1
  let rise_wrong = -1
  let fall_in = -1
  let fall_out = -1
  let fall_wrong = -1
  let rise_start = -1
  let rise_end = -1
  let fall_start = -1
  let fall_end = -1
  meas tran rise_in when v(drive$code)=$half td=$window $in_rise=1
  meas tran rise_out when v(dqs_out)=$half td=$&rise_in rise=1
  meas tran rise_wrong when v(dqs_out)=$half td=$&rise_in fall=1
  meas tran fall_in when v(drive$code)=$half td=$window $in_fall=1
  meas tran fall_out when v(dqs_out)=$half td=$&fall_in fall=1
  meas tran fall_wrong when v(dqs_out)=$half td=$&fall_in rise=1
  meas tran rise_start when v(dqs_out)=$low td=$&rise_in rise=1
  meas tran rise_end when v(dqs_out)=$high td=$&rise_start rise=1
  meas tran fall_start when v(dqs_out)=$high td=$&fall_in fall=1
  meas tran fall_end when v(dqs_out)=$low td=$&fall_start fall=1
  echo path $code $&rise_in $&rise_out $&rise_wrong $&fall_in $&fall_out $&fall_wrong $&rise_start $&rise_end $&fall_start $&fall_end >> mux_paths.txt

  * clock buffer branches and the lane pin
  if $code = 0
    meas tran ref_rise when v(ref)=$half td=$window rise=1
    meas tran ref_fall when v(ref)=$half td=$window fall=1
    meas tran master_rise_out when v(master)=$half td=$&ref_rise rise=1
    meas tran master_fall_out when v(master)=$half td=$&ref_fall fall=1
    meas tran pd_rise_out when v(pd)=$half td=$&ref_rise rise=1
    meas tran pd_fall_out when v(pd)=$half td=$&ref_fall fall=1
    meas tran dqs_line_rise_out when v(dqs_line)=$half td=$&ref_rise rise=1
    let master_rise = master_rise_out - ref_rise
    let master_fall = master_fall_out - ref_fall
    let branch_rise = (pd_rise_out - ref_rise - master_rise)*1e12
    let branch_fall = (pd_fall_out - ref_fall - master_fall)*1e12
    let branch_worst = (abs(branch_rise) ge abs(branch_fall))*branch_rise + (abs(branch_rise) lt abs(branch_fall))*branch_fall
    let master_delay = master_rise*1e12
    let dqs_match = (dqs_line_rise_out - ref_rise - master_rise)*1e12
    echo "branch_skew_ps = $&branch_worst"
    echo "master_branch_delay_ps = $&master_delay"
    echo "dqs_match_ps = $&dqs_match"
  end
  destroy all
end

* select changes while the strobe is idle
* Every even-to-odd and odd-to-even change appears once while the strobe idles low, and once again after a
* strobe edge while it idles high. Change 2k goes from tap 2(k mod 8) to odd tap 2((k + floor(k/8)) mod 8) + 1,
* and change 2k+1 from there to tap 2((k+1) mod 8). The bits switch 30 ps apart, sel0 first while the strobe
* idles low and sel3 first while it idles high, so that intermediate codes reach the tree.
let changes = 128
let slot = 250p
let skew = 30p
let first_low = 200p
let strobe_edge = first_low + changes*slot + 300p
let first_high = strobe_edge + 15*spacing + tap_edge + 400p
let stop = first_high + changes*slot + 300p
set stop_value = "$&stop"

let codes = vector(2*changes + 1)*0
let step = 0
while step < 2*changes
  let j = step - changes*floor(step/changes)
  let k = floor(j/2)
  let even_next = 2*(k + 1 - 8*floor((k + 1)/8))
  let odd_next = 2*(k + floor(k/8) - 8*floor((k + floor(k/8))/8)) + 1
  let codes[step + 1] = odd_next
  if j - 2*k > 0.5
    let codes[step + 1] = even_next
  end
  let step = step + 1
end

foreach bit 0 1 2 3
  let points = vector(2 + 8*changes)*0
  let step = 0
  while step < 2*changes
    let before = floor(codes[step]/2^$bit) - 2*floor(codes[step]/2^($bit + 1))
    let after = floor(codes[step + 1]/2^$bit) - 2*floor(codes[step + 1]/2^($bit + 1))
    let edge_time = first_low + step*slot + $bit*skew
    if step > changes - 0.5
      let edge_time = first_high + (step - changes)*slot + (3 - $bit)*skew
    end
    let points[4*step + 2] = edge_time
    let points[4*step + 3] = before*supply
    let points[4*step + 4] = edge_time + select_edge
    let points[4*step + 5] = after*supply
    let step = step + 1
  end
  alter @vsel{$bit}[pwl] = points
end

* one strobe edge, then idle high; the reference stays idle
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let from = supply*(1 - ($cell - 2*floor($cell/2)))
  let to = supply - from
  let edge_time = strobe_edge + $cell*spacing
  alter @vdrive{$cell}[pulse] = [ $&from $&to $&edge_time $&tap_edge $&tap_edge 1 2 ]
end
alter @vref[pulse] = [ 0 $&supply 1 15p 15p 1 2 ]

* Idle stretches take 5 ps steps, and every select edge is a breakpoint of its source. A 1 ps step gave the
* same count and largest excursion on dqs_out at three times the cost.
tran 1p $stop_value 0 5p
let stop_time = time*0 + $stop_value
wrdata mux_select.txt v(dqs_out) v(mux_out) v(sel0) v(sel1) v(sel2) v(sel3) v(drive0) v(drive15) stop_time
.endc

.end
