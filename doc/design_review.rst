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
