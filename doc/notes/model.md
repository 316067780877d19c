# Real-number model

The model is SystemVerilog around the real `pll_ctrl`, one block a file in `model/`, built with Verilator (`--binary --timing`, the default C++ flags). Every figure in it is fitted from the transistor blocks at one corner (below), so a model run belongs to the corner of its fit. The analog state advances on a 10 ps tick, while the PFD's and the pump's switching is exact in time, so a reset pulse of 70 ps is never rounded to the tick.

| Block | File | Equation |
|---|---|---|
| PFD | `pfd.sv` | ref sets up, fb sets dn, and both reset `PFD_RESET_PULSE_S` after the later of the two |
| pump | `cp.sv` | i = up x I_up(code) - dn x I_dn(code), the currents measured for each code at vc_mid, code 0 off |
| filter | `lpf.sv` | R1 in series with C1, in parallel with C2, solved exactly over each tick for the tick's charge; the precharge switch pulls vctrl to vtap through its measured resistance |
| regulator | `ldo.sv` | the ring sees vctrl through one pole at `LDO_POLE_HZ` |
| ring | `ring.sv` | f = F_band(veff) x (1 + offset), F_band the blend of two quadratics through the fitted points (below), straight beyond the end points; the output toggles every 1/(2f) |
| divider | `divider.sv` | fb high for the first N/2 ring periods of every N, N = 12, 16, 20; div_rst holds it |
| top | `pll_model.sv` | `pll_ctrl`, the blocks, the tap voltages and the assertions |

The pump's charge is kept as a running total that advances at every switch event, and the filter takes the difference at each tick, so no charge is lost between the two. Near a rail the pump's output devices leave saturation: the up current falls linearly to zero over the last 100 mV below VDD and the dn current over the last 100 mV above ground. That shape is assumed, not fitted, and inside the control window the measured currents hold. The regulator's pole is the one measured at band 3 and vc_mid. The model bench's loop gain takes the lower pole at the least load, and the two differ by a factor of about 2 at several GHz, which moves nothing in an 11 MHz loop. The ring's own delay and the divider's clock-to-fb delay are left out, since the loop aligns fb at the PFD and a constant delay moves nothing that the logic sees.

The assertions in `model_assert_pkg.sv` guard what must never happen: vctrl loaded outside the rails, a divider select of 3, a tap code of 3, and 4096 or more fb edges in 1024 reference cycles of GAIN, which would wrap the logic's 12-bit gain count (the 64-cycle search counts stay far below it, even on a reference four times too slow for band 0). A failure is printed and counted rather than stopping the run, and the logic bench counts it as a failed check. The rail check sits on the load, because the pump's current falls to zero at either rail and the precharge pulls toward a tap, so a tick can take vctrl past a rail by its own charge only (under 1 mV). A check on every tick, as first written, could never fire. A testbench that loads 0.75 V or -0.01 V gets one failure for each, and 0 V or 0.5 V none.

Inside a segment of a tuning curve, F_band is the quadratic through the segment and its left neighbour, blended linearly into the quadratic through the segment and its right neighbour, with the weight going from 0 at the segment's lower point to 1 at its upper one. The end segments have one neighbour and use their one quadratic. The curve then passes through every fitted point, and both the curve and its slope are continuous. The nearest three points used before jumped by about 0.1% at the middle of each segment of band 0, where the choice of neighbour changed. `pllmeas/loop.py` computes the same curve for the bench's Kvco. A unit test builds `ring.sv` and `lpf.sv` with Verilator and checks the ring against that curve to 1e-8 at 12 points of tt's band 0, inside, at and beyond the end points, and the rail check on four loads.

Beside the logic's own pins, `pll_model` has inputs for the testbench, all idle at zero: `hold` opens the loop (pump off), `offset` puts the ring off frequency, `coincide` moves every fb edge into the logic onto the next reference edge, `fb_delay`, `fb_extra` and `fb_drop` delay, add or remove fb edges into the logic (the PFD keeps the divider's own fb), and a rising `load` sets vctrl to `load_v`.

## Logic bench

`benches/ctrl/ctrl.py` runs the fit at the corner into its run folder, builds `ctrl_tb.sv` with the model, the logic and the fitted `model_params.svh`, and runs it. The rows are judged at tt. Every case starts from reset with vctrl at 0 V and waits by counts of reference cycles.

| Case | What it checks |
|---|---|
| ratio12, ratio16, ratio20 | calibrates and locks within 12,000 cycles, STATUS reads cal_done, lock and LOCKED, and the ring is within 0.1% of N fref |
| cal_fail_above, cal_fail_below | a reference at which band 0 gives fb/fref = 0.70, or band 7 gives 1.40, at vc_mid: cal_fail set, cal_done clear, no lock, and 2000 cycles later the trim still 0 and precharge still on |
| hold | 10,000 cycles in lock with every fb edge into the logic moved onto a reference edge: lock never drops and the lost bit stays clear |
| loss | the loop opened and the ring 1% fast, then 1% slow: lock lost within 1000 cycles with the lost bit set, then lock again within 6000 cycles once the loop is closed |
| invalid | a CTRL write of ratio 3 in lock: refused bit set, ratio and sel unchanged, still locked 500 cycles later, and the bit cleared by the next valid write |
| restart | vctrl set to 0.60 V and restart written in lock: calibration runs again and locks on the same band and a trim within 1 |
| manual | BAND and TRIM written with manual band and trim and a restart: the band holds during SEARCH, and the loop locks on the written band and trim, which the registers read back |
| assertions | no model assertion failed over the whole run |

At tt (fit of `make fit CORNER=tt`, model run of this round) every check passed: 41 checks, ratios_locked = 3, cal_fail_flagged = 2. The unreachable references were 618.0 MHz (band 0 at vc_mid gives fb/fref 0.70 at ratio 16) and 100.2 MHz (band 7 gives 1.40). The model run takes about 43 CPU seconds for 302 us of simulated time, and the Verilator build about a minute, so the bench's cost is the fit's.

`ctrl.py` recounts the figures from the check lines and fails when they disagree with the testbench's own summary, when a line that starts with `check` does not parse, when a case printed no check, or when the testbench did not finish. `failures` counts every failed check, `ratios_locked` the ratio cases whose checks all passed, and `cal_fail_flagged` the unreachable references that were flagged. The planted fault `tests/faults/band_search_step.patch` inverts the search step in a copy of `rtl/sequencer.sv`.

## Model bench

`benches/model/model.py` runs at every corner. It fits the blocks at the corner, builds `model_tb.sv` once, and runs one calibration a case, each from reset with vctrl at 0 V: the logic's own choice for ratios 12, 16 and 20, then every band of every ratio with the band written by register (calibration still searches, measures the gain on that band and sets the trim). A band counts as accepted when calibration does not flag it, and as locked when the loop then locks with vctrl inside the control window. `ratios_locked` counts the ratios whose own choice locks inside the window (the project's row `every_ratio_calibrates`).

For every accepted band that locks, the loop gain after trim is taken from the fitted blocks at the locked vctrl:

L(s) = Icp/(2 pi) x Z(s) x 1/(1 + s/wp) x 2 pi Kvco/s x 1/N

with Icp the mean of the up and dn currents of the trim code, Z the filter, wp the lower of the two fitted regulator poles (band 3 at vc_mid, and the least load, band 7 at vc_lo), and Kvco the slope of the band's fitted curve at the locked vctrl, taken from the same blended curve as the ring model. The pump delivers one charge impulse a reference cycle, so the loop sees L summed over the reference's aliases, L(jw) + sum over k of L(j(w + k wref)), 200 aliases a side. `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg` are the crossover and phase margin of that sum, worst over the cases. The pump's mismatch budget (3.3% rms) is printed beside them as the crossovers with the pump current 9.9% low and high (`bw_min_pump_3sigma_mhz`, `bw_max_pump_3sigma_mhz`). `pllmeas/loop.py` holds the loop gain, with tests against the closed forms of the alias sums.

Two references that no band can reach close the bench: 10% above what band 0 gives at vc_hi at ratio 20, and 10% below what band 7 gives at vc_lo at ratio 12. `nolock_flagged` counts those that calibration flags with the loop left open. The bench also prints the fit's CPU seconds (`fit_cpu_s`) and its own in all (`cpu_s`).

### Figures at every corner

These are development runs of `signoff sim signoff/dogpll.toml model --corner C` in this round, on the schematic netlists, with the model fitted at each corner and the logic of the checkout at the time. Each run had one other simulation of ours beside it and a machine load of 3.5 to 6 from other work, so the CPU seconds are high by perhaps 10 to 30%.

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | ratios_locked | nolock_flagged | bands accepted | fit CPU s | bench CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 10.963 | 11.626 | 63.64 | 3 | 2 | 10 | 226 | 336 |
| ss_cold | 10.986 | 11.421 | 63.16 | 3 | 2 | 7 | 304 | 410 |
| ss_hot | 11.106 | 11.371 | 63.15 | 3 | 2 | 9 | 211 | 309 |
| ff_cold | 11.155 | 11.920 | 62.70 | 3 | 2 | 10 | 387 | 484 |
| ff_hot | 11.444 | 12.269 | 62.79 | 3 | 2 | 10 | 209 | 313 |

Every accepted band locked inside the control window, so `bands_accepted_unlocked` was 0 at every corner, and every row of the bench was met (8 to 14 MHz, 55 degrees, 3 ratios, 1 flagged reference). With the pump 9.9% off either way the crossovers spread to 9.95 to 13.39 MHz over the corners. The logic's own choices were these (band and trim):

| Corner | ratio 12 | ratio 16 | ratio 20 |
|---|---|---|---|
| tt | 5, 26 | 3, 26 | 1, 22 |
| ss_cold | 2, 16 | 1, 18 | 0, 17 |
| ss_hot | 3, 28 | 2, 32 | 0, 26 |
| ff_cold | 7, 26 | 4, 23 | 3, 25 |
| ff_hot | 7, 37 | 5, 39 | 3, 36 |

ff_cold costs the most because its oscillator runs stop on NaNs of the device model at the 2.5 ps step and then run at 1.5 ps, and its pump sweep is run again at shorter steps, as in the vco and cp_match benches. The bench's own model runs and the Verilator build add about 100 CPU seconds to the fit at every corner.

The planted fault `tests/faults/pump_trim_bit.patch` ties the gate of trim bit 4's switch to vss in a copy of the built pump netlist. The fit then measures a bit with no current, which it takes as it is (a single bit within 10 nA of zero is a bit that never turns on), and every trim with bit 4 set loses 16 units, which calibration cannot see because it measures the oscillator's gain. In a development run of the model bench at tt on a patched copy of the project, the fit found one dead bit and 28.03 uA up at code 30, calibration chose the same trims as without the fault, and the bench gave bw_min_mhz = 2.460 (trim 19 on band 3 at ratio 12), so `bandwidth_low` failed as the fault entry expects. pm_min_deg fell to 42.67 and `phase_margin` failed too, while trim 33 on band 7, which lacks bit 4, kept its 10.963 MHz.

### Jitter budget

Once ratio 16's own calibration returns, the bench starts two more runs beside the remaining calibrations, one ngspice process each: the ring's ISF at that band with its rail at the locked vctrl, and the regulator and pump noise at the lock point. It then runs `pllmeas/jitter.py` on its folder, prints `jitter_ps` and the figures by source, and writes `lock_r16.json` and `phase_noise.csv` beside `loop.json`. A failed ISF or noise run fails the bench, and so does a ratio-16 run that does not lock inside the window. The other figures and files are unchanged. The ISF run adds 83 to 123 CPU seconds, and on a shared machine the bench ended 63 to 108 s after its last calibration. `doc/notes/jitter.md` has the method and the figures.

## Step response against the transistors

The lock bench runs the same model from its own start: `benches/lock/step_tb.sv` powers the bias cell and regulator from the start with vctrl preset, gives the logic its reset and register writes on fast setup edges while the dividers are held, and closes the loop with the CTRL close bit at the end of the same 150 ns lead-in as the transistor run. An alignment run of the model finds its first feedback edge after the release, and the reference then leads it by the initial error that the transistor run measured. `pllmeas.phase.response_difference` gives the largest per-cycle difference of the two phase-error sequences as a share of that error (row `model_agreement`). The lock notes give the figures.

## Fitted parameters

The real-number model runs on parameters fitted from the transistor blocks at one corner. `model/fit.py` measures them through the corner header and cell netlists that signoff hands to a command bench, writes `model.json` and `model_params.svh` into the run folder (or the folder given with `--out`), and prints the main figures as `name = number`. `make fit CORNER=tt` runs it outside signoff with the same environment, in `build/sweeps/tt/model`. The fitting functions live in `pllmeas/fit.py`, with their tests in `tests/test_fit.py`. Neither output file is committed, since both are made again at every run.

The script exits non-zero when a run fails, when a figure is missing or not a finite number, when a band's frequency does not rise with vctrl at every point, when the taps are out of order, when the pump table does not rise with the code, when the per-bit sum misses a directly measured code by more than 2%, and when a single pole does not follow the regulator's step.

### Parameters

| Key | Unit | Contents |
|---|---|---|
| corner, vdd, temp, kr, kc | | the corner, as signoff hands it over |
| fref | Hz | 250e6 |
| window: vc_lo, vc_mid, vc_hi | V | the control window at the corner's supply, from `spice/window.inc` |
| taps: vlow, vmid, vhigh | V | vtap at tap codes 01, 00 and 10 |
| bands | | a list of eight tables, band 0 first, each with `vctrl` (V) and `freq_hz` (Hz), five points from vc_lo to vc_hi |
| pump: up_a, dn_a | A | 63 currents each, code 1 first |
| pfd: reset_pulse_s | s | on-time of the pump switches with aligned edges |
| filter: r1, c1, c2 | ohm, F | the lpf cell's values at the corner |
| ldo: pole_hz | Hz | closed-loop pole of the regulator at band 3, vc_mid |
| ldo: pole_least_hz | Hz | the same at the least load, band 7 at vc_lo |
| precharge: r_ohm | ohm | switch and buffer, the worst over the taps and the window |

`model_params.svh` holds one `localparam` for each figure, named after its key with the section in front (`FILTER_R1`, `LDO_POLE_HZ`), the lists as unpacked arrays (`PUMP_UP_A [63]`, where index k is code k + 1, and `BAND_VCTRL` and `BAND_FREQ_HZ [8][5]`) and the corner as a string. Its first line says it is generated by `model/fit.py`.

### How each figure is measured

**Tuning curves.** Each band is read at five equally spaced vctrl settings from vc_lo to vc_hi with the oscillator deck of the vco bench (`dogbench/oscillator.py`, described in the oscillator notes), which gives the settled frequency of clk_out through the regulator with obuf and the divider load. Band 0 runs point by point, through the oscillator bench's own checks and retries. Every later band runs in one transient from the operating point at vc_lo, with vctrl stepped to the next setting in 20 ps once each point has been read, so the operating point (about 1.6 CPU seconds at ss_cold) is found once a band. The first point settles for 1.5 ns and every later one for 1 ns, each at least two cycles, and each is read over the next 10 cycles of its expected frequency. Every point must pass the oscillator bench's checks (at least 8 periods read, the two halves within 0.1%, and the frequency no more than 5% above the guess where the step would then be too coarse). A band that fails one is run again point by point, and `tuning_fallbacks` counts those bands.

The expected frequencies size each run and its step. Band 0 starts from 2 GHz and extrapolates from its own points. Band 1 is band 0 times 0.78, and every later band takes the ratio of the last two bands at the same vctrl. That ratio grows from band to band, so the guesses tend to run a little low, which costs a slightly longer record, while a guess above the frequency would cut the record short and cost a second run. From the operating point, the frequency read after 1.5 ns over 10 cycles was within 0.07% of the frequency read after 20 ns (bands 0, 3 and 7 at tt, bands 0 and 5 at ss_cold), and the curves moved by at most 0.07% from those of the vco bench's longer runs (Cost, below).

**Taps.** A short deck has the bias cell with iunit into a copy of the pump's input stack, ifloor into a 2-fin diode and vtap into the lpf cell with precharge open. The supply and en ramp in 20 ns. The tap code is 00 for 1 us (start-up included), then 01 and 10 for 0.3 us each. Each tap is the mean vtap over the last 20 ns of its hold and must have moved by less than 0.1 mV since 40 ns before.

**Pump by code.** The pump is run with the cp_match bench's deck (bias cell into the pump, vctrl held at vc_mid behind a meter). After a settling run at code 30 with both sides off, one transient holds each code up, off and dn for 300 ns and reads the current over the last 20 ns of each state. Codes 1, 2, 4, 8, 16 and 32 give the table of every code as the per-bit sum, and codes 30 and 63 are measured directly to check it. We first ran every code directly (290 CPU seconds at tt). The per-bit sum was then within 0.22% (up) and 0.08% (dn) of every measured code, so the sum is used, at about a tenth of the cost.

**PFD reset pulse.** The PFD drives the pump and bias cell at code 30 with vctrl held at vc_mid, starting from the pump's settled state with the PFD's latches preset idle. ref and fb rise together twice, 4 ns apart, with 25 ps edges from 200 ohm and 2 fF at each pin as in pfd_cp_tb, at a 1 ps maximum step, and the run stops 1 ns after the second pair. On the second pair the up switches are on while upb is below VDD/2 and the dn switches while dn is above it, and reset_pulse_s is the mean of the two on-times. At tt this gave 69.77 ps (up) and 69.28 ps (dn), against 69.8 and 69.2 ps from pfd_cp_tb. A third pair, run before, gave on-times within 0.001 ps of the second at tt and ss_cold, while the first pair differs by up to 0.06 ps.

**Filter.** R1, C1 and C2 are read from the lpf netlist and scaled by kr and kc: R1 is the resistor on vctrl, C1 the capacitor from its far end to vss and C2 the capacitor from vctrl to vss. Wire loads are left out.

**Regulator pole.** The oscillator deck at band 3 is run from rest with vctrl stepped by 5 mV in 5 ps about vc_mid, 5 ns after the start (2 ns after the oscillator bench's settling time), and for 1.5 ns or 8 cycles after the step, whichever is longer. The same step is run at the least load (band 7 at vc_lo), which the loop's phase margin takes. vreg carries about 45 mV peak to peak of ripple at the ring's own cycle (tt), so it is averaged over each cycle of clk_out from 3 ns on. A one-pole step response, averaged over the same cycles, is fitted to these means by least squares, with its time constant searched and its level and step solved exactly. The fit fails when the response moves against the step or when its residual exceeds 5% of the step. At tt the residual was 3 uV rms, while time constants a third or twice the fitted one left 30 to 40 times that. With 8 cycles after the step in place of 12, the same waveforms gave poles within 0.7% (tt and ss_cold).

Note that the fitted pole depends on where in the ring's cycle the step falls, because the time constant (30 to 80 ps) is shorter than a cycle and the response is read as cycle means. At ss_cold, eight runs with the step moved by an eighth of a cycle each gave 4112 to 4780 MHz at band 3 and 1931 to 2281 MHz at the least load. A step 1 to 1.6 ns earlier moved the two poles by +10% and -14% at ss_cold for that reason, so the step keeps its time and the figures stay comparable from round to round. The spread matters little to the loop, since a pole at 2 GHz costs 0.4 degrees at 14 MHz.

When the operating point fails, the run falls back to a start from uic, as the oscillator bench does, and the step comes 2 ns after its 30 ns settling time. That start is not equivalent. The same deck forced to start from uic gave 5.47 GHz at tt against 5.09 GHz from rest, so the script prints `ldo_from_rest` and the fallback should be read as about 7% high.

**Precharge path.** `benches/blocks/precharge_path_tb.sp` runs as it stands (see the lpf notes) at the corner of the run, and r_ohm is the worst of its six points.

### Results at tt

All figures are from the schematic netlists (0.15 fF wire load on every local net), from the fit inside the development run of `signoff sim signoff/dogpll.toml model --corner tt` of this round, which exited 0.

Tuning curves, clk_out in GHz through the regulator:

| Band | 340.0 mV | 392.5 mV | 445.0 mV | 497.5 mV | 550.0 mV |
|---|---|---|---|---|---|
| 0 | 3.363 | 5.138 | 6.924 | 8.633 | 10.244 |
| 1 | 2.597 | 3.977 | 5.399 | 6.798 | 8.158 |
| 2 | 2.110 | 3.230 | 4.389 | 5.536 | 6.662 |
| 3 | 1.778 | 2.717 | 3.688 | 4.648 | 5.590 |
| 4 | 1.536 | 2.344 | 3.177 | 3.998 | 4.799 |
| 5 | 1.353 | 2.062 | 2.791 | 3.506 | 4.200 |
| 6 | 1.209 | 1.841 | 2.488 | 3.121 | 3.731 |
| 7 | 1.093 | 1.663 | 2.245 | 2.812 | 3.355 |

| Figure | Value |
|---|---|
| vlow, vmid, vhigh | 0.40507, 0.44506, 0.48504 V |
| up / dn at code 1 | 2.011 / 2.000 uA |
| up / dn at code 30, per-bit sum | 60.01 / 59.88 uA |
| up / dn at code 63, per-bit sum | 125.92 / 125.73 uA |
| per-bit sum against code 30, up / dn | +0.157 / +0.052% |
| per-bit sum against code 63, up / dn | +0.097 / +0.078% |
| switch on-time up / dn | 69.77 / 69.28 ps |
| reset_pulse_s | 69.53 ps |
| R1, C1, C2 | 1250 ohm, 53.0 pF, 2.65 pF |
| regulator pole (band 3, vc_mid, from rest) | 5.09 GHz, step 4.99 mV |
| regulator pole at the least load (band 7, vc_lo) | 2.66 GHz, step 4.97 mV |
| precharge path, worst | 221.0 ohm (at vhigh) |

The pump rows are the per-bit sums that `model.json` holds, and the sum errors give the directly measured codes (59.91 uA up at code 30, for example). The regulator pole is far above the 250 MHz the plan asks for, and lies between the 3.0 and 5.7 GHz crossovers that the ldo notes give at the least and greatest load (tt).

### Cost

The fit runs inside the model, lock and logic benches and again in their faults, about 17 times in one CI run, so its cost counts. We profiled it at tt and ss_cold and cut it in four places:

- Tuning points settle for 1.5 ns and are read over 10 cycles, where the vco bench takes 3 ns and 16 cycles.
- Bands 1 to 7 run as one stepped transient a band, so 12 runs replace 40 and 28 operating points are saved.
- The PFD run has two aligned pairs in place of three and stops 1 ns after the second.
- The regulator steps are read for 8 cycles after the step in place of 12.

The pump, taps and precharge path run as before. The table gives both versions of the fit, each run alone with one other fit beside it (development runs of `model/fit.py` with signoff's environment, schematic netlists). The CPU seconds include ngspice and Python. Time points are the transient points of the last run of every deck and do not depend on the machine's load.

| Part | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| tuning curves, CPU s (runs) | 276 (42) | 171 (12) | 338 (41) | 217 (12) |
| pump, settling run and sweep, CPU s | 16 | 21 | 32 | 36 |
| PFD, CPU s | 20 | 14 | 18 | 11 |
| regulator poles, CPU s | 19 | 18 | 24 | 21 |
| precharge path and taps, CPU s | 19 | 20 | 17 | 19 |
| whole fit, CPU s | 354 | 247 | 434 | 308 |
| time points, all decks | 169,431 | 110,441 | 214,759 | 148,432 |

The runs before had an idle machine beside them (load about 2), and the runs after a load of about 4.5 from other work. The decks that did not change (pump, precharge path, taps) took 10 to 30% more CPU in the later runs, so the whole fit on an idle machine should be about 220 s at tt and 280 s at ss_cold. The fits inside the model bench runs below took 226 s (tt) and 304 s (ss_cold) under a similar load. The pump at ss_cold costs twice its tt figure because its first sweep stops on a NaN at the 1 ns step and is run again at 0.4 ns.

The fitted figures moved very little. Band frequencies moved by at most 0.066% at tt (band 1 at vc_hi) and 0.058% at ss_cold (band 0 at vc_mid). Band 0 reads 0.02 to 0.06% higher than before, which is its shorter settling. The pump table, the taps and the precharge resistance are unchanged, since their runs are. The reset pulse moved by less than 0.001 ps. The regulator poles moved by -0.07% and 0.00% at tt, and -0.17% and -0.71% at ss_cold (band 3 and least load).

The taps, the pump, the PFD and the precharge path do not depend on the tuning curves and write no record that the tuning runs read, so they now run in a second process beside the tuning runs, and the regulator steps follow both. The model bench also runs its 29 calibrations four at a time. Neither change alters a deck. A development run of the model bench at ss_cold (`signoff sim signoff/dogpll.toml model --corner ss_cold`, one other simulation beside it) printed every figure of the CI run of ed763cf to the last digit, in 281 s of wall time and 412 CPU s (fit 315 CPU s), against 442 s of wall time in that CI run. The fit no longer prints the CPU of each part, since the parts overlap. The change was made because the first clean-clone CI run with a third planted fault took 3809 s: signoff gives each fault an equal share of the machine, two runs at a time, so the pump fault's five model benches ran in three waves (1220 s). With both changes the next clean-clone CI run (8f9bc21) took 3340 s, its faults 668 s.

A first cut also shortened the wait before the regulator step. It moved the ss_cold poles by +9.7% and -14.1%, and a run with the step moved through the ring's cycle showed why (Regulator pole, above), so the step time was restored.

## Design failures

**The fit stopped after the tuning curves.** The pump's shared settling run (`settled_nodes` of the cp_match bench) began to return its retry count beside the node voltages, and the fitting script still took the pair as the voltages, so the first fit of this round stopped with a Python error after 16 minutes of tuning. The script now takes both and prints `settle_retries`.

**The model bench stopped at time 0.** Once `pll_model` gained the slip inputs (`fb_delay`, `fb_extra`, `fb_drop`), `model_tb` tied them to constants, and every Verilator run stopped at once with 'Active region did not converge'. The same testbench with the three inputs driven from idle variables runs normally, so `model_tb` now does that. The logic bench already drives them from variables.

**The bench looked for the fit's log in the wrong folder.** The first version of `fit_cpu_s` read `fit.log` from the bench's run folder, but `dogbench/modelrun.py` then wrote that log into the project's root, so the first tt run failed after its fit. The bench now takes the fit's CPU from its own child processes, and the log now goes into the bench's folder.

**A shorter wait moved the regulator poles.** Cutting the 3 ns wait before the regulator step to 2 ns moved the fitted poles at ss_cold by +9.7% and -14.1%, with the tuning curves unchanged. The pole depends on where the step falls in the ring's cycle, so the wait was restored and only the record after the step was shortened.

**The divider's first period was one ring period short.** The model's divider cleared its count to 0 in reset, so fb rose on the first ring edge after the release and the first feedback period was N − 1 ring periods, against a full N on transistors. In the lock bench's comparison this one cycle alone put the model 51 to 76% of the step away from the transistors at every corner. Reset now holds the count at N/2, so the first fb edge comes N/2 ring edges after the release and every period is N, and the same five transistor records then agree within 2.68 to 7.04%.

**An assertion turned a logic failure into a crash.** The model's assertions first stopped the run with `$fatal`. With the band search's step inverted, the case below the slowest band put band 0 on a 100 MHz reference, fb ran at four times the reference, the 12-bit count overflowed and the run stopped there, and a fault that crashes its bench is no catch. The assertions now print and count, the run goes on, and the bench counts them as a failed check (`assertions.none`).

**The precharge path stopped with doubled wire loads.** With every wire load doubled (`make wire-loads`), the fit at ff_cold stopped in `precharge_path_tb`, whose vc_mid case ran into 'timestep too small' 6.9 ns into the deck's 20 ns supply ramp at its 1 ns step, and so the model and lock benches stopped at ff_cold. The same deck with breakpoints 0.1 ns apart through the first 30 ns ran all six cases, and the cases that had finished before gave the same resistances to every printed digit. The fit now repeats a precharge run that stops on a NaN or a step underflow with those breakpoints, and once more with breakpoints 25 ps apart, and fails after that. Any other failure is not repeated, and `precharge_retries` gives the count. A development run of `signoff sim signoff/dogpll.toml model --corner ff_cold -D netlists=build/netlists_w2` on the schematic netlists with doubled loads, with the bench's jitter part, took one retry and gave 149.6 ohm, bw_min_mhz 11.154, bw_max_mhz 11.917, pm_min_deg 62.70 and jitter_ps 1.401, against 11.155, 11.920 and 62.70 in the clean-clone CI run of 8f9bc21 on normal loads. The same bench on normal loads at ff_cold took no retry, and its fit printed the figures of that CI run and wrote the same `model.json`, byte for byte.

## Not run

The fit and the model bench have run at all five corners this round, but the fit's cost before and after was compared at tt and ss_cold only, and no fit has been timed on an idle machine with the final script. The pump fault has run at tt only, while signoff runs it at every corner. The ring model's blended curve was checked against `pllmeas/loop.py` at 12 points of one band, apart from the loop runs of the bench. The model is compared with the whole transistor deck in the lock bench (lock notes). Mismatch is not part of the fit. The pump's mismatch spread is in the cp notes and is far larger than the nominal errors here.
