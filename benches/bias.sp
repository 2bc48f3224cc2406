* bias generator start-up from a dead supply

.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param ramp=10p
.include ../analog/bias_gen.sp
.include ../analog/ctrl_bias.sp
.include ../analog/preset_replica.sp
.option method=trap

* supply and control ramp together
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vcontrol vctrl 0 dc 0.25 pwl(0 0 {ramp} 0.25)
Vbias_supply vdd bias_vdd 0
Vload_supply vdd load_vdd 0

Xbias nbias bias_vdd 0 bias_gen

* the chip's load on nbias: the master's ctrl_bias, which every line's cells mirror, its preset replica and pump mirror
Xline vctrl nbias vbn vbp load_vdd 0 ctrl_bias
Xpreset nbias vpreset load_vdd 0 preset_replica
Nref_n pmirror_sense nbias 0 0 nmos_lvt l=42n nfin=2
Vsense pmirror pmirror_sense 0
Nref_pd pmirror pmirror load_vdd load_vdd pmos_lvt l=42n nfin=2
Cwire nbias 0 {2f*wire_scale}

.control
save vdd nbias xbias.kick xbias.ncore xbias.kick2 vsense#branch vbias_supply#branch vload_supply#branch

set unit_op = 0
set fast_done = 0
set slow_done = 0

* operating point with the start-up circuit in place
op
let unit = i(vsense)
set unit_op = $&unit

* fast ramp
tran 1p 20n 0 1p
let last = length(time) - 1
if time[last] > 19.9n
  set fast_done = 1
  let unit = i(vsense)[last]
  set unit_fast = $&unit
end

* slow ramp
* a 10 ps step is used here because the supply moves under 10 uV a step, and
* the 1 ps step gives the same end point at ten times the run time
alterparam ramp=1u
reset
tran 10p 1.06u 0 10p
let last = length(time) - 1
if time[last] > 1.0599u
  set slow_done = 1
  let unit = i(vsense)[last]
  set unit_slow = $&unit
  let power = i(vbias_supply)[last] * v(vdd)[last]
  set power_slow = $&power
  let power = i(vload_supply)[last] * v(vdd)[last]
  set load_power_slow = $&power
  let kick = v(xbias.kick)[last] - v(xbias.ncore)[last]
  set kick_slow = $&kick
  let kick = v(xbias.kick2)[last]
  set kick2_slow = $&kick
end

* the unit current at both ends of the temperature range, at this corner's process, supply and passives
set cold_done = 0
set hot_done = 0
set temp = -40
op
let unit = i(vsense)
if unit > 1u
  set cold_done = 1
  set unit_cold = $&unit
end
set temp = 125
op
let unit = i(vsense)
if unit > 1u
  set hot_done = 1
  set unit_hot = $&unit
end

let started = 0
let reference = $unit_op
if reference > 1u
  if $fast_done = 1
    if $slow_done = 1
      let fast_error = abs($unit_fast - reference) / reference
      let slow_error = abs($unit_slow - reference) / reference
      if fast_error < 0.1
        if slow_error < 0.1
          let started = 1
        end
      end
    end
  end
end
echo "started = $&started"

let unit_op_ua = $unit_op * 1e6
echo "unit_op_ua = $&unit_op_ua"
if $fast_done = 1
  let unit_fast_ua = $unit_fast * 1e6
  echo "unit_fast_ua = $&unit_fast_ua"
end
if $slow_done = 1
  let i_unit_ua = $unit_slow * 1e6
  let power_uw = $power_slow * 1e6
  let startup_gate_mv = $kick_slow * 1e3
  echo "i_unit_ua = $&i_unit_ua"
  let load_power_uw = $load_power_slow * 1e6
  echo "power_uw = $&power_uw"
  echo "load_power_uw = $&load_power_uw"
  echo "startup_gate_mv = $&startup_gate_mv"
  let startup2_gate_mv = $kick2_slow * 1e3
  echo "startup2_gate_mv = $&startup2_gate_mv"
end
* spread over -40 C, the corner's own temperature and 125 C, as a share of the middle of the range; not printed
* unless both ends ran and started
if $cold_done = 1
  if $hot_done = 1
    let i_unit_cold_ua = $unit_cold * 1e6
    let i_unit_hot_ua = $unit_hot * 1e6
    echo "i_unit_cold_ua = $&i_unit_cold_ua"
    echo "i_unit_hot_ua = $&i_unit_hot_ua"
    let high = $unit_cold
    let low = $unit_cold
    if $unit_hot > high
      let high = $unit_hot
    end
    if $unit_hot < low
      let low = $unit_hot
    end
    if $unit_op > high
      let high = $unit_op
    end
    if $unit_op < low
      let low = $unit_op
    end
    let temp_spread_pct = 100 * (high - low) / (high + low)
    echo "temp_spread_pct = $&temp_spread_pct"
  end
end
.endc

.end
