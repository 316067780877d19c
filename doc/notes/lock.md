# Closed-loop lock bench

The lock bench (`benches/lock/lock.py`) runs the whole loop on transistors at one corner, at ratio 16. It plays the part of calibration first. The oscillator bench gives the band nearest 4.0 GHz at vc_mid and the vctrl for 4.0 GHz on that band, from two more points 20 mV either side. The pump trim is code 30 (60 uA at the 2 uA unit) and the precharge tap selects vmid, with the precharge switch off. A short run with the reference held low finds the first feedback edge after the dividers leave reset, and the closed-loop run places the first reference edge 0.1 Tref (400 ps) ahead of it. The loop then runs 100 reference cycles.

Settling is judged on the reference-to-feedback edge error of every cycle. The offset is the mean of the last 50 cycles, and the settling time is when the error last enters a 10 ps band around that offset. Power is the VDD supply's average over the last 50 cycles, with the bench's clock and code drivers on their own sources. The bench also prints the preset, the number of time points and the CPU seconds of the loop run.

## Time step and NaN stops

The compiled BSIM-CMG has no voltage limiting. A wild Newton trial at a fast edge can overflow an exponential inside it, and ngspice then retries from the NaN values until the step underflows and the run stops with 'timestep too small'. No step size recovers from that, so the step has to be small enough that the wild trial never happens. The loop run takes a maximum step of 2.5 ps (100 steps an output cycle) at every corner except ff_cold, which has the fastest edges (clk_out falls in 4.7 ps from 80 to 20%, against 5.7 to 8.9 ps at the other corners) and runs at 1.5 ps. At ff_cold the 2.5 ps run stopped on a NaN at 85.6 ns, and a 2.0 ps run stopped at the end of its alignment run.

Whether a run meets the NaN depends on its step history, not only on the step, so every change of a netlist or of the bench must be rerun at all five corners. The runner sets `ngdebug`, which makes ngspice name the node that went NaN, and `dogbench.ngspice` reports such a stop as a NaN of the device model with its time. A failed lock run therefore says in the CI log whether it met the simulator's limit or a circuit fault.

## Starting state

ngspice cannot find the loop's DC operating point. The ring and the PFD latches are bistable, the TSPC dynamic nodes float, and Newton's method meets the same NaN from a cold start. The loop run therefore starts with `uic` from preset node voltages: vctrl, both filter capacitors, vreg, one ring node low and the next high, the PFD outputs reset, and every node of the bias cell, the pump and the filter. Those last come from a 2 us run of the three cells alone with the pump idle and vctrl held at the preset, which the bench makes first (`static.sp`). The pump's replica loops and the bias cell need hundreds of nanoseconds to start, far more than the loop run can afford at its step.

With `uic`, ngspice takes 0 V as the start of every capacitor whose node has no preset, the supply included, so vdd and the code pins are preset as well. ngspice cannot preset the internal nodes of the compiled device model, and the dividers stay in reset for the first 20 ns while the cells settle from that.

That settling is not finished when the phase step arrives. A development run of the bench's own deck at tt (40 cycles, with gp, gn, rep_a, rep_b and iunit recorded, schematic) showed the kick of the internal nodes at the first time point: rep_a fell from its preset 463 mV to 19 mV and came back within 2 ns, but the pump's gp was left 27 mV low and gn 19 mV high, and the iunit pin rose from 259 to 324 mV. gp and gn came back within 1 mV only after about 80 ns, while the reference's first edge is at 22 ns and the loop settles at about 130 ns. The charge bench, which starts the same way, read its pump about 45% strong for that time (charge notes), so the first cycles of the step response run with too much pump current and the settling time printed here is shorter than that of a settled pump. The static offset, the settled vctrl and the power come from the last 50 cycles and are not affected. An operating point with every outer node held by `.ic` (no `uic`) would start the internal nodes right, but it failed at tt with 'source stepping failed' and 'timestep too small' at the transient operating point. Holding the dividers in reset until the pump has recovered costs about 3 CPU seconds a nanosecond of loop time at tt, so it is left to the model comparison, which needs the first cycles right (`lock_start_pump_upset` in `signoff/pending`).

## Results

These figures are schematic, from the lock bench run outside signoff on the netlists with the regulated bias cell, the degenerated pump DAC, the MOS dummies and the PFD of the last round, with the five lock runs sharing the 8-core machine with other benches (`signoff sim signoff/dogpll.toml lock --corner C`). The settled vctrl and the frequency error are taken over the last 50 reference cycles.

| Corner | Band | Preset (mV) | Settled vctrl (mV) | Settle (ns) | Offset (ps) | Frequency error (ppm) | Power (mW) | Step (ps) | Points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 461.86 | 462.17 | 132.02 | -1.31 | -17.1 | 3.909 | 2.5 | 169,865 | 1568 |
| ss_cold | 1 | 424.11 | 424.28 | 84.02 | -3.73 | -17.7 | 2.024 | 2.5 | 169,875 | 1538 |
| ss_hot | 2 | 445.76 | 445.99 | 152.02 | 3.30 | -27.4 | 2.834 | 2.5 | 169,866 | 1518 |
| ff_cold | 4 | 466.01 | 466.16 | 116.02 | -3.03 | -6.0 | 5.308 | 1.5 | 282,826 | 2280 |
| ff_hot | 4 | 455.55 | 455.86 | 132.02 | 1.60 | -3.7 | 5.485 | 2.5 | 169,856 | 1583 |

The preset lands within 0.31 mV of the settled vctrl at every corner, against the bench's 2 mV limit, so the late edge is a pure phase step. The initial error is 383 to 388 ps. The static offset is inside the 5 ps budget at every corner (the row `static_offset`), where the previous pump gave 8.25 ps at ss_hot. The PFD's switch timing is now within 2 ps there (pfd notes), and what is left is the pump's own switching charge (cp notes, the charge bench). The CPU times are higher than an idle core gives, because up to eleven runs shared the machine.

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
