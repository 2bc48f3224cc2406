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

Each slave lane takes its own strobe on `dqs_in`, through `dqs_buffer`, into a line of the same cells biased from its
own `ctrl_bias` on the shared `vctrl` and band code. A 16:1 transmission-gate mux selects the tap, restores the polarity
of odd taps, and drives `strobe_buffer` into the 20 fF strobe load. A tap code may change only while the lane's strobe
is idle.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell) -> tap_mux -> strobe_buffer -> dqs_out[k] (20 fF)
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
| 2 | STATUS | 0 | locked [0], loss of lock [1] (sticky, write 1 to clear), cal_fail [2], band [5:3], search state [8:6] |
| 3 | TAP | 0x4444 | four 4-bit tap codes, lane 0 lowest |
| 4 | PUMP_LO | 0x689B | pump codes of bands 0 to 3, band 0 lowest (reset 11, 9, 8, 6) |
| 5 | PUMP_HI | 0x4455 | pump codes of bands 4 to 7 (reset 5, 5, 4, 4) |

The search state reads 0 in the reset wait, 1 while disabled, 2 detector reset, 3 settle, 4 sample, 5 restore start,
6 loop and 7 fail.

## Blocks

| block | function | transistors |
|---|---|---|
| bias_gen | cascoded beta multiplier with a triode device in its degeneration and start-up, 5 µA units on `nbias` | 15 |
| ctrl_bias | 35 µA fixed plus capped control current to `vbn` and `vbp`, one a line | 7 |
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
| tap_mux | 16:1 tree with polarity restore | 78 |
| strobe_buffer | two-stage buffer into 20 fF | 4 |

The loop deck (master, four lanes, divider, bias and clock buffer) holds 2,775 transistors (run P).

## Bands

Eight bands come from seven load capacitors behind transmission gates in every cell, thermometer-decoded from the
3-bit band code, so band b closes loads 1 to b. Each load is sized for a step of 1.17 over the band below from delays
read in a running line, and carries 0.15 fF of wire. The line bench reads the fourth edge of a train at the band's own
period, since a single edge from the operating point reads 3 to 7 ps fast. The tuning curves of every band at every
corner, at 16 control points and `vpreset`, are in `tuning_curves.png` (run Q).

| corner | largest span | smallest overlap | fastest line | slowest line | run |
|---|---|---|---|---|---|
| tt | 1.373 | 16.2% | 303 ps | 1,219 ps | P |
| slow | 1.336 | 12.8% | 306 ps | 1,245 ps | P |
| fast | 1.360 | 15.3% | 329 ps | 1,229 ps | P |
| tt, wire_scale = 2 | 1.366 | 11.4% | 316 ps | 1,406 ps | P |
| slow, wire_scale = 2 | 1.330 | 8.5% | 324 ps | 1,438 ps | P |
| fast, wire_scale = 2 | 1.352 | 10.4% | 340 ps | 1,419 ps | P |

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

The transistor loop runs the master, four lanes, the divider and the bias with `dll_ctrl` in restore mode through
d_cosim on Verilator, clocked by the transistor divider. The logic presets `vctrl` to `vpreset` in the band that the
bench's own search keeps, releases the line, and runs the loop; the reference steps 0.15 of a period late after the
release, and the run lasts its settling at the measured K and the logic's lock detection. `locked` needs the phase
error steady inside 5% of the period for the last 20 cycles and the logic's locked flag. The static phase error is the
mean of t(line out) − t(line in) − T over the last ten cycles, and splits into the launch path (the line's input
against the detector's reference), the detector (its pulse-width difference against its input error) and the pump
(the pulse-width difference at which up and dn carry equal charge). Run P.

| corner, fref | band | code | K at start / lock | logic locked at cycle | static phase error | path | detector | pump | largest step |
|---|---|---|---|---|---|---|---|---|---|
| tt, 2.5 GHz | 1 | 9 | 0.176 / 0.213 | 88 | -2.59 ps | 0.00 ps | -5.88 ps | +3.29 ps | 4 ps |
| slow, 2.5 GHz | 1 | 9 | 0.119 / 0.142 | 88 | -2.18 ps | 0.00 ps | -6.39 ps | +4.21 ps | 4 ps |
| fast, 2.5 GHz | 0 | 10 | 0.210 / 0.291 | 80 | -1.89 ps | 0.00 ps | -5.08 ps | +3.20 ps | 3 ps |
| tt, 1.25 GHz | 5 | 4 | 0.144 / 0.184 | 92 | -3.61 ps | 0.00 ps | -10.41 ps | +6.80 ps | 4 ps |
| slow, 1.25 GHz | 5 | 4 | 0.099 / 0.122 | 92 | -5.49 ps | 0.00 ps | -10.54 ps | +5.05 ps | 4 ps |
| fast, 1.25 GHz | 5 | 4 | 0.195 / 0.259 | 92 | -2.19 ps | 0.00 ps | -9.55 ps | +7.36 ps | 3 ps |

The limit is 10 ps at 2.5 GHz. The launch path is matched to within 0.004 ps, and the detector's own offset, the time
by which its up and dn pulses differ from its input error, is the largest part. Lane cell 4 at sel = 4 and at sel = 0
is 0.16 to 0.30 ps faster than the master's cell 4, mismatch off (run P); the plan allows 1 ps.

The model's settling time constant after the step is 51.0%, 31.7% and 36.2% from the transistors' at 2.5 GHz (tt, slow, fast; limit
20%). The transistors settle slower than the model's K because the pump's steering dummy node is not held at `vctrl`
and returns part of each pulse's charge on the next switching; a diagnostic deck that held the node at `vctrl` brought
the figure to 8.3% at tt (Design failures, section charge_pump).

## Detector, pump, divider and bias

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| wrong-sign points, 0.55 to 1.45 periods | 0 | 0 | 0 | 0 | P |
| wrong-sign points, 0.25 to 1.6 periods | 0 | 0 | 0 | 0 | P |
| reset pulse, against the detector's reference | 36.5 ps | 55.4 ps | 26.5 ps | 20 to 60 ps (plan) | P |
| up and dn mismatch at code 15, 0.15 / 0.50 V | -0.09 / +0.10% | -0.34 / -0.54% | -0.02 / +0.08% | 5% (plan) | P |
| up and dn mismatch, worst over codes 1, 4 and 15 | -0.70% | +3.41% | -0.81% | 5% (plan) | pump hand runs |
| worst flag change to the next clk_div4 rise, 2.5 GHz | 111 ps | 80 ps | 137 ps | | P |
| worst clk_div4 rise to the next flag change, 2.5 GHz | 225 ps | 233 ps | 220 ps | | P |
| bias unit current with the chip's load | 5.11 µA | 5.32 µA | 5.07 µA | | P |
| bias generator / its load's power | 18.4 / 289 µW | 17.9 / 287 µW | 19.7 / 298 µW | | P |
| divider range (ends of the sweep) | 0.25 to 6 GHz | 0.25 to 6 GHz | 0.25 to 6 GHz | 1.25 to 2.5 GHz | P |
| power at 2.5 GHz, loop, four lanes and divider | 1.06 mW | 0.98 mW | 1.12 mW | 2.5 mW (tt) | P |

The pd bench releases the detector through `line_gate` at 12 line delays, dense near the harmonic ends and near lock,
at 1.25 and 2.5 GHz, with the two release phases alternating along the list, and counts a missing or unfinished point
as wrong. Within 10 ps of lock either sign is right and only a runaway is wrong.

## Logic

The logic bench (`tb/logic.py`) closes the loop around the model's plant at each corner's recorded parameters on
Verilator: lock from reset at 1.25, 1.6, 2.0 and 2.5 GHz, settling to ±3 and ±8 ps offsets with 2,000 cycles and no hop,
`vctrl` preset at every search step and hop, band 0 already late, band 0 under half a period, calibrations that can't
succeed below and above the range, reference steps between 1.6 and 2.0 GHz, restore, hold, every register, the band
changing only on the edge that gates the line, and the model's mirror of the RTL cycle for cycle. It ran 361 checks in
run P, of which 4 failed: the cases of a loop settled 8 ps late at tt and fast never lock, because the lock window of
the parameters of run Q ends at +7.1 and +5.5 ps (Design failures, section phase_detector and line_gate). The Icarus
reset test found no unknown output (run P).

## Simulation cost

| run | transistors | cycles | CPU on one core | run |
|---|---|---|---|---|
| loop run at 2.5 GHz, tt / slow / fast | 2,775 | 97 / 103 / 90 | 33.9 / 31.7 / 35.7 min (fast at 3 ps) | P |
| loop run at 1.25 GHz, tt / slow / fast | 2,775 | 99 / 109 / 96 | 51.3 / 48.9 / 62.2 min (fast at 3 ps) | P |
| loop bench at 2.5 GHz, with its block runs | | | 40.5 / 37.9 / 43.4 min | P |
| loop bench at 1.25 GHz, with its block runs | | | 60.3 / 58.9 / 73.4 min | P |
| model bench, a corner | | | 23.4 / 21.8 / 23.8 min | P |
| pd bench, 24 points, at tt / fast | about 450 | | 13 / 22 s a point | hand runs at commit f444e5e |
| line bench, 24 transients, tt at wire_scale = 2 | | | 3.4 min | hand run at commit c987e05 |

The loop bench adds the search probe, the tuning curve, two pump staircases and the capacitance to its transient.
The thermometer ladder and the logic's lock detection made every loop run longer: the loop deck holds 887 more
transistors than the binary ladder's, and a run lasts about 90 to 100 cycles. The spec stage of run P took 79 minutes on eight cores, led by the fast 1.25 GHz loop bench. CI aims at 30 minutes and must
stay under 45, so CI's time stays open (`signoff/pending`).

## Runs

| run | what was run |
|---|---|
| G | `.ci/run` in a clean clone of commit e7d1a68, the first loop's sign-off run |
| L | `.ci/run` in a clean clone of commit cc3df0d, with HOME empty |
| M | the model bench at tt, slow and fast at commit aa15759, on the binary ladder, which recorded the earlier `tests/cases` |
| Q | `make cases` at commit a7aabb1: the model bench (`python3 benches/loop.py --bench model`) at tt, slow and fast, which recorded `tests/cases/model_*.json` |
| P | `.ci/run` in a clean clone of commit fb602f4 beside the shared documents, with HOME empty and CI=true; 98 minutes and 551 core-minutes; its spec check failed on one pending row, which named a stretch row that gates nothing and now stands under its own key, and its faults check on the model-row fault, whose entry is now withdrawn |
| pump hand runs | operating-point scans and pd deck runs of the pump and detector at commits 3c6e454 and 0947f4a |

## Known limits of this edition

The model's settling differs from the transistors' by 32 to 51% at 2.5 GHz, because the pump's dummy node is not held
at `vctrl`. The detector's lock window reaches only 5.5 to 7.1 ps on the late side at tt and fast, so a loop that
settled 8 ps late would not report lock. At the crossings of slow devices with -40 C and of fast devices with 125 C the
fixed current leaves the band rows unmet, and with doubled wire the overlap at slow is 8.5%. CI takes far longer than
its aim. The open items are listed in `signoff/pending`.
