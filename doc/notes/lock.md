# Closed-loop lock bench

The lock bench (`benches/lock/lock.py`) runs the whole loop on transistors at one corner, at ratio 16, with the control logic pll_ctrl co-simulated in the same ngspice run. The bench plays the part of calibration first. The oscillator bench gives the band nearest 4.0 GHz at vc_mid and the vctrl for 4.0 GHz on that band, from two more points 20 mV either side. The logic is then set up through its registers to close the loop on that band with pump trim 30 (60 uA at the 2 uA unit), and it drives the band, trim, sel and div_rst pins for the whole run. A short run with the reference held low finds the first feedback edge after the dividers leave reset, and the closed-loop run places the first reference edge 0.1 Tref (400 ps) ahead of it. The loop then runs 100 reference cycles.

Settling is judged on the reference-to-feedback edge error of every cycle. The offset is the mean of the last 50 cycles, and the settling time is when the error last enters a 10 ps band around that offset. Power is the VDD supply's average over the last 50 cycles, with the bench's clock and code drivers and the logic's bridges on their own sources. The bench also prints the preset, the number of time points and the CPU seconds of the loop run, and from the logic whether lock was detected and when.

## The logic in the run

The bench compiles the logic at every run into its own run folder with ngspice's `vlnggen` script, from `rtl/*.sv` and the wrapper `benches/lock/ctrl_cosim.v` (log in `logic_build.log`). Nothing is cached. vlnggen reorders separate ports, so the wrapper packs pll_ctrl's ports into one input and one output vector, and the first node of each d_cosim node list is the MSB.

| Vector | Bits, MSB first |
|---|---|
| input, 16 bits | ref_clk, rst_n, fb, reg_we, reg_addr[3:0], reg_wdata[7:0] |
| output, 19 bits | bias_en, ldo_en, pre, tap[1:0], band[2:0], trim[5:0], sel[1:0], div_rst, lock, cal_fail |

reg_rdata is left out, because the bench reads everything it needs from the outputs.

The logic cannot run on the reference before the step, because the dividers are held until 20 ns and the logic needs a reset and five writes first. Its clock is therefore a setup clock with a 0.5 ns pulse every 2 ns up to 20 ns, in series with a copy of the reference's own source, so after the release it sees exactly the reference's edges. The bench checks that the reference's first edge comes after the last setup pulse. rst_n is low from time zero and the bus holds each write from 1 ns before its edge to 1 ns after.

| Edge (ns) | What the logic does |
|---|---|
| 0 | reset, from rst_n low (div_rst high, band 0, trim 0, sel for ratio 16) |
| 2, 4 | reset synchroniser, rst_n having risen at 1 ns |
| 6 | BAND = the preset band |
| 8 | CTRL = 0x33 (enable, ratio 16, manual band, manual trim) |
| 10 | band output takes BAND; TRIM = 30 |
| 12 | LOCKCFG = 1 (one window of 64 cycles) |
| 18 | CTRL = 0xB3, the close |
| 20 | TRACK: div_rst low, trim 30, lock detector cleared (the close edge) |

close is a registered pulse, so the close write goes on the edge before the release, and the sequencer enters TRACK on the release edge itself. div_rst then falls about 35 ps later than the bench's own release source did, and the alignment run, which uses the same deck with the logic, keeps the step at 0.1 Tref.

Verilator is two-state and starts every variable at 0, so an input that is low from time zero gives no falling edge, and the asynchronous reset would wait for the first clock edge with every output at 0 (div_rst low, the dividers running) until then. The library is built with `--x-initial-edge`, which makes the initial 0 on rst_n an edge, so the logic resets at time zero as the chip does.

Every bridge delay is set, since XSPICE's default is 1 ns.

| Part | Setting |
|---|---|
| adc_bridge (logic clock, fb, rst_n and the bus) | threshold VDD/2, rise and fall delay 1 ps, plus up to one time step because a crossing is seen at the next analog point |
| d_cosim | output delay 10 ps |
| dac_bridge (band, trim, sel, div_rst) | 0 to VDD, rise and fall 25 ps |

Each dac_bridge takes the place of the bench's source in that pin's present driver: 1 kohm and 2 fF for the code pins and the pair of inverters for div_rst. bias_en, ldo_en, tap and pre stay on the bench's own sources, which hold their TRACK values (1, 1, 00, 0) for the whole run.

ngspice writes every logic node to `logic.vcd` (eprvcd). From 0.1 ns after the close edge to the end of the run the bench requires bias_en 1, ldo_en 1, pre 0, tap 00, div_rst 0, cal_fail 0, band equal to the preset band, trim 30 and sel for ratio 16, and stops with a failure otherwise. The alignment run makes the same check before the long run starts. A complaint of d_cosim in the log (a library that did not load, mismatched port counts, an output in the past) also fails the run, because ngspice itself carries on.

| Figure | Meaning |
|---|---|
| detected | 1 if lock rises after the close edge and before the end of the run, else 0 (row `lock_detected`) |
| lock_ns | close edge to the rise of lock, printed only when detected |
| lock_cycles | logic clock edges from the close edge up to the one that raised lock |
| lock_drops | falls of lock after it rose |

With one window, lock needs 64 cycles of D within 1 of its anchor, after the three-flop count pipeline has filled. The digital test (`tests/test_lock_cosim.py`, the same cards with ideal sources and an fb 400 ps behind the reference) locks on cycle 69, which the 100-cycle run covers.

## Time step and NaN stops

The compiled BSIM-CMG has no voltage limiting. A wild Newton trial at a fast edge can overflow an exponential inside it, and ngspice then retries from the NaN values until the step underflows and the run stops with 'timestep too small'. No step size recovers from that, so the step has to be small enough that the wild trial never happens. The loop run takes a maximum step of 2.5 ps (100 steps an output cycle) at every corner except ff_cold, which has the fastest edges (clk_out falls in 4.7 ps from 80 to 20%, against 5.7 to 8.9 ps at the other corners) and runs at 1.5 ps. At ff_cold the 2.5 ps run stopped on a NaN at 85.6 ns, and a 2.0 ps run stopped at the end of its alignment run.

Whether a run meets the NaN depends on its step history, not only on the step, so every change of a netlist or of the bench must be rerun at all five corners. The runner sets `ngdebug`, which makes ngspice name the node that went NaN, and `dogbench.ngspice` reports such a stop as a NaN of the device model with its time. A failed lock run therefore says in the CI log whether it met the simulator's limit or a circuit fault.

## Starting state

ngspice cannot find the loop's DC operating point. The ring and the PFD latches are bistable, the TSPC dynamic nodes float, and Newton's method meets the same NaN from a cold start. The loop run therefore starts with `uic` from preset node voltages: vctrl, both filter capacitors, vreg, one ring node low and the next high, the PFD outputs reset, and every node of the bias cell, the pump and the filter. Those last come from a 2 us run of the three cells alone with the pump idle, its trim at 0 as the logic holds it before the close, and vctrl held at the preset, which the bench makes first (`static.sp`). The pump's replica loops and the bias cell need hundreds of nanoseconds to start, far more than the loop run can afford at its step.

With `uic`, ngspice takes 0 V as the start of every capacitor whose node has no preset, the supply included, so vdd and the code pins are preset as well, the logic's pins at the values it holds after its reset (band 0, trim 0, sel for ratio 16). ngspice cannot preset the internal nodes of the compiled device model, and the dividers stay in reset for the first 20 ns while the cells settle from that.

That settling is not finished when the phase step arrives. A development run of the bench's own deck before the logic joined it, at tt (40 cycles, with gp, gn, rep_a, rep_b and iunit recorded, schematic) showed the kick of the internal nodes at the first time point: rep_a fell from its preset 463 mV to 19 mV and came back within 2 ns, but the pump's gp was left 27 mV low and gn 19 mV high, and the iunit pin rose from 259 to 324 mV. gp and gn came back within 1 mV only after about 80 ns, while the reference's first edge is at 22 ns and the loop settles at about 130 ns. The charge bench, which starts the same way, read its pump about 45% strong for that time (charge notes), so the first cycles of the step response run with too much pump current and the settling time printed here is shorter than that of a settled pump. The static offset, the settled vctrl and the power come from the last 50 cycles and are not affected. An operating point with every outer node held by `.ic` (no `uic`) would start the internal nodes right, but it failed at tt with 'source stepping failed' and 'timestep too small' at the transient operating point. Holding the dividers in reset until the pump has recovered costs about 3 CPU seconds a nanosecond of loop time at tt, so it is left to the model comparison, which needs the first cycles right (`lock_start_pump_upset` in `signoff/pending`).

## Results

These figures are schematic. The runs with the logic are `signoff sim signoff/dogpll.toml lock --corner C` on the development code of this round, up to three at a time with other jobs on the 8-core machine. The runs without the logic are the CI run of main (04f4dfd) on the same machine and netlists the same day. Only tt ran through; at the other four corners the loop had not settled after 100 cycles, so the bench stopped before printing offset and settling.

| Corner | Band | Settle (ns) without / with | Offset (ps) without / with | Power (mW) without / with | Settled vctrl (mV) without / with | Frequency error (ppm) with | Points without / with | CPU (s) without / with | lock_ns | Lock cycle |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 132.02 / 192.02 | -1.308 / -2.223 | 3.909 / 3.909 | 462.17 / 462.17 | -36.5 | 169,875 / 170,095 | 2677 / 1371 | 273.69 | 69 |
| ss_cold | 1 | 96.02 / not settled | -3.443 / none | 2.025 / 1.992 | 424.28 / 422.63 | -12163 | 169,799 / 169,990 | 2593 / 1076 | 273.48 | 69 |
| ss_hot | 2 | 148.02 / not settled | 3.394 / none | 2.834 / 2.841 | 446.00 / 446.27 | 1090 | 169,878 / 170,084 | 2623 / 1258 | 273.71 | 69 |
| ff_cold | 4 | 116.02 / not settled | -3.024 / none | 5.308 / 5.311 | 466.16 / 466.24 | 398 | 282,858 / 282,999 | 3071 / 2133 | 273.55 | 69 |
| ff_hot | 4 | 132.02 / not settled | 1.572 / none | 5.485 / 5.490 | 455.86 / 456.01 | 537 | 169,858 / 169,991 | 2599 / 1179 | 273.48 | 69 |

The logic costs 0.1% more time points at every corner (220 at tt), with xtrtol set as above. The CPU times depend on the load of the machine and are not comparable between the two days' runs. The logic locked on cycle 69 at every corner and never dropped lock.

The longer settling comes from the pump's wake-up at the close (design failures below). At tt the phase error rose from 392 to 427 ps over the first 9 cycles, undershot to -241 ps at cycle 36 and settled at cycle 48. At ss_hot the error grew for 40 cycles and the loop slipped a cycle at cycle 41, and at ff_cold it slipped near cycle 21; at the end of the run the error was still 36 ps at ss_hot, 13 ps at ss_cold and within the band but not averaged out at ff_cold and ff_hot (last 50 cycles' mean 12 and 17 ps). The lock detector's band of 1 count does not see a single-cycle slip, so at ss_hot lock rose on cycle 69 with the phase error still about 190 ps.

The runs before this round, with the capacitor dummies and the earlier bias cell and DAC, gave settling times of 128.02, 144.02, 144.02, 128.02 and 128.02 ns and offsets of 1.47, -0.98, 8.25, -0.72 and 3.65 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot. On an idle core the ff_cold loop run took 1203 CPU seconds for 282,824 points, within the 25 CPU-minute budget, and the whole bench 26.9 minutes of wall time. At ff_cold a 1.75 ps step also ran through and a 2.0 ps step stopped in the alignment run, so the bench keeps 1.5 ps.

### The 150-cycle bench

The bench first ran 150 reference cycles. The slowest corner settled at 156 ns (39 cycles), well ahead of the 50 cycles averaged at the end, so 100 cycles still average a settled loop. The powers above are those of the 150-cycle run, and the settling times and offsets differ from it by up to 12 ns and 1.8 ps, because the mean they are judged against is taken over other cycles. In the clean-clone CI run of that bench the runs took 1408 to 1462 CPU seconds at a 2.5 ps step and 2353 s at ff_cold, over the budget there.

## Design failures

**Operating point of the whole loop.** ngspice could not find the DC point of the loop (gmin and source stepping fail, then NaN), so the run starts from preset voltages with `uic`, as above.

**The first feedback edge at power-up.** With `uic`, fb starts at 0 V and the reset divider drives it high for a moment. The check that the dividers stay quiet in reset ignores the first 0.5 ns.

**Stiff bench drivers.** A code pin driven through 1 kohm with only gate capacitance made ngspice stop with 'timestep too small'. Every static code driver has 2 fF at the pin, and the reference and the divider reset are driven by a bench-side pair of inverters on their own supply. The first reference edge therefore reaches the PFD two inverter delays after the source's own edge, and the bench prints the initial error it measures.

**Trapezoidal rule in the loop run.** The loop run uses Gear integration, because the trapezoidal rule stopped at the first PFD edges at tt and ss_cold.

**Unstarted filter capacitor.** With only vctrl preset, C1 started at 0 V and pulled vctrl down through R1. Every node of the filter is now preset.

**Printed time resolution.** `wrdata` prints nine digits by default, and two time points 0.5 fs apart at 500 ns printed as the same time. The decks set `numdgt=15`.

**NaN at the divider release.** At a 5 ps step the first loop stopped within half a nanosecond of the divider release at tt, ss_cold, ff_cold and ff_hot. At 2.5 ps it ran through at four corners, and ff_cold needs 1.5 ps.

**Dead pump after the start.** With the first lean pump the loop sank charge for the first five cycles although the reference led by 400 ps: the `uic` kick left the pump's summing node and its up replica near a dead state, from which they took 200 to 600 ns to recover. The cause was the start itself. The bench preset every node but vdd, so with `uic` ngspice started every capacitor returned to vdd as if vdd were 0 V, and the pump's 0.5 pF on gp threw gp to 1.13 V. The loop run now presets vdd and the code pins too, and the pump delivers its full charge from the first cycle.

**A pump dummy that left the operating point singular.** MOS dummy gates on up and dnb, with drain, source and body on one rail, balanced the PFD's outputs well over the corners, but their internal drain nodes were thought to make the matrix singular at an operating point, so they became capacitors for a while. The capacitors did not follow the corners, and the dummies are MOS gates on the rails again (cp notes). The loop run starts with uic from preset nodes and needs no operating point. The lock results of the earlier round were run with the capacitors; those above have the MOS dummies.

**Logic outputs at 0 until the first clock edge.** Verilator is two-state and starts every variable at 0, so rst_n low from time zero gave no reset event, and d_cosim's outputs stayed at 0 (div_rst low with the dividers free, sel for ratio 12) until the first setup edge at 2 ns reset the logic. The library is now built with `--x-initial-edge`, and the logic resets at time zero, with its outputs 10 ps later (the d_cosim delay).

**A library that did not load.** The first digital deck named the library by a relative path. d_cosim printed that it had failed to load the simulation binary, and ngspice ran on to the end with every logic output at 0 and exit status 0. The bench now passes an absolute path and fails a run whose log holds any complaint of d_cosim.

**Short steps at every ring edge.** With the logic in the deck, a 60-cycle development run at tt took 507 time points a nanosecond against 403 for the same deck without it, with seven steps of 1.5 to 2 ps at every ring edge. Any event-driven instance does this: one d_pulldown with no connection to the loop raised the first 8 ns of the alignment deck from 3219 to 3964 points. ngspice then uses the variable xtrtol (1 by default) in place of trtol (7). The loop run sets `xtrtol=7`, so its analog steps are those of the loop without the logic, and the same 8 ns take 3272 points with the logic.

**Pump wake-up at the close.** The logic holds trim at 0 until TRACK, and the pump's replica loops take their tails from gn, which a zero DAC current leaves at 44 mV. A 2.5 us run of bias, pump and filter at tt, settled at trim 0 and then stepped to trim 30 with the pump idle, showed gp still 228 mV above its settled 431 mV after 20 ns and within 10 mV only after about 100 ns, and gn at 54 mV after 100 ns and settled after about 200 ns. In a 60-cycle development run of the loop at tt (xtrtol 1, static run at trim 0), the phase error grew from 392 to 417 ps over the first 8 cycles, the loop then overshot to -280 ps at cycle 36, and the error came within 10 ps of its final -2 ps only at cycle 47, against a settling of 132 ns (33 cycles) and an undershoot of -46 ps from the pump preset at trim 30 without the logic. A static run at trim 30 with the logic's trim at 0 for the first 20 ns is no way round it: that run lost 220 ps a cycle for 8 cycles and slipped a cycle. The wake-up is a property of the design, so the bench keeps it. Shortening it needs a change in the pump's start-up or in when the logic applies the trim, and neither is made here.
