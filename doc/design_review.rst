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
     - Slave bench, stage 2.
   * - R9
     - The selected mux path loaded cell 4 of each lane with twice the master cell's load.
     - A minimum tap buffer on every cell of every line, master included, ahead of the mux tree.
     - Tap buffer built in ``delay_cell``. The ``loop`` bench prints lane cell 4 at sel = 4 and sel = 0 less the
       master's cell 4, mismatch off, at every corner: within 0.05 ps in run G (README). The same check under
       mismatch comes with the slave bench, stage 2.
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
     - Built. The slave bench with a burst after idle comes with the slave bench, stage 2.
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
