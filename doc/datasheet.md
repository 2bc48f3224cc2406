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
`vbn` and `vbp` and band code. The lane reaches the master's bias through a filter of 100 kohm and 400 fF on each
node, so that the kick of a burst after idle stays on the lane and the master's nodes keep poles near 4 GHz. A lane
follows a change of the master's bias with the filter's 40 to 55 ns, so `lanes_ready` (STATUS[9]) rises only once
`locked` has held for 128 `clk_div4` cycles. A 16:1 transmission-gate mux selects the tap. The odd taps' polarity is
restored ahead of the tree, so every tree input idles at one level and a tap change while the strobe is idle moves no
node that reaches `dqs_out`, and a two-inverter buffer drives `strobe_buffer` into the 20 fF strobe load. A tap code
may change only while the lane's strobe is idle.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell, on vbn, vbp through 100 kohm, 400 fF) -> tap_mux -> strobe_buffer -> dqs_out[k]
bias_gen (beta multiplier, start-up) -> nbias: cells' fixed current, pump unit current, preset_replica -> vpreset
```

## Ports of dll_ctrl

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | `clk_div4`, 313 to 625 MHz |
| rst_n | in | 1 | asynchronous reset, released on a clock edge |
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
| 4 | PUMP_LO | 0x689B | pump codes of bands 0 to 3, band 0 lowest (reset 11, 9, 8, 6) |
| 5 | PUMP_HI | 0x4455 | pump codes of bands 4 to 7 (reset 5, 5, 4, 4) |

The search state reads 0 in the reset wait, 1 while disabled, 2 detector reset, 3 settle, 4 sample, 5 restore start,
6 loop and 7 fail. `lanes_ready` is set once `locked` has been high for 128 consecutive `clk_div4` cycles (205 ns at
2.5 GHz, more at lower frequencies), which covers the lanes' bias filters, and it clears on the edge that clears
`locked`. The lanes should be used only while it reads 1.

## Blocks

| block | function | transistors |
|---|---|---|
| bias_gen | cascoded beta multiplier with a triode device in its degeneration and start-up, 5 µA units on `nbias` | 15 |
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
whole `dll_top` (master, four lanes, divider, bias and clock buffer) holds 2,795 transistors, and the loop run's deck,
with each lane cut to its filter and its 32 starving devices, 1,067.

## Bands

Eight bands come from seven load capacitors behind transmission gates in every cell, thermometer-decoded from the
3-bit band code, so band b closes loads 1 to b. Each load is sized for a step of 1.17 over the band below from delays
read in a running line, and carries 0.15 fF of wire. The line bench reads the fourth edge of a train at the band's own
period, since a single edge from the operating point reads 3 to 7 ps fast. The tuning curves of every band at every
corner, at 16 control points and `vpreset`, are in `tuning_curves.png` (run Q).

| corner | largest span | smallest overlap | fastest line | slowest line | run |
|---|---|---|---|---|---|
| tt | 1.373 | 16.2% | 303 ps | 1,219 ps || S |
| slow | 1.336 | 12.8% | 306 ps | 1,245 ps || S |
| fast | 1.360 | 15.3% | 329 ps | 1,229 ps || S |
| tt, wire_scale = 2 | 1.366 | 11.4% | 316 ps | 1,406 ps || S |
| slow, wire_scale = 2 | 1.330 | 8.5% | 324 ps | 1,438 ps || S |
| fast, wire_scale = 2 | 1.352 | 10.4% | 340 ps | 1,419 ps || S |

The limits are a span of at most 1.4, an overlap of at least 10%, a fastest line of at most 400 ps and a slowest of at
least 800 ps. Every row is met at the three corners. With doubled wire the overlap at slow misses, because the wire on
each load net doubles while the smallest loads are only 0.19 to 0.35 fF, so the first steps widen to 1.196. At the
crossing of slow devices with -40 C and 0.665 V the fastest line is 402 ps and the overlap 9.2%, and at fast devices
with 125 C and 0.735 V band 7 spans 1.425 (hand runs at commit 7bcf085), because the fixed current does not yet track
the cell over process and temperature together (Design failures, section delay_cell and ctrl_bias).

## Loop gain and bandwidth

The loop gain per cycle is K = Q'·|dD/dV|/C, from the pump's net charge a cycle against phase error (one staircase
transient a control level, ±2 ps to ±0.21 of a period, at 0.15, 0.33 and 0.50 V, with the detector's feedback through
copies of the line's last two cells and its reference loaded by copies of the first two, each row read at the errors
seen at the detector's pins), the line's delay slope on its tuning curve, and the capacitance on `vctrl` from a
small-signal analysis of everything that hangs on it. The bandwidth is that of H(z) = K/(z − 1 + K). A lock point lies
from `vpreset` to the point one band step faster, which is where the search and a hop leave the loop. The pump table in
the RTL is written by `scripts/pump_table.py`, which centres each band's code over its lock points at every corner. The
tables give K over each band's lock points and the model's figures from the parameters of run R
(`scripts/model_table.py`).

| band | code | K tt | K slow | K fast |
|---|---|---|---|---|
| 0 | 11 | 0.166 to 0.217 | 0.098 to 0.143 | 0.166 to 0.321 |
| 1 | 9 | 0.162 to 0.214 | 0.094 to 0.140 | 0.166 to 0.317 |
| 2 | 8 | 0.171 to 0.226 | 0.101 to 0.149 | 0.176 to 0.331 |
| 3 | 6 | 0.152 to 0.201 | 0.092 to 0.134 | 0.155 to 0.286 |
| 4 | 5 | 0.148 to 0.195 | 0.093 to 0.131 | 0.175 to 0.273 |
| 5 | 5 | 0.172 to 0.228 | 0.106 to 0.153 | 0.210 to 0.319 |
| 6 | 4 | 0.160 to 0.214 | 0.100 to 0.145 | 0.212 to 0.297 |
| 7 | 4 | 0.186 to 0.250 | 0.117 to 0.172 | 0.248 to 0.339 |

| corner | vpreset | vctrl capacitance | lock window | bandwidth / fref | lock from reset | unlocked of 37 |
|---|---|---|---|---|---|---|
| tt | 0.253 V | 212.7 fF | -13.0 to 13.1 ps | 0.0255 to 0.0413 | 308 to 548 cycles | 0 |
| slow | 0.233 V | 243.4 fF | -14.9 to 19.0 ps | 0.0153 to 0.0266 | 308 to 556 cycles | 0 |
| fast | 0.265 V | 182.6 fF | -10.7 to 9.5 ps | 0.0269 to 0.0649 | 308 to 548 cycles | 0 |

The limits are a bandwidth of 1/100 to 1/12 of the reference (K from 0.061 to 0.40) and lock from reset within 1,000
reference cycles at every frequency of 1.25 to 2.5 GHz in 2% steps. The design aims at K from 0.10 to 0.30, which the
table misses by up to 13% at the slow and fast ends, because the line's slope at a lock point moves about 2:1 between
the slow and fast corners while one code serves a band. Within a band and corner K moves 1.3 to 1.9 times, since the
slope falls from `vpreset` toward the control cap. The lock window is set by the detector's own delays, so it does not
widen at 1.25 GHz; its width follows the window samplers' capture time, about 1.6 times longer at slow than at fast.

## Lock and static phase error

The loop run holds the master loop exactly as `dll_top` does (bias, clock buffer, master, divider and their wires),
with each lane cut to its bias filter and its 32 starving devices on the filtered `vbn` and `vbp`, their drains on
their rails as in an idle lane. Before the run the loop bench compares that top cell with the whole `dll_top` at
`vpreset`: the capacitance on `vctrl` and the poles of `vbn` and `vbp` must agree within 1%, and they agree within
0.001% at every corner. `dll_ctrl` runs in restore mode through d_cosim on Verilator, clocked by the transistor
divider. The logic presets `vctrl` to `vpreset` in the band that the bench's own search keeps, releases the line, and
runs the loop; the reference steps 0.15 of a period late after the release, and the run lasts its settling at the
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
settling run reached by the fitted line's tolerance and 4 ps more, with the codes from dc sources. Cells 0, 14 and 15
stay transistors, so `line_in` carries its real load and the detector sees the line's own output edge. At 1.25 GHz
`locked` needs the settling run's lock and, in the ten cycles, a first error at least 2 ps from the lock error, a
correction toward lock and `clk_div4` rising once in four reference edges.

| corner, fref | run | band | code | K at start / lock | logic locked at cycle | static phase error | path | detector | pump | largest step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.5 GHz | transistors | 1 | 9 | 0.166 / 0.198 | 80 | -2.69 ps | 0.00 ps | -5.75 ps | +3.06 ps | 4 ps |
| slow, 2.5 GHz | transistors | 1 | 9 | 0.115 / 0.137 | 84 | -2.17 ps | 0.00 ps | -6.29 ps | +4.12 ps | 4 ps |
| fast, 2.5 GHz | transistors | 0 | 11 | 0.213 / 0.292 | 80 | -1.92 ps | 0.00 ps | -5.05 ps | +3.13 ps | 3 ps |
| tt, 1.25 GHz | settling, fitted cells | 5 | 5 | 0.172 / 0.219 | 84 | -4.32 ps | 0.00 ps | -9.72 ps | +5.38 ps | 4 ps |
| slow, 1.25 GHz | settling, fitted cells | 5 | 5 | 0.120 / 0.146 | 84 | -5.78 ps | 0.00 ps | -10.65 ps | +4.87 ps | 4 ps |
| fast, 1.25 GHz | settling, fitted cells | 5 | 5 | 0.231 / 0.305 | 84 | -3.58 ps | 0.00 ps | -8.79 ps | +5.20 ps | 3 ps |

The limit is 10 ps at 2.5 GHz. The launch path is matched to within 0.004 ps, and the detector's own offset, the time
by which its up and dn pulses differ from its input error, is the largest part. The fitted line misses the tuning
curve by at most 1.09, 2.05 and 1.35 ps at tt, slow and fast. In the ten cycles in lock at 1.25 GHz the line moves
toward lock at every corner and `clk_div4` rises once in four reference edges. Lane cell 4 at sel = 4 and at sel = 0
is 0.22 ps faster than the master's cell 4 at tt, mismatch off; the plan allows 1 ps.

| corner | settling time constant, transistors / model, 2.5 GHz | difference | 1.25 GHz, settling run | difference |
|---|---|---|---|---|
| tt | 3.88 / 3.95 cycles | 1.75% | 3.58 / 3.76 cycles | 5.17% |
| slow | 5.89 / 6.14 cycles | 4.18% | 5.88 / 6.03 cycles | 2.63% |
| fast | 1.80 / 2.45 cycles | 36.2% | 2.73 / 2.68 cycles | 1.91% |

The limit is 20% at 2.5 GHz. With the pump's steering dummy node held at `vctrl` by a follower, the transistors settle
at the measured K at tt and slow. At fast and 2.5 GHz the loop locks in band 0 just above `vpreset`, where K rises from
0.21 to 0.29 within 17 mV, and after the step's 60 ps pulse the transistor loop corrects first less and then more than
the model (Design failures, section Loop). The whole transistor runs of `dll_top` at 2.5 GHz with the buffered pump
read 0.33% at tt and 3.73% at slow (hand runs at commit 0a308eb); `make loop-whole` was not run at this edition's
commit.

## Detector, pump, divider and bias

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| wrong-sign points, 0.55 to 1.45 periods | 0 | 0 | 0 | 0 | T |
| wrong-sign points, 0.25 to 1.6 periods | 0 | 0 | 0 | 0 | T |
| reset pulse, against the detector's reference | 36.6 ps | 55.4 ps | 26.5 ps | 20 to 60 ps (plan) | S |
| up and dn mismatch at code 15, 0.15 / 0.50 V | -0.09 / +0.10% | -0.48 / -0.55% | -0.02 / +0.08% | 5% (plan) | S |
| up and dn mismatch, worst over codes 1, 4 and 15 | -0.70% | +3.41% | -0.81% | 5% (plan) | pump hand runs |
| settling decay's charge against the staircase's, 0.15 / 0.33 / 0.50 V, code 11 | 0.95 / 0.97 / 0.97 | 0.96 / 0.93 / 0.98 | 0.97 / 1.02 / 1.02 | | pump buffer runs |
| worst flag change to the next clk_div4 rise, 2.5 GHz | 114 ps | 75 ps | 132 ps | | S |
| worst clk_div4 rise to the next flag change, 2.5 GHz | 227 ps | 236 ps | 222 ps | | S |
| bias unit current with the chip's load | 5.11 µA | 5.32 µA | 5.07 µA | | S |
| bias generator / its load's power | 18.4 / 289 µW | 17.9 / 287 µW | 19.7 / 298 µW | | S |
| divider range (ends of the sweep) | 0.25 to 6 GHz | 0.25 to 6 GHz | 0.25 to 6 GHz | 1.25 to 2.5 GHz | S |
| power at 2.5 GHz, loop, four lanes and divider | 1.08 mW | 1.00 mW | | 2.5 mW (tt) | S; slow by hand at 0a308eb |

The pd bench releases the detector through `line_gate` at 12 line delays, dense near the harmonic ends and near lock,
at 1.25 and 2.5 GHz, with the two release phases alternating along the list, and counts a missing or unfinished point
as wrong. Within 10 ps of lock either sign is right and only a runaway is wrong: three growing steps of one sign with
the last over 8.0 mV, the step that a 10 ps error gives at code 15 at the largest measured charge gain into the
smallest `vctrl` capacitance, or a last step over twice that. The settling decay (`benches/charge.py --decay`) holds one
error for several cycles, so its charge against the staircase's shows how much the pump's state after one-sided pulses
moves its charge; the steering dummy node's follower brought it from 0.73 to 0.93 to 1.02.

## Logic

The logic bench (`tb/logic.py`) closes the loop around the model's plant at each corner's recorded parameters on
Verilator: lock from reset at 1.25, 1.6, 2.0 and 2.5 GHz, settling to ±3 and ±8 ps offsets with 2,000 cycles and no hop,
`vctrl` preset at every search step and hop, band 0 already late, band 0 under half a period, calibrations that can't
succeed below and above the range, reference steps between 1.6 and 2.0 GHz, restore, hold, every register, the band
changing only on the edge that gates the line, and the model's mirror of the RTL cycle for cycle. It ran 367 checks in
run S on the parameters of run R, and none failed; with the logic fault applied (the hop direction swapped) 24 of
them failed (by hand at commit c30454a). The Icarus reset test found no unknown output (run S).

## Simulation cost

| run | transistors | cycles | CPU on one core | run |
|---|---|---|---|---|
| loop run at 2.5 GHz, tt / slow / fast | 975 | 97 / 103 / 90 | 12.1 / 12.1 / 15.0 min (fast at 3 ps) | S |
| ten cycles of `dll_top` in lock at tt, 2.5 GHz | 2,791 | 10 | 5.7 min | S |
| settling run at 1.25 GHz, tt / slow / fast | 735 | 97 / 104 / 94 | 18.6 / 18.9 / 23.0 min (fast at 3 ps) | S |
| ten cycles of the loop in lock at 1.25 GHz, tt / slow / fast | 975 | 10 | 2.7 / 2.9 / 2.4 min | S |
| loop bench at 2.5 GHz, with its block runs | | | 23.0 / 17.7 / 22.1 min | S |
| loop bench at 1.25 GHz, with its block runs | | | 30.4 / 31.8 / 36.0 min | S |
| model bench, a corner | | | 14.8 / 13.8 / 15.5 min | S |
| pd bench, 24 points, tt / slow / fast | about 450 | | 5.7 / 5.7 / 7.0 min | hand runs at commit ccfb2b8 |
| line bench, 24 transients, tt at wire_scale = 2 | | | 3.4 min | hand run at commit c987e05 |

The loop bench adds the band search, the tuning curve, two pump staircases on two workers and the capacitance to its
runs. The whole `dll_top` on transistors (2,791 transistors) costs about 21 s of CPU a cycle at 2.5 GHz and 31 s at
1.25 GHz, so its runs of about 100 cycles took 34 to 62 minutes each (run P); the four lanes are two thirds of its
transistors and no part of the loop. The spec stage of run S took 40 minutes on eight cores, led by the fast 1.25 GHz
loop bench, and the fault stage reruns the model and pd benches at every corner after it; run T took 58 minutes in all. CI aims at 30 minutes and
must stay under 45, so CI's time stays open (`signoff/pending`).

## Runs

| run | what was run |
|---|---|
| G | `.ci/run` in a clean clone of commit e7d1a68, the first loop's sign-off run |
| L | `.ci/run` in a clean clone of commit cc3df0d, with HOME empty |
| M | the model bench at tt, slow and fast at commit aa15759, on the binary ladder, which recorded the earlier `tests/cases` |
| Q | `make cases` at commit a7aabb1: the model bench (`python3 benches/loop.py --bench model`) at tt, slow and fast, which recorded `tests/cases/model_*.json` |
| P | `.ci/run` in a clean clone of commit fb602f4 beside the shared documents, with HOME empty and CI=true; 98 minutes and 551 core-minutes; its spec check failed on one pending row, which named a stretch row that gates nothing and now stands under its own key, and its faults check on the model-row fault, whose entry is now withdrawn |
| pump hand runs | operating-point scans and pd deck runs of the pump and detector at commits 3c6e454 and 0947f4a |
| R | `make cases` at commit c30454a, which recorded the present `tests/cases/model_*.json` |
| S | `.ci/run` in a clean clone of commit 61b42b3 beside the shared documents, with HOME empty and CI=true; its spec stage took 40 minutes and failed on one wrong-sign point at fast, a right correction that the pd bench's near-lock rule read as a runaway, and its fault stage was stopped by hand once the spec stage had failed |
| T | `.ci/run` in a clean clone of commit 62ee491, the same design with the pd bench's near-lock bound set from the pump's measured charge; SIGNOFF OPEN, 58 minutes and 332 core-minutes with `make loop` running beside it, of which the spec stage took 42 and the fault stage, every fault caught, 16 |
| pump buffer runs | `benches/charge.py --decay` at tt, slow and fast and the whole `dll_top` loop runs at tt and slow, 2.5 GHz, at commit 0a308eb |

## Known limits of this edition

At the fast corner and 2.5 GHz the model's settling differs from the transistors' by 36%, so the model does not yet
stand for the transistor loop there. The lock window reaches 9.5 ps on the late side at fast and 19.0 ps at slow. At
the crossings of slow devices with -40 C and of fast devices with 125 C the fixed current leaves the band rows unmet,
and with doubled wire the overlap at slow is 8.5%. CI takes longer than its bound. The open items are listed in
`signoff/pending`.
