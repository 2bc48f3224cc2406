phase detector, line gate and pump from release
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param period=400p release=450p fb_start=2n static=0 upon=1 vforce=0.15 fine=0
.include ../analog/line_gate.sp
.include ../analog/phase_detector.sp
.include ../analog/charge_pump.sp
.include ../analog/loop_cap.sp
.include ../analog/bias_gen.sp
.include ../analog/ctrl_bias.sp
.include ../analog/preset_replica.sp
.option method=trap
* No operating point here converges in a plain Newton pass, so that pass is skipped and gmin stepping starts at
* once. KLU takes a quarter off each iteration on these 3,000 equations, most of them the kit flip-flops' parasitic
* nodes. Source stepping alone would halve the iterations again, but it failed on the static dn run at tt.
.option noopiter klu

vsupply vdd 0 {vdd}

* logic supply
* The detector and the gates power up from zero in the first 20 ps, because their flip-flops have no dc solution that ngspice finds at the fast corner.
vlogic vlogic 0 pwl(0 0 20p {vdd})

* temperature, read once to choose the step
Btemperature celsius 0 v=temper

* bias and code 15
Xbias nbias vdd 0 bias_gen
Cw_nbias nbias 0 {2f*wire_scale}
vcode code 0 {vdd}
Cw_code code 0 {1f*wire_scale}

.if (static == 1)

* pump with up or dn held on and its output forced
vstatic_up static_up 0 {vdd*upon}
vstatic_upb static_upb 0 {vdd*(1-upon)}
vstatic_dn static_dn 0 {vdd*(1-upon)}
vstatic_dnb static_dnb 0 {vdd*upon}
vforce vforce 0 {vforce}
Xstatic_pump static_up static_upb static_dn static_dnb code code code code nbias 0 vpreset vforce vdd 0 charge_pump
Xstatic_ctrl vforce nbias vbn vbp vdd 0 ctrl_bias
Xstatic_preset nbias vpreset vdd 0 preset_replica

.else

* reference clock
vref ref_source 0 pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
Rref ref_source ref_r 200
Xref_drv1 0 vdd ref_r ref_x INVx1_ASAP7_75t_L
Xref_drv2 0 vdd ref_x ref_clk INVx1_ASAP7_75t_L
Cw_ref_clk ref_clk 0 {2f*wire_scale}

* raw enable and pump preset
* In cold runs the release carries a corner every 3 ps for 60 ps, which keeps the step fine while the gate's latch
* resolves a release on the reference edge. A 3 or 4 ps step there moved the launch by 7 ps or by a period at -40 C.
.if (fine == 1)
ven en 0 pwl(0 0 {release} 0
+ {release+3p} {0.2*vdd} {release+6p} {0.4*vdd} {release+9p} {0.6*vdd} {release+12p} {0.8*vdd} {release+15p} {vdd}
+ {release+18p} {vdd} {release+21p} {vdd} {release+24p} {vdd} {release+27p} {vdd} {release+30p} {vdd}
+ {release+33p} {vdd} {release+36p} {vdd} {release+39p} {vdd} {release+42p} {vdd} {release+45p} {vdd}
+ {release+48p} {vdd} {release+51p} {vdd} {release+54p} {vdd} {release+57p} {vdd} {release+60p} {vdd})
.else
ven en 0 pwl(0 0 {release} 0 {release+15p} {vdd})
.endif
Xpreset_drv 0 vdd en preset_en INVx1_ASAP7_75t_L
Cw_preset_en preset_en 0 {1f*wire_scale}
Cw_en en 0 {1f*wire_scale}

* gated line input, and the copy in the detector's reference path
Xgate ref_clk en line_in en_sync vlogic 0 line_gate
Xgate_copy ref_clk vlogic ref_pd copy_sync vlogic 0 line_gate
Xline_load 0 vdd line_in line_load INVx2_ASAP7_75t_L
Cw_line_in line_in 0 {2f*wire_scale}
Cw_ref_pd ref_pd 0 {2f*wire_scale}
Cw_en_sync en_sync 0 {1f*wire_scale}

* line output, held low until its first edge
vfb fb_source 0 pulse(0 {vdd} {fb_start} 15p 15p {period/2-15p} {period})
Rfb fb_source fb_r 200
Xfb_drv1 0 vdd fb_r fb_x INVx1_ASAP7_75t_L
Xfb_drv2 0 vdd fb_x fb INVx1_ASAP7_75t_L
Cw_fb fb 0 {2f*wire_scale}

* detector and the logic's flag inputs
Xpd ref_pd fb en_sync up upb dn dnb early in_window late vlogic 0 phase_detector
Xearly_load 0 vdd early early_load INVx1_ASAP7_75t_L
Xwindow_load 0 vdd in_window window_load INVx1_ASAP7_75t_L
Xlate_load 0 vdd late late_load INVx1_ASAP7_75t_L

* pump into the loop capacitor, preset from the control bias
Xpump up upb dn dnb code code code code nbias preset_en vpreset vctrl vdd 0 charge_pump
Xcap vctrl 0 loop_cap
Xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
Xpreset nbias vpreset vdd 0 preset_replica
Cw_vctrl vctrl 0 {2f*wire_scale}

.endif

.control
set wr_singlescale
set numdgt=8

* up and dn mismatch at both ends of the control window
* A failed operating point leaves a zero current, which reads as a 200% mismatch. Each current runs as a sweep from
* 0.5 V down to 0.15 V, each point starting from the one before, because the operating point at 0.15 V alone fails at
* tt with ctrl_bias at twice its current, and with up held on in a pump whose legs are swapped.
alterparam static=1
alterparam upon=1
reset
save vforce#branch celsius vdd
dc vforce 0.5 0.15 -0.05
let up = vector(8)*0
let up = i(vforce)
let current_high = 0
let current_low = 0
if length(up) eq 8
  let current_high = up[0]
  let current_low = up[7]
end
set up_high = "$&current_high"
set up_low = "$&current_low"
let value = v(vdd)[0]/2
set half_supply = "$&value"

* At -40 C a 4 ps step stops on the bias generator's core node at the end of a pump pulse, so cold runs take
* 3 ps, with the fine release above.
set max_step = 4p
if v(celsius)[0] lt 0
  set max_step = 3p
  alterparam fine = 1
end

alterparam upon=0
reset
dc vforce 0.5 0.15 -0.05
let down = vector(8)*0
let down = -i(vforce)
let current_high = 0
let current_low = 0
if length(down) eq 8
  let current_high = down[0]
  let current_low = down[7]
end
set down_high = "$&current_high"
set down_low = "$&current_low"
alterparam vforce=0.15
let mismatch_low = 200*($up_low - $down_low)/($up_low + $down_low)
echo "updn_mismatch_lo_pct = $&mismatch_low"
let mismatch_high = 200*($up_high - $down_high)/($up_high + $down_high)
echo "updn_mismatch_hi_pct = $&mismatch_high"
destroy all
alterparam static=0

shell rm -f pd_points.txt pd_reset.txt

* reset pulse at lock, 2.5 GHz with the fb edge on the detector's reference edge
set period = 400p
alterparam period = 400p
alterparam release = 250p
alterparam fb_start = 20p
reset
save v(vdd) v(line_in) v(fb) v(ref_pd)
tran 1p 700p 0 $max_step
let half = v(vdd)[0]/2
let launch = -1
meas tran launch when v(line_in)=$&half rise=1
let fb_seen = -1
meas tran fb_seen when v(fb)=$&half rise=1
let reference = -1
let search_from = launch - 50p
meas tran reference when v(ref_pd)=$&half rise=1 td=$&search_from
let value = reference + $period - (fb_seen - 27.5p) - 7.5p
set fb_start = "$&value"
let value = launch + 2.5*$period + 100p
set reset_stop = "$&value"
destroy all
alterparam fb_start = $fb_start
reset
save v(vdd) v(line_in) v(up) v(dn)
tran 1p $reset_stop 0 $max_step
let half = v(vdd)[0]/2
let start = -1
meas tran start when v(line_in)=$&half rise=1
let check = start + 1.5*$period
let edges = vector(4)*0 - 1
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
if start gt 0
  meas tran up_rise when v(up)=$&half rise=1 td=$&check
  meas tran up_fall when v(up)=$&half fall=1 td=$&check
  meas tran dn_rise when v(dn)=$&half rise=1 td=$&check
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&check
  let edges[0] = up_rise
  let edges[1] = up_fall
  let edges[2] = dn_rise
  let edges[3] = dn_fall
end
echo reset $&check $&edges >> pd_reset.txt
destroy all

* first three corrections from release, one record a point
* Every value starts from a failing one, because a failed measure keeps its old value.
foreach frequency 1.25e9 2.5e9
  let value = 1/$frequency
  set period = "$&value"
  alterparam period = $period
  foreach phase 0 0.5
    let value = 100p + $phase*$period
    alterparam release = $&value
    alterparam fb_start = 20p
    reset
    save v(vdd) v(line_in) v(fb)
    * this run only finds the launch, so it halts there
    stop when v(line_in) > $half_supply
    let stop = value + 1.25*$period + 100p
    tran 1p $&stop 0 $max_step
    delete all
    let half = v(vdd)[0]/2
    let launch = -1
    meas tran launch when v(line_in)=$&half rise=1
    set launch = "$&launch"
    let fb_seen = 1
    meas tran fb_seen when v(fb)=$&half rise=1
    let value = fb_seen - 27.5p
    set fb_lag = "$&value"
    destroy all
    * each frequency takes every ratio once, the release phases alternating along the list
    let pick = ($frequency gt 2e9) + 2*$phase
    if pick eq 1
      set ratios = ( 0.55 0.75 0.97 1.02 1.05 1.4 1.6 )
    else
      set ratios = ( 0.25 0.6 0.95 0.98 1.03 1.25 1.45 )
    end
    foreach ratio $ratios
      let value = $launch + $ratio*$period - $fb_lag - 7.5p
      alterparam fb_start = $&value
      reset
      save v(vdd) v(line_in) v(fb) v(vctrl)
      let stop = $launch + 3*$period + $ratio*$period/2 + 25p
      tran 1p $&stop 0 $max_step
      let finished = 0
      let finished = time[length(time)-1] ge stop - 1p
      let delay = $ratio*$period
      let half = v(vdd)[0]/2
      let start = -1
      meas tran start when v(line_in)=$&half rise=1
      let first_fall = -1
      meas tran first_fall when v(line_in)=$&half fall=1
      let fb_first = -1
      meas tran fb_first when v(fb)=$&half rise=1
      let quiet = 1e3
      let quiet_end = start - 25p
      if quiet_end gt 0
        meas tran quiet max v(line_in) from=0 to=$&quiet_end
      end

      * vctrl before the first comparison and after each, where no pulse is active
      let levels = vector(4)*0 + 1e3
      let k = 0
      while k lt 4
        let sample_time = start + k*$period + delay/2 + 20p
        let level = 1e3
        if start gt 0
          meas tran level find v(vctrl) at=$&sample_time
        end
        let levels[k] = level
        let k = k + 1
      end
      echo point $frequency $phase $ratio $&finished $launch $&start $&first_fall $&fb_first $&quiet $&levels >> pd_points.txt
      destroy all
    end
  end
end
.endc
.end
