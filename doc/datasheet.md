# subtap datasheet

subtap is a master-slave DLL for the read-strobe path of an HBM-class PHY on ASAP7 (low-threshold FinFET models,
0.7 V ±5%, -40 to 125 °C). A master line of 16 inverting current-starved cells is locked to one period of the strobe
clock, from 1.25 to 2.5 GHz, and four slave lanes copy its cells and control so that tap 4 of each lane places the
strobe a quarter cycle late. Figures marked "transistors" come from the hand-written schematic netlists in ngspice with
the kit's BSIM-CMG models and the stated wire loads; no layout is drawn on ASAP7. Figures marked "model" come from the
phase-domain model, whose parameters are measured on the same netlists at the same corner. Each figure names its run;
the runs are listed at the end.

## Operation

The reference clock enters `clk_buffer`, which drives the master line through `line_gate`, the detector's reference
input through a copy of the gate held open, and the divider. The master line's cells draw a fixed current from the bias
generator plus a control current set by `vctrl` and capped by a tail device, so a band spans about 1.35:1 over the whole
control range. The three-flop detector compares the line's output with the next reference edge and drives the charge
pump into the loop capacitor; a late line raises `vctrl` and speeds the line up. The detector's reference copy of the
gate drives copies of the line's first two cells, and the line's input drives a copy of the detector's input stage, so
the two edges that the detector compares leave equal loads.

`dll_ctrl` runs on `clk_div4`, which the TSPC divider makes from the falling reference edge, so that its rising edge
comes about half a period after the reference edge that moves the detector's flags. After reset it holds the pump in
preset and the detector in reset for 32 cycles, then searches the band: from band 0, with `vctrl` preset to `vpreset`
(a replica point at 0.08 of the fixed current), it resets the detector, waits 4 cycles and takes 8 samples of `early`,
and steps to a slower band while a majority of them are early. It keeps the first band that is not early, except that
band 0 is kept only when band 1 is not early either, because a line shorter than half a period also reads not early.
The loop then runs, and `locked` is set after 16 consecutive samples inside the detector's window. After 32 consecutive
samples outside the window on one side the logic hops one band toward that side, presets `vctrl` and repeats the
search's test. A lock time-out of 208 cycles raises `cal_fail`.

Each slave lane takes its own strobe on `dqs_in`, through `dqs_buffer`, into a line of the same cells on the master's
`vbn` and `vbp` and band code. The lane reaches the master's bias through a filter of 100 kohm and 400 fF on each node,
so that the kick of a burst after idle stays on the lane and the master's nodes keep poles near 4 GHz. A lane follows a
change of the master's bias with the filter's 40 to 55 ns, so `lanes_ready` (STATUS[9]) rises only once `locked` has
held for 128 `clk_div4` cycles. At power-up the filters' capacitors start from zero and draw current from the master's
`vbn` and `vbp` while they charge, which slows the master line. Hold `rst_n` low until they have settled, at least 300
ns after vdd and `ref_in` are steady, so that the band search reads settled lines. The 300 ns is five and a half of the
filter's longest time constant, 55 ns, taken from that stated time constant and not from a run; it leaves the filters'
charging current under 0.5% of its start, and the search's first sample follows the release by 38 more `clk_div4`
cycles. A 16:1 transmission-gate mux selects the tap. The odd taps' polarity is restored ahead of the tree, so every
tree input idles at one level and a tap change while the strobe is idle moves no node that reaches `dqs_out`, and a
two-inverter buffer drives `strobe_buffer` into the 20 fF strobe load. A tap code may change only while the lane's
strobe is idle.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell, on vbn, vbp through 100 kohm, 400 fF) -> tap_mux -> strobe_buffer -> dqs_out[k]
bias_gen (beta multiplier + threshold-referenced core) -> nbias: cells' fixed current, pump unit current, preset_replica -> vpreset
```

## Ports of dll_ctrl

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | `clk_div4`, 313 to 625 MHz |
| rst_n | in | 1 | asynchronous reset, released on a clock edge; held low at least 300 ns after vdd and `ref_in` are steady (section Operation) |
| early, in_window, late | in | 1 each | detector flags, sampled together and synchronised by two flops |
| reg_addr, reg_wdata, reg_we | in | 3, 16, 1 | register write port, synchronous to `clk` |
| reg_rdata | out | 16 | register read data, one cycle after the address |
| band | out | 3 | band code to every line's `band_decoder` |
| pump_code | out | 4 | the pump code of the band in use |
| preset_en | out | 1 | high: `vctrl` held at `vpreset`, pump legs off |
| line_en | out | 1 | low: detector held in reset, master line input gated low |
| tap_sel | out | 16 | four 4-bit lane tap codes, lane 0 lowest |
| locked, cal_fail | out | 1 each | status |

## Registers

| address | register | reset | contents |
|---|---|---|---|
| 0 | CTRL | 0x0001 | enable [0], restart [1], restore [2] (start the loop at BAND with no search or wait), hold loop [3]; restart and restore read 0 |
| 1 | BAND | 0 | band for restore; reads the band in use |
| 2 | STATUS | 0 | locked [0], loss of lock [1] (sticky, write 1 to clear), cal_fail [2], band [5:3], search state [8:6], lanes_ready [9] |
| 3 | TAP | 0x4444 | four 4-bit tap codes, lane 0 lowest |
| 4 | PUMP_LO | 0x5678 | pump codes of bands 0 to 3, band 0 lowest (reset 8, 7, 6, 5) |
| 5 | PUMP_HI | 0x3334 | pump codes of bands 4 to 7 (reset 4, 3, 3, 3) |

The search state reads 0 in the reset wait, 1 while disabled, 2 detector reset, 3 settle, 4 sample, 5 restore start,
6 loop and 7 fail. `lanes_ready` is set once `locked` has been high for 128 consecutive `clk_div4` cycles (205 ns at
2.5 GHz, more at lower frequencies), which covers the lanes' bias filters, and it clears on the edge that clears
`locked`. The lanes should be used only while it reads 1.

## Operating modes

| mode | entered by | what the logic drives | left by |
|---|---|---|---|
| reset wait | reset release, CTRL.restart, or CTRL.enable set again | `preset_en` high, `line_en` low, for 32 `clk_div4` cycles | the end of the wait, into search |
| search | the end of the reset wait | from band 0 at `vpreset`: detector reset 2 cycles, settle 4, 8 samples of `early`; a majority early steps one band slower | the first band whose majority is not early (band 0 only when band 1 is not early either), into loop; band 7 still early, into cal_fail |
| restore | CTRL.restore | BAND's band at `vpreset` for 2 cycles, with no reset wait and no search | into loop |
| loop | search or restore | `preset_en` low, `line_en` high, pump code of the band from PUMP_LO and PUMP_HI; `locked` after 16 consecutive samples in the window, `lanes_ready` 128 cycles later | loss of lock, hold, disable or cal_fail |
| hold | CTRL.hold while in loop | `line_en` low, so the detector stays in reset and the pump gives no pulses; `vctrl` keeps its charge, and `locked` and the time-out stand still | CTRL.hold cleared, back into loop |
| loss of lock and relock | 32 consecutive samples outside the window on one side | STATUS.loss_of_lock set (sticky), `locked` and `lanes_ready` cleared, one band toward that side at `vpreset`, and the search's test repeated from that band | lock in the new band, into loop |
| cal_fail | band 7 still early, a hop past band 7, or no lock 208 cycles after the search started or lock was lost | `cal_fail` high, `preset_en` high, `line_en` low | CTRL.restart, CTRL.restore or CTRL.enable cleared |
| disabled | CTRL.enable cleared | `preset_en` high, `line_en` low; STATUS search state reads 1 | CTRL.enable set, into the reset wait |

Reset to lock takes at most 2 + 32 + 208 `clk_div4` cycles, 968 reference cycles, before `locked` or `cal_fail` is
asserted. A loss of lock at a band edge costs a hop and a new test at `vpreset`, about 10 `clk_div4` cycles, before
the loop runs again.

## Blocks

| block | function | transistors |
|---|---|---|
| bias_gen | cascoded weak-inversion beta multiplier and a threshold-referenced core summed into the `nbias` diode, a start-up each, units of about 5.1 µA flat over temperature | 25 |
| ctrl_bias | 70 µA fixed plus capped control current to `vbn` and `vbp`, twice the cells' current; one, in the master | 7 |
| preset_replica | `vpreset` at 0.08 of the fixed current, master only | 6 |
| delay_cell | starved inverter, seven switched band loads, tap buffer | 20 |
| band_decoder | band code to seven thermometer enables and their complements, one a line | 48 |
| line_gate | enable latch transparent while the input is low, and the gate | 24 |
| clk_buffer | reference fan-out to master, detector path and divider (one stage more) | 14 |
| dqs_buffer | a lane's input buffer, a copy of the master branch | 4 |
| detector_input | copy of the detector's input stage, the load that matches the reference copy | 6 |
| phase_detector | three-flop detector (kit DFFASRHQNx1) with reset delay, early flag, window samplers | 130 and 3 flops |
| charge_pump | binary legs with steering dummies held at `vctrl` by a follower, replica amplifier, preset switch | 136 |
| loop_cap | 200 fF | 0 |
| div4_tspc | two TSPC divide-by-two stages | 22 |
| tap_mux | odd taps restored ahead of a 16:1 tree, output buffer | 88 |
| strobe_buffer | two-stage buffer into 20 fF | 4 |

Each `slave_lane` adds its bias filter (100 kohm and 400 fF on `vbn` and `vbp`, the capacitors to vss and vdd). The
whole `dll_top` (master, four lanes, divider, bias and clock buffer) holds 2,805 transistors, and the loop run's deck,
with each lane cut to its filter and its 32 starving devices, 1,077.

## Bands

Eight bands come from seven load capacitors behind transmission gates in every cell, thermometer-decoded from the
3-bit band code, so band b closes loads 1 to b. Each load is sized for a step of 1.17 over the band below from delays
read in a running line, and carries 0.15 fF of wire. The line bench reads the fourth edge of a train at the band's own
period, since a single edge from the operating point reads 3 to 7 ps fast. The line carries the rest of the master's
starving gates and the lanes' branch wire on `vbn` and `vbp`; the lanes' own gates sit behind their bias filters and
carry no current. The tuning curves of every band at every corner, at the model bench's control points and
`vpreset`, are plotted below (run V).

![tuning curves](tuning_curves.png)

| corner | spans | smallest overlap | fastest line | slowest line | run |
|---|---|---|---|---|---|
| tt | 1.350 to 1.375 | 16.3% | 304 ps | 1,224 ps | line runs |
| slow | 1.312 to 1.341 | 12.6% | 338 ps | 1,393 ps | line runs |
| fast | 1.359 to 1.379 | 17.8% | 285 ps | 1,074 ps | line runs |
| ss, 0.665 V, -40 C (slow at -40 C) | 1.297 to 1.335 | 10.9% | 342 ps | 1,445 ps | line runs |
| ff, 0.665 V, 125 C | 1.369 to 1.391 | 19.6% | 275 ps | 1,012 ps | line runs |
| tt at -40 C | 1.335 to 1.359 | 14.7% | 307 ps | 1,235 ps | line runs |
| tt, 0.735 V, 125 C | 1.394 to 1.414 | 20.4% | 308 ps | 1,247 ps | BF, BG |
| ff, 0.735 V, 125 C | 1.415 to 1.435 | 23.6% | 284 ps | 1,076 ps | BF, BG |
| tt, wire_scale = 2 | 1.340 to 1.371 | 11.6% | 318 ps | 1,414 ps | line runs |
| slow, wire_scale = 2 | 1.306 to 1.339 | 8.8% | 357 ps | 1,608 ps | line runs |
| fast, wire_scale = 2 | 1.354 to 1.377 | 13.4% | 295 ps | 1,241 ps | line runs |
| ss, 0.665 V, -40 C, wire_scale = 2 | 1.292 to 1.335 | 6.9% | 360 ps | 1,669 ps | line runs |
| ff, 0.665 V, 125 C, wire_scale = 2 | 1.361 to 1.387 | 15.2% | 288 ps | 1,174 ps | line runs |

The limits are a span of at most 1.4, an overlap of at least 10%, a fastest line of at most 400 ps and a slowest of at
least 800 ps. At wire_scale = 1 every row is met at the three corners and at both crossings with 10% in hand at both
ends of the range (at most 360 ps and at least 880 ps). At 0.735 V and 125 C the spans reach 1.414 at tt and 1.435 with
ff devices, over the limit (row `band_span_hot_high_supply`, open), and with ff devices 1.415 at 0.7 V and 125 C and
1.405 at 0.735 V and 25 C (run BF): the control current's cap rises 18% against the fixed current from -40 to 125 C,
which the cells' switches take up when hot at 0.665 V but hardly at 0.735 V. The design aims at spans of 1.30 to 1.38,
which band 0 at ss, 0.665 V and -40 C misses by 0.003 and band 3 at ff, 0.665 V and 125 C by 0.011. With doubled wire
the overlap misses at slow and at its cold crossing, because the wire on each load net doubles while the smallest loads
are only 0.19 to 0.35 fF, so the first steps widen. The fixed current is flat over temperature (section Detector, pump,
divider and bias), so the line moves little with temperature at a corner's process, and the search's rule holds at 1.25
GHz: band 1 at `vpreset` is 419 ps at fast and 405 ps at ff, 0.665 V and 125 C, over half a period.

## Loop gain and bandwidth

The loop gain per cycle is K = Q'·|dD/dV|/C, from the pump's net charge a cycle against phase error (one staircase
transient a control level, ±2 ps to ±0.21 of a period, at 0.15, 0.33 and 0.50 V, with the detector's feedback through
copies of the line's last two cells and its reference loaded by copies of the first two, each row read at the errors
seen at the detector's pins), the line's delay slope on its tuning curve, and the capacitance on `vctrl` from a
small-signal analysis of everything that hangs on `vctrl`, `vbn` and `vbp` on the chip. Q' is the staircase's slope
where its charge crosses zero, which is where the loop settles. The charge is compressive (at fast and 0.33 V the slope is
9.7 µA a unit of code next to the crossing and 5.4 to 5.7 µA beyond 20 ps of error), so a line fitted over tens of
picoseconds would read K low. The same small-signal analysis gives the poles of `vbn` and `vbp` behind `vctrl`, and the model's plant
carries their lag (the mean of the two poles' time constants) over each edge's flight, so an edge that sets out as the
pump moves `vctrl` sees only part of the step. The bandwidth is that of the sampled loop H(z) = K·L/(z − 1 + K·L),
where L(z) carries the lag (with no lag, H(z) = K/(z − 1 + K)). A lock point lies from `vpreset` to the point one band
step faster, which is where the search and a hop leave the loop. The pump table in the RTL is written by
`scripts/pump_table.py`, which gives each band the code that keeps K over its lock points at every corner farthest
inside the limits on a log scale, so centred on their geometric mean, K = 0.156. The tables give K over each band's
lock points and the model's figures from the parameters of run AX (`scripts/model_table.py`).

| band | code | K tt | K slow | K fast |
|---|---|---|---|---|
| 0 | 8 | 0.150 to 0.202 | 0.072 to 0.129 | 0.209 to 0.317 |
| 1 | 7 | 0.156 to 0.210 | 0.077 to 0.135 | 0.199 to 0.332 |
| 2 | 6 | 0.159 to 0.213 | 0.080 to 0.139 | 0.202 to 0.339 |
| 3 | 5 | 0.157 to 0.210 | 0.079 to 0.138 | 0.186 to 0.336 |
| 4 | 4 | 0.147 to 0.195 | 0.091 to 0.129 | 0.176 to 0.308 |
| 5 | 3 | 0.129 to 0.171 | 0.071 to 0.112 | 0.149 to 0.265 |
| 6 | 3 | 0.150 to 0.200 | 0.080 to 0.132 | 0.176 to 0.299 |
| 7 | 3 | 0.176 to 0.234 | 0.090 to 0.155 | 0.209 to 0.342 |

| corner | vpreset | vctrl capacitance | window | bandwidth / fref | lock from reset | unlocked |
|---|---|---|---|---|---|---|
| tt | 0.254 V | 203.8 fF | -12.9 to 13.1 ps | 0.0224 to 0.0390 | 308 to 556 cycles | 0 |
| slow | 0.228 V | 233.7 fF | -14.9 to 19.0 ps | 0.0129 to 0.0243 | 308 to 504 cycles | 0 |
| fast | 0.269 V | 174.0 fF | -10.9 to 9.2 ps | 0.0260 to 0.0684 | 308 to 608 cycles | 0 |

| corner | poles of `vbn` / `vbp` | lag | largest loop bandwidth | poles over it | run |
|---|---|---|---|---|---|
| tt | 3.77 / 5.65 GHz | 35.2 ps | 92.2 MHz | 40.8 | AX |
| slow | 2.77 / 4.02 GHz | 48.6 ps | 52.1 MHz | 53.1 | AX |
| fast | 4.91 / 7.56 GHz | 26.7 ps | 166.5 MHz | 29.5 | AX |

The limits are a bandwidth of 1/100 to 1/12 of the reference (K from 0.061 to 0.40) and lock from reset within 1,000
reference cycles at every frequency of 1.25 to 2.5 GHz in 2% steps. K over the lock points spans 0.071 to 0.342 over
the three corners, 16 to 32% inside the limits. One code must serve a band at every corner, and from slow to fast a
band's K moves 1.9 to 2.9 times, because the pump's unit current follows the fixed current (4.59 µA a
unit at slow and 5.88 µA at fast, from the resistors), the loop capacitor follows the passives' spread, and in
the middle of a band's lock points the line's delay moves about 1.6 times more per volt, relative to itself, at fast
than at slow (0.21 against 0.13% a millivolt in band 0). Within a band and corner K moves 1.3 to 1.9 times, since
the slope falls from the middle of the lock interval toward `vpreset` and toward the control cap. The lock window is
set by the detector's own delays, so it does not widen at 1.25 GHz; its width follows the window samplers' capture
time, about 1.6 times longer at slow than at fast. The poles must stay above five times the loop's largest bandwidth at
the corner (row `bias_pole` of the design's own configuration). Above the lanes' filters' corner (about 4 MHz) the
lanes' resistors take 4 to 8% of the master bias's response, which the model leaves out. `lanes_ready` follows lock by
512 reference cycles at 2.5 GHz, so the lanes can be used 1,016 to 1,120 cycles after reset at worst.

At the fast corner, where K is highest, the period-step bench (`benches/period_step.py`) checks the bandwidth on
transistors. The master loop runs in lock in band 2 at the line's delay at 0.30 V on the band's tuning curve (456.3 ps),
each lane cut to its bias filter and its starving devices, with the codes from dc sources. After 12 cycles the
reference period steps 6 ps longer for 26 cycles and then back. The line delay's response to each step gives its
impulse response and the -3 dB bandwidth of the closed loop, and the model's figure at the same lock point is compared
with the mean of the two steps. The steps drive the error to either side of the lock point, where the pump's charge
bends differently, so the two steps read apart.

| figure, fast, band 2 at 456.3 ps, code 6 | value | limit | run |
|---|---|---|---|
| bandwidth over the reference, period 6 ps longer / back (row `period_step_bandwidth`, the larger) | 0.0809 / 0.0512 | 0.0833 | AY |
| model's bandwidth figure at the lock point (K = 0.361), and its difference from the steps' mean of 0.0660 (row `period_step_model`) | 0.0744, 12.7% | 20% | AY |
| the model's plant through the same steps, and its difference from the steps' mean | 0.0723 / 0.0635, 2.9% | | AY |
| the same run with code 8, the pump table before | 0.1155 / 0.0847 | 0.0833 | period-step hand run |

## Lock and static phase error

The loop run holds the master loop exactly as `dll_top` does (bias, clock buffer, master, divider and their wires),
with each lane cut to its bias filter and its 32 starving devices on the filtered `vbn` and `vbp`, their drains on
their rails as in an idle lane. Before the run the loop bench compares that top cell with the whole `dll_top` at
`vpreset`: the capacitance on `vctrl` and the poles of `vbn` and `vbp` must agree within 1%, and they agree within
0.001% at every corner. `dll_ctrl` runs through d_cosim on Verilator, clocked by the transistor divider. The run
starts one `clk_div4` cycle before the band search releases the preset, as the search enters the loop: a host boots
`dll_ctrl` through its reset, the reset wait and the search on a clock of its own, with flags that keep the band that
the bench's own search keeps, the divider starts from levels read from a short run of its own at the corner, and
`line_en` is high with `vctrl` held at `vpreset` by the pump's preset switch (checked within 1 mV of the replica's
`vpreset` at the release). The logic then releases the preset and runs the loop; the reference steps 0.15 of a period late after the release, and the run lasts its settling at the
measured K and the logic's lock detection. `locked` needs the phase error steady inside 5% of the period for the last
20 cycles and the logic's locked flag. The static phase error is the mean of t(line out) − t(line in) − T over the last
ten cycles, and splits into the launch path (the line's input against the detector's reference), the detector (its
pulse-width difference against its input error) and the pump (the pulse-width difference at which up and dn carry
equal charge).

At 2.5 GHz this run is on transistors, and the whole `dll_top` then runs from the lock level that it reached, with
the master in lock and its four lanes idle for four cycles and then bursting together for five edges. That run gives
how far the burst moves the master's line and each lane's cells 1 to 4 (against the master's before the burst), lane
cell 4 at sel = 4 and sel = 0 against the master's cell 4, and the power with every lane running. At 1.25 GHz, where
the whole run would take over 30 minutes a corner, the specification's two runs take its place: the settling run, in
which cells 1 to 13 of the master line are one fitted delay (a lossless line and six rc stages whose conductance follows
`vctrl` through the corner's tuning curve and the measured lag of `vbn` and `vbp`, checked against the tuning curve at
three levels), and ten reference cycles of the reduced loop on transistors, started early of the level that the
settling run reached by the fitted line's tolerance and 8 ps more, with the codes from dc sources. Cells 0, 14 and 15
stay transistors, so `line_in` carries its real load and the detector sees the line's own output edge. At 1.25 GHz
`locked` needs the settling run's lock and, in the ten cycles, a first error at least 2 ps from the lock error, a
correction toward lock and `clk_div4` rising once in four reference edges.

| corner, fref | run | band | code | K at start / lock | logic locked at cycle | static phase error | path | detector | pump | largest step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.5 GHz | transistors | 1 | 7 | 0.147 / 0.279 | 85 | -2.49 ps | 0.00 ps | -5.51 ps | +3.02 ps | 4 ps |
| slow, 2.5 GHz | transistors | 0 | 8 | 0.111 / 0.111 | 76 | -1.56 ps | 0.00 ps | -6.03 ps | +4.47 ps | 4 ps |
| fast, 2.5 GHz | transistors | 1 | 7 | 0.241 / 0.367 | 81 | -1.81 ps | 0.00 ps | -5.26 ps | +3.45 ps | 3 ps |
| tt, 1.25 GHz | settling, fitted cells | 5 | 3 | 0.126 / 0.242 | 89 | -2.24 ps | 0.00 ps | -10.87 ps | +8.64 ps | 3 ps |
| slow, 1.25 GHz | settling, fitted cells | 4 | 4 | 0.109 / 0.121 | 69 | -5.06 ps | 0.00 ps | -10.70 ps | +5.64 ps | 3 ps |
| fast, 1.25 GHz | settling, fitted cells | 6 | 3 | 0.193 / 0.266 | 85 | -1.54 ps | 0.00 ps | -9.79 ps | +8.26 ps | 3 ps |

The limit is 10 ps at 2.5 GHz (run BE for every row). The launch path is matched to within 0.003 ps, and the
detector's own offset, the time by which its up and dn pulses differ from its input error, is the largest part. The
pump's part grows as its code falls, so the lower codes of the present pump table (section Loop gain and bandwidth)
cancel more of the detector's offset than the table of run AV did (-2.77, -1.96 and -1.98 ps at 2.5 GHz there). In
run BE the fitted line missed the tuning curve by at most 1.41, 0.26 and 2.43 ps at tt, slow and fast, and the ten
cycles in lock at 1.25 GHz started 12 ps early of the settling run's lock level, read their first error 8.2, 7.7 and
5.1 ps from the settling run's lock error, moved toward lock at every corner, and saw `clk_div4` rise once in four
reference edges.
At fast the transistor line in the loop's top runs several picoseconds slower than the fitted one at the settling
run's lock level, which takes most of the start's distance there.

| corner | burst: master's line / worst lane's cells 1 to 4 | lane cell 4 at sel = 4 / sel = 0 against the master's | power, four lanes bursting | run |
|---|---|---|---|---|
| tt | 0.54 / 0.56 ps | -0.20 / -0.20 ps | 0.909 mW | BE |
| slow | 0.21 / 0.35 ps | -0.20 / -0.20 ps | 0.759 mW | BE |
| fast | 0.33 / 0.81 ps | -0.22 / -0.22 ps | 1.061 mW | BE |

The burst run starts the whole `dll_top` at the lock level that the loop run reached, runs the master in lock for four
quiet cycles with the lanes idle, and then bursts all four lanes together for five edges. A lane's cells 1 to 4 are
read on every edge of the burst against the master's before it, so a lane's own offset from the master counts too;
both moves must stay under 1 ps (row `burst_move`), and lane cell 4 within 1 ps of the master's (row `lane_cell4`),
mismatch off. The fast corner holds the burst with 17% in hand (run AV).

| corner | settling time constant, transistors / model, 2.5 GHz | difference | 1.25 GHz, settling run | difference |
|---|---|---|---|---|
| tt | 3.95 / 3.35 cycles | 15.2% | 3.60 / 3.44 cycles | 4.48% |
| slow | 5.27 / 5.71 cycles | 8.25% | 6.17 / 6.56 cycles | 6.43% |
| fast | 1.85 / 1.92 cycles | 3.66% | 2.87 / 2.70 cycles | 5.86% |

The limit is 20% at 2.5 GHz (run AV; run AB, with the loop run from reset, read 15.2, 9.97 and 1.58%). The model's plant carries the lag of `vbn` and `vbp` behind `vctrl`. On the
summed bias generator the fast corner locks in band 1 and agrees within 3.7%, while tt, where the transistors now
settle 15% slower than the model, holds the row with 24% in hand (run W read 2.05, 2.27 and 18.6% at tt, slow and
fast on the earlier bias). `make loop-whole` was not run at this edition's commit.

The lock transient of the loop run at tt, 2.5 GHz: the phase error and `vctrl` a reference cycle after the logic's
release, on transistors and in the model, with the reference's step at cycle 5 and the logic's locked flag at cycle
80, drawn by `make loop` in a clean clone of commit 8b096f7 (section Runs).

![lock transient](lock_transient.png)

## Supply ripple and power

The loop bench at 2.5 GHz runs the master loop and lane 0 on transistors (the other lanes cut to their starving gates
on the filtered `vbn` and `vbp`, as in the loop run) from the lock level that the loop run reached, with the band, pump
code and tap codes that the logic left there held by dc sources through the logic's 200 ohm outputs, as in the
in-lock and burst runs. After five cycles in lock the supply carries 20 mV of 50 MHz on its vdd for one whole ripple
period, 50 reference cycles, and lane 0 takes a strobe on every reference cycle. The supply jitter is the peak-to-peak
spread of `dqs_out0` against `dqs_in0` at tap 4 over that period, on rising and on falling edges, beside the spread
over the steady cycles before the ripple and the master's phase error. The row takes the edge that moves more.

| figure, 2.5 GHz | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tap 4 against `dqs_in`, peak to peak over one ripple period, the worse edge (row `supply_jitter`) | 1.066 ps | 4.481 ps | 2.805 ps | 10 ps (stretch) | BE |
| the same, rising / falling edges | 1.066 / 0.567 ps | 4.481 / 2.900 ps | 2.601 / 2.805 ps | | BE |
| the same over the steady cycles before the ripple, rising / falling | 0.022 / 0.019 ps | 0.028 / 0.038 ps | 0.037 / 0.040 ps | | BE |
| lane 0's delay to tap 4, steady, rising / falling | 222.62 / 220.89 ps | 255.10 / 248.57 ps | 201.84 / 202.02 ps | | BE |
| master's phase error, peak to peak over the ripple / steady | 3.099 / 0.574 ps | 1.302 / 0.154 ps | 4.530 / 0.330 ps | | BE |

The lane's own cells, which no loop corrects, follow the supply, and the master's correction reaches the lane only
through its filter. The slow corner moves most, since its cells run on the least overdrive, and the stretch row holds
there with 55% in hand. The ripple run took 3.7 minutes of CPU at slow and 5.1 at fast (3 ps largest step at -40 C) in
loop benches at slow and fast run side by side on an otherwise quiet machine, at commit 69119ff with the run added at
every corner, and read the figures that run AR then read. Through run AQ it ran at tt alone, for CI's cost. Run AR,
with the loop run from reset, read within 0.03 ps of run AV's figures above. In run AV the ripple run took 4.3, 3.7 and
5.3 minutes of CPU at tt, slow and fast.

| power at 2.5 GHz | tt | slow | fast | run |
|---|---|---|---|---|
| transistors: bias, clock buffer, master loop, divider and four lanes bursting, from the supply current of the burst run | 0.909 mW | 0.759 mW | 1.061 mW | BE |
| `dll_ctrl` at 625 MHz, from OpenROAD's power report on the routed logic at the typical Liberty, 0.1 toggles a cycle on every input | 0.282 mW | | | `make flow-record` at commit 4aa73f1 |
| total, row `power` (limit 2.5 mW at tt) | 1.191 mW | | | BE |

The transistor figure is the mean supply current of the whole `dll_top` times vdd, from the second to the last strobe
edge of the burst run, while every lane carries its strobe. The logic's figure is a gate-level estimate with a stated
toggle rate, not a simulation of the logic's own activity in lock, where it samples the flags and holds its codes.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter at tap 4 is an
estimate from simulated sensitivities and device noise, made by the model bench at each corner (`benches/jitter.py`
with `model/noise.py`), and never a figure read from a noiseless run. The lane's path from `dqs_in` through
`dqs_buffer`, cells 0 to 4, the tap buffer, the mux tree and `strobe_buffer` into 20 fF runs on the chip's biases at
the model's 2.5 GHz lock point (band and `vctrl` from the model's search). One transient kicks 12 nodes of the path
with small charges (0.01 to 0.4 fC, each under half a picosecond of shift) where they cross 10, 30, 50, 70 and 90% of
their swing on the way to each `dqs_out` edge, 61 kicks an edge with one of them at twice the charge, in two cycles of
every three; the move of `dqs_out`'s edge against the unkicked cycles either side, over the charge, is the node's
impulse sensitivity at that instant. The kick at twice the charge reads within 1.4 to 5.6% of the single one, and the
solver's own timing noise, from the unkicked edges, is 16 to 18 fs rms. `.noise` at the cycle's bias points, with the
transient's levels held on the path's nodes, gives each node's noise current, flicker included. The pump's noise comes
from `.noise` of its legs at the lock point, and that of `vbn` and `vbp` from `.noise` of `bias_gen` and `ctrl_bias`
with the lane's filter, read through tap 4's delay slope to each node.

Each source is shaped by where it enters, as design review M6 asks: the lane's own path (its cells, mux and buffers)
lies outside every loop and reaches `dqs_out` unshaped from 10 kHz; a move of the master's cells and the pump's noise
(its current for the detector's on-time of 60 ps, the longest that the detector's budget allows, over the pump's gain)
reach tap 4 through the loop's H(z) and the lane's bias filter, times 5/16; the biases' noise reaches the master
through 1 − H(z) and the lane's filter adds its own. The densities are integrated from 10 kHz to 1.25 GHz. The kit's
model cards set no flicker coefficients, so BSIM-CMG's defaults stand (noia 6.25e39, noib 3.125e24, noic 8.75e7), and
the estimate is given again with ten times them.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| random jitter at tap 4, 10 kHz to 1.25 GHz, 2.5 GHz, worse edge (rising at every corner) | 0.620 ps | 0.846 ps | 0.529 ps | 1.5 ps rms (row `jitter`) | BE |
| the same with ten times the flicker coefficients | 0.635 ps | 0.864 ps | 0.537 ps | | BE |
| lane's own path, unshaped / its cells 0 to 4 / its buffers, tap and mux | 0.609 / 0.438 / 0.423 ps | 0.841 / 0.518 / 0.663 ps | 0.508 / 0.413 / 0.296 ps | | BE |
| master's cells through H(z) | 0.017 ps | 0.017 ps | 0.018 ps | | BE |
| pump through H(z) | 0.053 ps | 0.047 ps | 0.036 ps | | BE |
| `vbn` and `vbp` through 1 − H(z) and the lane's filter | 0.101 ps | 0.071 ps | 0.141 ps | | BE |
| lock point: band, `vctrl`, K | 1, 0.331 V, 0.188 | 0, 0.276 V, 0.118 | 1, 0.297 V, 0.331 | | BE |
| tap 4's slope to `vbn` / `vbp`, rising edge | -1.01 / +0.11 ps/mV | -0.66 / -0.02 ps/mV | -1.43 / +0.39 ps/mV | | BE |

The parts add as variances. The estimate is met with 44% in hand at slow, where the mux and the buffers after cell 4
give the most, and with ten times the flicker it grows by 1.6 to 2.4%, so white noise of the lane's own path sets it.
The estimate has not run at wire_scale = 2 in a sweep (run AF came before it). What the estimate leaves out or bounds:
the path's flicker is summed as fully correlated across the path's nodes, an upper bound; cell 1's sensitivities stand
for every cell of the path; the resistors of the lane's filter add their white noise unshaped; the clock buffer, line
gate, detector, the pump's idle legs, the loop capacitor and the reference's own jitter are not counted. The model
bench spends 155 to 183 s of CPU on it a corner (run AK).

![phase noise by source](phase_noise.png)

The plot is drawn by `benches/plots.py noise` from the tt record of the model bench in run AK (the records of run AJ
and of the model bench at commit d0aa6c0 drew the same image).

## Detector, pump, divider and bias

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| wrong-sign points, 0.55 to 1.45 periods, of 28 | 0 | 0 | 0 | 0 | AB |
| wrong-sign points, 0.25 to 1.6 periods, of 28 | 0 | 0 | 0 | 0 | AB |
| reset pulse, against the detector's reference | 36.6 ps | 55.2 ps | 26.4 ps | 20 to 60 ps (plan) | AB |
| up and dn mismatch at code 15, 0.15 / 0.50 V | -0.09 / +0.10% | -0.35 / +0.08% | -0.04 / +0.07% | 5% (plan) | AB |
| up and dn mismatch, worst over codes 1, 4 and 15 | -0.70% | +3.41% | -0.81% | 5% (plan) | pump hand runs |
| settling decay's charge against the staircase's, 0.15 / 0.33 / 0.50 V, code 11 | 0.95 / 0.97 / 0.97 | 0.96 / 0.93 / 0.98 | 0.97 / 1.02 / 1.02 | | pump buffer runs |
| worst flag change to the next clk_div4 rise, 2.5 GHz | 113 ps | 543 ps | 555 ps | | AB |
| worst clk_div4 rise to the next flag change, 2.5 GHz | 710 ps | 283 ps | 245 ps | | AB |
| bias unit current with the chip's load, at the corner | 5.09 µA | 4.59 µA | 5.88 µA | | bias runs |
| bias unit current at -40 / 125 C, corner's supply | 5.01 / 5.20 µA | 4.38 / 4.59 µA | 5.88 / 6.06 µA | | bias runs |
| spread over -40 C, the corner's temperature and 125 C | ±1.8% | ±2.4% | ±1.5% | ±5% | bias runs |
| bias generator / its load's power | 17.9 / 130 µW | 16.6 / 113 µW | 21.0 / 155 µW | | bias runs |
| divider range (ends of the sweep) | 0.25 to 6 GHz | 0.25 to 6 GHz | 0.25 to 6 GHz | 1.25 to 2.5 GHz | AB |

The pd bench releases the detector through `line_gate` at 14 line delays, dense near the harmonic ends and near lock,
at 1.25 and 2.5 GHz, with the two release phases alternating along the list, and counts a missing or unfinished point
as wrong. Within 10 ps of lock either sign is right and only a runaway is wrong: three growing steps of one sign with
the last over 9.6 mV, the step that a 10 ps error gives at code 15 at the largest measured charge gain into the
smallest `vctrl` capacitance, or a last step over twice that. The points at 0.97 and 1.03 periods lie 12 ps from lock
at 2.5 GHz and are judged by their sign; the smallest right step there is -1.46 mV at slow against the 1 mV that
counts as a correction. The settling decay (`benches/charge.py --decay`) holds one error for several cycles, so its
charge against the staircase's shows how much the pump's state after one-sided pulses moves its charge; the steering
dummy node's follower brought it from 0.73 to 0.93 to 1.02. The bias bench loads `nbias` with the master's one
`ctrl_bias`, its preset replica and pump mirror, which the lanes no longer draw from.

The figures above come from the bias generator before commit aa18b2f, whose gate of nn7, the device that biases the
beta multiplier's pmos cascodes, sat on `ncore`. Four of 150 mismatch samples at the fast corner powered up with the
cascodes starved (Design failures, section bias_gen), and nn7 now copies the `ncasc` diode. With the new gate the bias
bench reads spreads of ±1.7%, ±2.3% and ±1.3% at tt, slow and fast and starts at every corner (`signoff sim` at
commit aa18b2f), and the model's figures of run AD match those of run Z to the digits given here.

## Tap mux

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| select changes while idle that move `dqs_out` past 10% of vdd, of 256 | 0 | 0 | 0 | 0 (row `mux_idle_runts`) | AB |
| largest excursion of `dqs_out` in them | 0.002 mV | 0.056 mV | 0.001 mV | | AB |
| tap 0 against tap 4 path, worse of rise and fall | 0.10 ps | 0.17 ps | 0.09 ps | 2 ps (row `mux_path_skew`) | AB |
| odd taps against even ones, worse of rise and fall | 2.03 ps | 2.82 ps | 1.93 ps | | AB |
| strobe edge into 20 fF, 20 to 80% | 11.0 ps | 16.3 ps | 8.1 ps | 20 ps (plan) | AB |

The mux bench steps the select through all 128 ordered pairs of one even and one odd tap, once with the strobe idle
low and once idle high, with the select bits driven as the logic drives its codes (200 ohm, 15 ps edges, 1 fF of wire)
and 30 ps apart, and the taps driven through real tap buffers. The path figures run from the tap buffer's input, the
cell's output, to `dqs_out`. With the polarity restored after the tree, as before, the same bench counted 192 runts of
up to 708 mV at tt.

## Logic

The logic bench (`tb/logic.py`) closes the loop around the model's plant at each corner's recorded parameters on
Verilator: lock from reset at 1.25, 1.6, 2.0 and 2.5 GHz, settling to ±3 and ±8 ps offsets with 2,000 cycles and no hop,
`vctrl` preset at every search step and hop, band 0 already late, band 0 under half a period, calibrations that can't
succeed below and above the range, reference steps between 1.6 and 2.0 GHz, restore, hold, every register, the band
changing only on the edge that gates the line, `lanes_ready` rising 128 `clk_div4` cycles after `locked` and falling
with it on a hop, a restart or a disable, and the model's mirror of the RTL cycle for cycle. It refuses to start when
the recorded parameters carry a digest of other analog netlists or another pump table. It ran 466 checks in run AB on
the parameters of run Z, and none failed; with the logic fault applied (the hop direction swapped) 22 of 463 failed in
AB's fault stage. The Icarus reset test found no unknown output and read STATUS as 0 after reset (run AB).

### Logic layout

`dll_ctrl` is taken through the kit's stock OpenROAD flow by `flow/flow.py` from the same SystemVerilog that the logic
bench compiles: synthesis at the slow corner, then floorplan, placement, clock tree, routing and the final reports,
with the slow and fast Liberty as the flow's two corners and a 5% derate (late 1.05, early 0.95) at each. The clock is
`clk_div4` at its fastest, 625 MHz. The flags arrive at most 1,500 ps after the clock edge, because the divider places
the sampling edge over 100 ps clear of their changes at slow, and the codes are budgeted 200 ps of wire to the analog
switches, which settle over many cycles. The register port is timed at 400 ps against the PHY's own flops on
`clk_div4`, and `rst_n` is released through the reset synchroniser.

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack, 625 MHz, 5% derate | +0.080 ns | +0.089 ns | at least 0 ns |
| worst hold slack, 5% derate | +0.042 ns | +0.025 ns | at least 0 ns |
| routing DRC and antenna violations after routing | 0 | | at most 0 |

The logic has 1,223 cells and 142.4 µm² of cell area (fill and tap cells not counted) on a die of 21.0 by 21.0 µm. Its
power is 0.282 mW at 625 MHz from OpenROAD's power report at the typical Liberty on the routed design, with every
input toggling 0.1 times a cycle. That figure is recorded in `tests/cases/logic_power.json` by `make flow-record`,
with a digest of the RTL and the flow's inputs, and the loop bench adds it to the transistor power at tt; the loop
bench refuses a record whose digest no longer matches, until `make flow-record` is run again. The worst setup path
ends at the flag synchroniser's first flop, and the worst hold path lies in the same synchroniser at fast. Every
figure of this section comes from the flow bench of run BE, on the RTL with the present pump table, and the recorded
power from `make flow-record` at commit 4aa73f1 on the same RTL. The picture below is of the routed logic of commit
7fd6ad6, before the pump table changed.

![routed logic](routed_logic.png)

## Simulation cost

| run | transistors | cycles | CPU on one core | run |
|---|---|---|---|---|
| loop run at 2.5 GHz, tt / slow / fast | 1,085 | 95 / 95 / 89 | 8.8 / 7.7 / 12.3 min (fast at 3 ps) | AB |
| burst run of the whole `dll_top` at 2.5 GHz, tt / slow / fast | 2,813 | 13 | 3.9 / 3.5 / 5.5 min | AB |
| load check, `dll_top` and the loop run's top, tt / slow / fast | 2,805 and 1,077 | | 1.6 / 1.2 / 1.5 min | AB |
| settling run at 1.25 GHz, tt / slow / fast | 725 | 94 / 92 / 92 | 13.0 / 11.5 / 13.2 min (at 3 ps) | AB |
| ten cycles of the loop in lock at 1.25 GHz, tt / slow / fast | 1,085 | 10 | 2.2 / 2.1 / 2.8 min | AB |
| loop bench at 2.5 GHz, with its block runs | | | 18.2 / 15.3 / 23.6 min | AB |
| loop bench at 1.25 GHz, with its block runs | | | 20.7 / 18.7 / 23.7 min | AB |
| model bench, a corner, on four workers | | | 12.6 / 12.2 / 12.4 min | AB |
| pd bench, 28 points, tt / slow / fast | about 450 | | about 3.9 / 3.5 / 4.4 min a run | hand runs at commit 474c6d3 |
| mux bench, a corner | about 400 | | about 0.8 min | hand runs at commit 7658984 |
| slave bench, 50 samples on four workers, tt / slow / fast | 458 (master) and 904 (lanes) | | 10.7 / 10.1 / 14.8 min | AH |
| loop bench at 2.5 GHz / 1.25 GHz, and model bench, tt / slow / fast | | | 15.1 / 13.3 / 18.7, 17.3 / 16.2 / 19.2, 9.8 / 9.6 / 9.8 min | AH |
| ripple run of the master loop and lane 0 at tt, 2.5 GHz, codes from dc sources | 1,517 | 56 | 7.3 min (5.8 on a quiet machine) | AK; make loop at commit ab704d7 with this ripple run |
| jitter estimate of the model bench, tt / slow / fast | about 500 | 100 (kick run) | 3.0 / 2.6 / 3.1 min | AK |
| flow of `dll_ctrl`, synthesis to routing and reports at both corners, on two cores | 1,216 cells | | 5.5 min | AK |
| loop bench at 2.5 GHz / 1.25 GHz, model bench and slave bench, tt / slow / fast | | | 26.8 / 16.9 / 24.1, 22.7 / 21.8 / 25.9, 14.4 / 13.7 / 14.7, 14.7 / 14.2 / 20.5 min | AK |
| the same, every deck but `.noise` factored with KLU | | | 17.5 / 11.6 / 15.3, 18.0 / 15.2 / 18.8, 13.1 / 12.2 / 13.5, 11.1 / 11.4 / 17.9 min | AM |
| loop run at 2.5 GHz / settling run at 1.25 GHz, tt / slow / fast, with KLU | 1,085 / 725 | | 6.4 / 6.2 / 8.1, 10.5 / 9.9 / 11.5 min | AM |
| the benches of run AM, the loop and ripple runs with the cut lanes lumped, the model bench on eight workers with the window's edges from two staircases | | | 14.4 / 9.2 / 12.8, 15.3 / 13.0 / 15.8, 12.9 / 11.9 / 13.1, 10.0 / 10.4 / 15.1 min | AQ |
| loop run at 2.5 GHz, tt / slow / fast, with the cut lanes lumped | 965 | | 4.8 / 4.8 / 6.1 min | AQ |
| loop bench at 2.5 GHz / 1.25 GHz, model bench and slave bench, tt / slow / fast, the ripple run at every corner | | | 16.6 / 15.3 / 19.7, 17.8 / 15.2 / 18.4, 13.5 / 12.5 / 14.0, 13.0 / 11.9 / 15.4 min | AR |
| ripple run at 2.5 GHz, tt / slow / fast | 1,427 | 56 | 4.5 / 4.1 / 4.9 min (fast at 3 ps) | AR |
| loop bench at 2.5 GHz / 1.25 GHz, model bench, slave bench and match bench, tt / slow / fast, the loop run from one `clk_div4` cycle before the release | | | 14.6 / 13.2 / 17.8, 15.1 / 12.7 / 15.6, 13.7 / 12.8 / 14.0, 11.6 / 10.9 / 15.1, 16.3 / 15.0 / 21.0 min | AV |
| loop run at 2.5 GHz, tt / slow / fast, from one `clk_div4` cycle before the release | 965 | 96 (tt) | 4.8 / 4.6 / 5.7 min | AV |
| period-step bench at fast with its block runs, and its run of the master loop in lock at 456.3 ps | 965 | 65 | 8.1 min, of which the run 5.8 (at 3 ps) | AY |
| loop bench at 2.5 GHz / 1.25 GHz, model bench, slave bench, match bench and period-step bench, tt / slow / fast, on the present pump table | | | 16.4 / 14.4 / 20.1, 17.1 / 14.2 / 17.6, 15.7 / 14.5 / 15.9, 12.6 / 11.2 / 17.2, 18.7 / 16.5 / 21.7, fast 7.1 min | BE |

The loop bench adds the band search, the tuning curve, two pump staircases on two workers and the loads on `vctrl`,
`vbn` and `vbp` to its runs. The whole `dll_top` on transistors costs about 21 s of CPU a cycle at 2.5 GHz and 31 s at
1.25 GHz (run P), so whole runs of about 100 cycles took 34 to 62 minutes each; the four lanes are two thirds of its
transistors and no part of the loop. The settling run's top cell lumps each lane's idle starving devices into one a
polarity, a seventh of its devices. The pump staircases run at a 5 ps largest step, except at -40 C and for the model
bench's window staircase and its staircases at 0.15 and 0.33 V, which keep 2 ps, and the in-lock run starts at 4 ps
above -40 C. The model bench reads the window's edges from a staircase of their own on a fixed 2 ps grid, beside the
other staircases, where level 0's flags once placed fine steps in the middle level's run and kept the two in a chain.
Every deck of the bench scripts but the jitter estimate's `.noise` runs, which ngspice runs only under its Sparse
solver, and the line deck factor with KLU: the first 12 ns of the tt 2.5 GHz loop run took 71.5 against 92.1 s of CPU
with the same 3,383 time points and 11,858 iterations, and the line deck at tt 130 against 145 s. Run AB took 41.4
minutes on eight cores and 260 core-minutes, of which the spec stage took 30.9 minutes and the fault stage 10.3, and
no bench took over 25 minutes of CPU at a corner (the fast 1.25 GHz loop bench took the most, 23.7). Run W took 40.5
minutes, and the slow 1.25 GHz loop bench took 27.2 and 30.0 minutes of CPU in runs W and X. Run AH, with the slave
bench, took 37.5 minutes and 253 core-minutes (spec stage 28.5, fault stage 8.7), and its bench scripts 164.7
core-minutes. Run AK, with the flow, the jitter estimate and the ripple run, took 52.7 minutes and 354 core-minutes
(spec stage 39.1, fault stage 13.3), and its bench scripts 235.7 core-minutes. Two benches passed 25 minutes of CPU in
it: the tt 2.5 GHz loop bench (26.8, of which the ripple run took 7.3) and the fast 1.25 GHz loop bench (25.9). The
same runs took 10 to 25% more CPU in run AK than in runs AJ and AL on the same machine (the fast 1.25 GHz bench 21.9
and 22.0 minutes there). Run AL took 47.5 minutes and 315 core-minutes, and no bench passed 25 minutes of CPU in it
(the tt 2.5 GHz loop bench took the most, 23.2); that bench took 20.6 minutes on a quiet machine (`make loop` at
commit ab704d7 with this ripple run). Run AM, with the window staircase on its own and KLU, took 44.8 minutes and 300
core-minutes (user), of which the spec stage took 31.8 and the fault stage 12.7; its bench scripts took 181.0
core-minutes against AL's 204.5, and the costliest bench, the fast 1.25 GHz loop bench, 18.8 minutes of CPU. It keeps
under CI's 45-minute bound by 0.2 minutes; its 30-minute aim and 200 core-minutes are not met. Run AO ran the same
benches on the same machine, its loop and model benches with 7 to 10% more CPU, and took 46.1 minutes, over the bound.
The spec stage keeps all eight cores busy for 29.5 minutes, so it follows the CPU that its benches take, and the
doubled-wire pd run at fast, which starts only when the fast 2.5 GHz loop bench ends, runs alone at its end for about
two minutes. In the fault stage the loop-capacitor fault runs the model bench at two corners and then the third, and
the pump fault the pd bench likewise, each about six minutes under the stage's load, so the model bench's shorter
chain left the stage near its length (12.7 against 13.4 minutes in run AL). Run BE, with the period-step bench and the present pump
table, took 57.5 minutes (spec stage 42.6, fault stage 14.1), and its bench scripts 256.7 core-minutes against run AV's
224.8; no bench took over 25 minutes of CPU (the fast match bench took the most, 21.7).

Run AQ took 38.1 minutes and 263 core-minutes (user), of which the spec stage took 27.8 and the fault stage 10.0, and
its bench scripts 158.6 core-minutes against run AM's 181.0. Three changes came before it. The loop and ripple runs
lump each cut lane's idle starving devices, as the settling run does: a ninth of the loop run's devices, and its tt
deck took 278 against 302 s of CPU side by side on a quiet machine, with the same figures. The model bench takes eight
workers in place of four. It reads the window's edges from two staircases, one a side, where one staircase of both
sides had been its longest block run: at tt on a quiet machine it took 189 against 238 s wall, with the same figures.
Part of AQ's drop is the host's and not the design's: the slave benches, which did not change, took 10.0, 10.4 and
15.1 minutes of CPU against 11.1, 11.4 and 17.9 in run AM, and the 1.25 GHz loop benches, whose settling runs did not
change, 15 to 16% less. Every figure of the margin table read as in run AM. The cost is set by time points and
devices: the 2.5 GHz loop run takes a point at every 4 ps largest step from end to end (1,120 points in every 4 ns of
the tt run, 14,275 in all), and each point costs the BSIM-CMG evaluation of every device, so the CPU follows the
simulated time and the device count. That time is mostly the logic's: 30 of its 127 reference cycles pass before the
logic raises `line_en` from reset, and 76 after the error comes under 4 ps are the RTL's lock detection (16 samples on
`clk_div4` with its synchronisers). Steps over 4 ps stop on single time points (3 ps at -40 C and in every settling
run), so the 200 core-minutes that CI aims at would take a settling run that can't stall (design review N6) or fewer
runs.

Run AR, the design of run AQ with the ripple run at slow and fast as well, took 41.8 minutes and 291 core-minutes
(user), of which the spec stage took 31.5 and the fault stage 9.9; its bench scripts took 187.8 core-minutes, and the
costliest bench, the fast 2.5 GHz loop bench with its ripple run, 19.7 minutes of CPU. The same benches that ran in AQ
took 2 to 30% more CPU in AR (the slave benches 13.0, 11.9 and 15.4 minutes against 10.0, 10.4 and 15.1), so the
two runs bound the host's spread as much as the design's cost. The fault stage, 12.7 minutes in run AM, took 10.0 and
9.9 minutes in runs AQ and AR with the model bench on eight workers. CI's 45-minute bound is met in both, with 3.2
minutes in hand in AR; its 30-minute aim and 200 core-minutes are not.

Run AV added the match bench to CI and started the loop run one `clk_div4` cycle before the release. It took 48.1
minutes and 341.5 core-minutes (user), of which the spec stage took 35.9 and the fault stage 11.5; its bench scripts
took 224.8 core-minutes, of which the match bench took 52.3 (16.3, 15.0 and 21.0 at tt, slow and fast) and the loop
benches 89.0. The spec stage keeps the eight cores busy to its end, so its length follows its CPU: the match bench's
52 core-minutes are about 6.5 minutes of it, and CI's 45-minute bound is missed by 3.1 minutes. The plan sizes the
match bench at under 10 minutes of CPU a corner. By the wall time of its runs at fast in run AV, under the stage's
load, its search on each seed's own line takes about a third (the band read, the test of the band below and the lock
reads, as the slave bench searches the same seeds), the detector transients a fifth, the operating points a sixth,
band 1's read at `vpreset` and the four staircases a tenth each; the slave bench's search of the same seeds is the
part that one bench could share with the other. No bench passed
25 minutes of CPU at a corner. The miss is open in `signoff/pending`.

## Slave lanes under mismatch

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| quarter-tap error, worst of 50 samples, four lanes, rise and fall | 10.70 ps | 10.50 ps | 12.05 ps | 15 ps (row `quarter_tap_error`) | AE, AH |
| its mean and sigma | 2.58, 2.61 ps | 2.84, 2.43 ps | 2.10, 3.01 ps | | AE, AH |
| the same with mismatch off | 2.54 ps | 3.12 ps | 2.44 ps | | AE, AH |
| master's own error after its search, worst sample, and its share at tap 4 | 0.48, 0.12 ps | 0.49, 0.12 ps | 0.50, 0.13 ps | | AE, AH |
| bands that the samples' searches kept (mismatch off) | 0 to 2 (1) | 0 and 1 (0) | 0 to 2 (1) | | AE, AH |
| lane cell 4 at tap 0 and tap 4 against the master's, mismatch off | 0.03 ps | 0.10 ps | 0.06 ps | 1 ps (row `slave_cell4`) | AE, AH |
| tap 4's shift, first edge of a burst after 8 ns low against the fourth | 0.02 ps | 0.17 ps | 0.01 ps | 2 ps (row `slave_burst_shift`) | AE, AH |
| lanes whose `dqs_out` moved past 10% of vdd at the idle tap change, of 204 | 0 | 0 | 0 | 0 (row `slave_idle_runts`) | AE, AH |
| sample 1 at the mismatch-off lock level against a quarter of its master's delay, worst lane | 5.98 ps (searched 5.99) | 6.61 ps (6.63) | 5.39 ps (5.05) | | AE, AH |
| CPU a sample, and the bench at its corner | 11.5 s, 10.7 min | 10.7 s, 10.1 min | 16.1 s, 14.8 min | 25 minutes a bench | AH |

The slave bench draws a threshold offset (`delvtrand`) for every transistor of the master's bias, control and line
and of the four lanes, 10 mV for one fin over the square root of the fin count, from a generator seeded by the sample
and by the device's instance path. A device therefore draws the same offset in every deck of a sample, so the search
deck and the lanes' deck share the draws of `bias_gen`, `ctrl_bias` and `preset_replica`, and two instances of one
subcircuit draw their own (the lanes of one sample read up to 12.8 ps apart, and exactly together with mismatch off).
The kit's cells are not in the decks. Each sample's master line, driven through `clk_buffer` and `line_gate`, is
searched as the logic searches it: the first band late at `vpreset`, the band below read early there, then `vctrl`
moved until the line's second rising edge from rest spans one period within 0.5 ps. Its four lanes then run from
that `vctrl` and band on the master's `vbn` and `vbp`, each driven into `dqs_buffer` from a source with 15 ps edges
through 200 ohm and loaded with 20 fF. A lane takes a rising and a falling strobe at tap 0, its select steps to tap 4
while the strobe idles low, and it takes the next two at tap 4. The quarter-tap error is the shift at tap 4 less the
shift at tap 0 less 100 ps. A lane keeps its cells 0 to 5 (cell 5 loads cell 4, and the taps after it are tied low at
the mux), and its band decoder is replaced by its static outputs. The master's static phase error in the loop (at
most 2.75 ps at 2.5 GHz, run AB) adds a quarter of itself at tap 4 and is not in these figures.

## The loop's own matching

The match bench (`make match`, and bench `match` of the sign-off run) draws the slave bench's offsets, 10 mV over the
square root of the fin count, on every device of the static error's path: the bias generator, `ctrl_bias`, the preset
replica, `clk_buffer`, `line_gate` and its copy, the detector with the transistors of its three kit flip-flops, and the
pump. Each of 50 fixed seeds is searched to its own lock at 2.5 GHz on its own master line, as the slave bench
searches it, and is read there:

- the pump's up and dn currents with its band's pump code, and the drain currents of the `nbias` diode, of
  `ctrl_bias`'s pmos and nmos diodes (the fixed current that every cell copies), the pump's unit copy and the preset
  feed, from operating points;
- K, from the model's charge gain at the seed's level and code scaled by its pump current and its own line slope;
- the detector's and launch pair's share of static error, from a transient of the detector at zero error (one
  compared cycle through `clk_buffer`, the gate and its copy, fb through copies of cells 14 and 15, the nominal pump
  on held biases, the cells' bias moved by the seed's own offset);
- the pump's share, from a transient of the seed's pump on its own `nbias`, driven by the nominal detector's outputs in
  its band;
- band 1's delay at `vpreset`.

The estimate of each seed's static error is the nominal die's in its band plus the two shares. The three worst are read
again by pump staircases at their own lock points with every offset drawn, through the master's launch path, and the
static error row takes the larger of the staircases and the estimates. A staircase that reads no zero charge over its
span runs once more across the zero that a line through its charges points to.

| figure, 50 seeds | tt | slow | fast | limit |
|---|---|---|---|---|
| static phase error, worst | 16.47 ps | 15.70 ps | 16.83 ps | 10 ps (specification) |
| the same with mismatch off, nominal staircase | -1.93 ps | -1.85 ps | -1.79 ps | within 2 ps (plan) |
| pump's share, sigma (transient; dc currents and reset pulse) | 3.56 (3.41) ps | 4.29 (3.94) ps | 5.13 (3.23) ps | 1.5 ps (plan) |
| detector's and launch pair's share, sigma | 1.37 ps | 2.04 ps | 1.91 ps | 2.5 ps (plan) |
| K at the seeds' lock points, lowest / highest | 0.120 / 0.243 | 0.082 / 0.178 | 0.136 / 0.666 | 0.061 to 0.40 |
| fixed current in `ctrl_bias`'s diodes, worst | 21.8% | 17.0% | 26.0% | 10% (plan) |
| `nbias` diode current, worst | 16.5% | 13.0% | 20.7% | about 7% (plan) |
| up against dn at the lock point, worst / sigma | 28.3 / 9.6% | 20.9 / 7.7% | 34.9 / 12.6% | |
| band 1 at `vpreset`, shortest / longest | 394.5 / 557.6 ps | 448.6 / 576.7 ps | 352.3 / 548.4 ps | |
| staircases against estimates, three worst seeds | 2.4 to 9.2 ps | 1.8 to 2.1 ps | 0.5 to 2.3 ps | |
| CPU in run BE | 18.7 min | 16.5 min | 21.7 min | |

Run: bench `match` of run BE (`.ci/run` at commit 02adc99). Every row but the detector's share, the nominal static
error and the lowest K is missed, and the misses are listed in `signoff/pending`. With the pump table's codes 8, 7, 6,
5, 4, 3, 3, 3 the pump runs a quarter less current than with the codes of run AV, whose worst static errors were 11.10,
11.45 and 11.32 ps and nominal ones -2.35, -2.31 and -2.14 ps: the pump's switching term now cancels more of the
detector's offset, and the seeds' offsets move the lock point further. At tt seed 35's staircase read 16.47 ps against
an estimate of 7.28 ps, so the estimates no longer bound the worst die there. The pump's share, read by its transient,
is 1.04 to 1.6 times the dc figure: the legs' charge a cycle also moves with offsets that no dc current shows. At fast
the highest K comes from seeds whose line is steepest just above `vpreset`.

`make match-search` recorded two runs outside CI. The band search's test at 1.25 GHz, applied to each band's delay at
`vpreset` on every seed's master line from band 0 up as `dll_ctrl` applies it (band 0 read late is kept only where band
1 reads late too), keeps a wrong band on 2, 0 and 13 of the 50 seeds at tt, slow and fast: their band 1 at `vpreset`
runs under half a period (394 to 399 ps at tt, from 352 ps at fast), where the early sampler reads it late (run at
commit 198de60 for tt and bb7cee2 for slow and fast). The match bench at ff, 0.665 V and 125 C (`signoff sim` at
commit bb7cee2, with the earlier pump table, not run again on the present one) reads a static error of 14.52 ps for the worst estimate and 11.54 ps for the worst staircase, a nominal
part of -2.62 ps, the pump's share at 4.13 ps sigma, the detector's share at 2.46 ps sigma, K from 0.139 to 0.295,
and the fixed current and `nbias` at 19.7 and 14.5% worst. Both are open in `signoff/pending`.

## Margins

The margin of a row is its distance from the limit at the row's worst corner, as a share of the limit:
(max − figure)/max for an upper limit and (figure − min)/min for a lower one, so a missed row has a negative margin. A
row whose limit is 0 gives the plain difference in its unit instead. Every row of the specification and of the
project's own configuration is listed, stretch rows too. The wire_scale = 1 figures come from a sign-off run, and the
wire_scale = 2 figures from `make wire2`, which runs every transistor bench at every corner with every stated wire
load doubled. The logic bench is not run there, because it simulates no transistor. A row's own settings stand beside
the doubled wire, so the `_wire2` rows repeat their parent rows and `range_fast_end_cold` stays at -40 C. A figure
that a run did not give is written as not run or failed, with the reason.

<!-- margin table, generated by scripts/margin_tables.py from /work/ci-clone/build/signoff/dll (run AR: .ci/run in a clean clone of 4797194) and build/wire2/results.json (run AF: make wire2 at bc50956, with the model bench at slow again at 3150215 and the slave bench at slow at 1ba212d, runs at commit 1ba212d (modified tree), 3150215, bc50956) (its columns kept from the table that this one replaced); regenerate it rather than edit it -->
| row | limit | wire_scale = 1, run AR | where | margin | wire_scale = 2, run AF | where | margin |
|---|---|---|---|---|---|---|---|
| `band_span` | at most 1.4 ratio | 1.3781 | fast | +1.6% | 1.3772 | fast wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +1.6% |
| `band_overlap` | at least 10 % | 12.704 | slow | +27.0% | 8.8211 | slow wire_scale=2.0 (the slow run failed: signoff sim exited 1) | -11.8% |
| `range_fast_end` | at most 400 ps | 339.14 | slow | +15.2% | 358.24 | slow wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +10.4% |
| `range_slow_end` | at least 800 ps | 1078.7 | fast | +34.8% | 1245.7 | fast wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +55.7% |
| `lock_range` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | 0 | tt wire_scale=2.0 (the tt run failed: signoff sim exited 1; the slow run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +0 count (difference, limit 0) |
| `lock_typical` | at least 1 flag | 1 | tt fref=2500000000.0 | +0.0% | 1 | tt fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1) | +0.0% |
| `lock_corners` | at least 1 flag | 1 | tt fref=1250000000.0 | +0.0% | failed at fast: not measured: 1 of 2 runs gave no value: at fast fref=1250000000.0 wire_scale=2.0, the command of bench loop exited with 1: cycle 0: phase error +60.74 ps, model +68.23 ps; see build/wire2/loop_fast/spec/loop/fast_fref_1250000000.0_wire_...; worst of the rest 1 at tt fref=1250000000.0 wire_scale=2.0 |  |  |
| `correction_sign` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | 0 | tt wire_scale=2.0 | +0 count (difference, limit 0) |
| `correction_sign_search` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | 0 | tt wire_scale=2.0 | +0 count (difference, limit 0) |
| `bandwidth_low` | at least 0.01 ratio | 0.01366 | slow | +36.6% | 0.00775 | slow wire_scale=2.0 (the tt run failed: signoff sim exited 1; the slow run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | -22.5% |
| `bandwidth_high` | at most 0.083333 ratio | 0.07348 | fast | +11.8% | 0.08296 | fast wire_scale=2.0 (the tt run failed: signoff sim exited 1; the slow run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +0.4% |
| `lock_time` | at most 1000 cycles | 604 | fast | +39.6% | 544 | fast wire_scale=2.0 (the tt run failed: signoff sim exited 1; the slow run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +45.6% |
| `model_agreement` | at most 20 % | 15.21 | tt fref=2500000000.0 | +23.9% | 21.09 | tt fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | -5.4% |
| `static_phase_error` | at most 10 ps | 2.765 | tt fref=2500000000.0 | +72.3% | 2.586 | slow fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +74.1% |
| `quarter_tap_error` | at most 15 ps | 12.051 | fast | +19.7% | failed at slow: not measured: 1 of 1 runs gave no value: at slow wire_scale=2.0, the command of bench slave exited with 1: RuntimeError: lane 0: tap 0's falling strobe leaves at 4.3939e-10 s, too near the select change; see build/wire2/slave_slow/spec/s...; worst of the rest 12.417 at tt wire_scale=2.0 |  |  |
| `jitter` | at most 1.5 ps | 0.846 | slow | +43.6% | failed at tt: not measured: 1 of 1 runs gave no value: at tt wire_scale=2.0, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, band0_gain_preset, b...; failed at slow: not measured: 1 of 1 runs gave no value: at slow wire_scale=2.0, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, band0_gain_preset,...; failed at fast: not measured: 1 of 1 runs gave no value: at fast wire_scale=2.0, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, band0_gain_preset,... |  |  |
| `power` | at most 2.5 mW | 1.1997 | tt fref=2500000000.0 | +52.0% | 0.9816 | tt fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1) | +60.7% |
| `supply_jitter` (stretch) | at most 10 ps | 4.476 | slow fref=2500000000.0 | +55.2% | failed at tt: not measured: 1 of 1 runs gave no value: at tt fref=2500000000.0 wire_scale=2.0, no line 'supply_jitter_pp_ps = number' was printed (only: band, pump_code, start_vctrl_v, lock_vctrl_v, initial_phase_error_ps, gain_start, gain_lock, vctrl...; failed at slow: not measured: 1 of 1 runs gave no value: at slow fref=2500000000.0 wire_scale=2.0, no line 'supply_jitter_pp_ps = number' was printed (only: band, pump_code, start_vctrl_v, lock_vctrl_v, initial_phase_error_ps, gain_start, gain_lock, vct...; failed at fast: not measured: 1 of 1 runs gave no value: at fast fref=2500000000.0 wire_scale=2.0, no line 'supply_jitter_pp_ps = number' was printed (only: band, pump_code, start_vctrl_v, lock_vctrl_v, initial_phase_error_ps, gain_start, gain_lock, vct... |  |  |
| `bias_startup` | at least 1 flag | 1 | tt | +0.0% | 1 | tt wire_scale=2.0 | +0.0% |
| `divider_fmax` | at least 2.5 GHz | 6 | tt | +140.0% | 6 | tt wire_scale=2.0 | +140.0% |
| `divider_fmin` | at most 1.25 GHz | 0.25 | tt | +80.0% | 0.25 | tt wire_scale=2.0 | +80.0% |
| `logic_bench` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | not run: bench logic is left out, because the logic bench closes its loops around the phase-domain model and simulates no transistor |  |  |
| `logic_reset` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | not run: bench logic is left out, because the logic bench closes its loops around the phase-domain model and simulates no transistor |  |  |
| `flow_violations` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | not run: there is no bench flow in signoff/dll.toml |  |  |
| `flow_setup_slack` | at least 0 ns | 0.082 | tt | +0.082 ns (difference, limit 0) | not run: there is no bench flow in signoff/dll.toml |  |  |
| `flow_hold_slack` | at least 0 ns | 0.024 | tt | +0.024 ns (difference, limit 0) | not run: there is no bench flow in signoff/dll.toml |  |  |
| `band_span_wire2` (stretch) | at most 1.4 ratio | 1.3772 | fast wire_scale=2.0 | +1.6% | 1.3772 | fast wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +1.6% |
| `band_overlap_wire2` (stretch) | at least 10 % | 8.821 | slow wire_scale=2.0 | -11.8% | 8.8211 | slow wire_scale=2.0 (the slow run failed: signoff sim exited 1) | -11.8% |
| `range_fast_end_wire2` (stretch) | at most 400 ps | 358.24 | slow wire_scale=2.0 | +10.4% | 358.24 | slow wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +10.4% |
| `range_slow_end_wire2` (stretch) | at least 800 ps | 1245.7 | fast wire_scale=2.0 | +55.7% | 1245.7 | fast wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +55.7% |
| `correction_sign_wire2` (stretch) | at most 0 count | 0 | tt wire_scale=2.0 | +0 count (difference, limit 0) | 0 | tt wire_scale=2.0 | +0 count (difference, limit 0) |
| `bias_temp_flat` | at most 5 % | 2.2953 | slow | +54.1% | 2.2953 | slow wire_scale=2.0 | +54.1% |
| `range_fast_end_cold` | at most 400 ps | 343.31 | slow temp=-40 | +14.2% | 360.68 | slow temp=-40 wire_scale=2.0 (the slow run failed: signoff sim exited 1) | +9.8% |
| `bias_pole` | at least 5 ratio | 28.792 | fast | +475.8% | 19.985 | fast wire_scale=2.0 (the tt run failed: signoff sim exited 1; the slow run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +299.7% |
| `burst_move` | at most 1 ps | 0.83 | fast fref=2500000000.0 | +17.0% | 0.723 | fast fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +27.7% |
| `lane_cell4` | at most 1 ps | 0.226 | fast fref=2500000000.0 | +77.4% | 0.257 | fast fref=2500000000.0 wire_scale=2.0 (the tt run failed: signoff sim exited 1; the fast run failed: signoff sim exited 1) | +74.3% |
| `mux_idle_runts` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | 0 | tt wire_scale=2.0 | +0 count (difference, limit 0) |
| `mux_path_skew` | at most 2 ps | 0.17 | slow | +91.5% | 0.154 | slow wire_scale=2.0 | +92.3% |
| `slave_cell4` | at most 1 ps | 0.095 | slow | +90.5% | failed at slow: not measured: 1 of 1 runs gave no value: at slow wire_scale=2.0, the command of bench slave exited with 1: RuntimeError: lane 0: tap 0's falling strobe leaves at 4.3939e-10 s, too near the select change; see build/wire2/slave_slow/spec/s...; worst of the rest 0.056 at tt wire_scale=2.0 |  |  |
| `slave_burst_shift` | at most 2 ps | 0.165 | slow | +91.8% | failed at slow: not measured: 1 of 1 runs gave no value: at slow wire_scale=2.0, the command of bench slave exited with 1: RuntimeError: lane 0: tap 0's falling strobe leaves at 4.3939e-10 s, too near the select change; see build/wire2/slave_slow/spec/s...; worst of the rest 0.199 at tt wire_scale=2.0 |  |  |
| `slave_idle_runts` | at most 0 count | 0 | tt | +0 count (difference, limit 0) | failed at slow: not measured: 1 of 1 runs gave no value: at slow wire_scale=2.0, the command of bench slave exited with 1: RuntimeError: lane 0: tap 0's falling strobe leaves at 4.3939e-10 s, too near the select change; see build/wire2/slave_slow/spec/s...; worst of the rest 0 at tt wire_scale=2.0 |  |  |
<!-- end of the margin table generated by scripts/margin_tables.py -->

The wire_scale = 1 columns are those of run AR, before K was taken at the pump's lock point and the pump table
changed. The table was not regenerated from run BE, because the generator keeps doubled-wire columns only for rows
that the doubled-wire run read, and the period-step rows came after it; run BE's figures are in the sections above.
The wire_scale = 2 columns are those of run AF, whose results file was not at hand for this edition, so they were
kept as they stood. Run AF came before the flow bench, the jitter estimate, the ripple run and the logic's part of the
power: its `power` figure is the transistors' alone, and it has no jitter, supply-ripple or flow figure. The flow
times the routed logic at its own slow and fast corners, and signoff files its figures under tt; the slow and fast
slacks are in section Logic layout. `supply_jitter` reads as not measured because slow and fast print no figure;
its tt figure is in section Supply ripple and power.

## Crossings

The sign-off corners pair ss devices with the low supply and 125 C and ff devices with the high supply and -40 C, and
the passives' spread follows the devices. `make crossings` runs each block's shortest bench once at the crossings
that the specification's ranges allow beyond them: ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, and the passives'
+15% with ff devices and -15% with ss devices. The model bench is run too, for the row `lock_range`. A crossing
replaces a row's own setting of the same parameter, so `range_fast_end_cold` runs at 125 C in the ff, 0.665 V
crossing. Each cell gives the worst figure at the crossing and signoff's judgment of the row. A cell marked "by hand"
comes from a run of the deck outside signoff, at the same settings, because signoff refused the crossing. Its figure
is read against the row's limit as met or missed, and signoff's refusal is quoted beside it.

<!-- crossing table, generated by scripts/margin_tables.py from build/crossings/results.json (run AG: make crossings at bc50956, with the slave bench at ss, 0.665 V, -40 C and at ff with passives at +15% again at 1ba212d, runs at commit 1ba212d (modified tree), bc50956); regenerate it rather than edit it -->
| blocks | bench | row | limit | ss, 0.665 V, -40 C, passives 1.15 | ff, 0.665 V, 125 C, passives 0.85 | ff, 0.735 V, -40 C, passives 1.15 | ss, 0.665 V, 125 C, passives 0.85 |
|---|---|---|---|---|---|---|---|
| bias_gen | bias | `bias_startup` | at least 1 flag | 1, met on the schematic | 1, met on the schematic | 1 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set | 1 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set |
|  |  | `bias_temp_flat` | at most 5 % | 2.2953, met on the schematic | 1.4966, met on the schematic | 0.14268 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set | 3.461 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set |
| ctrl_bias, preset_replica, delay_cell, band_decoder, line_gate | line | `band_span` | at most 1.4 ratio | 1.3348, met on the schematic | 1.3915, met on the schematic | 1.3845 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 1.2746 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `band_overlap` | at least 10 % | 10.853, met on the schematic | 19.646, met on the schematic | 16.081 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 9.0699 by hand, missed against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `range_fast_end` | at most 400 ps | 343.31, met on the schematic | 276.42, met on the schematic | 401.44 by hand, missed against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 267.41 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `range_slow_end` | at least 800 ps | 1449.4, met on the schematic | 1017.9, met on the schematic | 1668.6 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 947.91 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `band_span_wire2` (stretch) | at most 1.4 ratio | 1.3348, met on the schematic | 1.3878, met on the schematic | 1.3862 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 1.2751 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `band_overlap_wire2` (stretch) | at least 10 % | 6.9931, missed on the schematic | 15.278, met on the schematic | 11.835 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 5.2265 by hand, missed against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `range_fast_end_wire2` (stretch) | at most 400 ps | 360.68, met on the schematic | 289.11, met on the schematic | 411.89 by hand, missed against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 284.76 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `range_slow_end_wire2` (stretch) | at least 800 ps | 1673.8, met on the schematic | 1180.8, met on the schematic | 1891.3 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 1120.3 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
|  |  | `range_fast_end_cold` | at most 400 ps | 343.31, met on the schematic | 276.42, met on the schematic | 401.44 by hand, missed against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set | 261 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench line never uses {cap_scale}, which this row or its corners set |
| clk_buffer, detector_input, phase_detector, charge_pump, loop_cap | pd | `correction_sign` | at most 0 count | 0, met on the schematic | 0, met on the schematic | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set |
|  |  | `correction_sign_search` | at most 0 count | 0, met on the schematic | 0, met on the schematic | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set |
|  |  | `correction_sign_wire2` (stretch) | at most 0 count | 0, met on the schematic | 0, met on the schematic | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench pd never uses {cap_scale}, which this row or its corners set |
| dqs_buffer | slave | `quarter_tap_error` | at most 15 ps | failed: not measured: 1 of 1 runs gave no value: at slow temp=-40.0, the command of bench slave exited with 1: RuntimeError: 3 of 50 samples' master lines cannot span one period; see build/crossings/slave_slow_cold/spec/slave/slow_temp_-40.0/com... | 10.641, met on the schematic | failed: not measured: 1 of 1 runs gave no value: at fast cap_scale=1.15 res_scale=1.15, the command of bench slave exited with 1: RuntimeError: seed4: the line is -10.80 ps from one period after 8 reads; see build/crossings/slave_passives_high_f... | 9.045, met on the schematic |
|  |  | `slave_cell4` | at most 1 ps | failed: not measured: 1 of 1 runs gave no value: at slow temp=-40.0, the command of bench slave exited with 1: RuntimeError: 3 of 50 samples' master lines cannot span one period; see build/crossings/slave_slow_cold/spec/slave/slow_temp_-40.0/com... | 0.051, met on the schematic | failed: not measured: 1 of 1 runs gave no value: at fast cap_scale=1.15 res_scale=1.15, the command of bench slave exited with 1: RuntimeError: seed4: the line is -10.80 ps from one period after 8 reads; see build/crossings/slave_passives_high_f... | 0.005, met on the schematic |
|  |  | `slave_burst_shift` | at most 2 ps | failed: not measured: 1 of 1 runs gave no value: at slow temp=-40.0, the command of bench slave exited with 1: RuntimeError: 3 of 50 samples' master lines cannot span one period; see build/crossings/slave_slow_cold/spec/slave/slow_temp_-40.0/com... | 0.099, met on the schematic | failed: not measured: 1 of 1 runs gave no value: at fast cap_scale=1.15 res_scale=1.15, the command of bench slave exited with 1: RuntimeError: seed4: the line is -10.80 ps from one period after 8 reads; see build/crossings/slave_passives_high_f... | 0.161, met on the schematic |
|  |  | `slave_idle_runts` | at most 0 count | failed: not measured: 1 of 1 runs gave no value: at slow temp=-40.0, the command of bench slave exited with 1: RuntimeError: 3 of 50 samples' master lines cannot span one period; see build/crossings/slave_slow_cold/spec/slave/slow_temp_-40.0/com... | 0, met on the schematic | failed: not measured: 1 of 1 runs gave no value: at fast cap_scale=1.15 res_scale=1.15, the command of bench slave exited with 1: RuntimeError: seed4: the line is -10.80 ps from one period after 8 reads; see build/crossings/slave_passives_high_f... | 0, met on the schematic |
| div4_tspc | div | `divider_fmax` | at least 2.5 GHz | 6, met on the schematic | 6, met on the schematic | 6 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench div never uses {cap_scale}, which this row or its corners set | 6 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench div never uses {cap_scale}, which this row or its corners set |
|  |  | `divider_fmin` | at most 1.25 GHz | 0.25, met on the schematic | 0.25, met on the schematic | 0.25 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench div never uses {cap_scale}, which this row or its corners set | 0.25 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench div never uses {cap_scale}, which this row or its corners set |
| tap_mux, strobe_buffer | mux | `mux_idle_runts` | at most 0 count | 0, met on the schematic | 0, met on the schematic | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench mux never uses {cap_scale}, which this row or its corners set | 0 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench mux never uses {cap_scale}, which this row or its corners set |
|  |  | `mux_path_skew` | at most 2 ps | 0.098, met on the schematic | 0.159, met on the schematic | 0.087 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench mux never uses {cap_scale}, which this row or its corners set | 0.17 by hand, met against the limit, not judged by signoff, which refused the run: SIGNOFF ERROR: the deck of bench mux never uses {cap_scale}, which this row or its corners set |
| row `lock_range` | model | `lock_range` | at most 0 count | 0, met on the schematic | 0, met on the schematic | 2, missed on the schematic | 5, missed on the schematic |
|  |  | `bandwidth_low` | at least 0.01 ratio | 0.00855, missed on the schematic | 0.02975, met on the schematic | 0.00136, missed on the schematic | 0.01117, met on the schematic |
|  |  | `bandwidth_high` | at most 0.083333 ratio | 0.03391, met on the schematic | 0.04587, met on the schematic | 0.05843, met on the schematic | 0.02799, met on the schematic |
|  |  | `lock_time` | at most 1000 cycles | 500, met on the schematic | 604, met on the schematic | 4000, missed on the schematic | 4000, missed on the schematic |
|  |  | `jitter` | at most 1.5 ps | failed: not measured: 1 of 1 runs gave no value: at slow temp=-40.0, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, band0_gain_preset, ban... | failed: not measured: 1 of 1 runs gave no value: at fast temp=125.0 vdd=0.665, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, band0_gain_p... | failed: not measured: 1 of 1 runs gave no value: at fast cap_scale=1.15 res_scale=1.15, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, ban... | failed: not measured: 1 of 1 runs gave no value: at slow cap_scale=0.85 res_scale=0.85, no line 'jitter_rms_ps = number' was printed (only: vpreset_v, vctrl_capacitance_ff, pump_code_scaling, window_early_ps, window_late_ps, band0_pump_code, ban... |
|  |  | `bias_pole` | at least 5 ratio | 49.365, met on the schematic | 30.336, met on the schematic | 36.315, met on the schematic | 45.589, met on the schematic |
<!-- end of the crossing table generated by scripts/margin_tables.py -->

Note that signoff refuses a spread of the passives set by `--at res_scale` or `--at cap_scale` on a deck whose own
text does not read it, even where its cells do, so the passives crossings of the bias bench failed although
`bias_gen`'s resistors follow `res_scale`. The deck benches are run by hand at those crossings until signoff serves
them, and such figures are not a sign-off.

## Runs

| run | what was run |
|---|---|
| G | `.ci/run` in a clean clone of commit e7d1a68, the first loop's sign-off run |
| L | `.ci/run` in a clean clone of commit cc3df0d, with HOME empty |
| M | the model bench at tt, slow and fast at commit aa15759, on the binary ladder, which recorded the earlier `tests/cases` |
| Q | `make cases` at commit a7aabb1: the model bench (`python3 benches/loop.py --bench model`) at tt, slow and fast, which recorded `tests/cases/model_*.json` |
| P | `.ci/run` in a clean clone of commit fb602f4 beside the shared documents, with HOME empty and CI=true; 98 minutes and 551 core-minutes; its spec check failed on one pending row, which named a stretch row that gates nothing and now stands under its own key, and its faults check on the model-row fault, whose entry is now withdrawn |
| pump hand runs | operating-point scans and pd deck runs of the pump and detector at commits 3c6e454 and 0947f4a |
| R | `make cases` at commit c30454a, which recorded the earlier `tests/cases/model_*.json` |
| S | `.ci/run` in a clean clone of commit 61b42b3 beside the shared documents, with HOME empty and CI=true; its spec stage took 40 minutes and failed on one wrong-sign point at fast, a right correction that the pd bench's near-lock rule read as a runaway, and its fault stage was stopped by hand once the spec stage had failed |
| T | `.ci/run` in a clean clone of commit 62ee491, the same design with the pd bench's near-lock bound set from the pump's measured charge; SIGNOFF OPEN, 58 minutes and 332 core-minutes with `make loop` running beside it, of which the spec stage took 42 and the fault stage, every fault caught, 16 |
| pump buffer runs | `benches/charge.py --decay` at tt, slow and fast and the whole `dll_top` loop runs at tt and slow, 2.5 GHz, at commit 0a308eb |
| V | `make cases` at commit ce012e2: the model bench (`benches/model_bench.py`) at tt, slow and fast on the lanes on the master's filtered bias with the pump table it wrote, which recorded the earlier `tests/cases/model_*.json` |
| Z | `make cases` at commit ce91589: the model bench at tt, slow and fast on the summed bias generator with the pump table written from it, which recorded the present `tests/cases/model_*.json` |
| W | `.ci/run` in a clean clone of commit 3b8c118 beside the shared documents, with HOME empty and CI=true, nothing else running; 40.5 minutes, of which the spec stage took 31 and the fault stage 9. Its spec check failed only because the model_agreement row still stood on the pending list when met at every corner, and its faults check because the pump fault's pd run stopped at its operating point at tt, which commit 9fca5a0 mends; every figure of this datasheet named W comes from its spec stage |
| make loop | `make loop` in a clean clone of commit 8b096f7 with HOME empty, which drew `lock_transient.png` |
| bias runs | the bias bench (`signoff sim signoff/dll.toml bias`) at tt, slow and fast, at the corner and at -40 and 125 C at 0.665 and 0.735 V, at commit b6480af |
| line runs | the line bench (`signoff sim signoff/dll.toml line`) at tt, slow and fast at both wire loads and at -40 C, at ss, 0.665 V and -40 C, and at ff, 0.665 V and 125 C, at commit b6480af |
| X | `.ci/run` in a clean clone of commit 27e9807, the design of run W with the pd bench's static currents from sweeps; SIGNOFF OPEN, every fault caught, 48.1 minutes and 282 core-minutes (user), of which the spec stage took 34.6 and the fault stage 13.3; its slow 1.25 GHz loop bench took 30.0 minutes of CPU, 7 of them in a settling run at 4 ps that stopped 75 ns in |
| AA | `.ci/run` in a clean clone of commit 43bfc89, HOME empty, CI=true; its spec stage failed because ngspice aborted with a corrupted heap in the slow 1.25 GHz loop bench's fitted-line check (the lossless line's `abs` setting, withdrawn in commit 986d4bf), and it was stopped in its fault stage. No figure of this datasheet comes from it |
| AB | `.ci/run` in a clean clone of commit aeb2165 beside the shared documents, with HOME empty and CI=true, nothing else running; SIGNOFF OPEN, every fault caught, 41.4 minutes and 260 core-minutes, of which the spec stage took 30.9 and the fault stage 10.3; every figure named AB comes from its spec stage |
| AC | `.ci/run` in a clean clone of commit 604f820; SIGNOFF OPEN, 40.6 minutes and 257 core-minutes |
| AD | `make cases` at commit aa18b2f, after the bias generator's cascode bias change: the model bench at tt, slow and fast, which recorded the present `tests/cases/model_*.json` |
| AE | the slave bench (`signoff sim signoff/dll.toml slave`) at tt and slow at commit aa18b2f and at fast at commit bc50956, with other runs beside each, so their CPU figures read high |
| AF | `make wire2` at commit bc50956: every transistor bench at every corner with doubled wire, the model bench at slow again at commit 3150215 and the slave bench at slow again at commit 1ba212d |
| AG | `make crossings` at commit bc50956: each block's shortest bench and the model bench at the four crossings, the deck benches at the passives crossings by hand, and the slave bench at ss, 0.665 V, -40 C and at ff with passives at +15% again at commit 1ba212d |
| AH | `.ci/run` in a clean clone of commit 3ac09a8 beside the shared documents, with HOME empty and CI=true, nothing else running; SIGNOFF OPEN, every fault caught, 37.5 minutes and 253 core-minutes (user), of which the spec stage took 28.5 and the fault stage 8.7; the source of the margin table's wire_scale = 1 figures, and its slave bench read every figure of run AE again to the digits given |
| AJ | `.ci/run` in a clean clone of commit 3a01b76 beside the shared documents, with HOME empty and CI=true, with nothing beside it but unit tests of the table script; SIGNOFF FAIL, 47.8 minutes and 322 core-minutes (user). Its spec stage passed every item in 34.5 minutes; its fault stage (13.0 minutes) failed because the loop-capacitor fault's model bench at fast stopped in the jitter estimate's kick run (Design failures, section Benches), so that row read as an error, not a catch. Its tt 2.5 GHz loop bench took 24.8 minutes of CPU with the logic in the ripple run |
| AK | `.ci/run` in a clean clone of commit 552d265 beside the shared documents, with HOME empty and CI=true, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs (the loop-capacitor fault's kick run at fast fell back to a 1.5 ps step), 52.7 minutes and 354 core-minutes (user), of which the spec stage took 39.1 and the fault stage 13.3; the source of every figure named AK and of the margin table's wire_scale = 1 figures |
| AL | `.ci/run` in a clean clone of commit a40953a beside the shared documents, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs, 47.5 minutes and 315 core-minutes (user), of which the spec stage took 33.8 and the fault stage 13.4; its bench scripts took 204.5 core-minutes and the costliest, the tt 2.5 GHz loop bench, 23.2 minutes of CPU. It read the figures of this edition that run AK read (jitter, supply ripple, power, the flow) to the digits given |
| AM | `.ci/run` in a clean clone of commit 46fce38 beside the shared documents, with HOME empty, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs, 44.8 minutes and 300 core-minutes (user), of which the spec stage took 31.8 and the fault stage 12.7; its bench scripts took 181.0 core-minutes. It read the jitter, supply-ripple, power and flow figures that run AK read, to the digits given, and is the source of the margin table's wire_scale = 1 figures |
| AN | `.ci/run` in a clean clone of commit 21e239e (the even last cell, since reverted), nothing else running; SIGNOFF ERROR: the fast 1.25 GHz settling run stopped on one time point at its 3 ps step, so lock_corners read no value there; it was stopped in its fault stage once that verdict was known. Its slave and loop figures with the dummy cell input are quoted in Design failures (the even last cell) |
| AO | `.ci/run` in a clean clone of commit 1f5d8bf beside the shared documents, with HOME empty, nothing else running; SIGNOFF PASS, every fault caught, 46.1 minutes and 311 core-minutes (user), of which the spec stage took 33.9 and the fault stage 11.9; its benches are those of run AM, and its loop and model benches took 7 to 10% more CPU than there (the slave benches -2 to +14%) |
| AQ | `.ci/run` in a clean clone of commit 69119ff beside the shared documents, with HOME empty, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs, 38.1 minutes and 263 core-minutes (user), of which the spec stage took 27.8 and the fault stage 10.0; its bench scripts took 158.6 core-minutes. Every figure of the margin table read as in run AM |
| AR | `.ci/run` in a clean clone of commit 4797194 (the ripple run at every corner, its row on the worse edge) beside the shared documents, with HOME empty, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs, 41.8 minutes and 291 core-minutes (user), of which the spec stage took 31.5 and the fault stage 9.9; its bench scripts took 187.8 core-minutes. The source of the supply-ripple figures at every corner and of the margin table's wire_scale = 1 figures; every other figure of the margin table read as in runs AM and AQ |
| AS | `.ci/run` in a fresh clone of commit 5a46b1a (the design of run AR, its documents updated) beside the shared documents, with HOME empty, nothing else running; SIGNOFF PASS, every fault caught at every corner where its row runs, 34.6 minutes and 237 core-minutes (user), of which the spec stage took 25.2 and the fault stage 9.0; its bench scripts took 145.8 core-minutes, the costliest the fast 2.5 GHz loop bench at 15.4. Its supply-ripple, static-error, power and jitter figures read as in run AR; the same benches took 14 to 28% less CPU than there, the host's spread |
| match runs | `benches/match.py` at tt, slow and fast at commit 08ec313, the three at once on eight cores (the bench's first figures, which the design review quotes); tt also alone beforehand, on a text of the bench that differed only in its CPU prints, with the same figures; and again at commit 890d993, the three at once beside other runs |
| AT | CI's run of commit 2038b39 on submission: SIGNOFF FAIL on spec after 46.4 minutes, the 2.5 GHz loop bench gave no value at any corner (at tt the logic's outputs stayed low), since signoff's own ngspice init hid the patched shim from the logic's build (Design failures, section Benches). No figure of this datasheet comes from it |
| AU | `.ci/run` in a clean clone of commit 704c776 beside the shared documents, with HOME empty, nothing else running; SIGNOFF FAIL on spec after 45.7 minutes: the slow 2.5 GHz loop bench built no logic, since Verilator's lint stopped the host at band 0 (Design failures, section Benches); every other item read as in run AV. No figure of this datasheet comes from it |
| AV | `.ci/run` in a clean clone of commit 9e85caf beside the shared documents, with HOME empty, nothing else running; SIGNOFF OPEN, 37 of 43 spec items passed and the six missed rows of the match bench pending, every fault caught, 48.1 minutes and 341.5 core-minutes (user), of which the spec stage took 35.9 and the fault stage 11.5; its bench scripts took 224.8 core-minutes, the costliest the fast match bench at 21.0. The source of every figure named AV |
| AW | `.ci/run` in a fresh clone of commit be6d5a2 (the design of run AV, its build log read once and its documents updated) beside the shared documents, with HOME empty, nothing else running; SIGNOFF OPEN with the same six rows pending, every fault caught, 48.9 minutes and 347.2 core-minutes (user), of which the spec stage took 36.9 and the fault stage 11.5; its bench scripts took 229.2 core-minutes, the costliest the fast match bench at 21.4. Every figure named AV read the same in it |
| BC | `.ci/run` in a clean clone of commit 8711f24 (codes 8, 7, 6, 5, 4, 3, 3, 3 on the 200 fF capacitor) beside the shared documents, with HOME empty; its spec stage read 37 of 45 items in 44.3 minutes, the match bench stopping at tt and fast, and it was stopped in its fault stage. Its slow match figures are quoted in Design failures, Loop |
| BD | `.ci/run` in a clean clone of commit 84df4eb (the 270 fF capacitor); its spec stage failed on correction_sign at slow after 46.9 minutes, and it was stopped in its fault stage |
| BE | `.ci/run` in a clean clone of commit 02adc99 beside the shared documents, with HOME empty, nothing else running; SIGNOFF FAIL only because the pending row of match_static_nominal, met at every corner, still stood (the list no longer holds it): 40 of 46 spec items passed with the five missed match rows pending, every fault caught, 57.5 minutes, of which the spec stage took 42.6 and the fault stage 14.1; its bench scripts took 256.7 core-minutes (the run stopped before its total CPU was printed). The source of every figure named BE |
| period-step hand run | `benches/period_step.py --corner fast` by hand on the design of commit 90eea46 (pump codes 11, 9, 8, 6, 5, 5, 4, 4), its pump staircase over the default errors; the same run with code 6 read every figure of run AY to the digits given |
| AX | `make cases` at commit 0018991: the model bench at tt, slow and fast on the pump table centred on the bandwidth limits, whose parameters `tests/cases/model_*.json` hold |
| AY | `signoff sim signoff/dll.toml period_step --corner fast` at commit 9ce4a67, nothing else running; 8.1 minutes of CPU |
| AZ | `make cases` at commit c0e1d30: the model bench at tt, slow and fast on a 340 fF loop capacitor with codes 14, 12, 10, 8, 6, 6, 5, 5, a design tried and left (Design failures, Loop) |
| BA | `make cases` at commit 96cacfc: the model bench at tt, slow and fast on a 270 fF loop capacitor with codes 11, 9, 8, 6, 5, 5, 4, 4, a design tried and left |
| BB | `signoff sim signoff/dll.toml period_step --corner fast` at commit f7bbc1d, on the design of run BA |
| pd hand run | `signoff sim signoff/dll.toml pd --corner slow` on the 200 fF capacitor at commit 96cacfc's tree with the capacitor set back, for the design failure of the 270 fF capacitor |
| BF | the line bench's deck by hand, outside signoff with signoff's header, on the circuits of commit efadbf6: ss, tt and ff devices with passives at +15%, nominal and -15%, at 0.665, 0.7 and 0.735 V and at -40, 25 and 125 C, and the two passives crossings; its figures at the signoff settings match signoff's to the digits given |
| BG | `signoff sim signoff/dll.toml line --corner tt` and `--corner fast` on the circuits of commit efadbf6 with the row `band_span_hot_high_supply`, nothing else running |
| BH | the line bench's deck by hand as in run BF, with three control-current tails in ctrl_bias and the preset replica's copy (14 lvt fins; 12 lvt and 9 rvt; 11 lvt and 9 rvt), at ff and tt at 0.735 V and 125 C, the fast corner, ss at 0.665 V at -40 and 125 C with passives at +15% and at 125 C with -15%, and, for the third, doubled wire at ss, 0.665 V, at both temperatures; designs tried and left (Design failures, delay_cell and ctrl_bias) |
| BI | `make cases` at commit 9750f01, after a comment in ctrl_bias changed the design's digest: every figure of `tests/cases/model_*.json` as in run AX, only the run and the digest rewritten; 6.3 minutes, 40.2 core-minutes |
| BJ | `.ci/run` in a clean clone of commit 9750f01 beside the shared documents, with HOME empty, nothing else running; SIGNOFF FAIL after 50.1 minutes: the logic and match benches refused `tests/cases/model_*.json`, recorded before a comment in ctrl_bias changed the design's digest (run BI mended it); every other item of the spec stage passed except the pending `band_span_hot_high_supply`, 1.4139 and 1.4353 at tt and fast |
| BK | `.ci/run` in a clean clone of commit 87f7fab beside the shared documents, with HOME empty; SIGNOFF OPEN, 40 of 46 spec items passed and the six missed rows pending (`band_span_hot_high_supply` 1.4139 and 1.4353 at tt and fast, and the five match rows as in run BE), every fault caught, 57.6 minutes, of which the spec stage took 45.2 and the fault stage 11.6, and its bench scripts 275.7 core-minutes. A run started a minute before it in a clone that was then removed ran its unit tests beside its first minute and failed them |

## Known limits of this edition

The loop's own matching misses its budgets: over 50 seeds of the specification's mismatch the worst die's static phase
error reaches 16.83 ps against the 10 ps limit, up and dn differ by up to 34.9%, and K reaches 0.666 at fast against
0.40 (run BE, section The loop's own matching). The pump table that keeps the loop's bandwidth under 1/12 at fast
runs the pump a quarter lower than the earlier one, which read 11.10 to 11.45 ps. CI's run took 57.5 minutes, over its
45-minute bound (run BE, section Simulation cost). The lanes follow a change of the master's bias with their filters'
40 to 55 ns, so they may be used only once `lanes_ready` reads 1, up to 1,120 reference cycles after reset. The fixed current
is flat over temperature but still follows the resistors, so K over the lock points runs from 0.071 at slow to 0.342
at fast, 16 and 17% inside the bandwidth limits, and on transistors at fast the period-step run's larger step reads a
bandwidth of 0.0809 of the reference against 1/12, 3% in hand. At ss, 0.665 V and -40 C the smallest bandwidth is
0.0081 of the reference against 1/100. The line's fast end at fast leaves band 1
at `vpreset` only 5% over half a period at 1.25 GHz, which the search needs. Band spans at the two crossings lie 0.003
and 0.011 outside the design's 1.30 to 1.38, and at 0.735 V and 125 C they reach 1.414 at tt and 1.435 with
ff devices against the limit of 1.4 (section Bands). The lock window reaches 9.2 ps on the late side at fast and 19.0 ps at
slow. With doubled wire the overlap at slow is 8.8%. Of the crossing runs, only the bias bench has run at all four,
and signoff refused its two passives crossings, so no block has run with the passives' spread against the devices. The
random jitter is an estimate from sensitivities and device noise, with the kit's model cards silent on flicker, and it
leaves out the clock buffer, line gate, detector, the pump's idle legs, the loop capacitor and the reference's own
jitter. The logic's power is a gate-level estimate at a stated toggle rate.
The open items are listed in `signoff/pending`.
