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

The loop deck (master, four lanes, divider, bias and clock buffer) holds 1,842 transistors.

## Bands

Eight bands come from three binary-weighted load capacitors behind transmission gates. Plain binary weights would make
the steps uneven, so the weights were set from the measured delay increment of each load so that no step passes 1.19.
The step sizes then run from 1.09 to 1.19, and the ladder covers 3.3:1 at the typical corner with the band span near
1.35.

## Results

| figure | value | limit | corner | run |
|---|---|---|---|---|
| lock from a -15% phase step at 2.5 GHz | locked in 58 cycles to 1% | locked | tt | loop bench |
| static phase error at 2.5 GHz | 0.72 ps | 10 ps | tt | loop bench |
| power at 2.5 GHz, loop and four lanes | 0.84 mW | 2.5 mW | tt | loop bench |
| effective loop gain per cycle near lock | about 0.05 | 0.061 to 0.40 | tt | loop bench, from vctrl steps |
| bias unit current | 4.99 µA | | tt | bias bench |
| divider range | 0.25 to 6 GHz (ends of the sweep) | 1.25 to 2.5 GHz | tt, slow, fast | div bench |

The lock transient is in `lock_transient.png`, from the loop bench at tt and 2.5 GHz (`make loop`).

## Simulation cost

The plan estimated 15 to 25 minutes on one core for a loop run at 2.5 GHz with 1,700 devices. The first timed run at
tt and 2.5 GHz (101 cycles, 1,842 transistors, 5 ps largest step) took 1,264 s of CPU, 21 minutes, at about 94 time
points and 4.2 Newton iterations a cycle. The operating point alone takes about a minute. A run at 1.25 GHz covers
the same number of cycles over twice the time.

## Known limits of this edition

The open items are listed in `signoff/pending`. The main ones are the effective loop gain near lock, which is below
the bandwidth floor because short pump pulses deliver about a third of the nominal charge, and the band span at the
slow corner, where the higher bias current makes the switches limit the cell and the overlap falls to 2%.
