Design review
=============

The plan was reviewed once before design work, by reviewers who had only the specification, the plan and the locked
rows. Each finding below was shown with a concrete failing case. A second reading of the plan added cases C1 to C3.
Severity is high for every entry except the CI-time part of R2, which is medium. Where the covering bench is not built
yet, the stage that will run it is named and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A first-order loop settles one-sided to a fixed offset of a few ps, and a noiseless simulation never dithers
       it, so lock detection that waits for the early flag to toggle never asserts and later hops out of a good band.
     - Lock-window samplers in the detector (``in_window``, ``late``) and window-based lock and loss-of-lock counting
       in the logic.
     - Samplers built in ``phase_detector``. The logic bench around the model (settling to +3, -3, +8 and -8 ps,
       2,000 cycles with no hop) comes with the logic, stage 2.
   * - R2
     - The loop run ended before the logic released the loop, and six such runs overran CI.
     - Restore mode starts the loop at a given band, the run lasts settling at the lowest loop gain plus the steady
       and measured cycles, and the first run is timed.
     - ``loop`` bench prints ``loop_cpu_s``, ``devices`` and the per-cycle phase error from the first cycle. The
       figures are in the datasheet.
   * - R3
     - Searching with vctrl at the slow end parks every lock where the control device is in weak inversion, and the
       loop gain falls below fref/100.
     - Search and hop preset vctrl to ``vpreset``, a replica point at 0.08 of the fixed current.
     - Replica built in ``ctrl_bias``. ``line`` prints ``vpreset_v`` and the delay at it. The model's sweep of the
       loop gain at each lock point comes with the model, stage 2.
   * - R4
     - At the fast end of the range the search reads the detector at 0.33 periods, below its stated range, and an
       edge launched before release can be paired wrongly.
     - Detector right from 0.25 to 1.6 periods after reset, reset at every band step, line input gated low while
       the detector is held.
     - ``pd`` bench, rows ``correction_sign`` and ``correction_sign_search``, at 1.25 and 2.5 GHz and two release
       phases, met at every corner in run G.
   * - R5
     - The band ladder did not close: a span of 1.30 over a step of 1.17 leaves 11% overlap, and ideal band loads
       with no base capacitor let cap_scale move the first step.
     - Span between 1.30 and 1.40 from the capped control current, a base capacitor in band 0 and ideal band
       capacitors only. The three band loads are binary-weighted with tuned weights, and the largest step is 1.21.
     - ``line`` bench prints each band's span, fast and slow end, the smallest and largest step, at every corner and
       at wire_scale = 2.
   * - R6
     - The bandwidth ceiling was taken from K fref / 2 pi, where the sampled loop reaches fref/12 at K = 0.40.
     - Bandwidth from the exact response of H(z) = K / (z - 1 + K), and the pump current mirrored from the cells'
       fixed current.
     - Pump unit current taken from ``nbias`` in ``charge_pump``. The model's unit test (K = 0.52 gives 0.1225
       fref) and its bandwidth rows come with the model, stage 2.
   * - R7
     - Static phase error from up and dn mismatch times reset width was booked at 3 ps and can reach 6 ps.
     - Reset pulse 20 to 60 ps and up and dn within 5%.
     - ``pd`` bench prints ``reset_width_ps`` and the mismatch at both ends of the vctrl window. ``loop`` prints
       ``static_phase_error_ps``.
   * - R8
     - The quarter-tap budget left out the master's own error, which lands e/4 on tap 4.
     - Budget of 4 ps systematic, 2.5 ps from the master and 8 ps from lane mismatch, each sample's lanes biased
       from its own locked master.
     - ``slave`` bench: each of 50 fixed-seed samples searches its own master line to one period at 2.5 GHz and
       biases its four lanes from it, and the bench prints the master's own error (``master_error_ps``, at most
       0.49 ps, 0.12 ps at tap 4) beside the lanes' worst (``quarter_error_ps``, row ``quarter_tap_error``), run AE.
   * - R9
     - The selected mux path loaded cell 4 of each lane with twice the master cell's load.
     - A minimum tap buffer on every cell of every line, master included, ahead of the mux tree.
     - Tap buffer built in ``delay_cell``. The ``loop`` bench prints lane cell 4 at sel = 4 and sel = 0 less the
       master's cell 4, mismatch off, at every corner: within 0.05 ps in run G (README). Under mismatch the
       ``slave`` bench reads every lane with tap 0 and then tap 4 selected, so each path's load on its own cells is in
       the quarter-tap error of 50 samples (row ``quarter_tap_error``), and with mismatch off it prints lane cell 4
       at both selects against the master's (row ``slave_cell4``), run AE.
   * - C1
     - Releasing the line gate while the reference is high sends a runt pulse into the line, which the detector
       pairs with the wrong reference edge, so it reads early in every cycle.
     - ``line_gate`` latches the enable while its input is low and releases the detector from the same retimed
       signal (``en_sync``).
     - ``pd`` bench drives the detector through ``line_gate``, releases the raw enable in the reference's high and
       low half, and counts a runt pulse as a wrong-sign point.
   * - C2
     - The slave lanes only delayed the reference clock, so a read burst had no way in and a tap change could not
       wait for an idle strobe.
     - Each lane has its own ``dqs_in`` through ``dqs_buffer``, a copy of the master's input branch, and
       ``clk_buffer`` has no lane outputs.
     - Built. The ``slave`` bench sends each lane a burst of four edges after 8 ns low at tap 4 and compares the
       first edge's shift with the fourth's (row ``slave_burst_shift``), and steps the select from tap 0 to tap 4
       while the strobe idles in every sample (row ``slave_idle_runts``), run AE.
   * - C3
     - A search that never keeps band 0 uses only the range at vpreset, so a slow shift of the corner makes the
       search fail at 2.5 GHz although the loop could lock.
     - Keep band 0 when it is late and let the loop lock, raising ``cal_fail`` only when lock then times out, and
       recompute the allowed corner shift from the range the search can use.
     - The rule goes into the logic and the model, stage 2, with ``lock_range`` at the crossings.

Review of the first loop
------------------------

The landed first loop was read once more against its own runs and netlists. Each finding below came with a failing
case from a run or a netlist. Severity is high for L1 to L4, L8 and L11 to L13, medium for the rest. Runs named by a
letter are listed in the datasheet, section Runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The detector's reference copy of ``line_gate`` drove only the detector's 4-fin input while the line's gate
       drove cell 0, so ``line_in`` trailed the detector's reference by 3 to 4 ps, most of the 5.65 ps static phase
       error at tt.
     - The copy drives copies of cells 0 and 1 (``master``), and ``line_in`` drives ``detector_input``, a copy of the
       detector's input stage.
     - ``loop`` prints the static phase error and its three parts (launch path, detector, pump) at every corner and
       both frequencies (README).
   * - L2
     - The loop gain moved over more than 5:1 between lock points, from near zero above the control cap to 0.33.
     - K from the measured pump charge a cycle, the 16-point tuning curve and the measured ``vctrl`` capacitance;
       the loop run starts at ``vpreset`` in the searched band. On the thermometer ladder every band's span exceeds
       its step, so no lock point reaches the cap, and with the pump table that ``scripts/pump_table.py`` wrote from
       run R K runs from 0.092 to 0.339 over every lock point at every corner (run R). The spread between corners is
       in the line's slope and is open against the aim of 0.10 to 0.30; the bandwidth rows are met. With the pump's
       steering dummy node held at ``vctrl``, the transistors settle within 1.75% and 4.18% of the model at tt and
       slow, and 36.2% apart at fast (run S).
     - ``model`` prints K at both ends of every band's lock points at every corner, and the bandwidth rows; ``loop``
       compares its settling with the model (``step_error_pct``).
   * - L3
     - The loop run held ``div4_tspc`` in reset because a running divider seemed to stall ngspice at -40 C.
     - The divider runs from the first reference cycle in every loop run. The stall at a 4 ps step is in the
       detector's clear at -40 C, with or without the divider, and the run repeats at 3 ps.
     - ``loop`` at every corner prints ``clk_div4`` at a quarter of the reference and counts it in ``power_mw``.
   * - L4
     - The band span moved from 1.23 (125 C) to 1.40 (-40 C), the steps from 1.09 to 1.21, and the fastest line sat at
       378 ps at -40 C.
     - Seven thermometer-decoded loads behind transmission gates, each sized for a 1.17 step from delays read in a
       running line, 10-fin switches, a fixed current with a triode device in the bias generator's degeneration and a
       split control tail (Design failures, section delay_cell and ctrl_bias). The first thermometer ladder, sized from
       one edge, was withdrawn. Open: the crossings, and the overlap at slow with doubled wire (8.5%).
     - ``line`` at every corner and at wire_scale = 2; ``crossing_runs`` and ``doubled_wire_overlap`` in
       ``signoff/pending``.
   * - L5
     - ``pd.sp`` never judged its point count, and ``line.sp`` wrote the previous plot after a failed transient.
     - ``pd_post.py`` counts a missing or unfinished point as wrong; ``line_post.py`` checks each file against its
       recorded stop.
     - Unit tests in ``tests/test_pd.py`` and ``tests/test_benches.py``.
   * - L6
     - The bias bench loaded ``nbias`` with 12 fins where the chip hangs about 197, and ``pbias`` and the lanes'
       replicas drove nothing.
     - Real next stages in the bench; ``pbias`` removed; ``preset_replica`` in the master alone.
     - ``bias`` at every corner, both ramps.
   * - L7
     - ``make loop`` failed after 25 minutes on a fresh machine, at the plot, for want of matplotlib.
     - Every Makefile target builds ``build/venv`` from ``requirements.txt`` first.
     - Both README commands in a clean clone with an empty HOME (closing run).
   * - L8
     - CI took 61 to 78 minutes on eight cores and 323 core-minutes.
     - Loop runs sized from the measured K, a step of a hundredth of the period, the pd bench at 24 chosen points with
       a 4 ps step above 0 C, the line bench at the three control points its rows use, and the tuning curve as one
       stepped transient a band. The whole loop run at 2.5 GHz holds the master loop exactly as ``dll_top`` does,
       with each lane cut to its ``ctrl_bias`` and its wires on ``vctrl`` and ``nbias`` (``vctrl`` reads 212.407 fF
       in both decks at tt), and the lanes run ten cycles in lock at tt for the power row. At 1.25 GHz the
       specification's two runs take the whole run's place: a settling run with cells 1 to 13 of the master line
       fitted to the corner's tuning curve, and ten cycles of the loop on transistors started in lock. The whole
       transistor runs stay a make target (``make loop-whole``).
     - Run S: the spec stage took 40 minutes on eight cores, against 79 in run P, with the fault stage
       after it; still over the 45-minute bound and open (``ci_time`` in ``signoff/pending``).
   * - L9
     - A 20-minute cap on every loop run could not hold with the logic's lock detection.
     - ``dll_ctrl`` runs in every loop run through d_cosim on Verilator, in restore mode, clocked by the transistor
       divider, and the run lasts its start-up, settling at the measured K and the logic's lock detection.
     - ``loop`` prints ``run_cycles``, ``loop_cpu_s``, ``rtl_locked`` and ``rtl_locked_cycle``; ``loop.locked`` needs the logic's flag.
   * - L10
     - A dense pd grid could not fit its budget, and a point at exactly one period failed by the bench's own rule.
     - Ratios dense near the harmonic ends and near lock, release phases alternating; within 10 ps of lock only a
       runaway is wrong.
     - ``pd`` and ``tests/test_pd.py``.
   * - L11
     - K counted up to the cap, and a hop toward slower delays could lock below ``vpreset``.
     - K designed from ``vpreset`` to one band step faster; after a hop the search's test repeats at ``vpreset``.
     - ``model`` (``band*_gain_*``), and the logic bench's frequency-step cases.
   * - L12
     - A pump mirror at half its fins escaped ``bandwidth_low``.
     - The model-row fault writes the loop capacitor ten times its value.
     - The ``[[fault]]`` entry of ``tests/faults/loop_cap_tenfold.patch`` on ``bandwidth_low``, at every corner; by
       hand at tt and slow the fault read 0.0025 and 0.0015 of the reference (commits 4eabb33 and a3d1b40). The
       model bench's capacitance check takes any value that a measurement can mean (10 fF to 100 pF).
   * - L13
     - The flags could be sampled mid-change, because ``clk_div4`` rose a divider delay after the edge that moved
       them.
     - The divider counts on the falling reference edge, so ``clk_div4`` rises about half a period after it.
     - ``loop`` prints the worst time from a flag change to the next ``clk_div4`` rise and back, at every corner.

Review of the architecture change
---------------------------------

A thermometer band coding, the divider's clock edge, the matched reference path, the preset replica and the control
logic were read once by a reviewer who had only the specification and the change, and who worked cases through it by hand. Its
findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The divider branch's extra inversion was not in the change as read, so ``clk_div4`` would still rise a divider
       delay after the edge that moves the flags.
     - high
     - The change as read had left out ``clk_buffer``; it was merged afterwards (commit 0412888).
     - ``loop`` prints the flag-to-``clk_div4`` margins at every corner and both frequencies.
   * - F2
     - At 1.25 GHz the search reads band 0 near half a period (373 ps at ``vpreset`` at the slow corner), where the
       early sampler sees the line's output low at the reference edge, keeps band 0, and ends in ``cal_fail``.
     - high
     - ``band_search`` keeps band 0 only when band 1 also reads not early; band 1 early means band 0 was read on
       the wrong half period, and the search goes on from band 1. This costs one band test at 2.5 GHz.
     - Logic bench cases ``band_zero_already_late`` and ``band_zero_under_half_period``; ``model`` (``lock_range``,
       ``lock_time``) runs the same rule through ``model/control.py``.
   * - F3
     - With ``cap_scale`` at 1.15 the step from band 0 to band 1 of the thermometer ladder grows to 1.184, since band
       0 has only device capacitance, which with a span of 1.30 leaves a 9.8% overlap.
     - medium
     - The thermometer ladder was withdrawn for another cause (Design failures); the binary ladder's overlap at the
       slow corner is listed as open.
     - ``line`` at every corner and at wire_scale = 2.
   * - F4
     - The nets of the reference copy cells carry no wire capacitor, and the detector's ``early_level`` wire seemed
       to be removed.
     - low
     - No change: ``delay_cell`` carries its own 0.15 fF on its output and 0.5 fF on its tap, and ``early_level`` and
       ``early_level_b`` keep one wire capacitor each (a duplicate was removed).
     - Netlists.

Review of the thermometer ladder
--------------------------------

The second thermometer ladder (seven loads behind transmission gates, sized in a running line, 10-fin switches, a 35 uA
fixed current, a split control tail) was read by a reviewer who had only the specification, the diff of ``analog/`` and
the line bench's figures, and who worked cases through it by hand without simulating.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss, 0.665 V and -40 C the fastest line is 402 ps and the smallest overlap 9.2%, since the regular-threshold
       part of the control tail is weakest where the switches are slowest.
     - high
     - Open. The fixed current and the cap must track the cell over process and temperature together (Design
       failures, section delay_cell and ctrl_bias).
     - ``line`` at the crossing; ``crossing_runs`` in ``signoff/pending``.
   * - G2
     - At ff, 0.735 V and 125 C band 7's span is 1.425.
     - medium
     - Open, with G1.
     - As G1.
   * - G3
     - The slow end has 50% in hand (1,204 to 1,268 ps against 800 ps) and the fast end 18 to 24% at the corners and
       none at the slow, cold crossing, so the range sits too slow.
     - medium
     - Open, with G1. The search steps up from band 0 and keeps the first band late at ``vpreset``, so the slowest
       bands are read only at the slow end of the reference range.
     - ``line`` (``delay_min_ps``, ``delay_max_ps``) at every corner.
   * - G4
     - Lock points run from ``vpreset`` to one step faster and leave about 3% before the control cap at the slow,
       cold crossing, about the search's own error near one period.
     - medium
     - The search is fastest-first, as the case asks. The margin at the crossing stays with G1.
     - ``model`` (``lock_range``, ``band*_gain_*``) at every corner.
   * - G5
     - The line's slope falls by up to a third within a band and varies about 3:1 across bands, and the pump table
       was set on the binary ladder.
     - medium
     - Pump table set again from the model at every corner on this ladder.
     - ``model`` (bandwidth rows, K at both ends of every band).
   * - G6
     - A band code change glitches the load enables and shares charge between a reclosed load and its output.
     - medium
     - No change needed. ``band_search`` moves the band only on the ``clk_div4`` edge that gates the line and
       holds the detector in reset for two ``clk_div4`` cycles, so a runt from a glitch is never compared.
     - Logic bench check ``band_change_gated`` in every case.
   * - G7
     - The load nets carry no wire capacitor, so wire_scale moves only the fixed loads.
     - medium
     - 0.15 fF of wire on each load net, each capacitor smaller by the same.
     - ``line`` at wire_scale = 2.
   * - G8
     - The triode device in the bias generator's degeneration moves the fixed current with supply, and is off
       until the supply passes its threshold.
     - low
     - Start-up from a dead supply at every corner at both ramps. The supply ripple run is open.
     - ``bias``; ``supply_jitter_run`` in ``signoff/pending``.
   * - G9
     - The fixed current rises 56%, so power rises.
     - low
     - None needed while the power row is met.
     - ``loop`` (``power_mw``) at tt.

Review of the loop with its logic
---------------------------------

The loop with its logic and model as landed was read once more: its netlists worked through for the next stage's
cases, its benches' figures audited against their code, and the plan's changes read by one more reviewer. Each finding
came with a failing case, measured where a run is named and otherwise estimated from the netlists and the model cards.
Severity is high for M1, M3, M4, M5 and M11, medium for M2, M6 and M12, and low for M7 to M10. Runs named by a letter are
listed in the datasheet, section Runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - Each lane copied ``vctrl`` through a ``ctrl_bias`` of its own, whose offsets moved a lane's tap 4 against its
       master by about 6.5, 3.7 and 10.1 ps sigma at tt, slow and fast in a sensitivity run, about 18 and 28 ps for
       the worst of 200 lane samples at tt and fast against 15 ps.
     - ``slave_lane`` has no ``ctrl_bias``: it takes the master's ``vbn`` and ``vbp`` (through its bias filter, S4),
       and its ports are ``dqs_in``, ``vbn``, ``vbp``, ``band[2:0]``, ``sel[3:0]`` and ``dqs_out``.
     - The slave bench with 50 seeds, stage 4 (``slave_bench`` and ``dll:spec:quarter_tap_error`` in
       ``signoff/pending``). With mismatch off the loop bench's burst run prints lane cell 4 against the master's
       at every corner (row ``lane_cell4``).
   * - M2
     - Polarity was restored after the tree from ``sel0``, so even taps idled low and odd taps high, and a select
       change while the strobe was idle pulsed ``dqs_out``.
     - Odd taps are restored ahead of the tree, so every tree input idles at one level, and a two-inverter buffer
       drives ``strobe_buffer``.
     - ``mux`` bench at every corner, every even-to-odd and odd-to-even change at both idle levels, rows
       ``mux_idle_runts`` and ``mux_path_skew``. The old mux gave 192 runts of up to 708 mV there.
   * - M3
     - The fixed current moves about 1.5:1 over temperature at ss and at ff, hidden by the corners' pairing; the
       crossings need 4.26:1 from a 4.02:1 ladder.
     - ``bias_gen`` sums a weak-inversion beta multiplier and a threshold-referenced core, about 1:2, into the
       ``nbias`` diode: within ±2.4% over -40 to 125 C at every corner and supply (bias runs). Its level is set so
       that the line keeps 10% in hand at both ends of the range at the corners and both crossings and band 1 at
       ``vpreset`` stays over half a period at 1.25 GHz; the control cap's tail is 10 lvt and 17 rvt fins, so band
       spans read 1.297 to 1.391 there (line runs). The level still follows the resistors, 4.59 µA a unit at slow and
       5.88 µA at fast, and the pump table is written again on the new gains.
     - ``bias`` at every corner, row ``bias_temp_flat``; ``line`` at every corner and at -40 C at every corner, row
       ``range_fast_end_cold``, which at slow is the crossing of ss, 0.665 V and -40 C. The crossing of ff, 0.665 V and
       125 C was run by hand (line runs); the passives crossings and the other blocks' crossings stand as
       ``crossing_runs`` in ``signoff/pending``.
   * - M4
     - A slave bench with a search a seed and separate decks would cost three times its budget and lose the shared
       draws of ``bias_gen`` and ``ctrl_bias``.
     - The slave bench runs one transient a seed with the master line beside the lanes, stage 4.
     - ``slave_bench`` in ``signoff/pending``.
   * - M5
     - No run carried the shared ``vbn`` and ``vbp``: with 82 starving gates their pole falls to 0.7 to 1.0 GHz, and
       a four-lane burst's kick was never simulated.
     - ``ctrl_bias`` at twice the cells' current and the lanes' bias filters. The loop deck keeps each lane's 32
       starving devices, drains on their rails, behind the lane's filter; the line, staircase and load decks carry
       the chip's load lumped; the model carries the bias's lag (S1).
     - ``loop`` at 2.5 GHz compares ``vctrl``'s capacitance and the poles of ``vbn`` and ``vbp`` with the whole
       ``dll_top`` at every corner (equal within 0.001%, run W); ``model`` row ``bias_pole`` (40, 50 and 33 times
       the largest loop bandwidth at tt, slow and fast, run W); the burst run of the whole ``dll_top`` at every
       corner, row ``burst_move``.
   * - M6
     - The jitter plan shaped the lanes' own noise by the loop and the pump's by 1 − H(z), and the kit sets no
       flicker coefficients.
     - Each source is shaped by where it enters: the lane's own path unshaped from 10 kHz, the master's cells and the
       pump through H(z) and the lane's filter (the pump for a 60 ps on-time), the biases through 1 − H(z) with the
       lane filter's own part added. The estimate names BSIM-CMG's default flicker coefficients and gives the figure
       again at ten times them.
     - ``model`` row ``jitter`` at every corner (0.621, 0.846 and 0.530 ps at tt, slow and fast; 0.636, 0.864 and
       0.538 ps at ten times the flicker; run AK), and the phase-noise-by-source plot (datasheet, section Random
       jitter).
   * - M7
     - The pd bench never judged the sign at its two points nearest lock (0.98 and 1.02 periods), so a wrong-sign
       correction or a dead pump passed there.
     - Points at 0.97 and 1.03 periods at both frequencies, outside the static-error allowance, judged by sign.
     - ``pd`` (28 points); ``tests/test_pd.py`` feeds the reversed records of a right correction there, and a dead
       pump, and both fail.
   * - M8
     - The ten cycles in lock at 1.25 GHz could start within noise of the lock point, so their sign test rested on
       sub-picosecond errors.
     - A first error under 2 ps from the lock error gives no sign, and the run fails. The ten cycles start early of
       the settling run's lock by the fitted line's tolerance and 8 ps more, since 4 ps alone read the first error
       0.6 ps from the lock error at tt, and 4 ps more read it 1.4 ps away at fast on the summed bias generator;
       run AB read 7.1, 7.8 and 4.6 ps at tt, slow and fast.
     - ``loop`` at 1.25 GHz prints ``inlock_start_far``; unit test in ``tests/test_benches.py``.
   * - M9
     - The logic bench could run on parameters recorded on an earlier design.
     - ``make cases`` records a digest of the analog netlists and the pump table with the parameters, and the logic
       bench refuses to start when they differ.
     - ``tests/test_cases.py``.
   * - M10
     - Only the line rows were reported at wire_scale = 2, and two sources gave the same figures.
     - A margin table for every binding row at both wire loads, stage 4.
     - ``wire2_margin_table`` in ``signoff/pending``.
   * - M11
     - CI was on course for its cut-off, with the 1.25 GHz loop benches at 30 to 36 minutes of CPU a corner.
     - The model bench in its own script on four workers, the load check only where it is needed, pump
       staircases at a 5 ps largest step (2 ps at -40 C and for the model bench's window staircases), the in-lock
       run at 4 ps above -40 C, and the costs in the datasheet (section Simulation cost). Later, the model bench's
       window staircase on its own grid beside the others, and KLU for the line deck and every deck of the
       bench scripts but ``.noise``.
     - The CPU report that ``.ci/run`` prints. Run AB took 41.4 minutes on eight cores and 260 core-minutes, and
       its costliest bench, the fast 1.25 GHz loop bench, 23.7 minutes of CPU (the slow one 18.7, against 27.2 in
       run W). With the flow, the jitter estimate and the ripple run, run AK took 52.7 minutes and 354
       core-minutes, and its tt 2.5 GHz and fast 1.25 GHz loop benches 26.8 and 25.9 minutes of CPU. Run AM, with
       KLU, took 44.8 minutes and 300 core-minutes, and its costliest bench 18.8 minutes of CPU: the 45-minute bound
       and 25 minutes a bench are met, the 30-minute aim and 200 core-minutes are not. Run AR, with the cut lanes
       lumped in the loop and ripple runs, the model bench on eight workers and the ripple run at every corner,
       took 41.8 minutes and 291 core-minutes, its fault stage 9.9 minutes against AM's 12.7, and its costliest
       bench 19.7 minutes of CPU.
   * - M12
     - The model's line table could not resolve the knee where the fast corner locks, where ``model_agreement``
       missed (36.2%).
     - The model's plant now carries the lag of ``vbn`` and ``vbp`` behind ``vctrl`` (S1), which with the pump
       table written on the new loads took the fast corner to 18.6% (run W), inside the limit. The finer table at the
       knee stays a further step once the specification is built.
     - ``loop``'s ``step_error_pct`` at every corner, row ``model_agreement``.

Review of the shared bias and the tap mux
-----------------------------------------

The change that put the lanes on the master's biases and moved the mux's polarity restore ahead of the tree was read
twice by a reviewer who had only the specification and the change: once in its first form, and once with the lanes'
bias filters and the mux's final sizes. Each worked cases through the netlists by hand and with small ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the lanes' gates straight on ``vbn`` and ``vbp`` the transistor loop settled 22% apart from the model at
       tt, because an edge that sets out as ``vctrl`` steps sees only part of the step.
     - high
     - The lanes' bias filters keep the master's poles near 3.9 and 5.6 GHz, and the model's plant carries the
       measured lag (the mean of the two poles' time constants) over each edge's flight; its bandwidth comes from the
       response with the lag. tt reads 2.05% (run W).
     - ``loop`` (``step_error_pct``, ``bias_time_ps``); ``tests/test_model.py``.
   * - S2
     - In the first form the odd taps landed about 5.5 ps early against a uniform ladder at slow, since an odd tap
       buffer drove only the restore gate.
     - low
     - The restore inverter is 3 fins of nmos and 2 of pmos at twice minimum length: odd paths within 2.8 ps of even
       ones at every corner and 3.8 ps with doubled wire.
     - ``mux`` prints ``odd_offset_ps``.
   * - S3
     - ``slave_lane`` kept 13 ports, so an instance in the old order would wire ``vctrl`` to ``vbn`` with no error.
     - medium
     - ``dll_top`` is the only instance, and every bench builds its lanes from the netlists by port name.
     - ``tests/test_benches.py`` checks each lane of ``dll_top`` on the master's ``vbn`` and ``vbp``.
   * - S4
     - A burst of all four lanes after idle moved the master's line by 5.5 ps and a lane's cells 1 to 4 by 1.9 ps
       on its first edge at tt (whole ``dll_top``, commit 8b0c625).
     - high
     - Each lane takes ``vbn`` and ``vbp`` through 100 kohm and 400 fF (to vss and vdd), so the kick stays on the
       lane's capacitor and reaches the master over 43 ns.
     - ``loop``'s burst run at every corner, row ``burst_move`` (0.61, 0.57 and 0.90 ps at tt, slow and fast, run W).
   * - S5
     - Behind the filters a lane follows the master with a 40 to 55 ns time constant, so at lock its quarter-cycle
       shift can still be up to about 29 ps off, and ``locked`` does not say so.
     - medium
     - ``lanes_ready`` in STATUS[9] rises once ``locked`` has held for 128 ``clk_div4`` cycles (205 ns at 2.5 GHz)
       and falls with it.
     - Logic bench against the mirror in every case; ``model`` prints the worst reset to ``lanes_ready``.
   * - S6
     - Above the filters' corner the lanes' resistors take 4 to 8% of the master bias's response, which the model
       leaves out.
     - low
     - None needed while the bandwidth and agreement rows hold: the model's K is the line's static slope, the
       loss lowers the loop's bandwidth by a few percent (0.015 to 0.014 of the reference at slow by hand), and it
       would move ``step_error_pct`` the other way from the fast corner's miss.
     - ``model`` (``bw_ratio_min``); ``loop`` (``step_error_pct``).
   * - S7
     - A lane's kick stays on its filter capacitor for the filter's time constant, so a whole short burst carries it,
       not only its first edge.
     - low
     - None: the burst run reads each lane's cells 1 to 4 on every edge of the burst against the master's before it.
     - Row ``burst_move``; the ``slave`` bench's burst after idle, row ``slave_burst_shift`` (run AE).
   * - S8
     - ``ctrl_bias``'s comment still gave the pole with every gate on the master's nodes.
     - low
     - Comment restated: the filters' share of the response and the poles behind them.
     - Netlist.

Review of the shared biases, the summed bias generator and the slave bench
--------------------------------------------------------------------------

The landed design at commit 54636c3 was read once more, with short runs of 50 mismatch seeds on the bias generator,
the pump and the master line (Design review, section Review of the shared biases, the summed bias generator and the
slave bench, rows N1 to N15). The rows below are those taken up so far; N5 to N11 follow with the next stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The pump's up and dn currents mismatch by 7 to 9% sigma at the lock point, so the worst die's static phase
       error may pass 10 ps.
     - high
     - Not yet: wider source, sink and replica devices in one copy stage, and the detector's own offsets, which the
       match bench shows count as much as the pump's.
     - ``make match`` (not in CI yet): up against dn 19.0, 17.8 and 24.1% worst at tt, slow and fast; the worst
       seeds' staircases read 13.6, 13.1 and 13.1 ps of static error (benches/match.py at commit 08ec313). Open item
       ``match_rows``.
   * - N2
     - The pump's unit current reaches its legs through four 2-fin mirrors and spreads 14 to 19% sigma, so K leaves
       0.061 to 0.40 on some dies.
     - high
     - Not yet: one copy stage of wide devices from ``nbias`` to the legs.
     - ``make match``: pump current 18.0, 13.5 and 22.0% sigma; K from 0.049 (slow) to 0.506 (fast) over 50 seeds.
   * - N3
     - The cells' fixed current spreads 8 to 11% sigma, and the band search at 1.25 GHz rests on 1 to 5%.
     - high
     - Not yet: more fins on the bias generator's pairs and output diode, wider mirrors to every copy, and the
       search's first-to-rise flag.
     - ``make match``: ``nbias`` 7.4, 6.0 and 9.0% sigma, the fixed current 19.9, 15.2 and 24.6% worst.
   * - N4
     - Cell 15 drove only the detector's 4-fin input in the master and nothing in a lane, ran 24% fast and put tap 4
       about 2 ps late.
     - medium
     - Tried and reverted: a dummy cell input on every line's cell 15 (commit de8ec2e, reverted in 23f7755) brought
       the mismatch-off quarter-tap error to 0.706, 1.163 and 0.121 ps, but raised the static phase error to 3.1 to
       4.3 ps and stopped the fast 1.25 GHz settling run on one time point (Design failures, the even last cell). It
       waits for N6.
     - ``slave`` bench, its mismatch-off quarter-tap error: 2.540, 3.122 and 2.438 ps at tt, slow and fast in run AM;
       with the dummy 0.706, 1.163 and 0.121 ps in run AN.

Review after the flow, the jitter and supply estimates and the match bench
---------------------------------------------------------------------------

The design at commit 1323253 was read once more, with the match bench against the circuits it measures, and the plan's
change was read by one more reviewer. The rows below are those taken up so far; P5 to P10 follow. Runs by hand are
named by their commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The match bench's worst static error was a lower bound: only the three seeds worst on the pump's currents got a
       staircase, the kit flip-flops and the launch pair drew no offsets, and the staircases landed 0.6 to 5.6 ps
       beyond their estimates.
     - high
     - Every device of the static error's path carries offsets, the kit flip-flops' transistors included. Every seed
       gets a transient of its detector and launch pair and one of its pump, and the seeds are ranked on both before
       the three worst get staircases, which now run through ``clk_buffer``, the gate and its copy.
     - ``match`` bench in CI at every corner, rows ``match_static_error`` and ``match_detector_share``; by hand at
       commit 890d993 the staircases read 11.10, 11.45 and 11.32 ps worst at tt, slow and fast, 0.1 to 3.1 ps from
       their estimates. Unit tests of the offsets on a kit cell and of the shares' signs.
   * - P2
     - Every seed was measured at the nominal lock point, and K took the pump's current alone.
     - high
     - Each seed runs the slave bench's search on its own master line with the same draws and is read at its own band,
       pump code and level; K takes its own pump current and line slope.
     - Rows ``match_gain_low`` and ``match_gain_high``: K 0.123 to 0.275, 0.096 to 0.210 and 0.150 to 0.694 at tt, slow
       and fast (commit 890d993); the highest is open in ``signoff/pending``.
   * - P3
     - The fixed-current probe was the drain of ``Nfix``, not what the cells copy.
     - medium
     - The currents of ``ctrl_bias``'s pmos and nmos diodes with the control current off, and each seed's band 1 delay
       at ``vpreset``.
     - Row ``match_fixed_current``: 21.8, 17.0 and 26.0% worst (commit 890d993), open. Band 1 at ``vpreset`` 352 to
       577 ps over the corners.
   * - P4
     - Up against dn within 5% is out of reach by sizing.
     - high
     - The 5% budget is gone. The pump's share of static error is budgeted directly, 1.5 ps sigma, read from each
       seed's pump transient; the dc figure (up against dn times the reset pulse) is printed beside it and reads 1.15
       to 1.6 times short.
     - Row ``match_pump_share``: 3.58, 4.17 and 4.40 ps sigma (commit 890d993), open until the pump is redesigned.
   * - P11
     - The static-error budget booked no nominal part and no work order owned the detector's own matching.
     - high
     - A nominal part within 2 ps at 2.5 GHz, a detector and launch pair share of at most 2.5 ps sigma, and a pump
       share of at most 1.5 ps sigma.
     - Rows ``match_static_nominal`` (-2.35, -2.31 and -2.14 ps, open) and ``match_detector_share`` (1.29, 2.04 and
       1.40 ps sigma, met at every corner), commit 890d993.
   * - P14
     - A lock point estimated from currents flips bands at a band's edge.
     - high
     - The band and level come from each seed's own search (P2); the fixed current is read in ``ctrl_bias``'s diodes
       (P3).
     - ``match`` bench; the seeds lock in bands 0 to 2 at tt, 0 and 1 at slow and 0 to 2 at fast (commit 890d993).
   * - P15
     - The loop run spent 30 of its 127 reference cycles on the divider's start, the reset synchroniser and the
       register writes, and never showed the search entering the loop.
     - medium
     - The run starts one ``clk_div4`` cycle before the search releases the preset, with the divider running from a
       short run's levels and ``line_en`` high; the host boots ``dll_ctrl`` through its reset, the wait and the search
       before the run's clock takes over, and ``vctrl`` is checked within 1 mV of ``vpreset`` from the circuit at the
       release.
     - ``make loop`` by hand at the branch's commits 2e898ac and 5b985dc, side by side with the old start: the loop
       deck's CPU 18 to 23% less at tt, fast and slow 1.25 GHz, every figure as before (static error -2.765 ps at tt,
       step agreement 15.21%); CI's loop rows at every corner. The first two CI runs after the merge failed on the
       logic's build under signoff (Design failures, Benches); run AV (``.ci/run`` at commit 9e85caf) met every loop
       row at every corner (static error -2.77, -1.96 and -1.98 ps, step agreement 15.2, 8.25 and 3.66% at tt, slow
       and fast) and took 48.1 minutes with the match bench, over CI's 45-minute bound, which stays open in
       ``signoff/pending``.
   * - K1
     - At fast the loop's bandwidth reached 0.115 of the reference on transistors; K came from a ±20 ps fit of the
       pump's charge.
     - high
     - K from the charge's slope at lock; pump table centred on K = 0.156.
     - Row ``period_step_bandwidth``, run AY.
   * - B1
     - Bands span 1.414 at tt and 1.435 at ff, at 0.735 V and 125 C.
     - low
     - Three control-current tails tried; each cut listed overlaps by over a tenth, so none went in.
     - Row ``band_span_hot_high_supply``, open; runs BG, BH.
   * - O1
     - No hold of ``rst_n`` after power-up was given; the lanes' charging filters slowed the master at the search's
       first test.
     - medium
     - Hold ``rst_n`` low 300 ns, 5.5 of the filters' longest time constant.
     - Datasheet, Operation and dll_ctrl's ports.
