# Real-number model

The model is SystemVerilog around the real `pll_ctrl`, one block a file in `model/`, built with Verilator (`--binary --timing`, the default C++ flags). Every figure in it is fitted from the transistor blocks at one corner (below), so a model run belongs to the corner of its fit. The analog state advances on a 10 ps tick, while the PFD's and the pump's switching is exact in time, so a reset pulse of 70 ps is never rounded to the tick.

| Block | File | Equation |
|---|---|---|
| PFD | `pfd.sv` | ref sets up, fb sets dn, and both reset `PFD_RESET_PULSE_S` after the later of the two |
| pump | `cp.sv` | i = up x I_up(code) - dn x I_dn(code), the currents measured for each code at vc_mid, code 0 off |
| filter | `lpf.sv` | R1 in series with C1, in parallel with C2, solved exactly over each tick for the tick's charge; the precharge switch pulls vctrl to vtap through its measured resistance |
| regulator | `ldo.sv` | the ring sees vctrl through one pole at `LDO_POLE_HZ` |
| ring | `ring.sv` | f = F_band(veff) x (1 + offset), F_band the quadratic through the three fitted points nearest veff, straight beyond the end points; the output toggles every 1/(2f) |
| divider | `divider.sv` | fb high for the first N/2 ring periods of every N, N = 12, 16, 20; div_rst holds it |
| top | `pll_model.sv` | `pll_ctrl`, the blocks, the tap voltages and the assertions |

The pump's charge is kept as a running total that advances at every switch event, and the filter takes the difference at each tick, so no charge is lost between the two. Near a rail the pump's output devices leave saturation: the up current falls linearly to zero over the last 100 mV below VDD and the dn current over the last 100 mV above ground. That shape is assumed, not fitted, and inside the control window the measured currents hold. The regulator's pole is the one measured at band 3 and vc_mid. The ring's own delay and the divider's clock-to-fb delay are left out, since the loop aligns fb at the PFD and a constant delay moves nothing that the logic sees.

The assertions in `model_assert_pkg.sv` guard what must never happen: vctrl more than 50 mV outside the rails, a divider select of 3, a tap code of 3, and 4096 or more fb edges in 1024 reference cycles of GAIN, which would wrap the logic's 12-bit gain count (the 64-cycle search counts stay far below it, even on a reference four times too slow for band 0). A failure is printed and counted rather than stopping the run, and the logic bench counts it as a failed check.

Beside the logic's own pins, `pll_model` has inputs for the testbench, all idle at zero: `hold` opens the loop (pump off), `offset` puts the ring off frequency, `coincide` moves every fb edge into the logic onto the next reference edge, and a rising `load` sets vctrl to `load_v`.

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

with Icp the mean of the up and dn currents of the trim code, Z the filter, wp the lower of the two fitted regulator poles (band 3 at vc_mid, and the least load, band 7 at vc_lo), and Kvco the slope of the band's fitted curve at the locked vctrl, taken from the same three-point quadratic as the ring model. The pump delivers one charge impulse a reference cycle, so the loop sees L summed over the reference's aliases, L(jw) + sum over k of L(j(w + k wref)), 200 aliases a side. `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg` are the crossover and phase margin of that sum, worst over the cases. The pump's mismatch budget (3.3% rms) is printed beside them as the crossovers with the pump current 9.9% low and high (`bw_min_pump_3sigma_mhz`, `bw_max_pump_3sigma_mhz`). `pllmeas/loop.py` holds the loop gain, with tests against the closed forms of the alias sums.

Two references that no band can reach close the bench: 10% above what band 0 gives at vc_hi at ratio 20, and 10% below what band 7 gives at vc_lo at ratio 12. `nolock_flagged` counts those that calibration flags with the loop left open.

The planted fault `tests/faults/pump_trim_bit.patch` ties the gate of trim bit 4's switch to vss in a copy of the built pump netlist. The fit then measures a bit with no current, which it takes as it is (a single bit within 10 nA of zero is a bit that never turns on), and every trim with bit 4 set loses 16 units, which calibration cannot see because it measures the oscillator's gain.

## Step response against the transistors

The lock bench runs the same model from the lock bench's own preset: `benches/lock/step_tb.sv` powers the bias cell and regulator from the start with vctrl preset, gives the logic its reset and register writes on setup edges while the dividers are held, and closes the loop with the CTRL close bit at 20 ns, as the transistor run does. An alignment run finds the first feedback edge after the release, and the reference then leads it by 0.1 Tref. `pllmeas.phase.response_difference` gives the largest per-cycle difference of the two phase-error sequences as a share of the step.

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

**Tuning curves.** Each band is run at five equally spaced vctrl settings from vc_lo to vc_hi with the oscillator bench (`dogbench/oscillator.py`, described in the oscillator notes), which gives the settled frequency of clk_out through the regulator with obuf and the divider load. Each band's frequencies are the guesses for the next band, as in the vco bench.

**Taps.** A short deck has the bias cell with iunit into a copy of the pump's input stack, ifloor into a 2-fin diode and vtap into the lpf cell with precharge open. The supply and en ramp in 20 ns. The tap code is 00 for 1 us (start-up included), then 01 and 10 for 0.3 us each. Each tap is the mean vtap over the last 20 ns of its hold and must have moved by less than 0.1 mV since 40 ns before.

**Pump by code.** The pump is run with the cp_match bench's deck (bias cell into the pump, vctrl held at vc_mid behind a meter). After a settling run at code 30 with both sides off, one transient holds each code up, off and dn for 300 ns and reads the current over the last 20 ns of each state. Codes 1, 2, 4, 8, 16 and 32 give the table of every code as the per-bit sum, and codes 30 and 63 are measured directly to check it. We first ran every code directly (290 CPU seconds at tt). The per-bit sum was then within 0.22% (up) and 0.08% (dn) of every measured code, so the sum is used, at about a tenth of the cost.

**PFD reset pulse.** The PFD drives the pump and bias cell at code 30 with vctrl held at vc_mid, starting from the pump's settled state with the PFD's latches preset idle. ref and fb rise together three times, with 25 ps edges from 200 ohm and 2 fF at each pin as in pfd_cp_tb, at a 1 ps maximum step. On the third pair the up switches are on while upb is below VDD/2 and the dn switches while dn is above it, and reset_pulse_s is the mean of the two on-times. At tt this gave 69.77 ps (up) and 69.28 ps (dn), against 69.8 and 69.2 ps from pfd_cp_tb at a fifth of its cost (46 against 214 CPU seconds).

**Filter.** R1, C1 and C2 are read from the lpf netlist and scaled by kr and kc: R1 is the resistor on vctrl, C1 the capacitor from its far end to vss and C2 the capacitor from vctrl to vss. Wire loads are left out.

**Regulator pole.** The oscillator deck at band 3 is run from rest with vctrl stepped by 5 mV in 5 ps about vc_mid, 5 ns after the start (2 ns after the oscillator bench's settling time), and for 3 ns or 12 cycles after the step, whichever is longer. The same step is run at the least load (band 7 at vc_lo), which the loop's phase margin takes. vreg carries about 45 mV peak to peak of ripple at the ring's own cycle (tt), so it is averaged over each cycle of clk_out from 3 ns on. A one-pole step response, averaged over the same cycles, is fitted to these means by least squares, with its time constant searched and its level and step solved exactly. The fit fails when the response moves against the step or when its residual exceeds 5% of the step. At tt the residual was 3 uV rms, while time constants a third or twice the fitted one left 30 to 40 times that.

When the operating point fails, the run falls back to a start from uic, as the oscillator bench does, and the step comes 2 ns after its 30 ns settling time. That start is not equivalent. The same deck forced to start from uic gave 5.47 GHz at tt against 5.09 GHz from rest, so the script prints `ldo_from_rest` and the fallback should be read as about 7% high.

**Precharge path.** `benches/blocks/precharge_path_tb.sp` runs as it stands (see the lpf notes) at the corner of the run, and r_ohm is the worst of its six points.

### Results at tt

All figures are from the schematic netlists (0.15 fF wire load on every local net), from `make fit CORNER=tt`, which exited 0.

Tuning curves, clk_out in GHz through the regulator:

| Band | 340.0 mV | 392.5 mV | 445.0 mV | 497.5 mV | 550.0 mV |
|---|---|---|---|---|---|
| 0 | 3.363 | 5.136 | 6.922 | 8.630 | 10.241 |
| 1 | 2.596 | 3.978 | 5.400 | 6.801 | 8.164 |
| 2 | 2.110 | 3.232 | 4.390 | 5.537 | 6.664 |
| 3 | 1.777 | 2.718 | 3.688 | 4.649 | 5.590 |
| 4 | 1.537 | 2.345 | 3.177 | 3.998 | 4.799 |
| 5 | 1.354 | 2.063 | 2.791 | 3.506 | 4.201 |
| 6 | 1.209 | 1.841 | 2.488 | 3.121 | 3.731 |
| 7 | 1.094 | 1.663 | 2.245 | 2.812 | 3.356 |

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
| regulator pole (band 3, vc_mid, from rest) | 5.09 GHz, step 4.994 mV |
| precharge path, worst | 221.0 ohm (at vhigh) |

The pump rows are the per-bit sums that `model.json` holds, and the sum errors give the directly measured codes (59.91 uA up at code 30, for example). The regulator pole is far above the 250 MHz the plan asks for, and lies between the 3.0 and 5.7 GHz crossovers that the ldo notes give at the least and greatest load (tt).

### Cost

The run at tt took 1191 CPU seconds (19.8 minutes, one core, nothing else of ours running beside it), over the aim of about 15. The tuning curves took 980 s of it. 13 of the 40 points found no operating point, mostly in band 0, and fell back to a 30 ns start from uic at about 50 s each against about 10 s from rest. The rest was the pump (about 35 s), the PFD (about 50 s), the precharge path (35 s), the regulator step (14 s), the taps (4 s) and the shared settling run of the pump (7 s). That run gave the oscillator's operating point a start value of 0.3 V on ifloor, which cured about as many failures as it caused. The oscillator bench now finds every operating point with a shunt of 10 Gohm on each node, and the start value is gone (oscillator notes). The tuning curves alone then took 464 s of ngspice transients (536 CPU seconds in all) at tt with all 40 points from rest, and the whole ctrl bench, the fit nearly all of it, took 584 CPU seconds at tt in the CI run of 0da7318.

## Design failures

**The fit stopped after the tuning curves.** The pump's shared settling run (`settled_nodes` of the cp_match bench) began to return its retry count beside the node voltages, and the fitting script still took the pair as the voltages, so the first fit of this round stopped with a Python error after 16 minutes of tuning. The script now takes both and prints `settle_retries`.

**An assertion turned a logic failure into a crash.** The model's assertions first stopped the run with `$fatal`. With the band search's step inverted, the case below the slowest band put band 0 on a 100 MHz reference, fb ran at four times the reference, the 12-bit count overflowed and the run stopped there, and a fault that crashes its bench is no catch. The assertions now print and count, the run goes on, and the bench counts them as a failed check (`assertions.none`).

## Not run

The fit has run at tt only, from the committed script; the other four corners have not been fitted this round. The model has run only inside the logic bench at tt. It has not been compared with the whole transistor deck. Mismatch is not part of the fit: the pump's mismatch spread is in the cp notes and is far larger than the nominal errors here.
