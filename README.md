# subtap

subtap is a master-slave delay-locked loop for the read-strobe path of an HBM-class PHY, drawn as transistors on the
ASAP7 predictive FinFET kit (low-threshold devices, 0.7 V). A master line of 16 inverting current-starved cells locks to
one period of a 1.25 to 2.5 GHz strobe clock. Four slave lanes copy the master's cells and control, so each of their
cells delays one sixteenth of a period, and a 16:1 tap mux in each lane places the strobe a quarter cycle late by
default. The control logic `dll_ctrl` searches the band, detects lock and loss of lock, and holds the band, pump and
tap registers.

Each cell draws a fixed current from the bias generator plus a control current from `vctrl`, and a tail mirror caps
the control current, so a band spans only about 1.35:1. Eight bands of switched load cover the range. The pump's unit
current is mirrored from the same bias as the cells' fixed current, and the search and every hop start the loop from a
replica voltage (`vpreset`) at 0.08 of the fixed current. The datasheet is the reference manual.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell) -> tap_mux -> strobe_buffer -> dqs_out[k] (20 fF)
bias_gen (beta multiplier, start-up) -> nbias: cells' fixed current, pump unit current, preset_replica -> vpreset
```

## Results

Figures marked "transistors" come from the hand-written schematic netlists in ngspice with the kit's BSIM-CMG models
and the stated wire loads, with no layout; figures marked "model" come from the phase-domain model, whose parameters
are measured on the same netlists at the same corner. The runs are listed in the datasheet (section Runs): N is the
loop bench by hand at every corner at commit aa15759, M the model bench that recorded the model's parameters at the
same commit, L the sign-off run of `.ci/run` in a clean clone of commit cc3df0d with HOME empty, and G that of the
first loop.

| figure | tt | slow | fast | limit | source | run |
|---|---|---|---|---|---|---|
| lock at 2.5 GHz from `vpreset` and a 0.15-period reference step | locked | locked | locked | locked | transistors | L |
| lock at 1.25 GHz | locked | locked | locked | locked | transistors | L |
| static phase error at 2.5 GHz | -3.01 ps | -3.22 ps | -2.50 ps | 10 ps | transistors | L |
| its parts: launch path / detector / pump | 0.00 / -6.53 / +3.52 ps | 0.00 / -7.55 / +4.34 ps | 0.00 / -5.85 / +3.35 ps | | transistors | L |
| static phase error at 1.25 GHz | -4.97 ps | -7.14 ps | -3.51 ps | | transistors | L |
| its parts: launch path / detector / pump | 0.00 / -10.87 / +5.90 ps | 0.00 / -11.21 / +4.08 ps | 0.00 / -9.52 / +6.01 ps | | transistors | L |
| power at 2.5 GHz, loop, four lanes and divider | 0.80 mW | 0.84 mW | 0.91 mW | 2.5 mW (tt) | transistors | L |
| loop gain K over the lock points | 0.046 to 0.245 | 0.001 to 0.134 | 0.150 to 0.398 | 0.10 to 0.30 (design aim) | model | M |
| bandwidth over the reference | 0.0075 to 0.0408 | 0.0001 to 0.0230 | 0.0258 to 0.0786 | 0.01 to 0.0833 | model | M |
| lock from reset, worst of 1.25 to 2.5 GHz | 496 cycles | 556 cycles | 492 cycles | 1,000 cycles | model | M |
| frequencies that fail to lock, of 37 | 0 | 0 | 0 | 0 | model | M |
| settling time constant at 2.5 GHz, model against transistors | 19.9% | 31.6% | 41.0% | 20% | both | L |
| wrong-sign points, 0.55 to 1.45 and 0.25 to 1.6 periods | 0, 0 | 0, 0 | 0, 0 | 0 | transistors | L |
| detector reset pulse | 37.1 ps | 55.9 ps | 26.6 ps | 20 to 60 ps (plan) | transistors | L |
| largest band span | 1.356 | 1.254 | 1.403 | 1.4 | transistors | L |
| smallest band overlap | 10.5% | 2.0% | 15.3% | 10% | transistors | L |
| fastest / slowest line | 337 / 1,166 ps | 320 / 1,055 ps | 378 / 1,281 ps | 400 / 800 ps | transistors | L |
| logic bench checks failed, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL and model | L |

K and the bandwidth are given for the pump table of the RTL (10, 8, 7, 6, 5, 5, 4, 4 for bands 0 to 7), which run L
used too. The bandwidth floor misses at tt and slow because some bands are shorter than their step to the next band,
so their lock points reach the control cap. What is not met yet, or not built yet, is listed in `signoff/pending`,
which CI prints.

![lock transient](doc/lock_transient.png) ![tuning curves](doc/tuning_curves.png)

## Use

The main job runs the whole transistor loop at the typical corner and 2.5 GHz, and writes the lock transient plot to
`doc/lock_transient.png` (about 15 minutes on one core):

    make loop

The tests run the unit tests of the measurement code, the model and the logic's mirror, and then the whole sign-off
run:

    make test

Both build their Python environment in `build/venv` from `requirements.txt` on first use. `make test` needs the
`signoff` command of this machine, which is the project's sign-off tool and is not part of the repository, and
ngspice, Verilator and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. While designing, `make line`, `make pd`, `make bias`,
`make div` (each with `CORNER=tt|slow|fast`), `make model`, `make charge` and `make cases` run one bench, and
`python3 scripts/model_table.py` prints the model's tables from `tests/cases`.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: leaf blocks, and the parents delay_line, master, slave_lane, dll_top |
| rtl/ | `dll_ctrl` and its modules in SystemVerilog |
| tb/ | the logic bench (cocotb on Verilator) and the Icarus reset test |
| model/ | the phase-domain plant, the mirror of the logic, and the loop figures |
| benches/ | ngspice decks and the bench scripts, with the measurement code |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| scripts/ | the tap mux generator, the pump table and model table scripts, and the CPU report |
| tests/ | unit tests; model parameters in tests/cases/; deliberate test bug patches in tests/faults/ |
| doc/ | datasheet, design review, design failures, plots |
