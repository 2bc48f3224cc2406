# subtap

subtap is a master-slave delay-locked loop for the read-strobe path of an HBM-class PHY, drawn as transistors on the
ASAP7 predictive FinFET kit (low-threshold devices, 0.7 V). A master line of 16 inverting current-starved cells locks to
one period of a 1.25 to 2.5 GHz strobe clock. Four slave lanes copy the master's cells and take its biases, so each of
their cells delays one sixteenth of a period, and a 16:1 tap mux in each lane places the strobe a quarter cycle late by
default. The control logic `dll_ctrl` searches the band, detects lock and loss of lock, and holds the band, pump and
tap registers.

Each cell draws a fixed current from the bias generator, which sums a current that rises with temperature and one
that falls with it so that the sum stays flat, plus a control current from `vctrl`, and a tail mirror caps
the control current, so a band spans only about 1.35:1. Eight bands of switched load, thermometer-decoded from the
band code, cover the range in even steps of about 1.17. The pump's unit current is mirrored from the same bias as the
cells' fixed current, and the search and every hop start the loop from a replica voltage (`vpreset`) at 0.08 of the
fixed current. The master's one `ctrl_bias` drives every line: the lanes reach its `vbn` and `vbp` through RC filters,
so that a burst of strobes after idle stays on its own lane, and `lanes_ready` tells when the lanes have followed the
master after a lock. Odd taps are restored in polarity ahead of the mux's tree, so a tap change while the strobe is
idle moves nothing at the output. The datasheet is the reference manual.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell, on vbn, vbp through RC filters) -> tap_mux -> strobe_buffer -> dqs_out[k]
bias_gen (beta multiplier + threshold-referenced core) -> nbias: cells' fixed current, pump unit current, preset_replica -> vpreset
```

## Results

Figures marked "transistors" come from the hand-written schematic netlists in ngspice with the kit's BSIM-CMG models
and the stated wire loads, with no layout; figures marked "model" come from the phase-domain model, whose parameters
are measured on the same netlists at the same corner. The runs are listed in the datasheet (section Runs): AB is the
sign-off run of `.ci/run` in a clean clone of commit aeb2165 with HOME empty, whose spec stage measured every figure
below that names it, AK the sign-off run of this edition, which measured the rows of power, jitter, supply ripple and
the logic's flow, AX the model bench at every corner that recorded the model's parameters (`make cases` at commit
0018991, recorded again with the same figures in run BI at commit 9750f01, section Runs of the datasheet), and AY the period-step bench at fast (commit 9ce4a67). Every loop run takes `dll_ctrl` through d_cosim, clocked by the transistor divider, from one `clk_div4`
cycle before the band search releases the preset. At 2.5
GHz the loop runs on transistors with each lane cut to its bias filter and its 32 starving devices on the filtered
`vbn` and `vbp`, whose loads on `vctrl`, `vbn` and `vbp` match the whole `dll_top` within 0.001%, and then the whole
`dll_top` runs in lock with its four lanes bursting after idle. At 1.25 GHz a settling run with cells 1 to 13 of the
master line fitted to the corner's tuning curve and ten cycles of the reduced loop on transistors started early of
lock take the loop run's place.

| figure | tt | slow | fast | limit | source | run |
|---|---|---|---|---|---|---|
| lock at 2.5 GHz from `vpreset` and a 0.15-period reference step, with the logic's flag | locked | locked | locked | locked | transistors | BE |
| lock at 1.25 GHz, and the ten cycles in lock (first error from the lock error, correction, count) | locked, 8.2 ps, right | locked, 7.7 ps, right | locked, 5.1 ps, right | locked | fitted cells, transistors | BE |
| static phase error at 2.5 GHz | -2.49 ps | -1.56 ps | -1.81 ps | 10 ps | transistors | BE |
| its parts: launch path / detector / pump | 0.00 / -5.51 / +3.02 ps | 0.00 / -6.03 / +4.47 ps | 0.00 / -5.26 / +3.45 ps | | transistors | BE |
| static phase error at 2.5 GHz, worst of 50 mismatch samples, and with mismatch off | 16.47, -1.93 ps | 15.70, -1.85 ps | 16.83, -1.79 ps | 10 ps; within 2 ps (plan) | transistors | BE |
| static phase error at 1.25 GHz | -2.24 ps | -5.06 ps | -1.54 ps | | fitted cells | BE |
| settling time constant at 2.5 GHz, model against transistors | 16.8% | 5.08% | 3.63% | 20% | both | BE |
| power at 2.5 GHz: bias, loop, four bursting lanes and divider on transistors, and at tt `dll_ctrl` from the flow's power report at 625 MHz | 0.909 + 0.282 = 1.191 mW | 0.759 mW (transistors) | 1.061 mW (transistors) | 2.5 mW (tt) | transistors; routed logic, OpenROAD | BE |
| random jitter at tap 4, 10 kHz to 1.25 GHz, at 2.5 GHz, and with ten times the flicker | 0.620, 0.635 ps | 0.846, 0.864 ps | 0.529, 0.537 ps | 1.5 ps rms | model estimate from simulated sensitivities and device noise | BE |
| tap 4 against `dqs_in` under 20 mV of 50 MHz supply ripple, peak to peak, rising / falling | 1.066 / 0.567 ps | 4.481 / 2.900 ps | 2.601 / 2.805 ps | 10 ps (stretch, worse edge) | transistors | BE |
| four-lane burst after idle: move of the master's line / worst lane's cells 1 to 4 | 0.54 / 0.56 ps | 0.21 / 0.35 ps | 0.33 / 0.81 ps | 1 ps (design row) | transistors | BE |
| lane cell 4 at sel = 4 and sel = 0 against the master's | 0.20 ps | 0.20 ps | 0.22 ps | 1 ps (design row) | transistors | BE |
| poles of `vbn` and `vbp` over the largest loop bandwidth | 40.8 | 53.1 | 29.5 | 5 (design row) | transistors and model | AX |
| loop gain K over the lock points | 0.129 to 0.234 | 0.071 to 0.155 | 0.149 to 0.342 | 0.061 to 0.40 (the bandwidth limits) | model | AX |
| bandwidth over the reference | 0.0224 to 0.0390 | 0.0129 to 0.0243 | 0.0260 to 0.0684 | 0.01 to 0.0833 | model | AX |
| bandwidth over the reference on transistors in lock in band 2 at 456.3 ps, period 6 ps longer / back | | | 0.0809 / 0.0512 | 0.0833 (design row, fast) | transistors | AY |
| lock from reset, worst of 1.25 to 2.5 GHz, and to `lanes_ready` | 556, 1,068 cycles | 504, 1,016 cycles | 608, 1,120 cycles | 1,000 cycles (lock) | model | AX |
| frequencies that fail to lock, of 37 | 0 | 0 | 0 | 0 | model | AB |
| wrong-sign points, 0.55 to 1.45 and 0.25 to 1.6 periods, of 28 | 0, 0 | 0, 0 | 0, 0 | 0 | transistors | AB |
| detector reset pulse | 36.6 ps | 55.2 ps | 26.4 ps | 20 to 60 ps (plan) | transistors | AB |
| fixed current a unit, and its spread over -40 to 125 C | 5.09 µA, ±1.8% | 4.59 µA, ±2.4% | 5.88 µA, ±1.5% | ±5% (design row) | transistors | AB |
| largest band span | 1.375 | 1.341 | 1.379 | 1.4 | transistors | AB |
| smallest band overlap | 16.3% | 12.6% | 17.8% | 10% | transistors | AB |
| fastest / slowest line | 304 / 1,224 ps | 338 / 1,393 ps | 285 / 1,074 ps | 400 / 800 ps | transistors | AB |
| fastest line at -40 C | 307 ps | 342 ps | 285 ps | 400 ps (design row) | transistors | AB |
| idle tap changes that move `dqs_out` past 10% of vdd, of 256 | 0 | 0 | 0 | 0 (design row) | transistors | AB |
| tap 0 and tap 4 path skew, odd taps against even | 0.10, 2.03 ps | 0.17, 2.82 ps | 0.09, 1.93 ps | 2 ps (design row), none | transistors | AB |
| logic bench checks failed, unknown outputs after reset | 0 of 466, 0 | | | 0, 0 | RTL and model | AB |
| quarter-tap error at 2.5 GHz, worst of 50 mismatch samples, four lanes, rise and fall | 10.70 ps | 10.50 ps | 12.05 ps | 15 ps | transistors | AE, AH |
| master's own error after its search, and lane cell 4 against the master's with mismatch off | 0.48, 0.03 ps | 0.49, 0.10 ps | 0.50, 0.06 ps | 1 ps (design row, cell 4) | transistors | AE, AH |
| logic through the stock OpenROAD flow: routing DRC and antenna violations; worst setup / hold slack at 625 MHz with a 5% derate | 0 violations | +0.080 / +0.042 ns | +0.089 / +0.025 ns | 0; 0 ns | routed logic, OpenROAD | BE |

K and the bandwidth are given for the pump table of the RTL (8, 7, 6, 5, 4, 3, 3, 3 for bands 0 to 7), which
`scripts/pump_table.py` wrote from the parameters of run AX, with K taken from the pump's charge slope at the lock
point. The design rows are rows of the project's own
configuration (`signoff/dll.toml`). The power is measured at tt, where its row is judged, while the four lanes carry
their burst; the logic's part is a gate-level estimate at a stated toggle rate, recorded by `make flow-record`. The
random jitter is an estimate: ngspice's devices are silent in a transient, so it comes from the impulse sensitivities
of the lane's tap-4 path (charge kicks in one transient) and the devices' noise (`.noise` at the cycle's bias points),
each source shaped by where it enters the loop; the kit's model cards set no flicker coefficients, so BSIM-CMG's
defaults stand, and the figure is given again at ten times them. What is not met yet, or not built yet, is listed in
`signoff/pending`, which CI prints. Run AH, `.ci/run` in a clean clone of commit 3ac09a8, took 37.5 minutes and 253
core-minutes on eight cores with the slave bench. Its bias generator takes the pmos cascodes' gate current from the
`ncasc` diode (commit aa18b2f), where run AB's took it from `ncore`, and the bias bench's spreads read ±1.7%, ±2.3% and ±1.3%. The doubled-wire margins and the crossings
are tabled in the datasheet (runs AF and AG). Run AK, with the flow, the jitter estimate and the ripple run, gave
SIGNOFF PASS in 52.7 minutes and 354 core-minutes, over CI's 45-minute bound. Run AM, `.ci/run` in a clean clone of
commit 46fce38 with the line deck and every deck of the bench scripts but `.noise` factored with KLU, gave SIGNOFF
PASS in 44.8 minutes and 300 core-minutes, no bench over 18.8 minutes of CPU. Run AR, `.ci/run` in a clean clone of
commit 4797194 with the supply-ripple run at every corner, gave SIGNOFF PASS in 41.8 minutes and 291 core-minutes, no
bench over 19.7 minutes of CPU (run AQ, before the ripple run reached slow and fast: 38.1 minutes and 263
core-minutes); CI's 30-minute aim and 200 core-minutes are not met (datasheet, section Simulation cost). Run AV,
`.ci/run` in a clean clone of commit 9e85caf with the match bench in CI and the loop run started one `clk_div4` cycle
before the release, gave SIGNOFF OPEN (six rows of the match bench pending, every fault caught) in 48.1 minutes and
341.5 core-minutes (user), no bench over 21.0 minutes of CPU: over CI's 45-minute bound, which is open in
`signoff/pending`. Run AW, the same design at commit be6d5a2, read the same figures in 48.9 minutes and 347.2
core-minutes. Run BE, `.ci/run` in a clean clone of commit 02adc99 with the pump
table of the present edition and the period-step bench, met every row but the match bench's five pending ones in 57.5
minutes, its bench scripts taking 256.7 core-minutes; its verdict read SIGNOFF FAIL only because the pending row of
`match_static_nominal`, met at every corner there, still stood; the list no longer holds it.

![lock transient](doc/lock_transient.png) ![tuning curves](doc/tuning_curves.png)
![phase noise by source](doc/phase_noise.png) ![routed logic](doc/routed_logic.png)

## Use

The main job runs the transistor loop with its logic at the typical corner and 2.5 GHz, with the block runs that it
takes its gain from, then the whole `dll_top` in lock with its four lanes bursting after idle, then the master loop
and lane 0 in lock under 20 mV of 50 MHz supply ripple, and draws the lock transient beside the run in
`build/loop/tt_2.5e9/lock_transient.png` (18.2 minutes of CPU and 17.6 of wall time for `make loop` in a clean clone
of commit 46fce38 with HOME empty, with a short bench run beside it for its last two minutes; 21 and 20 on a quiet
machine before KLU, at commit 2fdb7ed):

    make loop

The tests run the unit tests of the measurement code, the model and the logic's mirror, and then the whole sign-off
run:

    make test

Both build their Python environment in `build/venv` from `requirements.txt` on first use. `make test` needs the
`signoff` command of this machine, which is the project's sign-off tool and is not part of the repository, and
ngspice, Verilator and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. While designing, `make line`, `make pd`, `make bias`, `make
div` and `make mux` (each with `CORNER=tt|slow|fast`), `make model`, `make slave`, `make charge` and `make cases` run
one bench, `make loop CORNER=... FREF=...` runs the loop bench elsewhere, `make loop-whole CORNER=...` runs the whole
`dll_top` with its logic at both ends of the range (over an hour), and `python3 scripts/model_table.py` prints the
model's tables from `tests/cases`. The parameters that `make cases` records carry a digest of the analog netlists and
of the RTL's pump table, and the logic bench refuses parameters recorded on other netlists or another pump table, so
`make cases` must be run again after either changes. The committed plots are copied by hand from a run that the
datasheet names.

`make flow` takes `dll_ctrl` through the kit's stock OpenROAD flow at its slow and fast corners and prints the
violations and the worst slacks (about 5 minutes of CPU on two cores). `make flow-record` writes the logic's power at
625 MHz from a fresh flow run into `tests/cases/logic_power.json`, with a digest of the RTL and the flow's inputs; the
loop bench at tt adds it to the transistors' power, and refuses a record whose digest no longer matches, so
`make flow-record` must be run again after the RTL or the flow's inputs change. `make flow-png` draws
`doc/routed_logic.png`. The model bench (`make model`) ends with the random-jitter estimate at its 2.5 GHz lock point
and writes the phase noise by source to `phase_noise.json` in its folder, which
`python3 benches/plots.py noise doc/phase_noise.png build/model/tt/phase_noise.json` draws. `make match
CORNER=...` runs the loop's own matching at one corner, as the sign-off run's bench `match` does: 50 seeds, each
searched to its own lock at 2.5 GHz, with its currents, its K, the shares of static error of its detector and launch
pair and of its pump from short transients, and staircases of the three worst (16.3, 15.0 and 21.0 minutes of CPU at
tt, slow and fast in run AV). `make match-detector CORNER=...` reads the detector's and launch pair's share
alone, for sizing them, and `make match-search` records once, failures too, the band search's test at 1.25 GHz on
every seed's line at each corner and the match bench at ff, 0.665 V and 125 C in `build/match_search/`.

Two sweeps run outside CI. `make wire2` runs every transistor bench at every corner with the stated wire loads
doubled, and `make crossings` runs each block's shortest bench once at each of the four crossings of the ranges
(`slow_cold`, `fast_hot_low_supply`, `passives_high_fast` and `passives_low_slow`). Each records every run, failed ones
too, with its commit, its command and the end of its log, in `build/wire2/results.json` or
`build/crossings/results.json`. `BENCHES`, `CORNERS` (wire2) and `CROSSINGS` narrow a sweep, as in
`make wire2 BENCHES="line pd" CORNERS=tt`, and a narrowed run replaces only its own runs in the results file. `JOBS`
(default 4) bounds the runs at once.

signoff refuses a passives crossing of a deck bench whose own text never reads `res_scale` or `cap_scale`, even where
its cells do. `make crossings` then runs that deck by hand at the crossing, laid out as signoff lays out its decks
(the header of `benches/spice.py` with the crossing's passives, the project's own cells, the deck, and the corner's
parameters again after the deck's own defaults), with the bench's post script, once for each setting that the
bench's rows ask for. Such a record is marked "by hand, not judged by signoff" and keeps signoff's refusal line, and
the sweep exits non-zero while any run stands by hand. `python3 scripts/sweep.py hand --benches bias --corners fast`
runs a deck bench the same way at a plain corner (and `--at NAME=VALUE`), to check the path against `signoff sim`.

The datasheet's margin and crossing tables are then written from a sign-off run and the two results files, with each
run's name:

    python3 scripts/margin_tables.py --wire1-report build/signoff/dll --wire1 "AC: .ci/run in a clean clone of 604f820" \
        --wire2 "AD: make wire2 at ..." --crossings "AE: make crossings at ..."

The sweeps' results files live under `build/` and go with the machine that ran them. Where they are not at hand,
`--keep-sweeps` in place of `--wire2` and `--crossings` writes the wire_scale = 1 columns from the sign-off run alone
and keeps the wire_scale = 2 columns, with their run's name, and the crossing table as they stand.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: leaf blocks, and the parents delay_line, master, slave_lane, dll_top |
| rtl/ | `dll_ctrl` and its modules in SystemVerilog |
| tb/ | the logic bench (cocotb on Verilator) and the Icarus reset test |
| model/ | the phase-domain plant, the mirror of the logic, and the loop figures |
| benches/ | ngspice decks and the bench scripts, with the measurement code |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| scripts/ | the tap mux generator, the pump table and model table scripts, the CPU report, the wire2 and crossing sweeps, and the margin tables |
| tests/ | unit tests; model parameters in tests/cases/; deliberate test bug patches in tests/faults/ |
| doc/ | datasheet, design review, design failures, plots |
