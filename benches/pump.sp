charge pump matching and lock drift
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param code=15 upon=1 dnon=0 rhold=1k
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../analog/bias_gen.sp
.include ../analog/charge_pump.sp
.include ../analog/loop_cap.sp
.option method=trap

vsupply vdd 0 {vdd}
Xbias nbias vdd 0 bias_gen
Cw_nbias nbias 0 {2f*wire_scale}
vpreset vpreset 0 0.35
vpreset_en preset_en 0 0

* code bits
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
Cw_code0 code0 0 {1f*wire_scale}
Cw_code1 code1 0 {1f*wire_scale}
Cw_code2 code2 0 {1f*wire_scale}
Cw_code3 code3 0 {1f*wire_scale}

* static pump
vup_in up_in 0 {vdd*(1-upon)}
vupb_in upb_in 0 {vdd*upon}
vdn_in dn_in 0 {vdd*(1-dnon)}
vdnb_in dnb_in 0 {vdd*dnon}
Xup_drv 0 vdd up_in up INVx1_ASAP7_75t_L
Xupb_drv 0 vdd upb_in upb INVx1_ASAP7_75t_L
Xdn_drv 0 vdd dn_in dn INVx1_ASAP7_75t_L
Xdnb_drv 0 vdd dnb_in dnb INVx1_ASAP7_75t_L
Xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vforce vdd 0 charge_pump
vforce vforce 0 0.3

* pump at lock
* Up and dn pulses are 40 ps wide at half swing and start together every 400 ps.
vlk_up_in lk_up_in 0 pulse({vdd} 0 200p 15p 15p 25p 400p)
vlk_upb_in lk_upb_in 0 pulse(0 {vdd} 200p 15p 15p 25p 400p)
vlk_dn_in lk_dn_in 0 pulse({vdd} 0 200p 15p 15p 25p 400p)
vlk_dnb_in lk_dnb_in 0 pulse(0 {vdd} 200p 15p 15p 25p 400p)
Xlk_up_drv 0 vdd lk_up_in lk_up INVx1_ASAP7_75t_L
Xlk_upb_drv 0 vdd lk_upb_in lk_upb INVx1_ASAP7_75t_L
Xlk_dn_drv 0 vdd lk_dn_in lk_dn INVx1_ASAP7_75t_L
Xlk_dnb_drv 0 vdd lk_dnb_in lk_dnb INVx1_ASAP7_75t_L
Xlk_pump lk_up lk_upb lk_dn lk_dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump
Xlk_cap vctrl 0 loop_cap
Cw_vctrl vctrl 0 {2f*wire_scale}
* The hold path is 1 kohm for the dc sweeps and 10 gohm in the transient, where it moves under 0.01 fc a cycle.
vhold hold 0 0.3
Rhold vctrl hold {rhold}
.ic v(vctrl)=0.3

.control
set wr_singlescale
set numdgt=5

* up then down at code 15, then code 4
alterparam code=15
alterparam upon=1
alterparam dnon=0
reset
dc vforce 0.15 0.5 0.05
let iup15 = i(vforce)
alterparam upon=0
alterparam dnon=1
reset
dc vforce 0.15 0.5 0.05
let idn15 = -i(vforce)
alterparam code=4
reset
dc vforce 0.15 0.5 0.05
let idn4 = -i(vforce)
alterparam upon=1
alterparam dnon=0
reset
dc vforce 0.15 0.5 0.05
let iup4 = i(vforce)

let mm15 = 200*(dc1.iup15-dc2.idn15)/(dc1.iup15+dc2.idn15)
let mm4 = 200*(dc4.iup4-dc3.idn4)/(dc4.iup4+dc3.idn4)
print dc1.v(vforce) dc1.iup15 dc2.idn15 mm15 dc4.iup4 dc3.idn4 mm4
let lo15 = mm15[0]
let lo4 = mm4[0]
let hi15 = mm15[7]
let hi4 = mm4[7]
let lo = lo15
if abs(lo4) > abs(lo15)
  let lo = lo4
end
let hi = hi15
if abs(hi4) > abs(hi15)
  let hi = hi4
end
let icp = 1e6*(dc1.iup15[3]+dc2.idn15[3])/2
echo "updn_mismatch_lo_pct = $&lo"
echo "updn_mismatch_hi_pct = $&hi"
echo "updn_mismatch_lo_code15_pct = $&lo15"
echo "updn_mismatch_hi_code15_pct = $&hi15"
echo "updn_mismatch_lo_code4_pct = $&lo4"
echo "updn_mismatch_hi_code4_pct = $&hi4"
echo "icp_ua = $&icp"

* lock drift over 20 cycles at code 15
alterparam code=15
alterparam upon=0
alterparam dnon=0
alterparam rhold=10g
reset
tran 1p 8.5n 0 1p
linearize v(vctrl)
let start = v(vctrl)[500]
let stop = v(vctrl)[8500]
let drift = 1e6*(stop-start)/20
echo "vctrl_lock_v = $&start"
echo "drift_uv_per_cycle = $&drift"
.endc
.end
