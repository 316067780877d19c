# Ring ISF and phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is estimated from simulated sensitivities and device noise. We measure two impulse sensitivity functions (ISF) of the ring alone: one to charge injected into ring node n1, and one to a short pulse on the rail vreg. The rail ISF gives the phase noise that regulator noise causes. The node ISF, weighted by the `.noise` of the ring's devices along the cycle, gives the ring's own thermal and flicker phase noise. The `isf` bench checks the rail ISF against transient simulation with white noise on the rail.

"Ring alone" is the ring with its band bank (bandcap) and output buffer (obuf, with 10 fF on clk_out and 1 fF on clk_div) as load. The rail is driven by a plain voltage source, which stands in for the regulator as the bench's stimulus. The band bits are static at 0 or VDD through the usual bench driver.

The code is in three places:

| File | Contents |
|---|---|
| `pllmeas/isf.py` | measurement math: phase steps from edge times, Fourier coefficients, phase noise from edges, the predictions |
| `dogbench/isf.py` | `ring_noise(corner, includes, folder, band, rail, name)`, the runs at one band and rail voltage |
| `benches/isf/isf.py` | the `isf` command bench, tt, band 3 at 4.0 GHz |

## Conventions

The phase advances the waveform, so an edge that arrives dt early is a phase step of +2π f0 dt. Phases in a cycle run from 0 to 1, counted from the rising crossing of n1 at half the rail. Densities S are one-sided, and L(f) is single-sideband, equal to the two-sided phase density.

| Quantity | Unit | Meaning |
|---|---|---|
| Gamma_q | rad/C | phase step over charge injected into a node |
| Gamma | 1 | Gamma_q times q_max |
| q_max | C | charge each ring node takes from the rail in a cycle, I_rail / (3 f0), which is C times the swing for a CMOS ring |
| Gamma_v | rad/(V s) | phase step over the area of a rail pulse |
| K_rail | Hz/V | cycle mean of Gamma_v over 2π |
| thermal_a | Hz | L(f) = thermal_a / f², L in 1/Hz |
| flicker_b | Hz² | L(f) = flicker_b / f³ |

## Kicks

`ring_noise` first runs the free ring twice, 2.5 mV either side of the rail voltage, for the static tuning gain, the rail current and dI/dV. Both runs take their time step from the same 4 GHz guess, so the step's own frequency error cancels in the gain and the two can run together. Then it runs one transient with 30 charge kicks into n1 followed by 30 rail kicks, four cycles apart, each placed one thirtieth of a cycle later than the one before. A node kick is a 1 ps ramp, 1 ps flat and 1 ps ramp of current carrying 1% of q_max (4.05 fC at tt). A rail kick adds 10 mV for 4 ps with 2 ps ramps, 6e-14 V s.

Each kick's step is read from every crossing of n1, n2 and n3 (rising and falling) from 1.5 cycles after the kick to a quarter cycle before the next one, less the same mean before the kick. A twin run with the same PWL corners at zero height gives the reference edges, so both runs have the same breakpoints and the numerical pattern cancels. Both runs use trap at 200 steps a cycle, and a numerical stop repeats both at 0.6 times the step, three times at most. The spread of the settled shifts is kept with each step. At tt it stays below 6e-4 rad against steps near 1e-2 rad, and a spread over a quarter of the rms step, a node ISF over 10 or a rail step over 0.5 rad fails the run.

The rail ISF's cycle mean must match the static tuning gain within 5%. At tt it gives 18.50 GHz/V against 18.59 GHz/V from the free runs (0.5% apart).

## Own noise

The three ring nodes are held at their waveform values at 16 even phases of one cycle of the twin run. Every holding source's current is turned into a voltage by a 1 ohm CCVS, and `.noise` (sparse solver, since KLU breaks .noise) gives its density from 10 kHz to 1 GHz, one point a decade. With pts_per_summary set to 1, ngspice 45 also puts every device's share of the output into the spectrum plot at every frequency: `onoise_DEVICE` for the device's total and one vector for each of its noise sources, such as `onoise_DEVICE_1overf`, all in V/√Hz. The plot is written whole as an ASCII raw file. The devices' powers must add up to the node's within 1%, and at every corner they do to rounding. Nodes n2 and n3 take n1's ISF moved by their own delays read from the waveform (2/3 and 1/3 of a cycle at tt).

The noise of a source follows its bias along the cycle, so its effective ISF is Gamma_q times the noise amplitude at that phase. For white noise we fit S = W + B/f with equal relative weight to each node's total and take L = Σ mean(Gamma_q² W) / (8π² f²) over the three nodes. That sum does not depend on how the devices are grouped, because white noise at one instant is independent of the next, so the node totals serve.

Flicker is different. A device's flicker is one slow source whose strength follows the device's bias, and it adds mean(Gamma_q √B)² / (8π² f³), where B = f S at 10 kHz from the device's `1overf` share on the node. Independent devices add. A node's ISF changes sign between its rising edge, where the PMOS pair charges it, and its falling edge, where the NMOS pair discharges it. If a node's devices are taken as one source, the two edges cancel in the mean, and only the ISF's small cycle mean is left (3.5% of its rms at tt). Taken apart, each device keeps the mean over its own part of the cycle. The lecture (Phase-Locked Loops, Lecture 47: Phase Noise in Ring Oscillators, on the phase noise due to flicker noise) likewise adds separate NMOS and PMOS flicker terms. `flicker_b` is the sum over every device and node. The old figure, with the node totals' B as one source a node, is kept as `flicker_b_shared` so that the two can be compared.

A device can also reach a held node it does not drive, through its gate, which makes it one source on two nodes. Each device and node pair is taken as a source of its own, and the run fails if over 1% of the devices' flicker lands on a node other than the one each device drives most. At every corner that share is below 1e-14. The devices' flicker summed over nodes and points is within 0.05% of the node fits' B, so the two ways of reading B agree.

Independent runs go two at a time on threads, one ngspice each: the two free runs, the kicked run and its twin, and the 16 bias points' `.noise` runs. A point run again nearer mid-rail is run alone afterwards, as before.

## Rail noise

The prediction for rail noise of density S(f) is

L(f) = Σ |c_n|² S(|f − n f0|) / 2 / (2π f)², n from −N to N,

where c_n are the Fourier coefficients of Gamma_v over one cycle. Rail noise near each harmonic of the ring folds onto the offset through c_n. For a flat ISF (c_0 = 2π K_rail) and noise below f0 it reduces to equation 3.2 of the thesis (Supply Noise Analysis and Noise, Power-Optimized Capacitor-less LDO Design for Ring Oscillators, chapter 3.2), L = K_rail² S / (2 f²). The ring's rail ISF is far from flat at the third harmonic (|c_3| is 0.22 of c_0 at tt, from the six edges a cycle), so folding would matter for a source that reaches 3 f0.

The bench's rail noise is seeded PWL written by numpy, 2.2 samples a ring cycle (a ratio chosen so that the sample grid slides along the cycle), joined by straight lines. Its density is 2σ²T sinc⁴(fT) for samples of rms σ every T, which falls to 0.23 at f0 and 0.002 at 3 f0. Folding adds 0.001 dB with this source.

Phase noise is read from the n1 rising edges after 12 settling cycles, 768 cycles in all. The phase is differenced cycle to cycle, which whitens the random walk so that a plain periodogram has no leakage, and the density is divided by 4 sin²(π f T0). Three segments are averaged. The floor comes from a noiseless run with the same PWL corners at zero height. The gap is the mean of measured over predicted over the bins from 20 to 200 MHz, and the printed levels are read at 100 MHz from a 1/f² fit over the same band. Above 200 MHz the phase sampled once a cycle reads high against the continuous one (by 0.9 dB at 1 GHz for a random walk), so that range is not used.

## Noise levels

The levels are multiples of the regulator's own output noise at 1 MHz, which the ldo bench's `.noise` deck gives at the same band and vctrl with the ring alone's measured current, dI/dV and switched capacitance (I / (V f)) as the load. At tt it reads 3.523 nV/√Hz, and the same at half and twice that capacitance. The multiples are 2, 8 and 32, with seeds 11, 12 and 13. The lowest stands 35 dB above the noiseless run's floor at 100 MHz, and the highest keeps the rail at 6.1 mV rms, 1.3% of the rail.

One record puts some 35 independent bins of rail noise in the read band, so the noise it really holds there scatters by about 0.7 dB rms about the nominal density. Seed 13 came out 2.17 dB low in the band. The prediction therefore uses the record's own density over the band and the edges' window, from the periodogram of its samples. The gap against the nominal density is printed beside it (`track_nominal_db`).

## Results

Development run of `signoff sim signoff/dogpll.toml isf --corner tt --out DIR` on 24 December 2026, schematic. All phase noise figures are estimates from simulated sensitivities and device noise.

| Level | Rail (nV/√Hz) | Rail rms (mV) | Band density vs nominal (dB) | Measured at 100 MHz (dBc/Hz) | Predicted (dBc/Hz) | Gap (dB) | Gap, nominal density (dB) | Above floor (dB) |
|---|---|---|---|---|---|---|---|---|
| 2x | 7.046 | 0.380 | +0.10 | −120.90 | −120.61 | −0.29 | −0.19 | 35.1 |
| 8x | 28.18 | 1.538 | −0.81 | −109.12 | −109.48 | +0.36 | −0.45 | 46.9 |
| 32x | 112.7 | 6.117 | −2.17 | −98.74 | −98.80 | +0.06 | −2.11 | 57.3 |

track_db is 0.36 dB (2.11 dB against the nominal density). The rail is 459.48 mV for 4.0008 GHz in band 3, found by the secant in three runs. The noiseless floor is −156.0 dBc/Hz at 100 MHz. The bench used 792,120 time points and 559 CPU s on a shared machine, and 4.9 minutes from the start of the command to its last figure. Against the previous round's run, which had ring_noise's runs one at a time and its high free run at the low run's step, the rail ISF, the search and every level are the same. The node ISF moved in the fourth digit (mean −0.0353 against −0.0352, thermal_a 164.67 against 164.68, flicker_b_shared 1.2523e5 against 1.2526e5), from the free runs' shared step.

| Figure at tt, band 3, 4.0 GHz | Value |
|---|---|
| ring current | 4.856 mA |
| K_rail from the ISF, from free runs | 18.50, 18.59 GHz/V |
| rail ISF harmonics \|c_1\|, \|c_2\|, \|c_3\| over 2π | 0.30, 0.45, 4.01 GHz/V |
| q_max | 404.8 fC |
| node ISF (dimensionless) rms, mean | 1.026, −0.035 |
| thermal_a | 164.7 |
| flicker_b, devices as independent sources | 1.458e7 |
| flicker_b_shared, one source a node | 1.252e5 |
| flicker corner, independent and shared | 88.5 kHz, 760 Hz |
| PMOS share of flicker_b | 0.43 |
| own phase noise at 1 MHz, independent and shared | −97.47, −97.8 dBc/Hz |

The node ISF mean is 3.4% of its rms, because the three-stage ring's nodes are in transition most of the cycle and the rising and falling halves nearly cancel. A node's devices taken as one source would therefore put the flicker corner of the phase noise far below that of the node current noise, which is several hundred kHz. Each device alone sees only its own part of the cycle, so the corner with independent devices is over a hundred times higher, though still far under the loop bandwidth.

`ring_noise` alone at the five corners, at each corner's band and vctrl for ratio 16 from the last clean-clone CI's model bench, with the rail at that vctrl. At tt the regulator holds vreg 2.5 mV below vctrl, so the ring alone runs about 1% fast here.

| Corner | Band | Rail (mV) | f (GHz) | I (mA) | K_rail, ISF / free runs (GHz/V) | Gamma rms, mean | thermal_a (Hz) | flicker_b (Hz²) | flicker_b_shared (Hz²) | Flicker corner (kHz) | Flicker corner, shared (kHz) | L at 1 MHz (dBc/Hz) | L at 1 MHz, shared (dBc/Hz) | PMOS share of flicker_b | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 461.99 | 4.047 | 4.951 | 18.47 / 18.57 | 1.027, −0.036 | 164.0 | 1.49e7 | 1.45e5 | 90.9 | 0.88 | −97.47 | −97.85 | 0.43 | 83.1 | 43.8 |
| ss_cold | 1 | 424.10 | 4.055 | 2.638 | 29.30 / 29.51 | 0.999, +0.034 | 298.7 | 2.28e7 | 2.67e4 | 76.2 | 0.09 | −94.93 | −95.25 | 0.52 | 91.1 | 48.3 |
| ss_hot | 2 | 445.78 | 3.998 | 3.684 | 16.26 / 16.19 | 1.042, −0.022 | 260.2 | 1.77e7 | 1.13e5 | 68.0 | 0.43 | −95.56 | −95.85 | 0.44 | 83.8 | 43.5 |
| ff_cold | 4 | 466.07 | 4.079 | 6.491 | 20.15 / 20.19 | 1.032, −0.064 | 115.0 | 1.13e7 | 1.82e5 | 98.1 | 1.58 | −98.99 | −99.39 | 0.41 | 87.0 | 46.0 |
| ff_hot | 5 | 496.94 | 4.013 | 8.394 | 11.73 / 11.61 | 1.117, −0.129 | 124.2 | 8.38e6 | 4.71e5 | 67.4 | 3.79 | −98.77 | −99.04 | 0.33 | 78.4 | 40.9 |

These are development runs of `ring_noise` on 24 December 2026, schematic, through a copy of the driver that reads the corner headers of that CI run and the netlists of the working tree. The CPU is ngspice's own analysis time on a shared machine, and the wall time is the call's. Every call took 117,158 to 117,222 time points. The ISF's rail gain agrees with the free runs within 1.0% everywhere, and the worst settled spread is 8.9e-4 rad (ff_cold). The noise of one or two bias points was run again nearer mid-rail at tt, ss_cold and ff_cold. The rest of the flicker comes from the NMOS, and the band bank and obuf add under 0.01%. The same call at tt with one run at a time gave every figure of its JSON identical except the CPU, in 83.7 s of wall time against 43.8 s.

With the devices as independent sources the flicker corner is 67 to 98 kHz at the five corners, 18 to 850 times what the shared figure gave, and still two decades under the loop bandwidth of about 11 MHz. At 1 MHz it adds 0.3 to 0.4 dB over the shared figure.

The shared figure rests on the node ISF's small cycle mean, so it is fragile. Moving the node ISF by 1% of its rms, recomputed from each corner's JSON, moves `flicker_b_shared` by 25% to 95% and `flicker_b` by under 0.4%. The free runs now share one step (1.250 ps), which moved the kicked runs' step by a few parts per million from the previous round's runs at the four corners other than tt. That alone moved `flicker_b_shared` by up to 24% and K_rail from the ISF by up to 0.6% (both at ff_cold). At tt the previous round's high run already had the 1.250 ps step, so every figure there is the same as before, with one more time point.

## Design failures met

- `.noise` with a node held a few mV off ground (n2 at 6.232 mV and −5.057 mV at tt) returned a flat density of 3 kA/√Hz and 88 A/√Hz, and n3 at the same points 4 nA/√Hz against the usual 30 pA/√Hz. The same points moved by 2 mV gave ordinary values, so it is the device model's noise at exact bias points. The first bench run printed thermal_a of 5.6e27. Fix: a point whose white level stands 30 times over the node's median is run again with every held node 2 mV nearer mid-rail, and the run fails if it stays wild. At tt the bench runs 2 of the 16 points again.
- At ff_hot the last edge before a kick already moved with that kick's ramp (1.67 ps against 0.52 ps for its neighbours), which spread the settled shifts by 2.6 times the rms node step and pulled the step of the kick before it by some 15%. Fix: a kick's settled window ends a quarter cycle before the next kick, and a spread over a quarter of the rms step fails the run. The worst spread is then 0.1 of the rms step at every corner.
- The first bench run gave a gap of −2.11 dB at the highest level against −0.19 and −0.45 dB at the lower ones, which looked like compression. The rail density that seed 13 actually put in the 20 to 200 MHz band was 2.17 dB under nominal, and with that density the gap is +0.06 dB. Fix: the prediction takes the record's own density in the band, and the nominal gap is printed beside it.
- The first flicker estimate took each node's devices as one source that follows the bias. The node's rising and falling edges, carried by its PMOS and its NMOS, then cancel in the ISF's mean, and `flicker_b` came out 18 to 850 times under the figure with every device as a source of its own (a flicker corner of 0.88 kHz against 90.9 kHz at tt). It also moved by a quarter when the kicked runs' step changed by a few parts per million. Fix: every device's flicker is read from `.noise` with pts_per_summary and taken as an independent source, and the shared figure is printed beside it as `flicker_b_shared`.
