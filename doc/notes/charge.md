# Charge a cycle against phase

The charge bench (`benches/charge/charge.py`, run with `make charge CORNER=...`) measures the net charge that the PFD and pump deliver into vctrl in each 4 ns reference cycle, against the phase between ref and fb, and fits the phase at which that charge is zero. In a locked loop vctrl stays put only where the net charge a cycle is zero, so this zero-charge phase is the loop's static phase offset with the oscillator, divider and filter dynamics taken out. The plan's budget for the static offset is 5 ps at every corner.

## The bench

The circuit is the real pfd, cp (code 30), lpf and bias cells, connected as in `spice/pll.spice` with the same wire loads. ref and fb come through the project's clock drivers (two inverters on their own supply) at 250 MHz, and vctrl is held by a voltage source. The charge of a cycle is the integral of that source's current over one reference period, from a quarter period before the reference edge to three quarters after. We take the whole period because the pump's current does not stop with the pulse: at tt a tail of 20 to 50 nA runs through the rest of the cycle and carries about -0.16 fC, most of the aligned-edge charge.

Each run holds vctrl at one of vc_lo, vc_mid and vc_hi. It waits 300 ns for the first edge (see Starting state), runs two aligned cycles and then steps fb against ref from cycle to cycle:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| fb minus ref (ps) | 0 | 0 | -10 | +10 | 0 | +10 |
| Use | first pulses, not used | fit, aligned drift | fit | fit, stepped drift | fit, aligned drift, aligned-edge charge | fit, stepped drift |

A straight line through the five fitted points gives the slope (the pump current) and the zero-charge phase. The phase has the sign of the lock bench's `offset_ps`, the fb edge time minus the ref edge time, so a positive figure means the loop settles with fb late. A cycle's charge moved by less than 0.002 fC when the cycle before it had another phase, so one cycle a phase is enough.

The first cycle is never used. Its pulses find the switch nodes of the pump (up_src, dn_src) at their idle levels, and it came out 0.3 to 0.5 fC off the later aligned cycles at vc_hi (nominal, ss_cold and ff_cold). Two pairs of cycles repeat a phase, and the change of charge within each pair is a drift:

| Pair | Cycles | Limit (fC) | Sees | Printed as the worst |
|---|---|---|---|---|
| aligned | 2 and 5 | 0.05 | the offset charge settling (switching state of the pump) | `settling_drift_fc` |
| stepped | 4 and 6 | 0.02 | the pump current settling | `stepped_drift_fc` |

The aligned pair alone cannot see a pump current that moves, since the up and dn sides move together and cancel at zero phase. The stepped limit is 3% of the charge of a 10 ps step at code 30 (tt). While either drift exceeds its limit the run is repeated with more aligned cycles in front (6, then 14). A case whose charge still moves after 14 is printed as a miss of its own (`unsteady_cases`) and left out of the spread. The count of repeated runs is printed as `extended`. A settled pump moves the aligned charge by under 0.005 fC a cycle and the +10 ps charge by under 0.002 fC (tt, nominal), so the limits only catch a pump that has not settled.

The phase is read at the drive sources. Their piecewise-linear edges cross VDD/2 exactly, whereas at the PFD pins a crossing interpolated between loop-step time points was off by up to 0.4 ps. The two drivers are identical, and in a run at a 0.5 ps step the pins carried the source phase within 0.01 ps. The bench still fails when the pins depart from the sources by more than 1 ps.

Every corner runs the nominal cells (mmon = 0) and 16 mismatch seeds (1 to 16, mmon = 1 on the pfd, cp and bias cells, the filter nominal), each at the three vctrl levels, so 51 charge runs in all. For seed K the deck puts `.option seed=K` ahead of the corner header, because the first seed option in a deck wins.

### Starting state

Each case (nominal or one seed) first settles the bias cell, pump and filter from power-up, as the lock bench's static run does: vdd ramps over 100 ns and the run goes on to 1.5 us at a 0.5 ns step, with the pump idle and vctrl at vc_mid. From that state a second run of 0.5 us settles the idle pump at vc_lo and a third at vc_hi, with the filter's capacitors moved to the new vctrl. The PFD sits last in the subcircuit, so the pump and bias cell draw the same threshold shifts in the settling runs as in the charge run. The charge runs then start with uic from the state at their own vctrl, with vdd, the code pins, the clock drivers and the idle PFD preset as well.

The preset start does not leave the pump where it settled. The device model's internal nodes take no `.ic` (ngspice drops such a card as a non-existent node), and at the first time point rep_a and rep_b sit about 0.4 V below their settled levels. The replica loops then pull gp 26 mV low and gn 25 mV high (tt, nominal, vc_mid), so both output sources carry about 45% more current until the loops recover. gp is back within 0.7 mV after about 70 ns at tt, and within 0.3 mV after 300 ns at ss_cold, the slowest corner checked. The first reference edge therefore comes at 300 ns. The wait costs about 3,000 time points a run at the 100 ps step allowed between edges.

An operating point with `.nodeset` from the settled state would be cheaper, but it did not converge reliably. It failed at tt at vc_hi, at ss_cold at vc_lo and vc_hi, and at ss_cold for mismatch seeds, whatever subset of nodes was preset. Every failure was a NaN of the device model in the first Newton iteration, from which gmin stepping, source stepping and the transient operating point did not recover.

### Time step

Around every drive edge (20 ps before to 250 ps after a rising edge, 50 ps after a falling edge) the step is held to the lock run's maximum step (`dogbench.deck.loop_step`, 2.5 ps, and 2.0 ps at ff_cold since the lock bench's change; the figures below were run at 1.5 ps there) with gear integration. A dummy source puts a breakpoint every 2.5 steps there. ngspice cuts the step to a tenth of the gap after a breakpoint and at most doubles it afterwards, so no step inside a window exceeds the loop step. Elsewhere the step may grow to 100 ps, which moved a cycle's charge by 0.003 fC against a 25 ps limit. A run that stops on a NaN of the device model, settling runs included, is repeated at 0.6 times the step, and once more at 0.36 times, and the bench prints the count as `retries`.

Note that the loop step itself carries a numerical error. In development decks of the same circuit at tt (nominal, vc_mid), single cycles at the loop step differed from a run at a 0.5 ps maximum step by up to 0.06 fC, about 1 ps of pump current, depending on where the time points fell on the edges. The lock run has the same error. At the fine step the charge is a straight line in phase (slope 59.8 uA at tt from -6 to +12 ps and 50.3 uA at ss_hot from -4 to +4 ps, every point within 0.005 fC of the line). The steps of ±10 ps keep the error's effect on the slope small. With the present bench's own deck at tt (nominal, vc_mid), a run with a 0.5 ps step inside the edge windows gave a slope of 59.8 uA and a zero-charge phase of +0.23 ps, against 60.5 uA and -0.07 ps at the loop step. The aligned charges were -0.016 and +0.008 fC.

### Cost

A seed costs three settling runs and three charge runs of six cycles after the 300 ns wait, more where a run is extended or retried. At tt the earlier four-cycle version took 317 CPU seconds of transient analysis (134,000 time points), and the present version takes 1021 s (501,000 time points). The version before the wait took 511 s at ss_cold and 662 s at ff_cold, above the 6 minutes aimed at. At ff_cold most of the extra is the retried settling runs (six retries, each settling run at 0.3 or 0.18 ns costs 8 to 12 s).

## Figures with the present pump

Schematic figures, from `make charge CORNER=X` at each corner with the present bench (the 300 ns wait, the stepped pair and the 5 ns start window), the drawn pump and the bias cell with its 80 kohm nulling resistors. The five corners ran at the same time on one machine, so the CPU times are higher than an idle core gives. Phases in ps, charges in fC, slopes in uA. The worst is the value farthest from zero, and the seed rms is about zero over the 16 seeds, so it counts the nominal offset too.

| Corner | Zero phase lo / mid / hi | Aligned charge lo / mid / hi | Slope lo / mid / hi | Seed rms lo / mid / hi | Seed worst | Retries | CPU s |
|---|---|---|---|---|---|---|---|
| tt | -0.39 / -0.07 / +2.25 | +0.026 / +0.008 / -0.133 | 60.3 / 60.4 / 60.8 | 13.2 / 13.4 / 56.1 | -215.2 | 0 | 1496 |
| ss_cold | -1.83 / -1.77 / -0.18 | +0.097 / +0.094 / +0.015 | 49.5 / 49.5 / 49.5 | 16.4 / 16.7 / 73.6 | -284.9 | 0 | 1525 |
| ss_hot | +3.88 / +6.09 / +9.09 | -0.198 / -0.310 / -0.464 | 50.5 / 50.7 / 50.9 | 14.0 / 15.3 / 64.4 | -245.6 | 0 | 1506 |
| ff_cold | -2.27 / -2.27 / -0.96 | +0.168 / +0.167 / +0.073 | 72.5 / 72.6 / 72.7 | 13.4 / 13.5 / 46.8 | -177.1 | 4 | 2317 |
| ff_hot | +1.10 / +2.50 / +5.63 | -0.078 / -0.186 / -0.426 | 76.0 / 76.1 / 76.4 | 10.9 / 11.3 / 42.8 | -160.4 | 0 | 1478 |

Every seed case reached a steady charge a cycle, and no run had to be extended. The slopes lie within 1.5% of the pump current at code 30 in cp_tb (59.9, 49.4, 49.9, 74.0 and 75.5 uA), except ss_hot at +1.6 to +2.0% and ff_cold at -1.7 to -2.0%, and the fits are straight (residual 0.007 fC or less).

The nominal zero-charge phase misses the aim of about 3 ps at every level at ss_hot and at vc_hi at ff_hot, and it grows from vc_lo to vc_hi at every corner, most at the hot ones. The loop itself settles with an offset of +3.30 ps at ss_hot (the lock bench at vc_mid), within the plan's 5 ps, because the loop's fb edge and its averaging differ from this bench's clock driver. The cold corners sit 1.8 to 2.3 ps negative at vc_lo and vc_mid. This spread between corners is the source-node asymmetry that the cp notes describe, and no fixed capacitor removes it.

Over the seeds the zero-charge phase spreads 11 to 17 ps rms at vc_lo and vc_mid, so mismatch, not the nominal switching charge, dominates the static offset. At vc_hi the spread is 43 to 74 ps rms, carried by one or two seeds whose pump side is nearly dead there. At tt the worst is seed 8 at vc_hi, with an aligned charge of +4.31 fC and a slope of 20.4 uA (a development rerun of the bench's own measurement for that case), and it alone lifts the vc_hi rms from 16 to 56 ps. Both spreads come from the pump's up/dn mismatch under the specification's threshold spread (the cp_match bench, 24 to 32% rms), which three matching attempts have not brought to the plan's budget (cp notes).

The lock bench's fb comes from the divider, whose edge differs from the bench's clock driver, and its offset is an average over a settled loop at one vctrl, so the two figures agree only to a few ps.

## Bench failures

- tt: the bench fitted slopes of 86.7 to 87.6 uA against 59.9 uA of pump current, so every zero-charge phase it printed was about 30% small. The bench's own deck at tt (nominal, vc_mid) gave 86.9 uA at the loop step and 86.4 uA with a 0.5 ps maximum step throughout, so the time step was not the cause. The charge integrated by hand from the same waveforms agreed with the bench, and the extra charge of the +10 ps cycle sat in the pulse (30 to 200 ps after the edge), not in the tail. Twelve cycles in a row at -10 ps fell from -0.86 to -0.62 fC, and twelve at +10 ps after four more aligned ones stayed at 0.60 to 0.61 fC, so the pump current was still settling from the start. The node voltages showed why. The preset start pulls gp 26 mV low and gn 25 mV high, and the replica loops take about 80 ns to recover, while the whole charge run used to be 20 ns. The aligned drift check did not see it, because the up and dn currents rose together. The fix is the 300 ns wait before the first edge and the stepped pair with its own limit. The same deck with the wait gave 49.5 uA at ss_cold, 50.8 uA at ss_hot, 72.6 uA at ff_cold and 76.1 uA at ff_hot (nominal, vc_mid, development runs of the bench's deck with a four-point fit), against 49.4, 49.9, 74.0 and 75.5 uA in cp_tb. With the wait, the two seed cases at tt that never reached a steady charge (seed 1 at vc_hi among them) settled as well.
- ss_cold: seed 6 at vc_lo gave charges of +0.31, -0.17 and +0.18 fC at -10, 0 and +10 ps, so the fit's slope came out negative and the bench stopped. It was the first level of that seed. The waveforms showed that the bias cell of seed 6 started 1.1 us after the supply ramp (189 ns nominal in bias_tb), so at the end of the 1.5 us settling run the pump's dn replica loop was still slewing (rep_b at the rail, gn 36 mV low). The aligned charge fell from +1.0 to -0.12 fC over the first three cycles and then held. With 3 us of settling the same case moved by under 0.02 fC after its first cycle. The vctrl step from vc_mid was not the cause there, but it was in seed 2 at vc_hi: after the step the replica loops took about five cycles to settle, and the aligned charge rose from +1.29 to +1.52 fC even from a pump settled idle at vc_hi, because dn_src and gn find different levels once the pump switches. The fix is the drift check with more leading cycles, and the settling runs at each vctrl.
- ff_cold: the settling run of seed 2 stopped on a NaN of the device model at 520.75 ns, at its 0.5 ns step. Settling runs now take the same retry at a shorter step as the charge runs. Seed 5 then stopped at 0.3 ns as well (at 170.65 ns) and ran at 0.18 ns, so a second retry was added.
- ff_cold: seed 9's charge run at vc_hi stopped on a NaN of the device model 0.51 ns into the run at all three steps (1.5, 0.9 and 0.54 ps), where the step is held to the loop step for only the first 300 ps after the uic start. The kick of the model's internal nodes at the first time point was still settling there. The step is now held for the first 5 ns, and the corner ran through with four retries.

## Not run

The bench runs code 30 only, with the bias cell at tap 00. It was not run with doubled wire loads. The fine-step comparison was run at tt and ss_hot at vc_mid only, in development decks, and with the present bench's deck at tt, vc_mid only.

## Outside CI

The bench is a sweep outside CI. `make charge CORNER=...` runs it as signoff would run a command bench (the corner header and cell netlists of the locked table, the same environment) and leaves its figures in `build/sweeps/CORNER/charge/bench.log`. It left the signoff configuration because it costs 25 to 39 CPU-minutes a corner with five corners sharing the machine and stops on cases that are faults of the pump under mismatch rather than of the bench. Before the 300 ns wait, seed 1 at vc_hi never reached a steady charge a cycle at tt and ff_cold (the aligned charge still moved by 0.12 and 0.24 fC after 14 leading cycles), so such a case is printed as a miss of its own (`unsteady_cases`) and left out of the spread. At ff_cold seed 5's charge run at vc_hi stopped at 0.57 ns with 'timestep too small' and no NaN line, which the retry did not take as a numerical stop; it now does. The loop's own static offset is judged in CI on the lock bench (`static_offset`).
