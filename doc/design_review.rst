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
     - The model bench at every corner (``phase_margin``): the sampled loop gain after trim over every
       ratio and accepted band, with the regulator pole at the least load, PM_FIGURES.
   * - 3
     - Lock detection needs 1.03 to 1.3 us with the default four windows, longer than the transistor run.
     - blocks a row
     - A one-window LOCKCFG setting for the lock bench; the run ends at the later of settling plus 50
       cycles and lock plus 20.
     - ``pll_ctrl`` has LOCKCFG (1 to 15 windows, 0 counts as one); the lock bench writes one window and
       prints ``detected`` at every corner (``lock_detected``).
   * - 4
     - Static phase offset at ss_hot (up to 10.5 ps) inside a 10 ps settle band measured from zero, so a
       good loop may never read as settled.
     - costs margin
     - Settling is judged against the mean of the last 50 cycles and the offset is printed on its own.
     - ``tests/test_pllmeas.py`` settles an error that decays to a 5 ps offset at its known time. The lock
       bench prints ``settle_ns`` and ``offset_ps`` at every corner; the offset itself is over its 5 ps
       budget (``lock_static_offset`` in ``signoff/pending``).
   * - 5
     - Three search counts for eight bands never count the band chosen last, so an unreachable
       reference on one side is missed.
     - blocks a row
     - A fourth count on the chosen band, with calibration failure judged on it on both sides.
     - ``pll_ctrl`` makes a fourth 64-cycle count on the chosen band and sets cal_fail outside 48 to
       80. The logic bench (``ctrl``, model fitted at tt) flags a reference above the fastest band and
       one below the slowest, keeps the loop open 2000 cycles later, and calibrates ratios 12, 16 and 20
       (``logic_cal_fail``, ``logic_ratios``); the directed Icarus test in ``tests/test_pll_ctrl.py``
       checks the counts themselves. The model bench flags a reference 10% beyond each end of the
       fitted bands at every corner (``model_no_lock``).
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
     - bias cell (iunit = vmid/Rp); the model bench at every corner (``bandwidth_low``,
       ``bandwidth_high``), BW_FIGURES.
   * - 8
     - Loop filter R1 of 2.5 kohm costs 1.9 ps at ss_hot, leaving 0.5 ps under the stretch target.
     - costs margin
     - R1 = 1.25 kohm, C1 = 53 pF, C2 = 2.65 pF, pump step 4 uA.
     - lpf cell; ``dogpll:spec:jitter`` (pending, model and jitter budget not built).
   * - 9
     - A lock run at 200 steps a cycle over 1.3 us is about 1 M time points, over 20 minutes a corner.
     - blocks CI
     - The lock run covers 150 reference cycles (0.6 us) at 100 steps an output cycle (R1 below), and the
       PFD and pump were made leaner to pay for the finer step (R2 below).
     - The lock bench prints ``points`` and ``cpu_s`` at every corner; the README gives each run's figures.
   * - 10
     - The range rows use the whole control window, but calibration judges the band at vmid with 25 %
       allowed, so 3 or 5 GHz can pass range_low or range_high at a corner where calibration refuses
       that ratio.
     - blocks a row
     - The model bench must run the real search of ``pll_ctrl`` for all three ratios with the fitted
       bands at every corner, and fail unless each ratio calibrates and locks inside the window.
     - The model bench runs the real search and calibration for ratios 12, 16 and 20 with the bands
       fitted at every corner, and the project row ``every_ratio_calibrates`` needs all three.
   * - 11
     - Lock stays asserted while the output is up to 1.5 % off frequency, because each 64-cycle window is
       judged alone and one count of error is allowed.
     - blocks a row
     - The fb-minus-reference count must run across windows: lock only if it stays within 1 over all
       LOCKCFG windows, loss of lock when it moves by 2 or more from its value at lock.
     - ``pll_ctrl``'s lock detector (``rtl/lock_detect.sv``), changed again by K5 below: lock only while D
       stays unchanged, loss on any change. The logic bench at tt bounds the loss at 1% and 0.3% off
       (``logic_bench``).
   * - 12
     - An overshoot of vctrl above vc_hi during acquisition can outrun the divider, so fb looks slow and
       the loop latches at the supply; TRACK has no timeout.
     - blocks a row
     - obuf, tspc2 and div345 must count correctly at the band-0 frequency with vctrl at VDD, at every
       corner.
     - rail bench and the project's own row ``divider_at_rail``: band 0 with vctrl at VDD, every feedback
       period counted at ratios 12, 16 and 20, at every corner.

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, with its netlists, notes and lock runs. These are
its findings and what covers each one now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - R1
     - The lock run stops with 'timestep too small' near the divider release at four corners. The compiled
       BSIM-CMG has no voltage limiting, a wild Newton trial returns NaN, and ngspice retries from the NaN.
     - blocks a row
     - A 2.5 ps maximum step through the whole run (100 steps an output cycle); the runner reads ngspice's
       NaN warnings and names a NaN stop as such. No model card was touched.
     - ``dogbench/ngspice.py`` with its tests on two logged stops; the lock bench at every corner
       (``lock_corners``). ff_cold is covered by its own step, see ``doc/notes/lock.md``.
   * - R2
     - The loop run costs too much: 370 devices, 92% of the time in device evaluation.
     - blocks CI
     - A 56-device NAND PFD and a 53-device pump with its trim on the reference side (216 devices before).
       The vco bench runs at 50 steps a cycle, capped at 2.5 ps.
     - ``points`` and ``cpu_s`` of every lock and vco run, in the README; the ff_cold lock run, the costliest,
       timed alone on the machine (1203 CPU s, ``doc/notes/lock.md``).
   * - R3
     - Precharge could only pull vctrl up, and the bias currents collapsed while it slewed.
     - blocks a row
     - One resistor string for vlow, vmid and vhigh, one class-AB buffer on vtap that sinks and sources,
       iunit and ifloor from a cascoded branch the buffer cannot throttle, a 6-bit pump trim with a 2 uA unit.
     - ``benches/blocks/precharge_tb.sp`` (from 0.60 V and from vc_lo to every tap), ``bias_tb``,
       ``bias_drive_tb``, ``bias_mc_tb`` and ``cp_tb`` at every corner; ``ldo_tb`` takes its floor from the
       bias cell.
   * - R4
     - A trim set by band and ratio alone cannot hold the bandwidth over temperature.
     - blocks a row
     - Calibration measures the oscillator's gain at three precharge taps (the plan's GAIN state).
     - The model bench at every corner (``bandwidth_low``, ``bandwidth_high``,
       ``every_ratio_calibrates``); the calibration itself is to change again (K1 below).
   * - R5
     - The regulator's phase margin at the least load was read above the ring's own frequency.
     - blocks a row
     - The ldo command bench reads the loop gain only where it is valid and adds large-signal cases.
     - ``dogpll:spec:regulator_pm_low`` and ``regulator_pm_high`` (pending, ldo command bench not built).
   * - R6
     - The loop settled 10 mV above the oscillator bench's preset at ss_hot.
     - costs margin
     - The oscillator bench measured during the bias cell's start-up. It now starts from its operating point
       and accepts a point only when its record has stopped drifting.
     - ``doc/notes/oscillator.md``; the lock bench prints the preset and the loop's settled vctrl at every
       corner.
   * - R7
     - Block benches named machine paths and fixed corners in their decks.
     - costs margin
     - Every block deck includes ``corner.spice`` and ``cells.spice``, written by ``make block`` from the
       locked corner table.
     - ``tests/test_benches.py``; ``make block BENCH=... CORNER=...``.
   * - R8
     - The schematics were written by a program as a grid of labelled devices.
     - costs margin
     - Every ``.sch`` is drawn by hand and edited as a schematic; the writer and the generators are gone.
       Redrawn cells netlist to the same sorted device lines as before (see each cell's notes).
     - The cell notes record each comparison.
   * - R9
     - obuf's vreg port was unused and it drew 51 to 307 uA with the ring stopped; bias vmid was 5.1 mV off
       at ff_cold; the lpf switch leaked 1.39 nA at ff_hot.
     - costs margin
     - obuf's first stage runs on vreg with a footer gated by vreg (under 1 uA stopped); vmid within 5 mV at
       every corner; the guarded lpf switch leaks 0.22 nA at ff_hot.
     - ``obuf_tb``, ``bias_tb`` and ``lpf_tb`` at every corner; the mismatch cases that still miss are in
       ``signoff/pending``.

Review of the locked loop
-------------------------

The whole transistor loop was reviewed again once it settled at every corner. These are its findings and
what covers each one now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Under the specification's mismatch the pump's current at code 30 spread 47% rms at tt, and its
       up/dn mismatch 19% rms. The trim DAC (2-fin diode, 1- and 2-fin legs in weak inversion) gave most
       of it; calibration measures the oscillator's gain and can't see Icp.
     - blocks a row
     - The trim DAC is degenerated (every leg at 1/64 uA a fin over its own resistor), which takes the
       DAC's share from 53.6% to 1.5% rms. The output copies (NP9 to NP18, NP10, N18 to N29) stay in
       weak inversion, where a copy's error is dVt/(n kT/q), and the up side has only 0.15 V at vc_hi, so
       it can't be degenerated. Three attempts are recorded in ``doc/notes/cp.md`` (larger and degenerated
       output devices; stacked copies; replicas and amplifiers sized for matching, 11.9% and 17.0% rms at
       tt but not drawn, since cp_tb stopped at power-up at ff_cold). With ideal replicas the switched
       devices alone leave about 6% (NP18) and 11% (N29), and the code-1 leakage at ff_hot caps their size,
       so the budget needs another architecture.
     - ``cp_match`` at every corner, rows ``cp_current_match``, ``cp_updn_match``, ``cp_nominal_current``
       and ``cp_leakage``; the first two are open in ``signoff/pending`` with their best figures.
   * - L2
     - The bias cell's unit current was up to 41% off vmid/Rp under mismatch at ss_cold, and its PMOS
       copies had 57 to 60 mV of source-drain voltage there. A pending row claimed that calibration
       absorbs the error; it passes one for one into the bandwidth.
     - blocks a row
     - No copies: iunit and ifloor are the drop across Rtop forced across their own resistors (Ru, Rf
       x kr) by a pass PMOS and a large-pair amplifier, so iunit = vmid/(222.5 kohm x kr) in form. The
       pass devices have 139 mV or more at ss_cold. The false pending row is gone.
     - ``bias_tb``, ``bias_mc_tb``, ``bias_pin_tb`` and ``bias_start_mc_tb`` (sixteen mismatch cells
       within 1% by 882 ns against the 1.024 us BIAS state) at every corner (``doc/notes/bias.md``);
       ``cp_match`` prints ``iunit_rms_pct`` over 16 seeds at every corner.
   * - L3
     - The oscillator preset's agreement with the loop was claimed, not checked, so a phase step could
       silently become a phase-and-frequency step.
     - costs margin
     - The lock bench prints ``vctrl_settled_mv`` and ``freq_error_ppm`` over the averaged window and
       fails when the preset is more than 2 mV from the settled vctrl.
     - ``benches/lock/lock.py`` with its tests in ``tests/test_dogbench.py``; the lock bench at every
       corner.
   * - L4
     - The pump's switching charge was balanced by fixed capacitors tuned between two corners; with the
       PFD's on-time difference the zero-charge phase was +10.8 ps at ss_hot.
     - blocks a row
     - MOS dummies copy the switch gates on up and dnb, and the PFD switch timing is within 2 ps at every
       corner. The two source nodes still stop for different reasons (``doc/notes/cp.md``), so C9 stays.
     - The row ``static_offset`` on the lock bench at every corner; the charge bench (``make charge``,
       zero-charge phase at three vctrl levels, nominal and 16 seeds) and ``pfd_cp_tb``;
       ``cp_source_node_symmetry`` in ``signoff/pending``.
   * - L5
     - ``pfd_cp_tb`` measured a pump that had not settled (17 and 13 uA peaks at tt against 135 and 74 uA
       settled), so ``pfd_full_current`` and its charge figures misled.
     - costs margin
     - The deck starts from the settled bias cell, pump and filter (a settling pass first) with iunit
       from the bias cell, and reads each side's settled current and rise time.
     - ``pfd_cp_tb`` at every corner (``doc/notes/pfd.md``); both sides reach 90% of their current inside
       the reset pulse, so ``pfd_full_current`` is closed.
   * - L6
     - Doubled wire loads did not reach the top level: the lock bench always took ``build/netlists/pll.spice``.
     - costs margin
     - The lock bench takes the top level from the folder of the leaf netlists, and
       ``signoff/dogpll.toml`` names that folder in ``[vars]`` (``-D netlists=build/netlists_w2``).
     - ``tests/test_dogbench.py`` (top level beside the leaves, one folder only); the doubled-load runs
       themselves stay open as ``wire_loads_doubled``.
   * - L7
     - ff_hot code 1 was about +5.3% against code x vmid/Rp (pump +3.4%, bias cell +1.8%).
     - costs margin
     - The bias cell's error is now +0.25% at ff_hot.
     - ``cp_match`` row ``cp_nominal_current`` at every corner.
   * - L8
     - No bench reported the precharge path's resistance at ss_cold against its 500 ohm budget.
     - costs margin
     - ``precharge_path_tb`` steps 10 uA into vctrl through the closed switch and the real buffer at
       every tap and at the window's ends.
     - ``precharge_path_tb`` at every corner, worst 315 ohm at ss_cold (``doc/notes/lpf.md``).
   * - L9
     - Stale notes (the oscillator notes said the loop stops at ff_cold), a 0.05 mV vmid margin, and
       schematics with one reason a gate.
     - costs margin
     - Oscillator notes corrected; ``div345.sch`` and ``tspc2.sch`` give a reason beside every device,
       with their sorted netlists unchanged, and so does ``pfd.sch`` with its netlist byte-identical.
       vmid's margin at ss_hot is 0.042 mV, so every change to the string or buffer is rerun at all five
       corners.
     - ``doc/notes/divider.md``, ``doc/notes/pfd.md``, ``doc/notes/bias.md``.

Review of the calibration change
--------------------------------

Calibration was changed to measure the oscillator's gain (R4), and that change was reviewed with worked
cases before the logic was written. These are its findings and what covers each one now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The gain measured between vmid and one upper tap misses the gain at the lock point, which the
       search can leave up to 65 mV below vmid at the edge bands, so the bandwidth moves by 0.82 to 1.14
       times.
     - blocks a row
     - Three taps (vlow, vmid, vhigh); the count difference comes from the pair that brackets the target
       count.
     - ``rtl/trim_calc.sv``; the logic bench at tt checks each ratio's trim against the bracketing pair
       computed from the fitted curve (K4); the model bench at every corner (``bandwidth_low``,
       ``bandwidth_high``).
   * - C2
     - With 256-cycle counts, truncation and a 5-bit code, quantisation alone moves the bandwidth to 7.9
       or 14.2 MHz.
     - blocks a row
     - 1024-cycle counts, rounding to nearest, a 6-bit trim with a 2 uA unit, and a pump current within 5%
       of code x iunit.
     - ``pll_ctrl`` (GAIN state, ``trim_calc``), checked by the directed Icarus test (trim 29 from counts
       1223, 886 and 1055); ``cp_match`` row ``cp_nominal_current`` (pending at ff_hot, 5.4%); the
       model bench's bandwidth rows at every corner.
   * - C3
     - Two buffers for two levels: 5 mV of offset difference per sigma is 12.5% of a 40 mV step and
       gives a false cal_fail at 3 sigma.
     - blocks a row
     - One resistor string and one buffer whose input is switched between the taps.
     - The bias cell; ``bias_mc_tb`` at every corner, with ``bias_buffer_offset_mismatch`` pending for the
       one cell whose buffer offset moves the vlow step by 28%.
   * - C4
     - Precharge settling: 44 cycles before a count leave a 5% error, the switch has little drive at
       ss_cold, and TRACK started from the upper tap is up to 51% fast.
     - costs margin
     - A switch and buffer of at most 500 ohm, 128 cycles of settling before each count, and the vmid
       count last, so TRACK starts at vmid.
     - ``precharge_path_tb`` (worst 315 ohm at ss_cold) and ``precharge_tb`` at every corner; the logic
       bench's restart case at tt, which leaves vctrl at 0.60 V and calibrates again to the same band and
       trim.
   * - C5
     - A running lock count built from per-window counts random-walks in lock and signals a false loss;
       a relock wraps an 8-bit count.
     - blocks a row
     - A free-running Gray-coded fb counter sampled in the reference domain, a 10-bit signed difference
       cleared on entering TRACK and recaptured at every lock.
     - ``rtl/gray_counter.sv``, ``gray_sync.sv`` and ``lock_detect.sv``; the logic bench at tt (hold at
       fixed offsets, loss at 1% and 0.3% off either way, slips, relock).
