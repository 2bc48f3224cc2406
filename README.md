# subtap

subtap is a master-slave delay-locked loop for the read-strobe path of an HBM-class PHY, drawn as transistors on the
ASAP7 predictive FinFET kit (low-threshold devices, 0.7 V). A master line of 16 inverting current-starved cells locks to
one period of a 1.25 to 2.5 GHz strobe clock. Four slave lanes copy the master's cells and control, so each of their
cells delays one sixteenth of a period, and a 16:1 tap mux in each lane places the strobe a quarter cycle late by
default.

Each cell draws a fixed current from the bias generator plus a control current from vctrl, and a tail mirror caps the
control current, so a band spans only about 1.35:1 at the typical corner. Eight bands of switched load cover the range. The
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

Every figure comes from transistors: the hand-written schematic netlists in ngspice with the kit's BSIM-CMG models and
the stated wire loads, with no layout. None comes from the phase-domain model, which is not built yet. Runs:

- A: `.ci/run` in a clean clone of commit f1bec93 (loop, line, div and bias benches; its pd runs were stopped when the
  pd sweep was cut to 24 points, and its fast-corner loop runs when they moved to run D). In run A the loop bench still
  ran the divider; it now holds it in reset.
- B: `signoff sim signoff/dll.toml pd --corner C` on the pd bench of this edition.
- C: `python3 benches/loop.py --corner tt --fref 2.5e9` on commit a3d0b54, the first timed loop run (`make loop` today).
- D: `signoff sim signoff/dll.toml loop --corner fast --at fref=F` on the loop bench of this edition, with a detector
  whose clear pull-ups were 2/2/3 fins instead of 1/1/1 (the change waits for its pd runs).
- E: the same at tt and slow, 2.5 GHz, in a clean clone of commit 7b59fee, which holds the divider in reset: the same
  figures as run A to 0.001 ps and 0.5 uW.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lock at 2.5 GHz from a 15% phase step | locked | locked | locked (D) | locked | A, D |
| lock at 1.25 GHz | locked | locked | locked (D) | locked | A, D |
| static phase error at 2.5 GHz | 5.2 ps | 5.7 ps | 4.2 ps (D) | 10 ps | A, D |
| power at 2.5 GHz, loop and four lanes | 0.86 mW | | | 2.5 mW | A |
| lane cell 4 less master cell 4, sel = 4 / sel = 0 | -0.03 / -0.03 ps | -0.01 / 0.00 ps | -0.06 / -0.06 ps (D) | 1 ps (plan) | A, D |
| wrong-sign points, 0.55 to 1.45 periods | 0 | 0 | no figure | 0 | B |
| wrong-sign points, 0.25 to 1.6 periods, first correction | 0 | 0 | no figure | 0 | B |
| detector reset pulse | 33.9 ps | 60.4 ps | | 20 to 60 ps (plan) | B |
| up and dn mismatch at vctrl 0.15 / 0.50 V | -0.10 / +0.11% | -0.58 / -7.1% | | 5% (plan) | B |
| largest band span | 1.354 | 1.254 | 1.402 | 1.4 | A |
| smallest band overlap | 10.3% | 2.0% | 15.1% | 10% | A |
| fastest / slowest line | 340 / 1,169 ps | 322 / 1,057 ps | 381 / 1,284 ps | 400 / 800 ps | A |
| divider range (ends of the sweep) | 0.25 to 6 GHz | 0.25 to 6 GHz | 0.25 to 6 GHz | 1.25 to 2.5 GHz | A |
| bias start-up, unit current | started, 4.99 uA | started, 6.28 uA | started, 4.43 uA | started | A |
| loop run at 2.5 GHz, one core | 1,842 transistors, 1,264 s | | | | C |

The loop starts 15% of a period off lock at a preset vctrl, in the band that the search would pick, and runs for the
settling time at the lowest loop gain the plan allows plus 30 cycles. Its effective gain near lock is about 0.05 a
cycle, below the plan's floor, so the tt run still carries a few ps of settling in its last cycles. What is not met yet,
or not built yet, is listed in `signoff/pending`, which CI prints.

![lock transient](doc/lock_transient.png) ![tuning curves](doc/tuning_curves.png)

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
| scripts/ | the generator of analog/tap_mux.sp |
| tests/ | unit tests of the measurement code, and deliberate test bug patches in tests/faults/ |
| doc/ | design review, design failures, plots |
