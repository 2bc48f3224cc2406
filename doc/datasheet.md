# subtap datasheet

subtap is a master-slave DLL for the read-strobe path of an HBM-class PHY on ASAP7 (low-threshold FinFET models,
0.7 V ±5%, -40 to 125 °C). This edition covers the first closed loop on transistors. Every figure below is from the
hand-written schematic netlists in ngspice with the kit's BSIM-CMG models and the stated wire loads. No layout is drawn
on ASAP7, and no figure here comes from the phase-domain model, which is not built yet.

## Operation

The reference clock enters `clk_buffer`, which drives the master line through `line_gate`, the detector's reference
input through a copy of the gate held open, and the divider. The master line has 16 inverting current-starved cells.
Each cell's starving devices mirror `vbn` and `vbp` from its line's `ctrl_bias`, which sums a fixed current (4.5 units of
the bias reference, 22.5 µA at tt) and a control current set by `vctrl` and capped by a tail device. The detector
compares the line's output with the next reference edge and drives the charge pump into the 200 fF loop capacitor.
A late line raises `vctrl` and speeds the line up.

Each slave lane takes its own strobe on `dqs_in`, through `dqs_buffer`, into a line of the same cells biased from its own
`ctrl_bias` on the shared `vctrl` and band code. A 16:1 transmission-gate mux selects the tap, restores the polarity of
odd taps, and drives `strobe_buffer` into the 20 fF strobe load. Tap 4 is the quarter-cycle shift.

## Blocks

| block | function | transistors |
|---|---|---|
| bias_gen | cascoded beta multiplier with start-up, 5 µA units on `nbias` | 16 |
| ctrl_bias | fixed plus capped control current, `vbn`, `vbp`, and the `vpreset` replica at 0.08 of the fixed current | 11 |
| delay_cell | starved inverter, three switched band loads, tap buffer | 12 |
| band_decoder | band code to true and complement load enables, once a line | 12 |
| line_gate | enable latch transparent while the input is low, and the gate | 24 |
| clk_buffer | reference fan-out to master, detector path and divider | 12 |
| dqs_buffer | a lane's input buffer, a copy of the master branch | 4 |
| phase_detector | three-flop detector with reset delay, early flag, lock-window samplers | 227 |
| charge_pump | binary-weighted legs with dummy branches, replica amplifier, preset switch | 98 |
| loop_cap | 200 fF | 0 |
| div4_tspc | two TSPC divide-by-two stages | 22 |
| tap_mux | 16:1 mirrored tree with polarity restore | 78 |
| strobe_buffer | two-stage buffer into 20 fF | 4 |

The loop deck (master, four lanes, divider, bias and clock buffer) holds 1,866 transistors (run G).

## Bands

Eight bands come from three binary-weighted load capacitors behind transmission gates. Plain binary weights would make
the steps uneven, so the weights were set from the measured delay increment of each load. The largest step is 1.21 at
every corner, and the ladder covers 3.4:1 at the typical corner with the band span near 1.35. Three loads instead of a
thermometer of seven keep the cell at 12 transistors, which the loop run's length needs.

| corner | largest span | smallest overlap | fastest line | slowest line |
|---|---|---|---|---|
| tt | 1.354 | 10.3% | 340 ps | 1,169 ps |
| slow | 1.254 | 2.0% | 322 ps | 1,057 ps |
| fast | 1.402 | 15.1% | 381 ps | 1,284 ps |
| tt, wire_scale = 2 | 1.349 | 10.8% | 360 ps | 1,193 ps |
| slow, wire_scale = 2 | 1.248 | 2.6% | 347 ps | 1,087 ps |
| fast, wire_scale = 2 | 1.399 | 15.6% | 397 ps | 1,304 ps |

The limits are a span of at most 1.4, an overlap of at least 10%, a fastest line of at most 400 ps and a slowest of at
least 800 ps. The span and overlap miss at the fast and slow corners, because the bias current is not yet made to track
the cells, and the cells' switches limit them at the slow corner's higher current. The tuning curves at tt are in
`tuning_curves.png`.

## Results

The figures of every row at every corner are in the README, with its runs. Below, G is `.ci/run` in a clean clone of
commit e7d1a68 and C the first timed loop run.

| figure | value | corner | run |
|---|---|---|---|
| lock from a -15% phase step at 2.5 GHz | locked, constant 5.65 ps offset from about cycle 40 | tt | G |
| lock from a +15% phase step at 2.5 GHz | locked, 5.83 ps offset, still creeping about 0.006 ps a cycle at the end | slow | G |
| lock from a +15% phase step at 2.5 GHz | locked, 4.73 ps offset, within 0.15 ps of it from cycle 50 | fast | G |
| lock at 1.25 GHz | locked, 8.06 ps and 9.44 ps left | tt, slow | G |
| lock at 1.25 GHz | locked, 6.01 ps left, 55 min of CPU in all (50 min at a 3 ps step) | fast | G |
| power at 2.5 GHz, loop and four lanes | 0.86 mW | tt | G |
| power at 1.25 GHz | 0.67 mW | tt | G |
| lane cell 4 less master cell 4, sel = 4 and sel = 0 | -0.042 ps and -0.044 ps | tt | G |
| effective loop gain per cycle near lock | about 0.05 | tt | C, from the vctrl step per cycle |
| detector reset pulse | 35.1 ps, 60.1 ps, 25.1 ps | tt, slow, fast | G |
| lock window (`in_window`) | -15 to +11 ps | tt | hand run of the detector |
| bias unit current | 4.99 uA | tt | G |
| divider range | 0.25 to 6 GHz, the ends of the sweep | every corner | G |

The lock transient in `lock_transient.png` is run C at tt and 2.5 GHz (`make loop`). The lane check compares the
mean delay of cell 4 over the last ten cycles in lane 0 (tap 4 selected) and lane 1 (tap 0 selected) with the master's
cell 4, with no mismatch. The loop run holds the divider in reset, because no logic reads `clk_div4` yet and a running
divider stalls ngspice at -40 C; the div bench shows it dividing at every corner and draws about 2 uW.

## Simulation cost

The plan estimated 15 to 25 minutes on one core for a loop run at 2.5 GHz with 1,700 devices and 200 to 400 time
points a cycle. The first timed run (run C, tt, 2.5 GHz, 101 cycles, 1,842 transistors, 5 ps largest step) took 1,264 s
of CPU, at about 94 time points and 4.2 Newton iterations a cycle, so about 20 us per transistor and iteration. The
operating point alone takes about a minute. The corrected table:

| run | transistors | cycles | CPU on one core |
|---|---|---|---|
| loop at 2.5 GHz, 5 ps step (run C) | 1,842 | 101 | 21 min |
| loop at 2.5 GHz, 4 ps step, tt and slow (run G, eight jobs on eight cores) | 1,866 | 101 | 23 to 24 min |
| loop at 1.25 GHz, 4 ps step, tt and slow (run G) | 1,866 | 99 | 38 to 40 min |
| loop at 2.5 GHz at the fast corner, repeated at 3 ps after a stop at 4 ps (run G) | 1,866 | 101 | 32 min |
| loop at 1.25 GHz at the fast corner, repeated at 3 ps after a stop at 4 ps (run G) | 1,866 | 99 | 50 min |
| pd bench, 24 points, 2 ps step (run G, eight jobs on eight cores) | about 450 | | 16 to 21 min of wall time |

The loop figures are the transient alone; each loop bench adds 1 to 4 minutes for its band choice and, at the fast
corner, the stopped attempt at 4 ps. The whole of run G (unit tests, every bench at every corner and the fault run)
took 78 minutes on eight cores and 410 minutes of CPU, inside CI's 120 minutes but well over the 30 it aims at. The
1.25 GHz runs pass 30 minutes, so the specification's two shorter runs will take their place once the model's
behavioural blocks exist.

## Known limits of this edition

The loop locks with a static phase error of 4.7 to 5.8 ps at 2.5 GHz and 6 to 9.4 ps at 1.25 GHz (run G), the line
short of a period at every corner. It meets the 10 ps row, judged at 2.5 GHz, but its cause is not traced yet: the
first timed run, on commit a3d0b54, before the detector and pump of commit f1bec93, settled to 0.72 ps (run C). The
open items are listed in `signoff/pending`. The main ones are the effective loop gain near lock, which is below the
bandwidth floor because short pump pulses deliver about a third of the nominal charge, and the band span at the slow
corner, where the higher bias current makes the switches limit the cell and the overlap falls to 2%.
