# Charge a cycle against phase

The charge bench (`benches/charge/charge.py`, run with `make charge CORNER=...`) measures the net charge that the PFD and pump deliver into vctrl in each 4 ns reference cycle, against the phase between ref and fb, and fits the phase at which that charge is zero. In a locked loop vctrl stays put only where the net charge a cycle is zero, so this zero-charge phase is the loop's static phase offset with the oscillator, divider and filter dynamics taken out. The plan's budget for the static offset is 5 ps at every corner.

## The bench

The circuit is the real pfd, cp (code 30), lpf and bias cells, connected as in `spice/pll.spice` with the same wire loads. ref and fb come through the project's clock drivers (two inverters on their own supply) at 250 MHz, and vctrl is held by a voltage source. The charge of a cycle is the integral of that source's current over one reference period, from a quarter period before the reference edge to three quarters after. We take the whole period because the pump's current does not stop with the pulse: at tt a tail of 20 to 50 nA runs through the rest of the cycle and carries about -0.16 fC, most of the aligned-edge charge.

Each run holds vctrl at one of vc_lo, vc_mid and vc_hi. It starts with two aligned cycles and then steps fb against ref from cycle to cycle:

| Cycle | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| fb minus ref (ps) | 0 | 0 | -10 | +10 | 0 |
| Use | first pulses, not used | fit, drift reference | fit | fit | fit, aligned-edge charge |

A straight line through the four fitted points gives the slope (the pump current) and the zero-charge phase. The phase has the sign of the lock bench's `offset_ps`, the fb edge time minus the ref edge time, so a positive figure means the loop settles with fb late. A cycle's charge moved by less than 0.002 fC when the cycle before it had another phase, so one cycle a phase is enough.

The first cycle is never used. Its pulses find the switch nodes of the pump (up_src, dn_src) at their idle levels, and it came out 0.3 to 0.5 fC off the later aligned cycles at vc_hi (nominal, ss_cold and ff_cold). Cycles 2 and 5 both run aligned, and the bench takes the change of charge between them as the drift. While the drift exceeds 0.05 fC the run is repeated with more aligned cycles in front (6, then 14), and the bench stops if the charge still moves after 14. The count of repeated runs is printed as `extended` and the largest drift as `settling_drift_fc`. A settled pump moves the aligned charge by under 0.005 fC a cycle, so the limit only catches a pump that has not reached its switching state.

The phase is read at the drive sources. Their piecewise-linear edges cross VDD/2 exactly, whereas at the PFD pins a crossing interpolated between loop-step time points was off by up to 0.4 ps. The two drivers are identical, and in a run at a 0.5 ps step the pins carried the source phase within 0.01 ps. The bench still fails when the pins depart from the sources by more than 1 ps.

Every corner runs the nominal cells (mmon = 0) and 16 mismatch seeds (1 to 16, mmon = 1 on the pfd, cp and bias cells, the filter nominal), each at the three vctrl levels, so 51 charge runs in all. For seed K the deck puts `.option seed=K` ahead of the corner header, because the first seed option in a deck wins.

### Starting state

Each case (nominal or one seed) first settles the bias cell, pump and filter from power-up, as the lock bench's static run does: vdd ramps over 100 ns and the run goes on to 1.5 us at a 0.5 ns step, with the pump idle and vctrl at vc_mid. From that state a second run of 0.5 us settles the idle pump at vc_lo and a third at vc_hi, with the filter's capacitors moved to the new vctrl. The PFD sits last in the subcircuit, so the pump and bias cell draw the same threshold shifts in the settling runs as in the charge run. The charge runs then start with uic from the state at their own vctrl, with vdd, the code pins, the clock drivers and the idle PFD preset as well.

An operating point with `.nodeset` from the settled state would be cheaper, but it did not converge reliably. It failed at tt at vc_hi, at ss_cold at vc_lo and vc_hi, and at ss_cold for mismatch seeds, whatever subset of nodes was preset. Every failure was a NaN of the device model in the first Newton iteration, from which gmin stepping, source stepping and the transient operating point did not recover.

### Time step

Around every drive edge (20 ps before to 250 ps after a rising edge, 50 ps after a falling edge) the step is held to the lock run's maximum step (`dogbench.deck.loop_step`, 2.5 ps and 1.5 ps at ff_cold) with gear integration. A dummy source puts a breakpoint every 2.5 steps there. ngspice cuts the step to a tenth of the gap after a breakpoint and at most doubles it afterwards, so no step inside a window exceeds the loop step. Elsewhere the step may grow to 100 ps, which moved a cycle's charge by 0.003 fC against a 25 ps limit. A run that stops on a NaN of the device model, settling runs included, is repeated at 0.6 times the step, and once more at 0.36 times, and the bench prints the count as `retries`.

Note that the loop step itself carries a numerical error. In development decks of the same circuit at tt (nominal, vc_mid), single cycles at the loop step differed from a run at a 0.5 ps maximum step by up to 0.06 fC, about 1 ps of pump current, depending on where the time points fell on the edges. The lock run has the same error. At the fine step the charge is a straight line in phase (slope 59.8 uA at tt from -6 to +12 ps and 50.3 uA at ss_hot from -4 to +4 ps, every point within 0.005 fC of the line). The steps of ±10 ps keep the error's effect on the slope small, and the fitted zero-charge phase at tt, vc_mid came out 2.87 ps against 3.25 ps from the fine development run.

### Cost

A seed costs three settling runs and three charge runs of five cycles, more where a run is extended or retried. At tt the earlier four-cycle version took 317 CPU seconds of transient analysis (134,000 time points). The present version took 511 s at ss_cold and 662 s at ff_cold, above the 6 minutes aimed at. At ff_cold most of the extra is the retried settling runs (six retries, each settling run at 0.3 or 0.18 ns costs 8 to 12 s).

## Figures with the present pump

Schematic figures, from `signoff sim signoff/dogpll.toml cp_charge --corner X` while it was a signoff bench, now `make charge CORNER=X` for each corner. Phases in ps, charges in fC, slopes in uA. The worst is the value farthest from zero, and the seed rms is about zero over the 16 seeds, so it counts the nominal offset too. The ss_cold and ff_cold rows come from the present bench. The tt, ss_hot and ff_hot rows come from the earlier version (four cycles, one aligned cycle in front, all levels started from the vc_mid state) and have not been run again.

| Corner | Zero phase lo / mid / hi | Aligned charge lo / mid / hi | Slope lo / mid / hi | Seed rms lo / mid / hi | Seed worst | Retries | Extended | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt (earlier) | 2.53 / 2.87 / 5.31 | -0.167 / -0.188 / -0.336 | 60.1 / 60.1 / 59.9 | 14.2 / 14.5 / 16.3 | -38.2 | 5 | | 317 |
| ss_hot (earlier) | 8.33 / 10.56 / 13.49 | -0.426 / -0.541 / -0.701 | 51.4 / 51.3 / 52.5 | 15.2 / 16.2 / 18.7 | +38.7 | 0 | | 319 |
| ff_hot (earlier) | 3.38 / 4.83 / 8.05 | -0.251 / -0.358 / -0.601 | 74.0 / 74.1 / 74.6 | 11.8 / 12.2 / 15.1 | +30.1 | 0 | | 332 |
| ss_cold | 2.22 / 2.30 / 3.96 | -0.099 / -0.103 / -0.183 | 47.8 / 47.8 / 47.3 | 19.9 / 118.5 / 117.3 | -467.1 | 0 | 4 | 511 |
| ff_cold | 0.03 / 0.08 / 1.49 | +0.013 / +0.009 / -0.092 | 71.0 / 71.1 / 71.1 | 15.6 / 15.7 / 49.9 | -188.1 | 6 | 1 | 662 |

The largest drift between the two aligned cycles was +0.039 fC at ss_cold and +0.042 fC at ff_cold.

At ss_cold the seeds spread far more than at the other corners. A development run of seeds 1 to 6 at vc_mid and vc_hi with the same bench code (not a signoff run) gave slopes from 17 uA (seed 1) to 160 uA (seed 2) against 47.8 uA nominal, with zero-charge phases from -64 to +18 ps. Every fit was straight (residual under 0.03 fC), so the spread is the pump's response under mismatch at that corner, not a reading error. The seed that gave -467 ps was not identified, since the bench prints no figure a seed. The pump's matching work on its own branch addresses this.

The nominal zero-charge phase exceeds the 5 ps budget at vc_hi at tt and ff_hot and at every level at ss_hot, and it grows from vc_lo to vc_hi at both corners. At ss_hot, vc_mid it is 10.6 ps, where the lock bench settles with an offset of 8.25 ps. Over the seeds the zero-charge phase spreads 15 ps rms at tt, so mismatch, not the nominal switching charge, dominates the static offset. That agrees with the pump's up/dn mismatch under the same threshold spread (about 19% rms, which the pump's matching work addresses). No specification row reads these figures yet; rows come with the repaired pump.

The lock bench's fb comes from the divider, whose edge differs from the bench's clock driver, and its offset is an average over a settled loop at one vctrl, so the two figures agree only to a few ps.

## Bench failures

- ss_cold: seed 6 at vc_lo gave charges of +0.31, -0.17 and +0.18 fC at -10, 0 and +10 ps, so the fit's slope came out negative and the bench stopped. It was the first level of that seed. The waveforms showed that the bias cell of seed 6 started 1.1 us after the supply ramp (189 ns nominal in bias_tb), so at the end of the 1.5 us settling run the pump's dn replica loop was still slewing (rep_b at the rail, gn 36 mV low). The aligned charge fell from +1.0 to -0.12 fC over the first three cycles and then held. With 3 us of settling the same case moved by under 0.02 fC after its first cycle. The vctrl step from vc_mid was not the cause there, but it was in seed 2 at vc_hi: after the step the replica loops took about five cycles to settle, and the aligned charge rose from +1.29 to +1.52 fC even from a pump settled idle at vc_hi, because dn_src and gn find different levels once the pump switches. The fix is the drift check with more leading cycles, and the settling runs at each vctrl.
- ff_cold: the settling run of seed 2 stopped on a NaN of the device model at 520.75 ns, at its 0.5 ns step. Settling runs now take the same retry at a shorter step as the charge runs. Seed 5 then stopped at 0.3 ns as well (at 170.65 ns) and ran at 0.18 ns, so a second retry was added.

## Not run

tt, ss_hot and ff_hot were not run with the present bench, so their rows above are from the earlier version. The bench runs code 30 only, with the bias cell at tap 00. It was not run with doubled wire loads. The fine-step comparison was run at tt and ss_hot at vc_mid only, in development decks.

## Outside CI

The bench is a sweep outside CI. `make charge CORNER=...` runs it as signoff would run a command bench (the corner header and cell netlists of the locked table, the same environment) and leaves its figures in `build/sweeps/CORNER/charge/bench.log`. It left the signoff configuration because it costs 8 to 15 CPU-minutes a corner and stops on cases that are faults of the pump under mismatch rather than of the bench. At tt and ff_cold seed 1 at vc_hi never reached a steady charge a cycle (the aligned charge still moved by 0.12 and 0.24 fC after 14 leading cycles), so such a case is now printed as a miss of its own (`unsteady_cases`) and left out of the spread. At ff_cold seed 5's charge run at vc_hi stopped at 0.57 ns with 'timestep too small' and no NaN line, which the retry did not take as a numerical stop; it now does. The loop's own static offset is judged in CI on the lock bench (`static_offset`).

With the final bench, `make charge CORNER=tt` gave zero-charge phases of -0.34, -0.07 and +1.45 ps at vc_lo, vc_mid and vc_hi, aligned charges of +0.042, +0.009 and -0.128 fC, and slopes of 86.7 to 87.6 uA, against 59.9 uA of pump current at code 30 (cp_tb). Two of the 48 seed cases had no steady charge a cycle, and the other 46 spread the zero-charge phase by 12.2 ps rms (worst -34.2 ps). It took 969 CPU seconds. The slope is about 45% above the pump current, where the earlier four-cycle schedule gave 60.1 uA, so the fit over the repeated aligned cycles is open (`cp_charge_slope` in `signoff/pending`). These are schematic figures.
