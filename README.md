# dogpll

dogpll is a 3.0 to 5.0 GHz integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at 0.7 V, the forwarded-clock source of a die-to-die link. It multiplies a 250 MHz reference by 12, 16 or 20. The loop filter voltage `vctrl` is the reference of a capacitor-less LDO whose rail `vreg` supplies a three-stage inverter ring, so the ring is tuned through its own supply and shielded from VDD. The regulator's error amplifier is self-biased: its tail current is a mirror of the pass device's current, so its pole follows the ring current from band to band, and a floor current from the bias cell lets it start. A 3-bit MOS-capacitor bank sets the band, and a 6-bit pump trim with a 2 uA unit, set once by calibration, holds the loop bandwidth at the temperature where the loop calibrated. The unit current is the drop across the top of the bias cell's tap string forced across a resistor of R1's kind, so it equals vmid/(222.5 kohm x kr) and Icp x R1 follows vmid. The bias cell precharges the filter to one of three taps (vlow, vmid, vhigh) through one class-AB buffer, so that calibration can measure the oscillator's gain.

```
 ref ──► pfd ──up/upb/dn/dnb──► cp ──► vctrl ──┬──► ldo ──► vreg ──► ring ◄── bandcap (band2:0)
 250 MHz  ▲                     ▲ trim5:0       lpf (R1 C1 ∥ C2, precharge to vtap)  │ n3
          │                     │ iunit                                               ▼
          └── fb ◄── div345 (sel1:0) ◄── tspc2 ◄── tspc2 ◄── clk_div ◄──────────── obuf ──► clk_out (10 fF)
 bias (tap1:0) ──► iunit = vmid/Rp, ifloor, vtap

 pll_ctrl (on ref) ◄── fb, registers (addr3:0, wdata7:0, we)
   └──► bias_en, ldo_en, pre, tap1:0, band2:0, trim5:0, sel1:0, div_rst, lock, cal_fail
```

The control logic `pll_ctrl` (synthesisable SystemVerilog in `rtl/`) runs the start-up sequence, the band search, the gain calibration that sets the trim, and lock detection, behind a small register block on the reference clock. It is reset-tested in Icarus, runs inside a real-number model whose blocks are fitted from the transistor cells at the corner (`model/`), and is co-simulated through d_cosim inside the transistor lock run. The lock detector samples the fb count on the falling edge of the reference, half a period from where fb edges sit in lock, declares lock when the fb-minus-reference count D has not moved for LOCKCFG windows of 64 cycles, and flags loss of lock on any move (`doc/notes/ctrl.md`).

Calibration today measures the oscillator's gain between two precharge taps and trusts the pump current, which mismatch moves by about 19% rms. Calibration through the pump (the loop gain measured with C1's node held) is not built yet, and `signoff/pending` lists it as `cal`.

This is a pre-layout design. Every figure below comes from the schematic netlists (with an estimated 0.15 fF wire load on every local net) and names the run that made it. Nothing is extracted yet.

## Results

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| Output range, lowest (range_low) | at most 3.0 GHz | 1.69 GHz (worst, ff_hot) | all five | vco bench, schematic |
| Output range, highest (range_high) | at least 5.0 GHz | 7.81 GHz (worst, ss_hot) | all five | vco bench, schematic |
| Band overlap (band_overlap) | at least 10 % | 76.7 % (worst, ss_hot) | all five | vco bench, schematic |
| Divider at the rail (divider_at_rail, the project's own row) | 0 wrong periods | 0 | all five | rail bench, schematic |
| Loop bandwidth after trim at the same corner, least (bandwidth_low) | at least 8 MHz | 10.96 MHz (worst, tt) | all five | model bench, model fitted from the schematic at each corner |
| Loop bandwidth after trim at the same corner, greatest (bandwidth_high) | at most 14 MHz | 12.27 MHz (worst, ff_hot) | all five | model bench, as above |
| Phase margin after trim at the same corner (phase_margin) | at least 55 deg | 62.70 deg (worst, ff_cold) | all five | model bench, as above |
| Jitter, 1 to 125 MHz at 4 GHz (jitter) | at most 5 ps rms | 2.45 ps (worst, ss_cold) | all five | model bench: estimate from simulated sensitivities and device noise through the fitted loop |
| Jitter, stretch (jitter_stretch) | at most 4 ps rms | 2.45 ps (worst, ss_cold), printed only | all five | model bench, as above |
| ISF prediction against transient phase noise (jitter_method) | within 3 dB | 0.36 dB (worst of three rail noise levels) | tt | isf bench, schematic ring alone |
| Calibration failure flagged where no band can lock (model_no_lock) | at least 1 | 2 of 2 | all five | model bench, as above |
| Ratios that calibrate and lock (every_ratio_calibrates, the project's own row) | 3 | 3 | all five | model bench, as above |
| Lock from a preset phase error (lock_typical) | settled within 1000 ns | 152 ns | tt | lock bench, schematic with the logic co-simulated |
| Lock from a preset phase error (lock_corners) | settled within 1000 ns | 152 ns (worst, tt) | all five | lock bench, as above |
| Lock detected on transistors (lock_detected) | at least 1 | 1 | all five | lock bench, as above |
| Model against transistors on the phase step (model_agreement) | at most 20 % | 5.07 % (worst, ff_hot) | all five | lock bench, model against schematic |
| Static phase offset (static_offset, the project's own row) | within 5 ps | -4.29 ps (worst, ss_cold) | all five | lock bench, schematic |
| Power (power) | at most 13 mW | 3.90 mW | tt | lock bench, schematic |
| Reference spur (reference_spur) | at most -35 dBc | -54.91 dBc (worst, ss_hot, ratio 20) | all five | spur bench, schematic pfd, cp, lpf and ldo over 8 mismatch seeds, through the measured Kvco |
| Supply pushing (supply_pushing) | at most 0.1 %/% | 0.0497 %/% (worst, ff_hot, band 2) | all five | push bench, schematic |
| Regulator noise at 1 MHz (regulator_noise) | at most 10 nV/rtHz | 5.81 nV/rtHz (worst, ss_hot) | all five | ldo bench, schematic, the ring as its measured load |
| Regulator margin, least load (regulator_pm_low) | at least 45 deg | 58.77 deg (worst, ss_cold) | all five | ldo bench, schematic, AC on the ring's averaged load |
| Regulator margin, greatest load (regulator_pm_high) | at least 45 deg | 75.37 deg (worst, ss_cold) | all five | ldo bench, as above |
| Pump leakage (cp_leakage, the project's own row) | at most 10 nA | 5.2 nA (worst, ff_hot) | all five | cp_match bench, schematic |
| Logic outputs unknown after reset (logic_reset) | 0 bits | 0 of 104 checks failed | once | reset bench, Icarus on the RTL |
| Logic bench failed checks (logic_bench) | 0 | 0 of 93 | tt | ctrl bench, RTL in the model fitted at tt |
| Ratios that calibrate and lock (logic_ratios) | at least 3 | 3 | tt | ctrl bench, as above |
| Unreachable references flagged (logic_cal_fail) | at least 1 | 2 of 2 | tt | ctrl bench, as above |

Every figure comes from `signoff run signoff/dogpll.toml` in the clean-clone CI run of commit fb813e3, with every leaf as schematic transistors. The model bench and the lock bench fit the model from those cells at their corner, and the logic in both is the RTL. At every corner the lock bench takes the band and trim that the model's calibration of ratio 16 chose (band 3 and trim 26 at tt, 1 and 18 at ss_cold, 2 and 32 at ss_hot, 4 and 23 at ff_cold, 5 and 39 at ff_hot), starts the PFD and the dividers from a short reset run of those cells, holds the dividers for a 150 ns lead-in while the pump settles at its code (gp and gn within 0.12 mV over the last 10 ns), and steps the reference 282 to 511 ps ahead of the first feedback edge. The loop settles in 112 to 152 ns with static offsets of -2.83, -4.29, 1.79, -4.29 and 2.41 ps (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the logic declares lock 67 cycles after the close at every corner and never drops it. The model follows the transistors' phase-step response within 2.44 to 5.07% of the step. The offsets at ss_cold and ff_cold (-4.29 ps) are close to the 5 ps budget. The range is wide because each band tunes over a factor of two to four across the control window, so adjacent bands overlap by 77% or more at every corner.

The regulator, pushing and spur rows come from command benches at every corner in the same run. The ldo bench measures the ring's mean current and its slope against vreg with the ring oscillating at the least load (band 7 at vc_lo, 0.78 to 2.56 mA) and the greatest (band 0 at vc_hi, 5.63 to 13.8 mA), and runs .noise and the AC loop gain with the ring replaced by that stand-in. The loop gain read by tones in the transient, below half the ring frequency only, agrees with the AC one within 2 dB and 10 degrees or the bench fails. At the least load the crossover (2.1 to 3.3 GHz) lies 4 to 7 times above half the ring frequency, where the ring is no linear load, so that margin is the averaged load's, and it falls to 46.1 to 49.1 degrees if the ring's fitted capacitance is doubled (`ldo_margin_averaged_load` in `signoff/pending`). A band switch at vc_lo between bands 7 and 6 settles within 0.28 to 1.03 ns and an enable step within 2.5 to 3.5 ns, with at most 0.71 mV of overshoot. The push bench ripples VDD by 1% at 10 MHz with every band at vmid and one band step either side (0.0173 to 0.0497 %/%, worst at ff_hot), and most of the pushing reaches the ring through the gates of the band switches rather than through the regulator, whose rejection at those points is -43.8 to -62.4 dB (`doc/notes/push.md`). At vc_hi in band 0 the rejection with the bias cell's floor is -32.8 dB at ff_hot, against the plan's -36 dB budget (`ldo_psrr_budget`). The spur bench finds for each ratio and each of 8 mismatch seeds the fb offset at which the pump leaves no net charge (up to -64 ps), and reads vctrl's ripple at 250 MHz there (9 to 49 uV), which gives -54.91 dBc at worst (ss_hot). Its trim comes from the plan's bandwidth equation, not from the logic's calibration, and the ring on vreg is a resistive stand-in (`doc/notes/spur.md`).

The jitter rows are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. At ratio 16's own lock point the model bench runs the ring alone on a bench rail at the locked vctrl, with 30 charge kicks into a ring node and 30 rail kicks, which give the ring's ISF and its ISF to the rail. The rail ISF's mean (11.7 to 29.3 GHz/V) must match the ring's static tuning gain within 5%. `.noise` at 16 points of the cycle, each device's flicker taken as its own source, gives the ring's own phase noise, whose flicker corner is 67 to 98 kHz. The regulator's vreg noise at the lock point comes from `.noise` on the ring's averaged load, and the pump's noise current from `.noise` with both sides on. `pllmeas/jitter.py` takes them through the sampled loop gain of the fitted blocks: 1.13 to 2.45 ps from 1 to 125 MHz, worst at ss_cold, where R1 gives 1.79 ps and the regulator 1.53 ps. R1 is over its 1.4 ps share of the plan's budget there (`r1_jitter_share`), and the PFD's edge noise is not estimated yet (`pfd_noise`). The regulator's FoM_N is 153.8 to 158.2 dB, 2.3 to 9.6 dB above what its 2.0 ps share needs. The isf bench checks the method on the ring alone at tt: white noise on the rail at 2, 8 and 32 times the regulator's own density (seeded PWL, 200 steps a cycle) gives transient phase noise within 0.36 dB of the prediction from the rail ISF with the record's own noise density (2.11 dB against the nominal density). The method and its figures are in `doc/notes/isf.md` and `doc/notes/jitter.md`.

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

Every bench has also run at every corner with every wire load doubled, top level included (`make wire-loads`, then the benches changed since run again one at a time), and `doc/wire_loads_doubled.md` gives each row's figure and margin beside those of the CI run. Every row keeps its state: the least margins move most in the reference spur (-54.91 to -53.85 dBc), the static offset (-4.29 to -4.42 ps at ss_cold) and the regulator's least-load margin (58.77 to 58.70 deg), and the jitter rises by at most 0.01 ps. That run found three failures, all fixed and noted: the lock bench's start latched a pump side, and the fit's precharge run and two spur runs stopped on NaNs of the device model (design review W1 and W2).

The model's bandwidth figures are for the nominal pump. The pump's matching budgets are not met. Over 16 mismatch seeds the pump current is 16.6 to 21.8% rms off code x vmid/Rp and its up/dn mismatch is 23.9 to 31.8% rms, against 3.3% and 1.7% (cp_match, same run). The bias cell contributes 0.5 to 1.1% rms of that, and the weak-inversion output copies of the pump the rest (`doc/notes/cp.md`). The nominal current at code 1 is 5.4% high at ff_hot, against 5%. These rows stay in `signoff/pending`, and the calibration through the pump that is to absorb the spread is not built yet.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase-step response at tt, model and transistors](doc/plots/step_tt.png)

The tuning curves are from the vco bench at tt, and the lock transient and the phase-step response from the lock bench at tt, all in the same CI run (schematic, through the regulator, 10 fF on clk_out, the logic co-simulated; the model curve is the real-number model fitted in the same bench). The grey band is the 3.0 to 5.0 GHz output range. In the lock transient the feedback edge starts 511 ps late and the loop settles within 10 ps of its -2.8 ps static offset in 152 ns. The preset vctrl lands within 0.4 mV of where the loop settles at every corner (the bench fails beyond 2 mV), so the step is a pure phase step. The rows of the specification that have no bench yet, the budgets not met and every part not built yet are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the schematic netlists and the ngspice start-up file):

```
make lock    # the whole transistor loop at tt with the logic, and the model's step response (about 30 CPU-minutes)
make test    # unit tests, then signoff run signoff/dogpll.toml at every corner
```

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN.

Other targets: `make netlists` netlists every leaf schematic (`WIRE_SCALE=2` doubles the wire loads into `build/netlists_w2`), `make block BENCH=cp_tb CORNER=ss_hot` runs one block testbench of `benches/blocks` at one corner of the locked corner table, `make rtl` lints and synthesises the logic into `build/rtl`, `make fit CORNER=tt` measures the model's parameters at one corner, `make charge CORNER=ss_hot` runs the charge bench (charge a reference cycle against phase, nominal and 16 seeds, about 17 CPU-minutes at tt) outside CI, `make jitter CORNER=tt` prints the jitter budget by source from the files that the model bench of the last `make test` wrote at that corner, `make wire-loads` runs every bench at every corner on the doubled wire loads (signoff's run `dogpll-w2`) and writes its table beside a normal run into `doc/wire_loads_doubled.md`, and `make plots` draws the tuning curves, the lock transient, the phase-step response of the model and the transistors, and the phase noise by source at tt in `doc/plots` from the bench records of the last `make test`. Faults are planted by patches in `tests/faults/`, each a deliberate test bug that signoff applies to a copy: an inverted band-search step (must fail the logic bench), a pump trim bit that never turns on (must move the model's bandwidth out of its window), and the regulator's floor mirror at 500 fins in place of 30 (must fail the regulator's noise row).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/*.sch` | leaf cells, drawn and edited as schematics, with the reason for each size beside its device |
| `sym/` | nmos_lvt and pmos_lvt symbols that netlist as BSIM-CMG N devices with optional threshold mismatch |
| `spice/pll.spice` | hand-written top level |
| `spice/window.inc` | control window of vctrl, read by every bench |
| `benches/blocks/` | block testbenches, plain ngspice decks run by `make block` at any corner; a deck that includes `settled.spice` first runs a settling pass and then starts from its last point |
| `benches/lock` | the whole transistor loop with `pll_ctrl` co-simulated through d_cosim (`ctrl_cosim.v`, `cosim.py`), and the model's step response from the same start (`step_tb.sv`) |
| `benches/vco`, `benches/rail` | tuning of every band, and the divider chain at the rail, command benches at every corner |
| `rtl/` | the control logic `pll_ctrl`, one module a file |
| `benches/reset` | the Icarus reset test of the logic, a command bench |
| `model/` | the real-number model around `pll_ctrl`, one block a file, and the fitting script of its parameters (`make fit`) |
| `benches/ctrl` | the logic bench: the fit, then the self-checking Verilator testbench around the model |
| `benches/model` | the model bench: the fit, then calibration and the sampled loop gain for every ratio and accepted band at the corner, and the jitter budget at ratio 16's lock point |
| `benches/isf` | the ring alone at 4 GHz: its ISF and rail ISF from kicks, and white rail noise at three seeded levels against the prediction |
| `benches/ldo`, `benches/push`, `benches/spur` | the regulator's noise, margins and large-signal cases, supply pushing at 10 MHz, and the reference spur over mismatch seeds, command benches at every corner |
| `benches/match`, `benches/charge` | pump current and up/dn balance over 16 mismatch seeds, and the charge a reference cycle against phase |
| `dogbench/`, `pllmeas/` | bench plumbing and the measurement code, with tests in `tests/` |
| `tools/wirecap.py`, `tools/plots.py`, `tools/wiretable.py` | add the wire load to every local net of a netlist; draw the plots of `doc/plots` from a signoff run's records; table every row's figure with the wire loads doubled beside a normal run's |
| `doc/` | design review, design notes of each block, plots |

## Run time

The lock run is a 150 ns lead-in and 92 reference cycles at a maximum step of 2.5 ps (100 steps an output cycle), and 2.0 ps at ff_cold, whose faster edges stop on a NaN of the compiled device model at 2.5 ps (`doc/notes/lock.md`). In the clean-clone CI run of fb813e3 (`bash .ci/run`, 8 cores, nothing else running) the 209,000-point loop runs at tt, ss_cold, ss_hot and ff_hot took 1098 to 1133 CPU seconds and the 261,500-point run at ff_cold 1309 s, within the plan's budget of 25 CPU-minutes a corner even with other benches sharing the machine. With its fit, the model's calibration, the reset run of the PFD and dividers, the oscillator preset, the static run and the model's step response, the lock bench took 1406 to 1562 CPU s a corner and 1845 s at ff_cold. The model bench took 450 to 695 CPU s a corner (its fit 239 to 458 s, and the jitter budget's ISF run 123 to 221 s beside the calibrations), the isf bench 591 s at tt, the spur bench 244 to 546 s, the push bench 217 to 305 s, the vco bench 206 to 420 s, the ctrl bench 334 s, the ldo bench 69 to 105 s, and cp_match 261 to 472 s of wall time a corner (it prints no CPU figure). The CPU figures that the benches print themselves (all but cp_match, rail and reset) add up to 16,271 CPU s. signoff's spec check took 2768 s of wall time, set by the ff_cold lock bench, which started 1014 s in, behind the vco, model, isf, spur, push and ldo benches (791 s in the run of 8f9bc21 before the jitter budget). The three planted faults ran after it in 807 s, all caught: signoff shares the machine equally between the faults, so the pump fault's five model benches, each now with its jitter runs, set that time. The whole CI run took 3636 s of wall time, 36 s over the 60-minute limit (`ci_time` in `signoff/pending`); the run of 8f9bc21 took 3340 s.
