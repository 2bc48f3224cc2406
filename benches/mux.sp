tap mux, strobe buffer and clock buffer timing

.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param period=400p edge=15p start=100p spacing=25p
.param width={period/2-edge}

.include ../analog/tap_mux.sp
.include ../analog/strobe_buffer.sp
.include ../analog/clk_buffer.sp
.include ../analog/dqs_buffer.sp

.option method=trap

* minimum tap buffer with its wire to the mux, as in the delay cell
.subckt tap_buffer in out vdd vss
Nbuffer_n out in vss vss nmos_lvt l=21n nfin=1
Nbuffer_p out in vdd vdd pmos_lvt l=21n nfin=1
Cw_out out vss {0.5f*wire_scale}
.ends tap_buffer

* one lane output: tap buffers, mux, strobe buffer and the strobe load
.subckt lane_output drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 sel0 sel1 sel2 sel3 strobe vdd vss
Xbuffer0 drive0 tap0 vdd vss tap_buffer
Xbuffer1 drive1 tap1 vdd vss tap_buffer
Xbuffer2 drive2 tap2 vdd vss tap_buffer
Xbuffer3 drive3 tap3 vdd vss tap_buffer
Xbuffer4 drive4 tap4 vdd vss tap_buffer
Xbuffer5 drive5 tap5 vdd vss tap_buffer
Xbuffer6 drive6 tap6 vdd vss tap_buffer
Xbuffer7 drive7 tap7 vdd vss tap_buffer
Xbuffer8 drive8 tap8 vdd vss tap_buffer
Xbuffer9 drive9 tap9 vdd vss tap_buffer
Xbuffer10 drive10 tap10 vdd vss tap_buffer
Xbuffer11 drive11 tap11 vdd vss tap_buffer
Xbuffer12 drive12 tap12 vdd vss tap_buffer
Xbuffer13 drive13 tap13 vdd vss tap_buffer
Xbuffer14 drive14 tap14 vdd vss tap_buffer
Xbuffer15 drive15 tap15 vdd vss tap_buffer
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel0 sel1 sel2 sel3 mux_out vdd vss tap_mux
Xstrobe mux_out strobe vdd vss strobe_buffer
Cstrobe strobe vss 20f
.ends lane_output

Vsupply vdd 0 {vdd}

* taps of a line whose input rises at start, cell k switching k*25 ps after it
* tap k carries k+2 inversions, one of them in the tap buffer, so even drives are inverted
Vdrive0 drive0_source 0 pulse({vdd} 0 {start+0*spacing} {edge} {edge} {width} {period})
Rdrive0 drive0_source drive0 200
Vdrive1 drive1_source 0 pulse(0 {vdd} {start+1*spacing} {edge} {edge} {width} {period})
Rdrive1 drive1_source drive1 200
Vdrive2 drive2_source 0 pulse({vdd} 0 {start+2*spacing} {edge} {edge} {width} {period})
Rdrive2 drive2_source drive2 200
Vdrive3 drive3_source 0 pulse(0 {vdd} {start+3*spacing} {edge} {edge} {width} {period})
Rdrive3 drive3_source drive3 200
Vdrive4 drive4_source 0 pulse({vdd} 0 {start+4*spacing} {edge} {edge} {width} {period})
Rdrive4 drive4_source drive4 200
Vdrive5 drive5_source 0 pulse(0 {vdd} {start+5*spacing} {edge} {edge} {width} {period})
Rdrive5 drive5_source drive5 200
Vdrive6 drive6_source 0 pulse({vdd} 0 {start+6*spacing} {edge} {edge} {width} {period})
Rdrive6 drive6_source drive6 200
Vdrive7 drive7_source 0 pulse(0 {vdd} {start+7*spacing} {edge} {edge} {width} {period})
Rdrive7 drive7_source drive7 200
Vdrive8 drive8_source 0 pulse({vdd} 0 {start+8*spacing} {edge} {edge} {width} {period})
Rdrive8 drive8_source drive8 200
Vdrive9 drive9_source 0 pulse(0 {vdd} {start+9*spacing} {edge} {edge} {width} {period})
Rdrive9 drive9_source drive9 200
Vdrive10 drive10_source 0 pulse({vdd} 0 {start+10*spacing} {edge} {edge} {width} {period})
Rdrive10 drive10_source drive10 200
Vdrive11 drive11_source 0 pulse(0 {vdd} {start+11*spacing} {edge} {edge} {width} {period})
Rdrive11 drive11_source drive11 200
Vdrive12 drive12_source 0 pulse({vdd} 0 {start+12*spacing} {edge} {edge} {width} {period})
Rdrive12 drive12_source drive12 200
Vdrive13 drive13_source 0 pulse(0 {vdd} {start+13*spacing} {edge} {edge} {width} {period})
Rdrive13 drive13_source drive13 200
Vdrive14 drive14_source 0 pulse({vdd} 0 {start+14*spacing} {edge} {edge} {width} {period})
Rdrive14 drive14_source drive14 200
Vdrive15 drive15_source 0 pulse(0 {vdd} {start+15*spacing} {edge} {edge} {width} {period})
Rdrive15 drive15_source drive15 200

* lanes at tap 0, tap 4 and tap 1
Xtap0 drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 0 0 0 0 strobe0 vdd 0 lane_output
Xtap4 drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 0 0 vdd 0 strobe4 vdd 0 lane_output
Xtap1 drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 vdd 0 0 0 strobe1 vdd 0 lane_output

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

.csparam supply={vdd}

.control
tran 1p 1400p 0 1p

* measure in the second cycle
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
set half = "$&half"
set low = "$&low"
set high = "$&high"
set window = 475p

* mux paths, from the in-phase tap edge to the next strobe edge
meas tran tap0_rise_in when v(xtap0.tap0)=$half td=$window rise=1
meas tran tap0_rise_out when v(strobe0)=$half td=$&tap0_rise_in rise=1
let tap0_rise = tap0_rise_out - tap0_rise_in
meas tran tap4_rise_in when v(xtap4.tap4)=$half td=$window rise=1
meas tran tap4_rise_out when v(strobe4)=$half td=$&tap4_rise_in rise=1
let tap4_rise = tap4_rise_out - tap4_rise_in
meas tran tap1_rise_in when v(xtap1.tap1)=$half td=$window fall=1
meas tran tap1_rise_out when v(strobe1)=$half td=$&tap1_rise_in rise=1
let tap1_rise = tap1_rise_out - tap1_rise_in
meas tran tap0_fall_in when v(xtap0.tap0)=$half td=$window fall=1
meas tran tap0_fall_out when v(strobe0)=$half td=$&tap0_fall_in fall=1
let tap0_fall = tap0_fall_out - tap0_fall_in
meas tran tap4_fall_in when v(xtap4.tap4)=$half td=$window fall=1
meas tran tap4_fall_out when v(strobe4)=$half td=$&tap4_fall_in fall=1
let tap4_fall = tap4_fall_out - tap4_fall_in
meas tran tap1_fall_in when v(xtap1.tap1)=$half td=$window rise=1
meas tran tap1_fall_out when v(strobe1)=$half td=$&tap1_fall_in fall=1
let tap1_fall = tap1_fall_out - tap1_fall_in

* polarity, first strobe edge after each in-phase tap edge
meas tran tap0_rise_wrong when v(strobe0)=$half td=$&tap0_rise_in fall=1
meas tran tap0_fall_wrong when v(strobe0)=$half td=$&tap0_fall_in rise=1
let phase0 = (tap0_rise_out lt tap0_rise_wrong)*(tap0_fall_out lt tap0_fall_wrong)
meas tran tap4_rise_wrong when v(strobe4)=$half td=$&tap4_rise_in fall=1
meas tran tap4_fall_wrong when v(strobe4)=$half td=$&tap4_fall_in rise=1
let phase4 = (tap4_rise_out lt tap4_rise_wrong)*(tap4_fall_out lt tap4_fall_wrong)
meas tran tap1_rise_wrong when v(strobe1)=$half td=$&tap1_rise_in fall=1
meas tran tap1_fall_wrong when v(strobe1)=$half td=$&tap1_fall_in rise=1
let phase1 = (tap1_rise_out lt tap1_rise_wrong)*(tap1_fall_out lt tap1_fall_wrong)

* strobe edges, 20 to 80%
meas tran rise0_start when v(strobe0)=$low td=$window rise=1
meas tran rise0_end when v(strobe0)=$high td=$&rise0_start rise=1
let rise0 = rise0_end - rise0_start
meas tran fall0_start when v(strobe0)=$high td=$window fall=1
meas tran fall0_end when v(strobe0)=$low td=$&fall0_start fall=1
let fall0 = fall0_end - fall0_start
meas tran rise4_start when v(strobe4)=$low td=$window rise=1
meas tran rise4_end when v(strobe4)=$high td=$&rise4_start rise=1
let rise4 = rise4_end - rise4_start
meas tran fall4_start when v(strobe4)=$high td=$window fall=1
meas tran fall4_end when v(strobe4)=$low td=$&fall4_start fall=1
let fall4 = fall4_end - fall4_start
meas tran rise1_start when v(strobe1)=$low td=$window rise=1
meas tran rise1_end when v(strobe1)=$high td=$&rise1_start rise=1
let rise1 = rise1_end - rise1_start
meas tran fall1_start when v(strobe1)=$high td=$window fall=1
meas tran fall1_end when v(strobe1)=$low td=$&fall1_start fall=1
let fall1 = fall1_end - fall1_start

* clock buffer branches and the lane pin
meas tran ref_rise when v(ref)=$half td=$window rise=1
meas tran ref_fall when v(ref)=$half td=$window fall=1
meas tran master_rise_out when v(master)=$half td=$&ref_rise rise=1
let master_rise = master_rise_out - ref_rise
meas tran master_fall_out when v(master)=$half td=$&ref_fall fall=1
let master_fall = master_fall_out - ref_fall
meas tran pd_rise_out when v(pd)=$half td=$&ref_rise rise=1
let pd_rise = pd_rise_out - ref_rise
meas tran pd_fall_out when v(pd)=$half td=$&ref_fall fall=1
let pd_fall = pd_fall_out - ref_fall
meas tran dqs_line_rise_out when v(dqs_line)=$half td=$&ref_rise rise=1
let dqs_line_rise = dqs_line_rise_out - ref_rise
meas tran dqs_line_fall_out when v(dqs_line)=$half td=$&ref_fall fall=1
let dqs_line_fall = dqs_line_fall_out - ref_fall

* results
let skew_rise = (tap4_rise - tap0_rise)*1e12
let skew_fall = (tap4_fall - tap0_fall)*1e12
let even_rise = tap0_rise*1e12
let odd_rise = tap1_rise*1e12
let even_fall = tap0_fall*1e12
let odd_fall = tap1_fall*1e12
let in_phase = phase0*phase4*phase1

let worst0 = (rise0 + fall0 + abs(rise0 - fall0))/2
let worst4 = (rise4 + fall4 + abs(rise4 - fall4))/2
let worst1 = (rise1 + fall1 + abs(rise1 - fall1))/2
let worst04 = (worst0 + worst4 + abs(worst0 - worst4))/2
let edge_worst = (worst04 + worst1 + abs(worst04 - worst1))/2*1e12

let branch_rise = (pd_rise - master_rise)*1e12
let branch_fall = (pd_fall - master_fall)*1e12
let branch_worst = (abs(branch_rise) ge abs(branch_fall))*branch_rise + (abs(branch_rise) lt abs(branch_fall))*branch_fall
let master_delay = master_rise*1e12
let dqs_match = (dqs_line_rise - master_rise)*1e12

echo "path_skew_ps = $&skew_rise"
echo "path_skew_fall_ps = $&skew_fall"
echo "even_path_delay_ps = $&even_rise"
echo "odd_path_delay_ps = $&odd_rise"
echo "even_path_fall_ps = $&even_fall"
echo "odd_path_fall_ps = $&odd_fall"
echo "in_phase = $&in_phase"
echo "strobe_edge_ps = $&edge_worst"
echo "branch_skew_ps = $&branch_worst"
echo "master_branch_delay_ps = $&master_delay"
echo "dqs_match_ps = $&dqs_match"
.endc

.end
