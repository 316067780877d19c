# Oscillator bench

The oscillator bench (`dogbench/oscillator.py`) runs the regulated oscillator as the loop has it: bias, ldo, ring, bandcap and obuf, with one tspc2 on clk_div and 10 fF on clk_out. vctrl comes from an ideal source and the band code from the usual 1 kohm drivers, and iunit is loaded by 10 kohm. Each call gives one point of a tuning curve: the frequency of clk_out, the mean vreg and the mean VDD current. The vco bench takes three points a band from it, and the lock bench takes its preset from it (the band nearest 4.0 GHz at vc_mid, then the vctrl for 4.0 GHz on that band from points 20 mV either side). The model will be fitted from these points, so the bench has to give the oscillator that the loop sees once everything has settled.

## How a point is run

A run starts from the DC operating point. While ngspice finds it, n1 is held at 0 V and n2 at vctrl, and then both are released, so the ring starts at once while the bias cell and the regulator are already at rest. Every node has 10 Gohm to ground in these runs (`.options rshunt`), without which ngspice often finds no operating point (see below). The frequency is taken from the rising edges of clk_out at VDD/2 after a short settling time, and the two halves of the record must agree before the point is accepted.

| Rule | Value |
|---|---|
| Maximum step | 1/(50 f) for the expected f, and never over 2.5 ps |
| Settling before the record | 3 ns or 4 cycles, whichever is longer (30 ns after a uic start) |
| Record | 16 cycles of the expected frequency, at least 8 of the actual one |
| Settled | the two halves of the record within 0.1% of each other |
| Expected frequency | 4 GHz, or what the caller knows (the vco bench uses the same point of the previous band) |
| Runs a point | at most 6 |

A run is repeated when the oscillator came out over 5% faster than its step allowed for, when the record is too short, or when the halves differ (then the settling time is made four times longer). Two fallbacks deal with NaN stops of the device model (Review of the first loop, R1). When ngspice finds no operating point, or stops at the first time point, the point is run again from uic with the longer settling time. When it stops later, the point is run again at 0.6 times the step, and the vco bench keeps that ceiling for the points after it. Every figure below comes from the schematic netlists of this round with the 0.15 fF wire loads.

## Why it disagreed with the loop

At ss_hot the loop settled at 447 mV against the 437 mV preset (Review of the first loop, R6). The old bench started every run from uic and measured from 4 to 7 ns. That window falls inside the start-up of the bias cell, whose vmid loop needs about 15 ns to settle. Until it has, the ifloor mirror, which shares its gate with the vmid buffer, sources ten times its final current into the regulator's floor diode. The error amplifier's tail then runs far above its final value, and vreg sits 8 mV higher than it will once the cell settles. The loop never sees this, because it holds the dividers in reset for 20 ns and then runs for hundreds of nanoseconds.

Old deck at ss_hot, band 2, vctrl 437 mV, uic, trapezoidal rule at 2.5 ps, ifloor measured with a 0 V source in series:

| Window (ns) | f (GHz) | vreg (mV) | vmid (mV) | ifloor (uA) |
|---|---|---|---|---|
| 0 to 4 | 4.010 | 442.1 | 117 | 43.2 |
| 4 to 7 (the old record) | 3.999 | 446.7 | 306 | 42.5 |
| 8 to 12 | 3.923 | 442.0 | 422 | 18.5 |
| 12 to 16 | 3.842 | 437.4 | 427 | 0.5 |
| 20 to 24 | 3.864 | 438.7 | 424 | 4.7 |
| 30 to 40 | 3.859 | 438.4 | 424 | 3.7 |

The old record read the ring 3.6% fast, which is 140 MHz or 8.7 mV of vctrl at the measured gain of 16 GHz/V. That accounts for nearly all of the 10 mV.

We checked the other differences between the two decks on the same point, each against the same deck without the change. The frequencies are averages over 20 to 30 ns (10 ns windows from uic, so the bias cell's ringing is still there, but the same in both runs).

| Change | Frequency change |
|---|---|
| Gear integration at 2.5 ps (the loop) against the trapezoidal rule at 1 ps | -0.11% |
| Trapezoidal rule at 2.5 ps against 1 ps | -0.03% |
| Trapezoidal rule at 5 ps (50 steps a cycle) against 1 ps | -0.11% |
| Gear integration at 5 ps against the trapezoidal rule at 1 ps | -0.41% |
| The loop's divider chain (a second tspc2 and div345 at M = 4) on clk_div | 0.00% |
| vctrl through the lpf cell (R1, C1 and C2) fed from the source by 1 Mohm | +0.01% |
| iunit into 200 kohm (near the pump's diode voltage) instead of 10 kohm | +0.003% |

The floating band-capacitor plates do not matter either. From the operating point the switched-out plates drift from 207 to 162 mV over the first 36 ns, while the frequency stays within 0.01% of 4.018 GHz from 4 ns on (band 2, vctrl 447 mV). In a 300 ns run from uic with the loop's integration (Gear, 2.5 ps) the plates stay at 161 mV and the frequency at 4.0164 GHz from 25 ns to the end. The obuf coupling (R1 C1 of 0.5 ns) also settles quickly. From the operating point every cycle after the eighth (2 ns) is within 0.05% of the final frequency.

## The fix

The bench now starts from the operating point, so the start-up of the bias cell is no longer in the record, and it checks that the frequency has settled instead of trusting a fixed window. Nothing is offset. The rest of the deck, its loads and its drivers are as before, because none of the other differences moved the frequency by more than 0.11%. If a later bias cell or obuf settles more slowly, the halves of the record disagree and the run is made longer by itself.

To show that the operating-point start gives the settled oscillator, we ran the old deck from uic for 80 ns with the loop's integration (Gear, 2.5 ps) at the new preset of every corner, and read the frequency over 50 to 80 ns. At ff_cold that run stopped on a NaN, so it was run at 1.5 ps. The last column turns the distance from 4.0 GHz into vctrl at the preset's gain. The small remainder comes from the Gear rule of the loop, which runs about 0.1% slower than the trapezoidal rule at the same step. Note that the old bench was off in both directions (8.8 mV low at ss_hot, 0.8 mV high at ff_cold), because the start-up of the bias cell differs from corner to corner.

| Corner | Band | Preset, old bench (mV) | Preset, this bench (mV) | Kvco (GHz/V) | 80 ns run at the new preset | Away from the preset |
|---|---|---|---|---|---|---|
| tt | 3 | 457.56 | 461.91 | 18.46 | 3.9955 GHz | 0.24 mV |
| ss_cold | 1 | 420.54 | 424.13 | 28.84 | 3.9957 GHz | 0.15 mV |
| ss_hot | 2 | 436.98 | 445.79 | 16.06 | 3.9969 GHz | 0.19 mV |
| ff_cold | 4 | 466.82 | 466.02 | 19.88 | 3.9983 GHz | 0.09 mV |
| ff_hot | 4 | 453.91 | 455.51 | 13.72 | 3.9962 GHz | 0.28 mV |

The whole transistor loop was then run from the new preset (lock bench, schematic, unchanged apart from the preset it gets from this bench). vctrl is the mean over the last 50 reference cycles.

| Corner | Preset (mV) | Loop settles at (mV) | Difference | Largest phase error | Settling | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_hot | 445.79 | 446.03 | 0.24 mV | 390 ps, the initial error | 148 ns | 250,475 | 1517 |
| tt | 461.91 | 462.19 | 0.28 mV | 390 ps, the initial error | 112 ns | 250,460 | 1455 |

The frequency error is gone from the step response. At ss_hot the phase error now falls from its initial 390 ps and undershoots to -40 ps, where it used to grow to 700 ps first, and the loop settles within 10 ps of its 2.87 ps offset in 148 ns, against 276 ns from the old preset at the same step (Review of the first loop, R1). At tt it settles in 112 ns against 172 ns.

These two loop runs used the netlists of that round and 150 reference cycles. The lock notes give the loop on the final netlists at every corner (100 cycles, ff_cold at a 1.5 ps step). Its presets there differ from the table above by at most 0.9 mV (466.9 mV at ff_cold, 424.7 mV at ss_cold), and at ss_hot it settles in 144 ns with an 8.25 ps offset.

## Step size of the vco bench

The vco bench used to run every point at a 1 ps step for 7 ns, or 22 ns when the band was slow, which is about 7,000 to 22,000 time points a point. It now uses the rules above. A step of 1/(50 f) alone cannot be used, because the compiled BSIM-CMG returns NaN on a wild Newton trial at obuf's fast VDD-domain edges once the step passes about 3.5 ps at tt, and ngspice does not recover. A floating-point trap under gdb put the NaN in obuf's clk_out driver (N7) in all three stops we traced (tt band 7, ss_hot band 2 and ff_cold band 3). Its edges take about 10 ps at ff_cold whatever the ring frequency, so the ceiling is set by obuf and not by the ring. Each run below is one point at vc_mid, from the operating point, band 0 to 7.

| Corner | Maximum step | Runs that stopped on a NaN |
|---|---|---|
| tt | 1/(50 f) | 6 of 8 (bands 2 to 7, steps of 4.4 to 8.9 ps) |
| tt | 1/(100 f) | 3 of 8 (bands 5 to 7, 3.6 to 4.4 ps) |
| tt | 1/(50 f), at most 2.5 ps | none |
| ff_cold | 1/(50 f), at most 2.5 ps | 8 of 8 |

At ff_cold band 3 ran through at 1.5 ps from the operating point and at 1 ps from both starts, and stopped at 2.5 ps from both. In the vco bench at ff_cold the first point stopped once, and the other 23 points then ran at 1.5 ps. At ff_hot no point stopped. The step changes the frequency by less than 0.1% (tt, against a 1 ps step):

| Point | Step (ps) | f (GHz) | f at 1 ps (GHz) | Difference |
|---|---|---|---|---|
| band 0, vc_hi | 1.95 | 10.2410 | 10.2499 | -0.09% |
| band 3, vc_mid | 2.5 | 3.6878 | 3.6898 | -0.05% |
| band 7, vc_lo | 2.5 | 1.0925 | 1.0927 | -0.02% |

The vco bench at tt (`signoff sim signoff/dogpll.toml vco --corner tt`, schematic), before and after:

| Figure | Before | After |
|---|---|---|
| fmin_ghz | 1.0896 | 1.0925 |
| fmax_ghz | 10.5541 | 10.2408 |
| overlap_pct | 86.52 | 86.24 |
| Time points | about 300,500 | 85,903 |
| CPU of the whole bench (s) | 385 | 128 |

fmax falls by 3% because band 0 at vc_hi was read inside the bias cell's start-up, as above, and not because of the step. The CPU is the user time of `signoff sim` on a shared machine. The old count includes the six 7 ns runs that the old bench made before running a slow point again for 22 ns. The bench now also prints its time points and ngspice CPU seconds (`points`, `cpu_s`) and writes the step of every point to `tuning.csv`. The other corners with the new bench:

| Corner | fmin_ghz | fmax_ghz | overlap_pct | Time points | CPU of the whole bench (s) |
|---|---|---|---|---|---|
| tt | 1.0925 | 10.2408 | 86.24 | 85,903 | 128 |
| ss_cold | 0.7069 | 8.4337 | 89.49 | 106,997 | 156 |
| ss_hot | 1.2178 | 7.8053 | 76.66 | 81,424 | 120 |
| ff_cold | 1.0148 | 13.1992 | 90.73 | 165,220 | 242 |
| ff_hot | 1.6919 | 11.7639 | 80.40 | 72,494 | 123 |

## Operating points that were not found

The model fit lost 13 of its 40 tuning points at tt to the uic fallback, and each of them cost about five times a start from rest (model notes). We reproduced this with the operating point alone, in 50 ps transients of the same deck. 13 of 40 points failed with the fit's 0.3 V start value on ifloor (three each in bands 0, 2 and 5, two in band 4, one each in bands 1 and 7) and 8 failed without it.

The log of every point, failed or not, shows the same start. The first Newton iteration ends with NaN at every node, so the operating point always comes from gmin stepping. Where it failed, gmin stepping got stuck between 9e-8 S and its last step to 1e-12 S. Source stepping then stalled at 41 to 45% of the supplies at tt (2% at ss_cold), and ngspice's transient operating point stopped on a NaN at its first step. The singular-matrix warnings on the way name the inner drain nodes of the MOS capacitors in bandcap and ring (for example `n.xbandcap.nc22#di`), whose only DC paths are leakage. Which points failed looked random. A 0 V meter in series with ifloor, a start value on one more node or another solver each moved the failures to other points without removing them. The Newton iteration only converged directly when every node was given its own final voltage, and a 1% error in all of them, or 5% in vreg alone, brought back the NaN.

Each start was tried on the operating point alone, at all 40 points at tt unless noted.

| Start | Points without an operating point |
|---|---|
| .ic on n1 and n2 (the bench as it was) | 8 |
| the same with .nodeset v(ifloor)=0.3 (the fit's start value) | 13 |
| .ic on n3 as well | 18 |
| no .ic (a plain operating point) | 16 |
| .nodeset v(vreg) at vctrl | 12 |
| .option noopiter | 11 |
| .option nodedamping=1 | 13 |
| .options klu | 7 |
| an op command before the transient | 18 |
| gminsteps=100, or srcsteps=100 and itl6=100 (the 8 failing points) | 8 of 8 |
| optran with a 1 ns supply ramp (the 8 failing points) | 8 of 8 |
| the bias cell's 44 nodes set to their final values (.nodeset) | 14 |
| .options rshunt=1e12 (ss_cold, 5 failing points) | 4 of 5 |
| .options rshunt=1e10 | 0, and 0 of 40 at ss_cold and ff_hot |

At ss_cold the bench's start, noopiter, klu, gmin=1e-13 and the ifloor start value failed at 8 of 9 points (bands 0, 1 and 7 at vc_lo, vc_mid and vc_hi), klu finding the ninth.

The bench now puts 10 Gohm from every node to ground in a run from rest, and nothing else in the deck changes. We take it that the shunt gives the leakage-only nodes the DC path that gmin stepping needs at its end, but we have not traced which node it is, and 1 Tohm was not enough. The shunt draws under 0.1 nA from any node, and it stays in for the transient, where it does not move the frequency measurably. Against the bench as it was, at tt from rest on both sides:

| Point | Before (GHz) | With the shunt (GHz) | Difference |
|---|---|---|---|
| band 0, 445.0 mV | 6.92143 | 6.92144 | +0.0001% |
| band 1, 392.5 mV | 3.97772 | 3.97773 | +0.0002% |
| band 3, 445.0 mV | 3.68809 | 3.68810 | +0.0002% |
| band 5, 497.5 mV | 3.50620 | 3.50620 | +0.0001% |
| band 7, 550.0 mV | 3.35547 | 3.35547 | +0.0001% |
| ff_hot, band 1, 462.5 mV | 6.88406 | 6.88407 | +0.0001% |
| ff_hot, band 7, 462.5 mV | 2.88734 | 2.88734 | +0.0001% |

The first five are at tt. vreg agreed to 0.01 mV at all seven points. The uic fallback is kept, and a run from uic has no shunt.

The tuning curves of the model fit were then run at tt with the fit's own loop (`tuning` in `model/fit.py`, eight bands from band 0, five points each, schematic netlists), on a machine shared with other simulations:

| Corner | Points from uic, before | After | Tuning CPU, before | After |
|---|---|---|---|---|
| tt | 13 of 40 (fit run of the model notes) | 0 of 40 | 980 s | 464 s of ngspice transients, 536 s in all |

Against the tt table of the model notes, the 27 points that were from rest there agree within its rounding (at most 0.023%), and the 13 that came from uic differ by at most 0.098% (band 5 at vc_lo). At ss_cold and ff_hot the operating point was found at all 40 points with the shunt, but the tuning curves were not run, so their cost and fallback count before the change are not known. The regulator step of the fit uses the same deck and now also gets the shunt.

## Not run

The lock bench now runs through at every corner, ff_cold included (lock notes). It prints the preset but not the vctrl at which the loop settles, so the agreement between the two has been read at tt and ss_hot only, in the two loop runs above, and the other corners rest on the 80 ns oscillator runs. The old vco bench was timed at tt only.

With the shunt, the vco and lock benches and the whole model fit have not been run again, and the tuning curves have been run at tt only. At ss_cold the frequency with the shunt has no from-rest figure to be compared with, because the bench as it was found no operating point at any of the nine points tried there.
