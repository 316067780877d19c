# Jitter budget

The jitter budget estimates the phase noise of the 4.0 GHz output at the loop's own lock point for ratio 16 and integrates it from 1 to 125 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from simulated sensitivities (the ring's ISF, its ISF to the rail and the fitted tuning slope) and from device noise (.noise at the lock point's bias). The model bench runs it at every corner and prints `jitter_ps` for the specification's jitter row (at most 5 ps rms) and its stretch row (4 ps).

## Lock point and runs

After the fit and the logic's own calibration at ratio 16, the model bench takes that run's band, trim code and locked vctrl as the lock point and writes them to `lock_r16.json`. Two runs then go beside the remaining calibrations, one ngspice process each:

| Run | Code | What it gives |
|---|---|---|
| ring ISF | `dogbench/isf.py` (`ring_noise`) | the ring alone on a bench rail at the locked vctrl: K_rail (the cycle mean of the rail ISF over 2 pi), and the ring's own phase noise a/f^2 + b/f^3 from its node ISF and node .noise (`isf.json`) |
| lock-point noise | `dogbench/noise.py` (`lock_noise`) | vreg .noise from 10 kHz to 1 GHz with vctrl held at the lock point and the ring replaced by its averaged load, the regulator's quiescent current, and the pump's output current noise with up and dn both on at the lock code and vctrl (`noise.json`) |

The regulator runs at unity gain, so the ring's rail in the ISF run is the locked vctrl. At tt the lock-point run read vreg 0.68 mV above vctrl, which moves the ring by about 0.3%. The ISF run's ring ran at 4.047 GHz on its bench rail, against 4.001 GHz on the regulator in the lock-point run, and its phase noise is taken as it is (a 1.2% higher frequency raises a/f^2 by about 2.4%). The averaged load comes from the ldo bench's own load and tone runs (`measure_load`, `measure_tones`), which with the two .noise runs take 18 to 35 CPU seconds. The pump deck drives its codes, up and dn through the usual 1 kohm bench drivers and holds vctrl with a source behind a meter. A 1 ohm CCVS turns the metered current into the voltage that .noise needs. No deck uses KLU, because KLU breaks .noise. Any failed run fails the bench, and so does a ratio-16 run that does not lock inside the control window, since the budget then has no lock point.

`pllmeas/jitter.py` reads the four files from the bench folder, prints the figures and writes `phase_noise.csv`. `make jitter CORNER=tt RUN=build/signoff/dogpll` runs it on `RUN/spec/model/CORNER`.

## Conventions and transfers

L(f) is single-sideband, in 1/Hz (dBc/Hz in the table), so the phase spectrum is 2L. The rms jitter is

sigma_t = sqrt(2 x integral of L(f) df from 1 to 125 MHz) / (2 pi f_out),

with f_out = 16 fref. We integrate by Simpson's rule over 4001 points evenly spaced in log f, and add the sources as powers because they are uncorrelated.

The loop is the model bench's: pump current of the lock code, the fitted filter, the lower of the two fitted regulator poles, and Kvco, the slope of the band's fitted curve at the locked vctrl. L_s is the loop gain summed over 200 reference aliases a side (`loop.sampled_loop`), L_c the continuous one (`loop.open_loop`). Noise entering at the oscillator sees the high-pass 1/(1 + L_s). The pump's current enters before the filter and sees L_c/(1 + L_s), which is 1 in band.

| Source | Open-loop phase noise at the output | Loop transfer |
|---|---|---|
| regulator | K_rail^2 S_v / (2 f^2), S_v the vreg spectrum at the lock point | 1/(1 + L_s) |
| ring | a/f^2 + b/f^3 from the ISF run | 1/(1 + L_s) |
| R1 | 4kT R1 x abs(T(f) x 1/(1 + jf/f_p) x Kvco/(jf))^2 / 2, T = C1/(C1 + C2 + s R1 C1 C2) | 1/(1 + L_s) |
| pump | S_i x d x (2 pi N / Icp)^2 / 2, d the reset pulse times fref | L_c/(1 + L_s) |
| PFD | not estimated | |

The regulator line is the ISF supply-to-phase-noise relation of "Supply Noise Analysis and Noise, Power-Optimized Capacitor-less LDO Design for Ring Oscillators", chapter 3.2, equation 3.2. We take K_rail from the rail ISF rather than the loop's Kvco because the regulator's noise reaches the ring on vreg, not through vctrl. The two agree within 3% at every corner run. T is the filter seen by a voltage in series with R1 while the pump is off. It is C1/(C1 + C2) at DC and 1/(s R1 C2) well above the filter's pole. The temperature in 4kT is the corner's and R1 carries the corner's kr. The pump's current noise flows only while both sides are on, which in lock is the PFD's reset pulse (57 to 89 ps of the 4 ns cycle over the corners), so its spectrum is scaled by that share of the cycle. The up and dn currents both come from the bias cell's iunit, and .noise sees their common part cancel at the output, as it does during the pulse.

The PFD is not estimated yet. Its edge noise would need a .noise at the switching point of each gate on the reference and feedback paths, which is not built. The reference's own noise and the divider are not in the budget either.

The table stops at half the reference (125 MHz), because L_s has poles at the harmonics of the reference.

## Regulator figure of merit

The regulator is budgeted by FoM_N = -10 log N_OUT [V^2/Hz] - 5 log I [uA] ("Supply Noise Analysis and Noise, Power-Optimized Capacitor-less LDO Design for Ring Oscillators", chapter 4.3, equation 4.5). N_OUT is the vreg density at 1 MHz from the lock-point run. I is the regulator's quiescent current at the lock point, which is its own supply current less the averaged ring load's current: the error amplifier's branches, the sense mirror and the floor mirror. The bias cell's own current is not counted. `fom_n_needed_db` is the FoM_N at the same current for which the regulator alone would give the plan's 2.0 ps share at that corner, with the shape of the spectrum kept. A needed figure below the measured one is margin.

## Printed figures

Every figure is a model estimate from simulated sensitivities and device noise, on the schematic netlists.

| Name | Meaning |
|---|---|
| `jitter_ps` | total rms jitter, 1 to 125 MHz (rows `jitter` and `jitter_stretch`) |
| `jitter_regulator_ps`, `jitter_ring_ps`, `jitter_r1_ps`, `jitter_pump_ps` | each source alone |
| `jitter_worst_ps` | the largest source; the table's header names it |
| `pn_1mhz_dbc`, `pn_10mhz_dbc` | total L(f) at 1 and 10 MHz offset |
| `fom_n_db`, `fom_n_needed_db` | the regulator's FoM_N and the FoM_N its 2.0 ps share needs |
| `regulator_noise_1mhz_nv`, `regulator_iq_ua` | N_OUT at 1 MHz (nV/rtHz) and the quiescent current |
| `k_rail_ghz_per_v`, `kvco_ghz_per_v` | tuning gain of the rail (ISF) and of vctrl (fitted curve) |
| `ring_isf_ghz`, `ring_flicker_corner_khz` | the ISF run's ring frequency and the ring's flicker corner |
| `pump_duty_pct` | the reset pulse as a share of the reference cycle |
| `jitter_bw_mhz`, `jitter_pm_deg` | crossover and margin of the sampled loop at the lock point |
| `isf_cpu_s`, `noise_points`, `noise_cpu_s` | cost of the ISF run and of the lock-point runs |

## Figures

From the model bench in the clean-clone CI run of fb813e3 (`bash .ci/run`, every corner, schematic netlists, model fitted at each corner). Every figure is a model estimate from simulated sensitivities and device noise. Jitter is in ps rms, phase noise in dBc/Hz.

| Corner | band, code | jitter_ps | regulator | R1 | ring | pump | pn at 1 MHz | pn at 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 26 | 1.640 | 0.969 | 1.223 | 0.305 | 0.399 | -110.27 | -104.05 |
| ss_cold | 1, 18 | 2.450 | 1.525 | 1.788 | 0.415 | 0.555 | -105.71 | -100.61 |
| ss_hot | 2, 32 | 1.888 | 1.227 | 1.305 | 0.387 | 0.454 | -107.96 | -102.92 |
| ff_cold | 4, 23 | 1.395 | 0.774 | 1.077 | 0.250 | 0.354 | -113.06 | -105.32 |
| ff_hot | 5, 39 | 1.127 | 0.664 | 0.821 | 0.258 | 0.299 | -114.87 | -107.23 |

| Corner | N_OUT at 1 MHz (nV/rtHz) | I_Q (uA) | FoM_N (dB) | needed (dB) | K_rail (GHz/V) | Kvco (GHz/V) | ring flicker corner (kHz) |
|---|---|---|---|---|---|---|---|
| tt | 3.52 | 375 | 156.20 | 149.90 | 18.47 | 18.35 | 90.9 |
| ss_cold | 3.47 | 206 | 157.63 | 155.28 | 29.29 | 28.77 | 76.2 |
| ss_hot | 4.95 | 290 | 153.80 | 149.55 | 16.26 | 16.10 | 68.0 |
| ff_cold | 2.62 | 484 | 158.20 | 149.96 | 20.11 | 19.72 | 98.1 |
| ff_hot | 3.81 | 650 | 154.32 | 144.74 | 11.70 | 11.60 | 67.5 |

The worst corner is ss_cold, at 2.45 ps against the row's 5 ps and the stretch row's 4 ps. Against the budget in the plan, the regulator stays inside its 2.0 ps share at every corner (1.53 ps at most, with 2.6 to 4.95 nV/rtHz against the 6 nV/rtHz assumed). R1 is the largest source at every corner and exceeds its 1.4 ps share at ss_cold (1.79 ps, `r1_jitter_share` in `signoff/pending`). There the lock band is band 1, whose Kvco of 28.8 GHz/V is 1.6 times tt's, and R1 is 15% higher with kr, while 4kT is 22% lower at -40 C. The trim holds the crossover near 11.4 MHz by lowering the pump current, and at a held crossover R1's share grows with Kvco. The ring stays below 0.42 ps of its 1.0 ps and the pump below 0.56 ps of the 0.8 ps that it shares with the PFD. The RSS of 2.45 ps at ss_cold is under the budget's 2.8 ps even though R1 overruns its share. The ring's flicker corner, with each device's flicker as its own source (`doc/notes/isf.md`), is 67 to 98 kHz, two decades below the loop bandwidth, so the loop removes the ring's flicker noise.

The ISF run took 123 to 221 CPU seconds and the lock-point noise runs about 47 s at tt in that run, on a machine loaded by the other benches. In the development runs, every other figure that the bench printed, and its `model.json` and `loop.json`, were identical to those of the earlier clean-clone CI run of 8f9bc21 at all five corners; on a shared machine the bench ended 63 to 108 s after its last calibration. The totals above differ from those development runs by at most 0.004 ps, because the ring's flicker is now taken device by device and the ISF run's free runs now share one step, which moved K_rail by up to 1% at ff_cold.

## Design notes

The first lock-point run stopped with a KeyError in the ldo bench's load measurement, which knows the ring's frequency only at its two load bands (0 and 7). The load measurement now takes the expected frequency and the slowest one as arguments, and `dogbench/noise.py` gives it the lock point's frequency (16 fref) and half of it, which sets the record length.

The first model bench run at ff_hot failed in the ISF run, whose phase was still moving after a node kick (2.9e-2 rad against steps of 1.1e-2 rad rms). The noise runs had finished, and the failure failed the bench as it should. After a later change to the ISF run, ff_hot ran through, and the other corners run again with that change gave the same jitter figures to the last digit.

The first phase-noise table ran to 1 GHz and held NaN at 1 GHz, where the sampled loop gain has a pole (4 fref). The table now stops at fref/2, and every column is checked to be finite before it is written.

R1 gives 1.79 ps at ss_cold, over its 1.4 ps share, because ss_cold locks ratio 16 on band 1, whose Kvco is 1.6 times that of tt's band 3. At a held crossover, R1's share grows with Kvco and with the root of R1. The total of 2.45 ps still meets both rows, so nothing is changed. A smaller R1 with C1 and the pump's unit current scaled to keep the zero and the crossover would lower it.
