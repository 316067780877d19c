# Closed-loop lock bench

The lock bench (`benches/lock/lock.py`) runs the whole loop on transistors at one corner, at ratio 16, with the control logic pll_ctrl co-simulated in the same ngspice run, and compares its response to a phase step with the real-number model's. The band and trim are the ones the model's own calibration chose at the corner. The bench fits the model into its own folder (`model/`, the same `model/fit.py` the model bench runs), builds `benches/model/model_tb.sv` and runs one calibration at ratio 16, as the model bench does. Two oscillator runs 10 mV either side of the model's locked vctrl on that band then give the vctrl for 4.0 GHz, which is the preset of the filter.

The loop run starts from preset node voltages with `uic`, the bias cell, pump and filter taken from a 2 us run of those three cells alone with the pump idle at its trim code and vctrl held at the preset (`static.sp`). The logic takes its writes in the first 3 ns, keeps the dividers in reset through a lead-in while the pump recovers from the start, and closes the loop on a setup edge chosen by the bench. The reference's first edge comes about 0.1 Tref (400 ps) ahead of the first feedback edge, and the loop then runs 92 reference cycles.

## The start

| Time | Event |
|---|---|
| 0 | uic start, PFD and dividers preset to their reset state; rst_n low, logic in reset (band 0, trim 0, div_rst high, sel for ratio 16) |
| 0.25 ns | rst_n rises |
| 0.5, 1.0 ns | reset synchroniser |
| 1.5 ns | TRIM = the model's trim (the sequencer leaves reset enabled and moves to BIAS) |
| 2.0 ns | CTRL = 0x32 (ratio 16, manual band, manual trim, enable 0) |
| 2.5 ns | back in IDLE, trim on the pins; BAND = the model's band |
| 3.0 ns | band on the pins; LOCKCFG = 1 (one window of 64 cycles) |
| 3 to 149.5 ns | lead-in: IDLE, div_rst high, pump idle at its code |
| 149.5 ns | CTRL = 0xB3 (enable, both manual bits, close) |
| 150 ns | the release: TRACK, div_rst low, lock detector cleared |
| 151.54 ns | the reference's source starts its first edge, then one every 4 ns |

The trim pins therefore carry 0 for only 2.5 ns after the start. The setup clock has a 0.25 ns pulse every 0.5 ns, and the bus holds each write from 0.25 ns before its edge to 0.25 ns after. The logic's clock is the setup clock in series with a copy of the reference's source, so after the release it sees exactly the reference's edges, and the bench checks that the first reference edge comes after the last setup pulse. close is a registered pulse, so the close write goes one setup period before the release and the sequencer enters TRACK on the release edge itself.

The first feedback edge comes 1.87 to 2.12 ns after the release at tt, depending on where the ring is in its cycle when div_rst falls (four short development runs with the release moved by 40 to 80 ps). The divider's own delay moves it by corner as well, and one development run at ff_cold gave 1.85 ns. No run can know the ring's phase before it has simulated the lead-in, and an alignment run would pay for the lead-in twice. The reference's first edge is therefore placed 1.95 ns after the release, less 0.1 Tref, and the bench measures the initial error it gets. It must lie between 0.04 and 0.16 Tref (160 to 640 ps), or the bench fails. The model's comparison takes that measured error as its step. The five runs below gave 385 to 494 ps.

## The logic in the run

The bench compiles the logic at every run into its own run folder with ngspice's `vlnggen` script, from `rtl/*.sv` and the wrapper `benches/lock/ctrl_cosim.v` (log in `logic_build.log`). Nothing is cached. vlnggen reorders separate ports, so the wrapper packs pll_ctrl's ports into one input and one output vector, and the first node of each d_cosim node list is the MSB.

| Vector | Bits, MSB first |
|---|---|
| input, 16 bits | ref_clk, rst_n, fb, reg_we, reg_addr[3:0], reg_wdata[7:0] |
| output, 19 bits | bias_en, ldo_en, pre, tap[1:0], band[2:0], trim[5:0], sel[1:0], div_rst, lock, cal_fail |

reg_rdata is left out, because the bench reads everything it needs from the outputs.

Verilator is two-state and starts every variable at 0, so an input that is low from time zero gives no falling edge. The library is built with `--x-initial-edge`, which makes the initial 0 on rst_n an edge, so the logic resets at time zero as the chip does.

Every bridge delay is set, since XSPICE's default is 1 ns.

| Part | Setting |
|---|---|
| adc_bridge (logic clock, fb, rst_n and the bus) | threshold VDD/2, rise and fall delay 1 ps, plus up to one time step because a crossing is seen at the next analog point |
| d_cosim | output delay 10 ps |
| dac_bridge (band, trim, sel, div_rst) | 0 to VDD, rise and fall 25 ps |

Each dac_bridge takes the place of the bench's source in that pin's driver: 1 kohm and 2 fF for the code pins and the pair of inverters for div_rst. bias_en, ldo_en, tap and pre stay on the bench's own sources, which hold their TRACK values (1, 1, 00, 0) for the whole run. The run sets `xtrtol=7`, because any event-driven instance otherwise makes ngspice use xtrtol (1) in place of trtol and take seven short steps at every ring edge.

ngspice writes every logic node to `logic.vcd` (eprvcd). From the band write to the release the bench requires div_rst 1 and band, trim and sel as written. From 0.1 ns after the close edge to the end it requires bias_en 1, ldo_en 1, pre 0, tap 00, div_rst 0, cal_fail 0, and band, trim and sel unchanged. A complaint of d_cosim in the log (a library that did not load, mismatched port counts, an output in the past) also fails the run, because ngspice itself carries on.

## Figures and checks

Settling is judged on the reference-to-feedback edge error of every cycle. The offset is the mean of the last 50 cycles, and the settling time runs from the reference's first edge to where the error last enters a 10 ps band around that offset. It must come before the last 50 cycles, and lock must come at least 20 cycles before the end, or the run was too short for its figures and the bench fails. Power is the VDD supply's average over the last 50 cycles, with the bench's clock and code drivers and the logic's bridges on their own sources.

| Figure | Meaning |
|---|---|
| band, trim | the model's calibration at ratio 16 |
| vctrl_model_mv, vctrl_preset_mv | the model's locked vctrl, and the preset from the oscillator runs |
| vctrl_close_mv | vctrl over the last 1 ns before the release, within 2 mV of the preset or the bench fails |
| vctrl_settled_mv | vctrl over the last 50 cycles, within 2 mV of the preset or the bench fails |
| pump_drift_mv | the larger change of the pump's gp and gn over the 10 ns before the release (1 ns averages at each end), at most 0.3 mV or the bench fails |
| fb_latency_ps | release to the first feedback edge |
| initial_error_ps | fb minus ref at the first reference edge, 200 to 600 ps or the bench fails |
| settle_ns, offset_ps, power_mw, freq_error_ppm | as above |
| detected | 1 if lock rises after the close edge and before the end of the run |
| lock_ns, lock_cycles, lock_drops | close edge to the rise of lock, logic clock edges up to the one that raised it, falls of lock after it rose |
| model_err_pct, model_err_cycle | largest per-cycle difference of the two phase-error sequences, as a share of the initial error, and the cycle where it falls |
| points, cpu_s | time points and CPU seconds of the loop run |
| bench_cpu_s | CPU seconds of the whole bench, fit included |

The two phase-error sequences go to `step_response.csv` in the run folder (cycle, transistor_ps, model_ps), and `make plots` draws them at tt.

The model's step response comes from `benches/lock/step_tb.sv`, built against the bench's own fit. It makes the same writes on the same setup edges, presets vctrl, and closes at the same time. A first run without a reference finds the model's own first feedback edge after the release, and the step run places the reference the measured initial error ahead of it.

### Pump drift limit

After the uic start the pump's gp and gn are thrown by several millivolts and recover with a time constant of about 25 ns. We judge the pump settled when neither has moved more than 0.3 mV over the last 10 ns before the release. By then both are within about 0.9 mV of their final values, which is under 2% of pump current against the charge bench's reading of about 45% for the 27 mV and 19 mV of the first time point. In the development runs of `lock.py --lead-in 200` (schematic, with the logic, fit of the same day) the drift fell below 0.3 mV at 90 ns at tt and 100 ns at ss_hot, and to 0.011 mV and 0.05 mV at 150 ns. The lead-in is 150 ns, which leaves a factor of about six at those corners and room for the corners that were not measured this way.

| Lead-in end (ns) | 40 | 60 | 80 | 100 | 120 | 150 |
|---|---|---|---|---|---|---|
| tt, larger drift of gp and gn (mV) | 2.90 | 0.87 | 0.39 | 0.19 | 0.09 | 0.011 |
| ss_hot (mV) | 2.45 | 0.89 | 0.46 | 0.26 | 0.15 | 0.05 |

## Results

These figures are schematic, with the logic co-simulated, and model_err_pct comes from the model. The runs of the bench as it now stands are development runs of `signoff sim signoff/dogpll.toml lock --corner C` at every corner (fit included), on the code of this round, three to five at a time on the shared machine. The model's step run stopped in the model at tt and ss_cold (see the model comparison), so for those corners the bench stopped before model_err_pct, and every row of the run was reported as not measured. The first model_err_pct of each row is the model as it was then (at tt and ss_cold, the same transistor record against the model of commit 99ebacf). The second is the same transistor record against the model as it now stands, with the divider's reset corrected, built against the run's own fit by the bench's own `model_step.response` after the runs.

| Corner | Band | Trim | Preset vctrl (mV) | vctrl at close (mV) | Settled vctrl (mV) | pump_drift_mv | Initial error (ps) | Settle (ns) | Offset (ps) | Power (mW) | Frequency error (ppm) | Lock cycle | model_err_pct, then / now | Points | Loop CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 26 | 461.95 | 461.83 | 462.17 | 0.011 | 385.3 | 136.02 | -2.141 | 3.904 | -29.7 | 67 | 65.90 / 4.85 | 209,084 | 1213 |
| ss_cold | 1 | 18 | 424.08 | 424.02 | 424.28 | 0.119 | 470.9 | 144.02 | -4.919 | 2.014 | -45.1 | 67 | 53.87 / 3.88 | 209,082 | 1261 |
| ff_cold | 4 | 23 | 466.12 | 465.98 | 466.16 | 0.002 | 493.6 | 136.02 | -4.299 | 5.298 | -16.0 | 67 | 51.28 / 2.68 | 348,311 | 1976 |
| ss_hot | 2 | 32 | 445.72 | 445.61 | 446.00 | 0.053 | 334.2 | 116.02 | 3.175 | 2.836 | -24.7 | 67 | 76.20 / 7.04 | 209,082 | 1126 |
| ff_hot | 5 | 39 | 496.91 | 496.67 | 497.21 | 0.060 | 436.3 | 128.02 | 2.277 | 6.989 | -12.5 | 67 | 58.85 / 5.39 | 209,089 | 1148 |

At ff_cold, ss_hot and ff_hot the bench ran to its end with the model as it was then. Row model_agreement was missed there (51.28, 76.20 and 58.85%) and the other rows of the bench were met. With the model as it now stands the same records give 2.68 to 7.04%. Lock rose 265.55 ns after the close edge (cycle 67) at every corner and never dropped. The pump drift at the close was largest at ss_cold (0.119 mV), which is the corner to watch if the lead-in is ever shortened. The ff_cold loop run took 1976 CPU seconds and its whole bench 2452 s on the shared machine, over the plan's 25 CPU-minute budget for the loop run, which is set for an idle core. At tt the fit took 240 s, the two oscillator runs 12 s, the static run 12 s and the loop run 1213 s.

The ff_cold row above ran at a 1.5 ps step. The loop run now takes 2.0 ps at ff_cold (see Time step and NaN stops). A development run of the same command at ff_cold at 2.0 ps, with five to seven other simulations on the machine, gave band 4 and trim 23 as before, an initial error of 311.1 ps (the first feedback edge came 1867.9 ps after the release, against 2050.5 ps at 1.5 ps, because the ring's phase at the release follows the step history), settling in 120.02 ns, an offset of -4.180 ps, lock at cycle 67 with no drop, 5.301 mW and model_err_pct 4.82. Its loop run took 261,520 points and 1307 CPU s, and the whole bench 1758 s.

With the start from the reset run of the PFD and the dividers (see Starting state), the clean-clone CI run of fb813e3 gave these figures, schematic, every corner:

| Corner | Band | Trim | Initial error (ps) | Settle (ns) | Offset (ps) | Power (mW) | model_err_pct | Points | Loop CPU (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 26 | 511.36 | 152.02 | -2.833 | 3.904 | 2.92 | 209,075 | 1104 | 1437 |
| ss_cold | 1 | 18 | 376.77 | 132.02 | -4.294 | 2.014 | 3.88 | 209,070 | 1133 | 1562 |
| ss_hot | 2 | 32 | 484.28 | 148.02 | 1.789 | 2.836 | 3.97 | 209,070 | 1103 | 1434 |
| ff_cold | 4 | 23 | 395.02 | 128.02 | -4.288 | 5.301 | 2.44 | 261,497 | 1309 | 1845 |
| ff_hot | 5 | 39 | 281.97 | 112.02 | 2.414 | 6.989 | 5.07 | 209,078 | 1098 | 1406 |

Lock rose at cycle 67 with no drop at every corner. The offsets moved by 0.11 to 1.39 ps (ss_hot) against the runs above, with the initial error, which follows the ring's phase at the release.

### Model comparison

The model first missed the first cycle after the release. Its divider (`model/divider.sv`) cleared its count to 0 in reset and set fb while the count after an edge was below N/2, so fb rose on the first ring edge after div_rst fell and again on the N-th, and the first feedback period was N − 1 ring periods. The transistor divider gives a full N. In the tt run the first feedback period was 3919 ps on transistors against 3669 ps in the model, so the model's error fell from 420 to 89 ps in one cycle while the transistors' fell from 424 to 343 ps, and that one cycle set model_err_pct (cycle 1 at every corner). Reset now holds the model's count at N/2, so its first fb edge comes N/2 ring edges after the release and every period is N. Against the five records above the model then stays within 2.68 to 7.04% of the step, worst at cycles 3 to 6, where the transistor loop's first correction is a few percent larger than the model's.

The model's per-edge delay of fb into the logic (`always @(fb_slipped)` with `fork ... join_none`, for the logic bench's offset cases) stopped the step testbench at time zero with Verilator's 'Active region did not converge' at tt and ss_cold while its slip inputs were tied to constants. step_tb now feeds them from idle variables, as the model bench's testbench does, and the step runs of all five corners above ran to their end.

## Time step and NaN stops

The compiled BSIM-CMG has no voltage limiting. A wild Newton trial at a fast edge can overflow an exponential inside it, and ngspice then retries from the NaN values until the step underflows and the run stops with 'timestep too small'. No step size recovers from that, so the step has to be small enough that the wild trial never happens. The loop run takes a maximum step of 2.5 ps (100 steps an output cycle) at every corner except ff_cold, which has the fastest edges (clk_out falls in 4.7 ps from 80 to 20%) and runs at 2.0 ps.

Whether a run meets the NaN depends on its step history, not only on the step, so every change of a netlist or of the bench must be rerun at all five corners. The runner sets `ngdebug`, which makes ngspice name the node that went NaN, and `dogbench.ngspice` reports such a stop as a NaN of the device model with its time.

## Starting state

ngspice cannot find the loop's DC operating point. The ring and the PFD latches are bistable, the TSPC dynamic nodes float, and Newton's method meets the same NaN from a cold start. The loop run therefore starts with `uic` from preset node voltages: vctrl, both filter capacitors, vreg, one ring node low and the next high, every node of the bias cell, the pump and the filter from the static run, and every node of the PFD and the three divider stages from the reset run.

The reset run (`reset.sp`, 6 ns at a 1 ps maximum step) holds the PFD and the dividers alone with div_rst high. Each divider stage gets four clock pulses from its own source, because a half in reset holds its output high and the stage after it would otherwise see no edge and keep whatever state the start gave it. The PFD's fb pin goes to a source of its own, and ref and fb then rise together for 1 ns. Both sides set, the reset clears them, and the PFD is idle once both fall, whatever state it started in. The bench fails if up, dn or fb ends more than 5% of VDD from 0, or upb, dnb, div2 or div4 more than 5% from VDD. The bench's two clock drivers (ref low, div_rst high) are preset as well, supplies included, and the reference has no edge before the step. With `uic`, ngspice takes 0 V as the start of every capacitor whose node has no preset, the supply included, so vdd and the code pins are preset as well, the logic's pins at the values it holds after its reset. ngspice cannot preset the internal nodes of the compiled device model, and that kicks the pump at the first time point, which the lead-in is there to let settle.

## Design failures

**Operating point of the whole loop.** ngspice could not find the DC point of the loop (gmin and source stepping fail, then NaN), so the run starts from preset voltages with `uic`.

**The first feedback edge at power-up.** With `uic`, fb starts at 0 V and the reset divider drives it high for a moment. The check that the dividers stay quiet in reset ignores the first 0.5 ns. The divider now starts preset, but ngspice's first time point still throws fb to about 0.4 V and ref to about 0.3 V, because the device model's inner nodes start at 0 V.

**The PFD latched dn at the start.** That short fb pulse sets the PFD's dn, and with no reference edge until the step the pump sank its full current for the whole lead-in. In the first development run with the pump at its code (tt, 150 ns lead-in) vctrl fell from 462 to 260 mV before the release, and the loop never met the reference. The earlier bench had the same latch for its first 22 ns, but the logic held trim 0 until the close, so the pump had no current to sink. A reference pulse at 0.1 ns, while the logic was still in reset, then cleared the PFD, and vctrl stayed within 0.2 mV of the preset through the lead-in at tt and ss_hot. The bench fails when vctrl has moved more than 2 mV by the release.

**The clearing pulse latched up with doubled wire loads.** With every wire load doubled (`make wire-loads`, netlists from `tools/wirecap.py --scale 2`), the start-up fb pulse no longer set dn at tt, ss_cold, ss_hot and ff_hot, so the clearing pulse itself set up, and nothing cleared it until the release. At tt vctrl rose from 462 to 658 mV over the lead-in, with about 74 uA into the filter, and the loop never settled. Short runs of the failed tt loop deck cut to 15 ns showed it. On the normal netlist, fb rose from 16 to 44 ps, dn rose at 44 ps and the pulse cleared both at 214 ps. On the doubled netlist, dn peaked at 0.27 V, up rose at 149 ps and stayed high, and vctrl reached 555 mV by 15 ns. The fix takes the start-up glitch out of the bench. The PFD and the dividers start from the reset run (see Starting state), the clock drivers of ref and div_rst are preset, and the clearing pulse is gone.

The fixed start was checked in development runs of this round (schematic, logic co-simulated). At tt the whole bench ran on each netlist (`signoff sim signoff/dogpll.toml lock --corner tt`, the doubled one from a clone built with `make netlists WIRE_SCALE=2` and run with `-D netlists=build/netlists_w2`). At the other corners the loop deck as the bench now writes it ran to 3 ns past the release, with the band, trim and preset of the earlier lock run at that corner. At ff_cold the doubled netlist took those of the normal one, because its earlier run had stopped in the fit. No run had a ref or fb edge before the release, and up and dn stayed under 0.25 V. The tt runs and the lead-in runs at ss_cold, ss_hot and ff_hot took the reset run at the loop's own step, before it moved to 1 ps. The reset run alone at 1 ps then gave the reset levels at all five corners on both netlists.

| Corner | Netlist | vctrl at release minus preset (mV) | pump_drift_mv | First fb edge after release (ps) |
|---|---|---|---|---|
| tt | normal | -0.02 | 0.011 | 2069.5 |
| tt | doubled | -0.02 | 0.011 | 1855.9 |
| ss_cold | normal | -0.009 | 0.119 | 1937.3 |
| ss_cold | doubled | -0.009 | 0.119 | 1976.2 |
| ss_hot | normal | -0.017 | 0.053 | 2047.0 |
| ss_hot | doubled | -0.017 | 0.051 | 2091.5 |
| ff_hot | normal | -0.018 | 0.060 | 1841.3 |
| ff_hot | doubled | -0.018 | 0.060 | 1868.2 |
| ff_cold | normal | -0.004 | 0.002 | 1949.7 |
| ff_cold | doubled | -0.004 | 0.002 | 2016.2 |

Both whole runs at tt met every row. On the normal netlist they gave an initial error of 511.4 ps, settling in 152.02 ns, an offset of -2.833 ps, 3.9042 mW and model_err_pct 2.92. On the doubled netlist they gave 297.8 ps, 124.02 ns, -1.858 ps, 3.9102 mW and 4.81. Lock came at cycle 67 with no drop in both.

The bench's own vctrl check saw none of this. It came last, after the step measurement, whose settling fit stopped first with 'last sample is outside 1e-11 of the offset'. The lead-in checks (vctrl within 2 mV, pump drift) now come right after the lead-in figures are printed, before anything after the release is measured.

**A divider stage left out of reset.** The first reset run clocked only the first half. In reset a half holds its output high, so the second half saw no edge. On the doubled netlist at tt and ss_cold it kept div4 low, and q1 and q3 of div345 floated near half the supply. At ss_cold the first feedback edge then came 476 ps after the release instead of about 1.95 ns, which would have put the reference's first edge after it. Every stage now gets clock pulses of its own in the reset run, and div2 and div4 must end high. Short runs of the loop deck with the release at 15 ns then gave a first feedback edge 1.89 to 1.95 ns after the release at tt on both netlists and at ss_cold on the doubled one.

**The reset run at the loop's step.** At ff_cold the reset run at the loop's 2.0 ps step stopped with 'timestep too small' at exactly its stop time, with stops of 6, 6.05, 6.1 and 7 ns alike, and with Gear as well as the trapezoidal rule. At 1 ps it ran through, so the reset run takes 1 ps at every corner.

**Stiff bench drivers.** A code pin driven through 1 kohm with only gate capacitance made ngspice stop with 'timestep too small'. Every static code driver has 2 fF at the pin, and the reference and the divider reset are driven by a bench-side pair of inverters on their own supply. The first reference edge therefore reaches the PFD two inverter delays after the source's own edge, and the bench uses the initial error it measures.

**Trapezoidal rule in the loop run.** The loop run uses Gear integration, because the trapezoidal rule stopped at the first PFD edges at tt and ss_cold.

**Unstarted filter capacitor.** With only vctrl preset, C1 started at 0 V and pulled vctrl down through R1. Every node of the filter is now preset.

**Printed time resolution.** `wrdata` prints nine digits by default, and two time points 0.5 fs apart at 500 ns printed as the same time. The decks set `numdgt=15`, and the bench's PWL sources print ten digits.

**NaN at the divider release.** At a 5 ps step the first loop stopped within half a nanosecond of the divider release at tt, ss_cold, ff_cold and ff_hot. At 2.5 ps it ran through at four corners. ff_cold stopped at 2.5 ps, and at 2.0 ps at the end of the alignment run the bench had then, so it ran at 1.5 ps for a while. Without the alignment run, and with the pump at its code through the lead-in, ff_cold runs through at 2.0 ps, which cut its loop run from 348,311 to 261,520 points. A development run of the present bench at ff_cold at 2.5 ps stopped with 'timestep too small' 0.14 ns into the loop run, so ff_cold stays at 2.0 ps.

**Dead pump after the start.** The bench once preset every node but vdd, so with `uic` ngspice started every capacitor returned to vdd as if vdd were 0 V, and the pump's 0.5 pF on gp threw gp to 1.13 V. The loop run presets vdd and the code pins too.

**Logic outputs at 0 until the first clock edge.** Verilator starts every variable at 0, so rst_n low from time zero gave no reset event, and d_cosim's outputs stayed at 0 (div_rst low with the dividers free) until the first setup edge. The library is built with `--x-initial-edge`.

**A library that did not load.** With a relative library path d_cosim failed to load the simulation binary, and ngspice ran on with every logic output at 0 and exit status 0. The bench passes an absolute path and fails a run whose log holds any complaint of d_cosim.

**Short steps at every ring edge.** With the logic in the deck, ngspice dropped the truncation tolerance to xtrtol and took 25% more time points. The loop run sets `xtrtol=7`.

**Pump wake-up at the close.** The logic used to hold trim 0 until TRACK, and the pump's replica loops, which take their tails from gn, needed 100 to 200 ns to wake at the close, so the loop slipped a cycle at ss_hot and ff_cold. With the manual trim on the pins in IDLE, the bench writes the trim 2.5 ns after the start and the pump runs at its code through the lead-in. The static run is made at the same code.

**The alignment run.** The bench used to find the first feedback edge in a separate run with the reference held low, which repeated the whole start. With a lead-in of 150 ns that would cost the lead-in twice, so the step is placed from the expected latency and measured instead.
