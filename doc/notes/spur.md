# Reference spur

The spur bench (`benches/spur/spur.py`, the `spur` command bench of the signoff configuration) gives `spur.ref_dbc`, the reference spur after trim with pump mismatch, worst over the ratios 12, 16 and 20 and over eight mismatch seeds. In lock the pump must leave no net charge on the filter each reference cycle, so with mismatch between its up and dn sides the loop settles at an fb offset where the longer pulse of the weaker side cancels the stronger one. The charge still arrives at different times within the cycle, and vctrl carries a ripple at the reference frequency. The bench finds that offset for each case, reads the fundamental of vctrl's ripple there and turns it into sidebands through the measured oscillator gain.

## The formula

A ripple of peak amplitude V1 on vctrl at fref moves the output frequency by Kvco x V1 peak. For a modulation index well below one (narrowband FM) each sideband sits at half the index:

spur (dBc) = 20 log10(Kvco x V1 / (2 fref))

For example, 16 GHz/V and 62.5 uV give 1 MHz of deviation, an index of 0.004 at 250 MHz, and -54 dBc. The limit of -35 dBc at 16 GHz/V and 4 GHz corresponds to V1 of about 550 uV. Kvco is the gain from vctrl through the regulator, so the regulator's own response at 250 MHz (its crossover is at least 1.8 GHz, ldo notes) is taken as flat.

## Lock point, Kvco and trim

For each ratio the bench first takes the band as the logic's search would. It measures the regulated oscillator (`dogbench.oscillator`, bias, ldo, ring, bandcap, obuf and a tspc2 on clk_div, as in the loop) at vmid on the bands the binary search visits. A band keeps its bit when its 64-cycle count 64 f/(N fref) is above 57, and the fourth count must lie within 48 to 80 (ctrl notes). On the chosen band one more run 30 mV from vmid toward the target and a run at the secant guess give the lock point. Kvco is the slope between the guess and the nearer of the other two runs that lies at least 15 mV away, because over a shorter chord the frequency reading's own error (up to 0.1% of drift between the halves of a record) would show. These runs settle for 1.5 ns from their operating point and record ten cycles at 50 steps a cycle, with steps of up to 4 ps.

The trim comes from the plan's bandwidth equation fc = Icp R1 Kvco / (2 pi N) at 11 MHz, the middle of the 8 to 14 MHz window, with the nominal pump current Icp = code x vmid/Rp. R1 is read from the lpf cell and Rp is 222.5 kohm x kr, so the ratio R1/Rp does not move with kr. The code is rounded and clamped to 1 to 63. This is not the logic's calibration. The calibration measures the gain through the pump in the model, and the model's fit alone costs 250 to 470 CPU s a corner, more than this whole bench may take. One code therefore serves every seed, and a seed's pump mismatch moves its bandwidth but not its code.

The same oscillator runs record the current from the regulator into its rail (ring, bandcap and obuf's first stage), averaged over the last seven ring periods. Its value at the lock point and its slope against vreg between the two runs used for Kvco make the regulator's load in the spur runs.

## Spur runs

The spur deck holds the pfd, cp, lpf, ldo and bias cells as `spice/pll.spice` connects them, with their wire loads and `mmon=1`, so every device of these cells draws its threshold shift, and `.option seed=N` above the corner header for seed N (1 to 8). The ring is not in the deck. In its place the rail carries a stand-in, a conductance equal to the measured dI/dvreg to a knee voltage chosen so that it draws the measured average current at the lock point's vreg. The knee ramps with the supply, so the stand-in draws nothing at power-up, and it moves with the held vctrl from ratio to ratio. The stand-in has no capacitance and no ring-rate ripple, so the regulator's kick-back onto vctrl at the ring frequency is not in these runs.

A run starts from power-up, since a start from preset nodes leaves the device model's internal nodes at 0 V and the pump needs hundreds of nanoseconds to recover (charge notes). vdd ramps over 200 ns, and vctrl is held at the first ratio's lock point through an ideal switch while the bias cell, the pump at its code, the regulator and the filter settle. An aligned pulse on ref and fb 50 ns after the ramp clears the PFD. C1 follows the held vctrl through R1. At 0.8 us after the ramp the switch opens, and ref and fb (each through the project's clock driver) run four cycles at 250 MHz, fb offset from ref by a, a, b and b. The switch then closes, the code and the held level move to the next ratio, and after C1 has come within 30 uV of the new level (at least 300 ns) the next four cycles run. The pump's gp and gn must move by less than 0.3 mV in the 10 ns before each release, as in the lock bench, and vreg must sit within 20 mV of vctrl.

A meter between vctrl and the filter reads the charge each cycle leaves on the filter, from a quarter period before the ref edge to three quarters after. The first cycle at each offset is not used. After the idle the first pulses find the pump's switch nodes at their idle levels, and after a change of offset the filter still holds about a quarter of the last cycle's ripple (R1 C2 is 3.3 ns at tt).

### Balance search

The balance is the offset where the charge a cycle is zero. The first run measures a = -6 ps and b = +6 ps. The secant through the pair gives an estimate, and when it lies within 2 ps of the pair the ripple is interpolated there, on the straight line through the two measured cycles. Otherwise the next run measures a new pair 12 ps wide centred on the estimate. A later run covers only the ratios still open, and a seed gets at most four runs. The charge is not a straight line through zero offset, since the up side sets its slope for a late fb and the dn side for an early one, so a pair across zero can land the first estimate several ps off, and the second pair then lies on one side. The pair is 12 ps wide because a cycle's charge carries up to 0.06 fC of numerical error at the loop step (charge notes), which is 1.5 ps of pump current. With a 4 ps pair the secant of one case at tt came out 1.8 ps from the next run's.

### Ripple

vctrl's fundamental is read over one reference period of each measured cycle, from a quarter period before its ref edge. The change of vctrl from the start to the end of the period is removed as a straight line, and `pllmeas.tone` then fits the fundamental with a constant only. A least-squares line fitted together with the tone over a single period would take part of the fundamental with it, because the pump's ripple is rich in harmonics. On a trapezoid pulse train the joint fit read 15% high, and the line from the ends read within 1%. At the balance the line removes only the slow drift of the settling pump. Away from it the line and what is left of the net charge's step both grow linearly with the offset, and the interpolation to the balance cancels them.

## Time step and cost

From 20 ps before to 150 ps after each pair of rising edges (and 40 ps after each falling edge) the step is held to the loop step (`dogbench.deck.loop_step`) by breakpoints 2.5 steps apart, as in the charge bench. Between edges breakpoints every 400 ps keep the step below about 160 ps, and while the pump idles the step may grow to 1 ns, with breakpoints every 1.25 ns through the supply ramp. A run that stops on a NaN of the device model within 250 ps after the end of a rising window is first repeated with every rising window 400 ps long. Any other stop before its first release is repeated with a 500 ns ramp, and then with breakpoints 0.5 and 0.2 ns apart through it. One that stops later is repeated at 0.6 times every step, and once more at 0.36 times. A seed keeps the windows, ramp and step that its last run needed, so its later runs do not fail the same way again. A seed whose pump still drifts at a release is run again with 2.3 us of power-up. Every one of these limits was found by a NaN stop when it was left out or made coarser (see Design failures).

A cycle costs about 360 time points at the 2.5 ps loop step, the power-up about 2,000 and each move between ratios about 400, so a run with three ratios takes about 7,000 points. At tt a seed took 1.75 runs on average, and the twelve oscillator runs took another 22,000 points. The bench prints its runs, retries, time points, ngspice's own transient time (`transient_s`) and its CPU time with ngspice's included (`cpu_s`).

The plan allows about 250 CPU s a corner. tt, ss_hot and ff_hot come close to it (258, 219 and 259 s on the shared machine), and the cold corners do not (328 s at ss_cold, 443 s at ff_cold). At both cold corners half the seeds stopped on NaNs of the device model in the 200 ns ramp and ran with the 500 ns one, which costs about 1,000 points a run. At ff_cold seeds 4 and 5 also stopped after their first release (at 1956 and 1308 ns), so all their runs took 0.6 times the step, and ff_cold's 2 ps loop step makes every cycle dearer than at the other corners. Running the edge windows at 2.5 ps at ff_cold does not help, since seed 1 then stopped on NaNs twice (28,330 points for its two runs). To come within the budget the bench would need a cheaper start than a power-up per run, or fewer runs a seed.

## Figures

Schematic figures from development runs of the whole bench at each corner, in this round. The configuration lacked tspc2 then (see Design failures), so each corner ran `python3 benches/spur/spur.py` with the environment that signoff gives the bench (the corner's header, its `SIGNOFF_*` values and the spice start-up folder) and the bench's cell netlist with `tspc2.spice` added. Two corners ran at a time, beside other simulations on the machine, so the CPU times are higher than an idle core gives. Spurs in dBc, balance offsets in ps (fb late is positive), ripple in uV peak, Kvco in GHz/V and the rail load in mA, each for ratios 12 / 16 / 20. The per-ratio figures are those of the ratio's worst seed, and the worst offset is the largest balance offset of any case.

| Corner | Band | Trim | Kvco | Rail load | Spur | Balance | Ripple | ref_dbc | Worst offset | Runs | Retries | Points | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 / 3 / 1 | 24 / 24 / 20 | 13.8 / 18.4 / 27.1 | 4.84 / 4.92 / 3.82 | -63.00 / -60.41 / -58.26 | +21.3 / +21.2 / +24.0 | 25.7 / 25.9 / 22.5 | -58.26 | -39.5 | 26 | 0 | 112124 | 257.8 |
| ss_cold | 3 / 1 / 0 | 18 / 16 / 16 | 19.6 / 28.7 / 36.8 | 3.02 / 2.62 / 2.49 | -61.77 / -59.00 / -56.87 | +27.8 / +33.5 / +29.2 | 20.8 / 19.5 / 19.5 | -56.87 | -63.9 | 27 | 5 | 144818 | 328.1 |
| ss_hot | 4 / 2 / 1 | 30 / 29 / 29 | 11.6 / 16.1 / 19.5 | 3.89 / 3.71 / 3.85 | -59.37 / -56.63 / -54.91 | +26.5 / +26.7 / +27.0 | 46.5 / 45.9 / 46.0 | -54.91 | +28.4 | 23 | 0 | 94645 | 218.6 |
| ff_cold | 7 / 4 / 3 | 23 / 22 / 23 | 13.6 / 19.5 / 23.0 | 7.14 / 6.42 / 7.25 | -66.15 / -62.85 / -61.50 | +17.8 / +18.3 / +18.0 | 18.1 / 18.5 / 18.3 | -61.50 | -42.7 | 26 | 7 | 195478 | 443.0 |
| ff_hot | 7 / 5 / 3 | 35 / 36 / 33 | 9.2 / 11.8 / 16.3 | 7.37 / 8.44 / 7.56 | -61.49 / -58.85 / -56.58 | +18.0 / +18.2 / +18.4 | 45.8 / 48.5 / 45.6 | -56.58 | +18.4 | 23 | 0 | 91518 | 259.3 |

The row holds at every corner with at least 19.9 dB to spare. The worst case is ratio 20 at ss_hot (-54.91 dBc), because the hot corners carry twice the ripple of the cold ones (46 to 49 uV against 18 to 21 uV), and ratio 20 has the highest Kvco of its corner.

tt, ss_hot and ff_hot ran before a stop in the ramp walked through the ramps and denser breakpoints and before a seed kept its remedy from run to run. None of their runs stopped, so their decks are those the present bench writes. `pllmeas.tone` changed its sampling grid to cell midpoints during this round, and some of these runs may have used the earlier grid (a difference of one sample in 256 over the period). ss_cold and ff_cold are from the present bench.

The ripple hardly follows the balance offset. At tt seeds 2 and 3 balance within 3 ps of zero and still show 17 to 19 uV, seed 4 at -35 ps shows 15 to 17 uV, and the worst seed, at +21 ps, 22 to 26 uV. The common part is what a fixed charge leaving the filter evenly over the cycle gives, once a pulse returns it at the edge: V1 = 2 Q |Z(fref)| / Tref, with |Z| = 235 ohm at tt (R1 and C1 in parallel with C2). 19 uV at tt takes Q = 0.16 fC, which is the tail charge the charge bench found after the pump's pulses at tt (a 20 to 50 nA tail through the rest of the cycle). At ss_hot the 40 to 46 uV take 0.34 to 0.37 fC (|Z| = 216 ohm), and the pump's aligned charge there is -0.31 fC at vc_mid (charge notes). That reading is an inference from the two benches and was not measured separately here. The mismatch adds to it through the difference of the pulse widths at the balance, which grows with the offset, so a seed with one pump side nearly dead (balances of 100 ps or more, seen at vc_hi in the charge bench) would be the case to watch. The largest balance of any case here was 64 ps (ss_cold, seed 4), and its ripple was only 11 uV.

## Design failures

Every failure below is of the bench, met while building it, and none changed a cell.

- NaN stops of the device model. tt stopped at the clearing pulse's falling edge (152 ns) while the step could grow to 2 ns in the idle pump, and at ref's first falling edge once the clocks ran with only the 400 ps breakpoints there. ss_cold stopped 35 ns into the supply ramp with steps of up to 5 ns, at 259 ns (gp falling as the replica loops settled) with steps of up to 2 ns, and at 1008 ns, just after a rising edge, with 120 ps rising windows. ff_cold stopped 30 ns into a 100 ns ramp with breakpoints 1.25 ns apart and 0.3 ns after a constant-current load was brought in at 300 ns, when vreg had to fall from near VDD. The fixes are the falling windows, 150 ps rising windows, the 1 ns idle step, the 200 ns ramp, and the rail stand-in as a conductance whose knee ramps with the supply. Half the seeds at ss_cold and ff_cold then stopped 64 to 87 ns into the 200 ns ramp (seed 5 at ss_cold at every step down to 0.36 times), and a 500 ns ramp carried them through, except ss_cold seed 8, which stopped 456 ns into it at the full and at 0.6 times the step. At first every retry also shortened the step of the whole run, so that seed's runs took three times the points. A stop before the first release now walks through slower ramps and denser breakpoints in the ramp alone.
- Stops just past a rising window with doubled wire loads. In the runs of `make wire-loads` (every wire load doubled), ss_cold seed 1 stopped 0.17 ns after the clearing pulse (250.17 and 550.17 ns) and after the first release (1300.17 ns) through every ramp and both shorter steps, and ss_hot seed 6 stopped at 1943.33 and 1012.22 ns, 20 and 64 ps past the window of a reference edge. Each stop came just where the breakpoints end and the step grows again, so neither a shorter step in the window nor a slower ramp could move it. A stop within 250 ps after the end of a rising window now repeats the run with every rising window 400 ps long, before the other remedies, and the seed keeps the wider windows. Development runs of `signoff sim signoff/dogpll.toml spur --corner C -D netlists=build/netlists_w2` on the schematic netlists with doubled loads then gave -54.69 dBc at ss_cold (18 retries, 267,203 points, 741 CPU s) and -53.85 dBc at ss_hot (1 retry, 105,980 points, 258 CPU s), against -56.87 and -54.91 dBc on normal loads. At ss_cold seven of the eight seeds stopped past a window at least once. No stop of the normal runs in the clean-clone CI run of 8f9bc21 lies past a window, so the normal runs take the remedies they took before.
- Edges at the wrong time. The PWL sources wrote their times with seven significant digits, which is 1 ps at 1.2 us, so fb's offsets and the breakpoints were rounded to whole picoseconds. A test of the breakpoint spacing caught it, and the times are now written with thirteen digits. A repeated time point at 0 in the breakpoint source (ngspice warned of a non-increasing PWL) is gone as well.
- A narrow pair. With pairs 4 ps wide the secant at tt missed the next run's balance by 1.8 ps, because a cycle's charge carries up to 0.06 fC of numerical error at the loop step, and with -2 and +2 ps astride the slope change at zero the first estimate was 4.6 ps off. Pairs are now 12 ps wide.
- A least-squares line over one period took part of the fundamental with it (15% high on a trapezoid pulse train), so the drift is now taken from the ends of the period.
- The configuration lists the bench's cells without tspc2, which the oscillator runs need as the load on clk_div. `signoff sim signoff/dogpll.toml spur --corner tt` stops at once on the bench's own check. tspc2 is now in the spur bench's cell list, and the clean-clone CI run of 8f9bc21 (`signoff run` at every corner) printed -58.21, -56.87, -54.91, -61.50 and -56.58 dBc at tt, ss_cold, ss_hot, ff_cold and ff_hot, the figures of the development runs within 0.05 dB, in 251 to 553 CPU s.

## Not run

- The trim is the nominal one of the bandwidth equation for every seed, not the logic's calibration, and the spur was not checked at other codes.
- The ring is a static stand-in, so the ripple the ring itself puts on vreg (25 to 50 mV at its own frequency, ldo notes) and what the regulator passes back to vctrl from it are not in these figures, nor is any interaction between the loop's own jitter and the ripple.
- With doubled wire loads the present bench ran at ss_cold and ss_hot only (see Design failures). tt, ff_cold and ff_hot ran in the same `make wire-loads` run before the change and gave -57.30, -60.36 and -56.08 dBc, and none of their stops lies past a window, so the present bench would take the same runs there. There is no comparison against a closed transistor loop (the lock bench runs the loop at ratio 16 without mismatch).
- The step was checked against a finer one only for the charge and ripple at fixed offsets at tt (150 ps against 300 ps windows: within 0.007 fC and 0.5 uV).
