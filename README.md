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

- C: `python3 benches/loop.py --corner tt --fref 2.5e9` on commit a3d0b54, the first timed loop run (`make loop` today);
  it made the lock transient plot below.
- F: `signoff sim signoff/dll.toml pd --corner tt,slow,fast` on the pd bench at a 4 ps step at 1.25 GHz, with the
  detector of this edition; its fast-corner runs stopped on single time points (Design failures, section Loop).
- G: `.ci/run` in a clean clone of commit e7d1a68: the unit tests and the whole sign-off run, which ran every bench
  below at every corner.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lock at 2.5 GHz from a 15% phase step | locked | locked | locked | locked | G |
| lock at 1.25 GHz from a 15% phase step (13.7% at slow) | locked | locked | locked | locked | G |
| static phase error at 2.5 GHz | 5.65 ps | 5.83 ps | 4.73 ps | 10 ps | G |
| phase error left at 1.25 GHz | 8.06 ps | 9.44 ps | 6.01 ps | | G |
| power at 2.5 GHz, loop and four lanes | 0.86 mW | 0.92 mW | 0.96 mW | 2.5 mW (tt) | G |
| lane cell 4 less master cell 4, sel = 4 / sel = 0, 2.5 GHz | -0.042 / -0.044 ps | -0.004 / 0.000 ps | -0.045 / -0.045 ps | 1 ps (plan) | G |
| wrong-sign points, 0.55 to 1.45 periods | 0 | 0 | 0 | 0 | G |
| wrong-sign points, 0.25 to 1.6 periods, first correction | 0 | 0 | 0 | 0 | G |
| detector reset pulse | 35.1 ps | 60.1 ps | 25.1 ps | 20 to 60 ps (plan) | G |
| up and dn mismatch at vctrl 0.15 / 0.50 V | -0.10 / +0.11% | -0.58 / -7.1% | -0.02 / +0.09% | 5% (plan) | G |
| largest band span | 1.356 | 1.255 | 1.403 | 1.4 | G |
| smallest band overlap | 10.5% | 2.1% | 15.2% | 10% | G |
| fastest / slowest line | 337 / 1,166 ps | 320 / 1,055 ps | 378 / 1,281 ps | 400 / 800 ps | G |
| divider range (ends of the sweep) | 0.25 to 6 GHz | 0.25 to 6 GHz | 0.25 to 6 GHz | 1.25 to 2.5 GHz | G |
| bias start-up, unit current | started, 4.99 uA | started, 6.28 uA | started, 4.43 uA | started | G |
| loop run at 2.5 GHz, one core | 1,866 transistors, 1,423 s | 1,387 s | 1,894 s at 3 ps | | G |
| loop run at 1.25 GHz, one core | 2,405 s | 2,257 s | 3,023 s at 3 ps | | G |

At doubled wire loads (wire_scale = 2, run G) the span is 1.350, 1.249 and 1.400, the overlap 10.9%, 2.6% and 15.7%,
the lines 358 to 1,190 ps, 345 to 1,084 ps and 395 to 1,302 ps (tt, slow, fast), and the pd bench finds no wrong-sign
point at any corner.

The loop starts 15% of a period off lock at a preset vctrl, in the band that the search would pick, and runs for the
settling time at the lowest loop gain the plan allows plus 30 cycles. In run G at tt the phase error is constant from
about cycle 40, with the line 5.65 ps short of a period at 2.5 GHz and 8.06 ps short at 1.25 GHz; at fast it stays
within 0.15 ps of 4.73 ps from cycle 50, and at slow it still creeps by about 0.006 ps a cycle at the end (5.79 ps at
cycle 90, 5.85 ps at cycle 100). The offset is static, not settling left over, and its cause is not traced yet; the
first timed run (C, on commit a3d0b54, before the detector and pump of commit f1bec93) settled to 0.72 ps. The
effective gain near lock, about 0.05 a cycle in run C, is below the plan's floor. What is not met yet, or not built
yet, is listed in `signoff/pending`, which CI prints.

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
