# subtap

subtap is a master-slave delay-locked loop for the read-strobe path of an HBM-class PHY, drawn as transistors on the
ASAP7 predictive FinFET kit (low-threshold devices, 0.7 V). A master line of 16 inverting current-starved cells locks to
one period of a 1.25 to 2.5 GHz strobe clock. Four slave lanes copy the master's cells and control, so each of their
cells delays one sixteenth of a period, and a 16:1 tap mux in each lane places the strobe a quarter cycle late by
default.

Each cell draws a fixed current from the bias generator plus a control current from vctrl, and a tail mirror caps the
control current, so a band can never span more than about 1.35:1. Eight bands of switched load cover the range. The
pump's unit current is mirrored from the same bias as the cells' fixed current, and the loop starts from a replica
voltage (vpreset) at 0.08 of the fixed current.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) ----------> phase_detector <- line_gate copy <- ref
                      |                 ^ vbn, vbp                               | up, dn    | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap <+           v
                      +-> div4_tspc -> clk_div4                                        (control logic, later)
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell) -> tap_mux -> strobe_buffer -> dqs_out[k] (20 fF)
bias_gen (beta multiplier, start-up) -> nbias: cells' fixed current, pump unit current, vpreset replica
```

## Results

Figures come from the typical corner (tt, 0.7 V, 25 C) unless stated. "Transistors" means the hand-written schematic
netlists simulated in ngspice with the kit's BSIM-CMG models and the stated wire loads, with no layout.

| figure | value | limit | source | run |
|---|---|---|---|---|
| lock at 2.5 GHz from a -15% phase step | locked | locked | transistors | loop bench, tt, 2.5 GHz |
| static phase error at 2.5 GHz | 0.72 ps | 10 ps | transistors | loop bench, tt, 2.5 GHz |
| power at 2.5 GHz, loop and four lanes | 0.84 mW | 2.5 mW | transistors | loop bench, tt, 2.5 GHz |
| loop deck size and CPU time | 1,842 transistors, 21 min | | transistors | loop bench, tt, 2.5 GHz |

The per-corner figures of every row are in `build/signoff/dll/spec/table.md` after a sign-off run. What is not met yet,
or not built yet, is listed in `signoff/pending`, which CI prints.

![lock transient](doc/lock_transient.png)

## Use

The main job runs the whole transistor loop at the typical corner and 2.5 GHz, and writes the lock transient plot to
`doc/lock_transient.png` (about 25 minutes on one core):

    make loop

The tests run the unit tests of the measurement code and then the whole sign-off run:

    make test

`make test` needs the `signoff` command of this machine, which is the project's sign-off tool and is not part of the
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list. `.ci/run` installs the Python packages of `requirements.txt` into `build/venv` and then
runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: leaf blocks, and the parents delay_line, master, slave_lane, dll_top |
| benches/ | ngspice decks and the Python bench scripts, with the measurement code (measure.py) |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement code, and deliberate test bug patches in tests/faults/ |
| doc/ | design review, design failures, plots |
