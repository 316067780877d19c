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
     - The push bench at every corner (``supply_pushing``): every band at vmid and one band step
       either side, in one rippled run that visits each point five times, worst 0.0173 to 0.0497 %/%
       (ff_hot) in its development runs (``doc/notes/push.md``). The pushing comes mostly from VDD on the
       band switches' gates (0.025 of 0.030 at tt), not through the regulator, whose rejection at those
       points is -43.8 to -62.4 dB. The plan's -36 dB budget at vc_hi in band 0 is missed at ff_hot
       (-32.76 dB with the bias cell's floor, ``ldo_psrr_budget`` in ``signoff/pending``).
   * - 2
     - Loop phase margin at ss with fc at 14 MHz and a 150 MHz regulator: 54.4 degrees with sampling.
     - blocks a row
     - C1/C2 = 20 and a regulator closed-loop bandwidth of at least 250 MHz at the least load.
     - The model bench at every corner (``phase_margin``): the sampled loop gain after trim over every
       ratio and accepted band, with the regulator pole at the least load, at least 62.70 degrees over the five corners in the development runs of the model notes.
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
     - The ldo command bench at every corner (``regulator_noise``, ``regulator_pm_low``,
       ``regulator_pm_high``): the ring's mean current and dI/dvreg are measured with it oscillating at
       band 7, vc_lo and band 0, vc_hi, and .noise (no KLU) and the AC loop gain run with that stand-in,
       labelled so in the deck. The spur bench loads the regulator with the same stand-in.
   * - 7
     - A constant-gm pump current makes Icp x R1 follow kT/q or 1/(mu kr), which the trim by band and
       ratio can't remove.
     - blocks a row
     - The pump unit current is vmid/Rp with Rp of R1's kind, so Icp x R1 follows vmid.
     - bias cell (iunit = vmid/Rp); the model bench at every corner (``bandwidth_low``,
       ``bandwidth_high``), 10.96 to 12.27 MHz over the five corners in the development runs of the model notes.
   * - 8
     - Loop filter R1 of 2.5 kohm costs 1.9 ps at ss_hot, leaving 0.5 ps under the stretch target.
     - costs margin
     - R1 = 1.25 kohm, C1 = 53 pF, C2 = 2.65 pF, pump step 4 uA.
     - lpf cell; the model bench's jitter budget at every corner (``jitter``, ``jitter_stretch``) prints
       R1's share beside the other sources: 0.82 to 1.79 ps in the CI run of fb813e3, over the 1.4 ps share
       at ss_cold only (``r1_jitter_share`` in ``signoff/pending``), with totals of 1.13 to 2.45 ps.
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
     - The ldo command bench reads the loop gain by tones at 1/8, 2/8 and 3/8 of the ring frequency only,
       takes the margin from an AC loop gain on the averaged load, and fails when the two disagree by
       more than 2 dB or 10 degrees. A band switch at vc_lo in band 7 (7 to 6 and back), an enable step
       and a start-up with vctrl held at 0.60 V are run at every corner.
     - ``regulator_pm_low`` and ``regulator_pm_high`` at every corner: 58.84 to 61.66 and 75.32 to
       82.65 degrees in the development runs of ``doc/notes/ldo.md``. The crossover at the least load
       (2.1 to 3.3 GHz) stays 4 to 7 times above half the ring frequency, so that margin is the averaged
       load's, and with the ring's fitted capacitance doubled it falls to 46 to 49 degrees. The
       large-signal cases settle within about a ring cycle (band switch) and 2.5 to 3.5 ns (enable).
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

Review of the calibrated loop
-----------------------------

The loop with its logic, model and calibration was reviewed once the logic bench met its rows at tt. The
review ran CI in a clean clone, a black-box Icarus bench of its own around ``pll_ctrl`` and mutants of the
measurement code. These are its findings and what covers each one now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Calibration trusts the pump current and the tap steps. Under mismatch the pump current spreads 16.6
       to 21.8% rms over 16 seeds and the tap buffer puts the vlow step 28% off in one of 16 cells, and
       both pass one for one into the bandwidth (about 19% rms).
     - blocks a row
     - Calibration is to measure Kvco x Icp x R1 through the pump with C1's node held (the plan's GAIN
       state, reviewed as P1 to P5 below).
     - Not built yet: ``cal`` in ``signoff/pending`` (the cal bench, 16 seeds at every corner). The
       model bench's ``bw_min_pump_3sigma_mhz`` and ``bw_max_pump_3sigma_mhz`` show the trimmed
       bandwidth with the plan's 3.3% budget, not with the measured spread.
   * - K2
     - Near vc_hi one side of the pump carries about a fifth of the other under mismatch (worst up/dn
       102 to 162%).
     - blocks a row
     - Each side at least half its nominal current over the range where the loop can settle, as a row
       of the cal bench.
     - Not built yet: ``cal`` in ``signoff/pending``.
   * - K3
     - The logic bench's unreachable references (618 and 100.2 MHz at ratio 16) can both lock at tt.
     - blocks a row
     - References 10% beyond the fitted band ends at the corner, computed from the fitted curves.
     - The logic bench at tt flags 704.25 and 61.49 MHz at ratio 16 (``logic_cal_fail``); the model
       bench flags a reference beyond each end at every corner (``model_no_lock``).
   * - K4
     - No check compares the trim with an expected value, so a trim_calc that inverts the ratio or swaps
       the tap pair passes every check.
     - blocks a row
     - The logic bench computes the expected band and trim from the fitted curve and taps, apart from the
       RTL, and checks each ratio's band and its trim within one code.
     - The logic bench at tt: ratios 12, 16 and 20 on bands 5, 3 and 1 with trims 26, 26 and 22
       against 26.36, 26.22 and 22.11 expected, and a curve case with the ring at 0.70 of its speed.
       A trim_calc with the ratio inverted fails 11 checks, and one with the tap pair swapped fails the
       curve case (scratch copies).
   * - K5
     - The lock detector's one-count tolerance was used up by the edge dither, so a single slip was flagged
       in only 5 of 8 cases, and the logic bench could not show it.
     - blocks a row
     - The fb count is sampled on ref's falling edge, half a period from where fb edges sit in lock. Lock
       is declared when D is unchanged for LOCKCFG windows, and any change is a loss of lock.
     - ``rtl/gray_sync.sv`` and ``rtl/lock_detect.sv``. The logic bench at tt holds lock for 2000
       cycles at nine fixed offsets from -0.45 to +0.45 Tref and under dither, flags one added and one
       removed fb edge within 5 cycles, and loses lock after 54 and 53 cycles at 1% and 170 at 0.3%
       against windows computed from the error; the earlier detector fails 6 of these checks and
       rising-edge sampling 36 (scratch copies). The lock bench's ``detected`` on transistors.
   * - K6
     - Bring-up needs TRACK on registered codes in a few cycles, and a search split at 64 refuses a
       lockable band when a band step exceeds 28%.
     - blocks a row
     - CTRL[7] with both manual bits closes the loop at once; the search keeps the slowest band whose
       count is above 57.
     - The logic bench at tt: ``close.track`` and ``close.locked``, and a ratio-20 case with the
       ring at 0.92 of its speed that locks on band 1. With the split at 64 that case and the bands of
       ratios 12 and 16 fail 13 checks (scratch copy).
   * - K7
     - The calibration's count bounds (82 to 328) sit a few percent from real parts (up to about 315 at
       ss_cold).
     - costs margin
     - Bounds from the corners' spread with a stated margin on both sides, for the counts of the
       calibration through the pump.
     - Not built yet: ``cal`` in ``signoff/pending``.
   * - K8
     - The pump wakes slowly when the loop closes: the logic held trim 0 until TRACK, and the loop slipped
       a cycle at ss_hot and ff_cold. The lock bench's own uic start left the pump 27 mV off for 80 ns.
     - blocks a row
     - The logic puts a manual trim on the pins in IDLE. The lock bench writes it in the first 3 ns,
       starts from a static run at the trim code and holds the dividers for a 150 ns lead-in, and closes
       the loop only then.
     - The lock bench prints ``pump_drift_mv`` (gp and gn over the last 10 ns before the close) and fails
       above 0.3 mV; 0.002 to 0.119 mV at the five corners in development runs (lock notes).
   * - K9
     - Every ngspice run had a wall-clock time-out of its own, which a loaded machine meets first.
     - blocks CI
     - No ngspice run or library build has a time limit of its own; counts of points and retries bound
       the benches and signoff's minutes bound each bench.
     - ``dogbench/ngspice.py``; the CI run in the README.
   * - K10
     - The lock bench ran every corner at trim 30, so ss_cold ran near 20 MHz of bandwidth.
     - costs margin
     - The lock bench fits the model at the corner and takes the band and trim that the model's
       calibration with the real logic chose.
     - The lock bench at every corner prints the model's band and trim (3/26, 1/18, 2/32, 4/23 and 5/39 at
       tt, ss_cold, ss_hot, ff_cold and ff_hot in development runs) and compares the model's step
       response with the transistors' (``model_agreement``).
   * - K11
     - Measurement code let a NaN, a text value, a swapped side or a misplaced unit through, and two test
       assertions could not fail.
     - costs margin
     - ``counts_between`` and ``read_sweep`` refuse garbled records. Known-answer tests cover the sweep
       (kr of 1.25, unequal up and dn), the fit's parameter file (every band in order), the fit's four
       input checks and the one-pole fit at half and twice the time constant.
     - ``tests/test_edges.py``, ``tests/test_match_bench.py``, ``tests/test_fit.py``,
       ``tests/test_charge.py``. Each named mutant, applied to a scratch copy, fails at least one test.
   * - K12
     - Open items quoted figures of earlier runs or parts not built.
     - costs margin
     - Every reason in ``signoff/pending`` quotes the run it names, and rows with nothing failing under
       them are gone.
     - ``signoff/pending``, printed by CI.
   * - K13
     - Lesser points: the regulator pole fitted at band 3 only; an assertion on vctrl beyond the rails
       that could not fire; ``loss.slow.lost`` reading the bit that ``loss.fast`` set;
       ``manual.band_in_search`` unable to fail on an odd band; a 0.1% step of the ring model at segment
       midpoints; the detector's frequency resolution.
     - costs margin
     - The fit measures the regulator pole at the least load too, and the loop figures take the
       lower pole; the rail check moved onto the bench's load, where it can fire; the two bench cases
       read their own bits; the ring curve blends two quadratics, so its value and slope are continuous;
       the detector's resolution is written in the ctrl notes.
     - The model bench at every corner; ``tests/test_loop.py`` and ``tests/test_model_bench.py``
       (the old ring and filter models each fail them); the logic bench at tt; ``doc/notes/ctrl.md``.
       The time-domain model still uses the band-3 pole.

Review of calibration through the pump
--------------------------------------

The change of calibration that K1 asks for was reviewed on the plan, by arithmetic on the block notes'
figures, before any of it was built. P3 is built and covered; the rest belongs to the calibration through
the pump, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pump's mismatch depends on its code (29.7% rms at code 8, 14.3% at code 60, tt), so a gain
       measured at code 16 misses at the trim code.
     - blocks a row
     - After the first trim the side that sets the gain is measured again at the computed code and the
       trim corrected once.
     - Not built yet: ``cal`` in ``signoff/pending``.
   * - P2
     - The tristate PFD clears a latched side only when the other fires, so after a forced count the idle
       count is another forced count.
     - blocks a row
     - With both holds on, the PFD's reset is forced and both sides rest off; the holds change on ref's
       falling edge.
     - Not built yet: ``cal`` in ``signoff/pending`` (the PFD has no hold inputs yet).
   * - P3
     - A lock rule that holds its anchor on a dither works only where fb's counter update happens to fall
       on the sample.
     - blocks a row
     - As K5.
     - ``rtl/gray_sync.sv`` and ``rtl/lock_detect.sv``. The logic bench at tt holds lock for 2000
       cycles at nine fixed offsets from -0.45 to +0.45 Tref and under dither, flags one added and one
       removed fb edge within 5 cycles, and loses lock after 54 and 53 cycles at 1% and 170 at 0.3%
       against windows computed from the error; the earlier detector fails 6 of these checks and
       rising-edge sampling 36 (scratch copies). The lock bench's ``detected`` on transistors.
   * - P4
     - A cal bench that forms the gain from the forced states alone reproduces the calibration's own
       assumptions.
     - blocks a row
     - The cal bench also measures the slope of charge against phase at the applied trim per seed.
     - Not built yet: ``cal`` in ``signoff/pending``.
   * - P5
     - The side that stretches in lock is the one with less net charge per cycle, switching charge
       included, so a rule on current alone is 5% off for about one seed in ten.
     - costs margin
     - Where the two sides' counts are within about 10% of each other the trim takes their mean.
     - Not built yet: ``cal`` in ``signoff/pending``.

Jitter budget and doubled wire loads
------------------------------------

The jitter budget and the rerun of every bench with the wire loads doubled raised these points. The
figures are those of the clean-clone CI run of fb813e3 and of the runs that ``doc/wire_loads_doubled.md``
names; the shared-source flicker figure comes from the development runs of ``doc/notes/isf.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The rail is the ring's most sensitive input: its tuning gain through vreg is 11.7 to 29.3 GHz/V
       at the lock points, so the plan's 6 nV/rtHz on vreg would be worth -82 dBc/Hz at 1 MHz open loop at
       tt, 15 dB above the ring's own noise there (-97.5 dBc/Hz). A budget that took the regulator's share from the loop's
       Kvco, or from the node ISF alone, would not show it.
     - costs margin
     - The rail's own ISF from rail kicks, whose cycle mean must match the static tuning gain of two free
       runs within 5% (0.5% at tt), and the regulator's .noise at the lock point on the ring's averaged
       load, through the ISF supply-to-phase-noise relation and the loop's high-pass; the regulator is
       also budgeted by its FoM_N.
     - The isf bench at tt (``jitter_method``): white rail noise at three seeded levels tracks the
       prediction within 0.36 dB. The model bench at every corner prints ``jitter_regulator_ps``
       (0.66 to 1.53 ps against the plan's 2.0 ps share) and FoM_N 153.8 to 158.2 dB against 144.7 to
       155.3 dB needed for that share.
   * - J2
     - The ring's flicker corner read 0.09 to 3.8 kHz with each node's devices taken as one source that
       follows the bias. The node ISF changes sign between the rising and falling transitions, where the
       PMOS and the NMOS carry the current, so a shared source cancels (the ISF's mean is 0.035 of its
       rms at tt) while two independent devices do not.
     - costs margin
     - Each device's flicker from ngspice's per-device noise contributions is its own source, with its
       strength following its bias along the cycle; the shared-source figure is printed beside it.
     - ``ring_noise`` at every corner inside the model bench and in the isf bench: the flicker corner is
       67 to 98 kHz, two decades below the loop bandwidth of about 11 MHz, so the loop removes the ring's
       flicker; the PMOS carry 33 to 52% of it.
   * - J3
     - R1 costs 1.79 ps at ss_cold against its 1.4 ps share, because ss_cold locks ratio 16 on band 1
       (Kvco 28.8 GHz/V), and at a held crossover R1's share grows with Kvco.
     - costs margin
     - None yet: the total (2.45 ps) meets both jitter rows. A smaller R1 with C1 and the pump's unit
       current scaled to keep the zero and the crossover would lower it.
     - ``r1_jitter_share`` in ``signoff/pending``.
   * - J4
     - The PFD's and the reference and feedback buffers' edge noise is not in the budget.
     - costs margin
     - A .noise at the switching point of each gate on those paths.
     - Not built yet: ``pfd_noise`` in ``signoff/pending``.
   * - W1
     - With every wire load doubled, the fit's precharge-path run stopped at ff_cold and the spur bench
       at ss_cold and ss_hot on NaNs of the device model; the spur stops fell 15 to 64 ps after the end
       of a rising-edge breakpoint window, where the step grows again.
     - blocks a row
     - Count-limited retries that act only after a numerical stop: breakpoints through the precharge
       run's supply ramp, and wider rising-edge windows in the spur bench. Normal runs are unchanged to
       the last printed digit.
     - ``tests/test_fit_script.py`` and ``tests/test_spur_bench.py``; the doubled-load reruns in
       ``doc/wire_loads_doubled.md``.
   * - W2
     - With every wire load doubled, the lock bench's start failed at every corner: the start-up fb
       glitch no longer latched the PFD's dn, so the 75 ps reference pulse meant to clear it latched up,
       and the pump drove vctrl from 462 to 658 mV through the lead-in at tt. The bench's own 2 mV check
       sat after the step measurement, so the run failed later, on the settling fit.
     - blocks a row
     - The PFD and the dividers start from a short reset run of those cells alone, each divider stage
       clocked on its own and ref and fb raised together, and the bench fails unless the PFD outputs and
       fb end in reset; the lead-in checks run before anything after the release is measured.
     - ``tests/test_lock_start.py``; the lock bench at every corner (``lock_corners``), and with the wire
       loads doubled in ``doc/wire_loads_doubled.md``.
   * - W3
     - A half of tspc2 resets only on a clock edge, and in reset the first half holds div2 high, so the
       second half and div345 keep their power-up state and the first feedback period after div_rst
       falls is not set by the cells.
     - costs margin
     - None in the cells yet; the lock bench forces the reset state in its reset run.
     - ``divider_reset_state`` in ``signoff/pending``.
   * - T1
     - Band and trim are held after calibration, so a loop run far from its calibration temperature
       can leave 8 to 14 MHz.
     - costs margin
     - Software writes restart after a large temperature change.
     - The ctrl notes.
