Design review
=============

The plan was broken by working concrete cases through it before any circuit was drawn, and a second
set of cases came from a later reading of the plan and the specification. Each row gives the failing
case, how much it matters, what changed, and the run or row that covers it. Where the part is not
built yet, the row names the entry of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply pushing at tt: S x (VDD/vreg) x PSRR = 1.8 x 1.57 x 10^(-29/20) = 0.1005, over the
       0.1 %/% limit, and worse one band step below vmid and cold (up to 0.16).
     - blocks a row
     - The regulator must reach a PSRR of -36 dB at 10 MHz; the push bench runs each band at vmid and
       one band step either side.
     - ``dogpll:spec:supply_pushing`` (pending, push bench not built); S is printed by the vco bench
       per band.
   * - 2
     - Loop phase margin at ss with fc at 14 MHz and a 150 MHz regulator: 54.4 degrees with sampling.
     - blocks a row
     - C1/C2 = 20 and a regulator closed-loop bandwidth of at least 250 MHz at the least load.
     - ``dogpll:spec:phase_margin`` (pending, model not built).
   * - 3
     - Lock detection needs 1.03 to 1.3 us with the default four windows, longer than the transistor run.
     - blocks a row
     - A one-window LOCKCFG setting for the lock bench; the run ends at the later of settling plus 50
       cycles and lock plus 20.
     - ``dogpll:spec:lock_detected`` (pending, logic not built).
   * - 4
     - Static phase offset at ss_hot (up to 10.5 ps) inside a 10 ps settle band measured from zero, so a
       good loop may never read as settled.
     - costs margin
     - Settling is judged against the mean of the last 50 cycles and the offset is printed on its own.
     - ``tests/test_pllmeas.py`` settles an error that decays to a 5 ps offset at its known time. The lock
       bench prints ``settle_ns`` and ``offset_ps``, but its run does not complete yet
       (``dogpll:spec:lock_corners`` is open).
   * - 5
     - Three search counts for eight bands never count the band chosen last, so an unreachable
       reference on one side is missed.
     - blocks a row
     - A fourth count on the chosen band, with calibration failure judged on it on both sides.
     - ``dogpll:spec:model_no_lock`` and ``logic`` (pending, logic not built).
   * - 6
     - AC and .noise with the ring at its DC point see 3 to 8 times less load current, so both band
       loads look alike and the noise reads 1.7 to 2.8 times high.
     - blocks three rows
     - Loop gain by a small sine in series with the EA feedback input with the ring oscillating;
       .noise with the ring replaced by its measured average current and dI/dvreg.
     - ``dogpll:spec:regulator_pm_low``, ``regulator_pm_high``, ``regulator_noise`` (pending, ldo
       bench not built).
   * - 7
     - A constant-gm pump current makes Icp x R1 follow kT/q or 1/(mu kr), which the trim by band and
       ratio can't remove.
     - blocks a row
     - The pump unit current is vmid/Rp with Rp of R1's kind, so Icp x R1 follows vmid.
     - bias cell (iunit = vmid/Rp); ``dogpll:spec:bandwidth_low`` and ``bandwidth_high`` (pending,
       model not built).
   * - 8
     - Loop filter R1 of 2.5 kohm costs 1.9 ps at ss_hot, leaving 0.5 ps under the stretch target.
     - costs margin
     - R1 = 1.25 kohm, C1 = 53 pF, C2 = 2.65 pF, pump step 4 uA.
     - lpf cell; ``dogpll:spec:jitter`` (pending, model and jitter budget not built).
   * - 9
     - A lock run at 200 steps a cycle over 1.3 us is about 1 M time points, over 20 minutes a corner.
     - blocks CI
     - The lock run takes 50 steps an output cycle over 150 reference cycles (0.6 us).
     - The lock bench prints ``points`` and ``cpu_s`` at the end of its run, which does not complete yet.
       The device cost measured here (about 10 us an evaluation, 10 to 25 ms a point for 356 transistors)
       is in the README; a 150-cycle run is well over 10 CPU-minutes, so this stays open.
   * - 10
     - The range rows use the whole control window, but calibration judges the band at vmid with 25 %
       allowed, so 3 or 5 GHz can pass range_low or range_high at a corner where calibration refuses
       that ratio.
     - blocks a row
     - The model bench must run the real search of ``pll_ctrl`` for all three ratios with the fitted
       bands at every corner, and fail unless each ratio calibrates and locks inside the window.
     - ``every_ratio_calibrates`` (pending, model and logic not built).
   * - 11
     - Lock stays asserted while the output is up to 1.5 % off frequency, because each 64-cycle window is
       judged alone and one count of error is allowed.
     - blocks a row
     - The fb-minus-reference count must run across windows: lock only if it stays within 1 over all
       LOCKCFG windows, loss of lock when it moves by 2 or more from its value at lock.
     - ``lock_detector_accumulates`` (pending, logic not built).
   * - 12
     - An overshoot of vctrl above vc_hi during acquisition can outrun the divider, so fb looks slow and
       the loop latches at the supply; TRACK has no timeout.
     - blocks a row
     - obuf, tspc2 and div345 must count correctly at the band-0 frequency with vctrl at VDD, at every
       corner.
     - rail bench and the project's own row ``divider_at_rail``: band 0 with vctrl at VDD, every feedback
       period counted at ratios 12, 16 and 20, at every corner.
