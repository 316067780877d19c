# pfd notes

The PFD is the classic NAND tristate detector. Each side has an input inverter and four two-input NANDs, and a shared NAND with a two-inverter delay resets both sides. Output drivers give each of up and dn a true and a complement line for the pump's switch pairs. The cell has 56 devices, against 88 in the earlier cell built from two 7474 flip-flops.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference, rising edges count |
| fb | in | divider output, rising edges count |
| up | out | active high while ref leads |
| upb | out | complement of up |
| dn | out | active high while fb leads |
| dnb | out | complement of dn |
| vdd | supply | 0.7 V nominal |
| vss | supply | ground |

## Operation

Take the up side while it waits for a reference edge. ref_n is high and up_n is high, so arm_up is low, set_up is high and clear_up is low. When ref rises, ref_n falls and arm_up rises. With set_up still high, up_n falls and the drivers assert up. arm_up then holds itself high through up_n, so the rest of the reference pulse changes nothing. The dn side does the same on fb.

Once up and dn are both high, rst_n falls, and two inverters later rst_dly falls. That raises clear_up, which pulls set_up low, and up_n returns high. If ref is still high, arm_up stays high and set_up stays low, so the side waits without a second pulse until ref falls and arm_up drops again. Note that rst_n is taken from the outputs themselves. Reset cannot start before both pump switches are driven, so a small phase error still gives two full pulses and there is no dead zone. The reset pulse is the delay of the loop from the outputs through rst_n, the two inverters, clear, set and up_n, and back through the drivers.

The drivers take up_n through an 8/6-fin inverter to up_pre. A 30/22-fin inverter makes upb from up_pre, and an always-on pass gate (N 7, P 8 fins) makes up. The pass gate stands in for the delay of the inverter, so up and upb cross close together. The dn side has the same stages, but its first inverter has an 11-fin PMOS and its dnb inverter keeps 28/22 fins.

The two sides differ because of the pump. It switches its up side with two series 40-fin PMOS on upb and its dn side with two series 40-fin NMOS on dn, and up and dnb drive only the holds and the dummy gates. The edges that matter to the loop are therefore the upb fall and rise (up switches on and off) against the dn rise and fall (dn switches on and off). upb comes from an inverter and dn from a pass gate, so they do not track each other by construction. With both sides sized alike, dn rose 3.2 ps after upb fell and fell 1.5 ps before upb rose (pfd_cp_tb, tt, schematic), so the dn switches were on 4.7 ps less than the up switches every cycle. The wider NP30 pulls dn_pre and dn up earlier, and the wider NP11 makes upb rise earlier. up and dnb are no longer timed to their complements within a picosecond, which matters little because they only drive the holds and the dummy gates.

Note that equal capacitors are not a fair stand-in for this timing, although the gate charge of the four lines is close (4.5 to 5.6 fF at ff_cold in cp_tb, with the 80-fin dummies). We think the PMOS switches take most of their gate charge late in the upb fall and the NMOS switches late in the dn rise, since each turns on only past its threshold. We therefore tune the drivers on pfd_cp_tb, with the real pump as the load. pfd_tb and the other fixed-load benches now put 4.8 fF on each output in place of 6 fF, and we use them for the reset pulse, the levels, the supply and the mismatch spread.

The flip-flop gates have 6 fins and the input inverters 4, far more than speed needs. We sized them for the up/dn skew under threshold mismatch (see the design failures). Fins are cheap in the loop run, since the cost follows the device count.

Every stack is two devices deep. The compiled device model has returned NaN at a floating stack node in the loop run, so where the timing allows, a NAND has at the bottom the input that stays high while the gate waits. For example, the clear gate has rst_dly at the bottom, which keeps its stack node tied to vss except during reset. The nodes that still float are the arm stack during the up pulse, the set stack while idle and the reset stack while idle.

## Results

All figures are from the schematic (`xschem/pfd.sch`, netlisted by `make netlists` with the 0.15 fF wire load on every local net) and were run with `make block`. The budgets are a reset pulse of at least 50 ps at every corner, long enough for both pump sides to reach full current at ss_hot, and at most 2 ps between the up and dn switches, both in on-time and on each edge.

### The real pump as the load

`benches/blocks/pfd_cp_tb.sp` drives ref and fb with aligned 250 MHz edges of 25 ps through 200 ohm (2 fF at each pin) into the cell. Its load is the bias, cp and lpf cells, connected as the loop has them: code 30, iunit from the bias cell, tap vmid with the precharge switch off, and a 2-fin diode on ifloor. The figures come from the third edge pair, at VDD/2. The opening skew is the upb fall minus the dn rise and the closing skew is the upb rise minus the dn fall, so a positive figure means the up switches act later. The on-time difference is the upb low time minus the dn high time. After the first run the deck runs the same edges again at the loop run's maximum step and integration method (gear, 2.5 ps, and 1.5 ps at ff_cold, from the step table that the lock bench uses).

The bias cell and the pump's replica loops take hundreds of nanoseconds to settle, as in the lock bench, so `make block` runs the deck twice. The first run ramps the supply with ref and fb rising along with it, so the latches clear themselves, holds vctrl at vc_mid through 1 ohm and lets the three cells settle for 2 us with the pump idle. It checks that iunit has moved by less than 0.1% over the last 200 ns and that up and dn are low, and writes its last point. The second run starts with uic from every node voltage of that point, vdd and the code pins included. ref and fb fall 1 ns later and the first pair rises at 2 ns. At the third pair vctrl is within 0.25 mV of vc_mid at every corner.

After the edge pairs a bench switch holds vctrl at vc_mid, and each side is turned on alone for 3 ns (ref 3 ns ahead of fb, then fb 3 ns ahead of ref). The current into the held node over the last 0.5 ns of each pulse is that side's settled current. It agrees with the 0.5 ns before it within 0.35%. The held rise time runs from the switch gate edge (upb falling or dn rising) to the last time that current rises through 90% of its settled value. In the third edge pair the deck reads the drain currents of the output sources (NP18 and N29) from the first switch opening to the last switch closing, and from them the peak of each side, the time from its gate edge to 90% of its settled current, and how long it stays above 90%.

The drivers were tuned while the pump's dummy loads on up and dnb were MOS gates. Those gave these figures:

| Corner | Reset pulse (ps) | Opening skew (ps) | Closing skew (ps) | On-time difference (ps) | On-time difference at 2.5 ps step (ps) | ref to up (ps) |
|---|---|---|---|---|---|---|
| tt | 70.7 | -0.32 | +0.43 | +0.75 | +0.25 | 30.8 |
| ss_cold | 81.8 | +1.18 | +0.33 | -0.85 | -1.48 | 34.3 |
| ss_hot | 91.5 | +1.05 | -0.14 | -1.19 | -1.16 | 39.5 |
| ff_cold | 57.5 | -0.39 | +0.54 | +0.93 | +0.47 | 24.8 |
| ff_hot | 66.0 | +1.15 | +0.19 | -0.96 | -0.81 | 28.8 |

Before that tuning the same bench at tt gave an opening skew of -3.16 ps, a closing skew of +1.49 ps and an on-time difference of +4.65 ps.

The pump now carries MOS dummies again (N33, 80 NMOS fins on up, and NP20, 80 PMOS fins on dnb, tied to their rails), after a period with 4.8 fF capacitors in their place (see the design failures). The drivers needed no change. The same bench on this pump, started from the settled state, gives (`make block BENCH=pfd_cp_tb`, every corner; the last two columns are the repeat at the loop run's step):

| Corner | Reset pulse (ps) | Opening skew (ps) | Closing skew (ps) | On-time difference (ps) | Opening / closing skew at the loop step (ps) | On-time difference at the loop step (ps) |
|---|---|---|---|---|---|---|
| tt | 69.2 | -1.09 | -0.47 | +0.62 | -0.38 / -0.73 | -0.35 |
| ss_cold | 78.5 | +0.17 | -0.54 | -0.71 | +0.51 / -0.82 | -1.33 |
| ss_hot | 89.6 | +0.11 | -1.08 | -1.19 | +0.22 / -1.23 | -1.45 |
| ff_cold | 55.9 | -0.95 | -0.28 | +0.67 | -0.65 / -0.43 | +0.22 |
| ff_hot | 64.2 | +0.93 | -0.64 | -1.57 | +0.78 / -0.86 | -1.64 |

Every skew and on-time difference is within the 2 ps budget at every corner, at both steps. The reset pulse at ff_cold, 55.9 ps with the pump as the load, is the least of the five. The repeat runs through at every corner.

The pump currents in the same runs:

| Corner | iunit (uA) | Settled current up / dn (uA) | Held rise to 90% up / dn (ps) | Peak in the pulse up / dn (uA) | 90% reached in the pulse up / dn (ps after the gate edge) | Time above 90% up / dn (ps) | Switch on-time up / dn (ps) | Charge difference (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.01 | 60.0 / 60.1 | 17.0 / 27.0 | 132.2 / 73.5 | 12.6 / 24.9 | 61.3 / 47.3 | 69.8 / 69.2 | +1.1 |
| ss_cold | 1.65 | 49.2 / 49.3 | 18.2 / 30.5 | 108.1 / 59.0 | 13.2 / 28.0 | 70.1 / 54.6 | 79.6 / 80.3 | +2.5 |
| ss_hot | 1.68 | 50.2 / 50.4 | 19.8 / 32.1 | 89.4 / 57.5 | 14.9 / 29.4 | 79.3 / 63.3 | 88.6 / 89.8 | -2.7 |
| ff_cold | 2.49 | 74.2 / 74.4 | 15.0 / 25.1 | 200.7 / 98.7 | 11.0 / 23.3 | 49.1 / 35.7 | 57.0 / 56.3 | +2.6 |
| ff_hot | 2.52 | 75.6 / 75.7 | 16.0 / 27.0 | 158.2 / 93.0 | 12.2 / 25.0 | 56.2 / 43.7 | 63.7 / 65.3 | -1.1 |

Both sides reach 90% of their settled current well inside the reset pulse at every corner. The slowest is dn at ss_hot, 29.4 ps after dn rises against 89.8 ps of dn on-time. The up side overshoots. Its source node up_src sits near vdd while the side is on and empties into vctrl through NP18 when the switches open, so the up current peaks at 1.8 to 2.7 times its settled value. The dn peak is 1.14 to 1.33 times its settled value. The peaks of the pulse before agree with these within 2% except up at ff_cold (213 against 201 uA).

The charge difference is the charge of the up source minus that of the dn source over 1.5 ns around the pulse, in ps of the mean settled current. With the switch timing balanced it is the pump's own switching charge, +2.6 to -2.7 ps, positive cold and negative hot. The charge a whole cycle and the zero-charge phase are in the cp notes.

### Fixed 4.8 fF loads

`benches/blocks/pfd_tb.sp` is the same drive with 4.8 fF on each output in place of the pump. Skew is the larger of the rising and falling differences between up and dn, and alignment is the worst gap between a true edge and its complement.

| Corner | Reset pulse (ps) | up/dn skew (ps) | Alignment (ps) | Switch on-time difference (ps) | upb, dnb low (mV) | up, dn high (mV) | ref to up (ps) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 68.1 | 2.73 | 0.66 | -3.77 | -10.4, -10.1 | 700, 705 | 32.9 | 9.1 |
| ss_cold | 79.3 | 3.16 | 0.62 | -3.95 | -10.5, -10.2 | 667, 671 | 38.3 | 7.7 |
| ss_hot | 90.5 | 3.87 | 1.49 | -6.81 | -7.4, -7.3 | 659, 667 | 43.5 | 9.0 |
| ff_cold | 53.4 | 2.00 | 0.73 | -2.35 | -12.5, -12.2 | 738, 742 | 25.7 | 10.3 |
| ff_hot | 61.7 | 2.44 | 1.00 | -3.88 | -9.2, -9.2 | 733, 739 | 29.4 | 12.7 |

The skews here are the price of matching the pump and are not budget figures. The reset pulse into 4.8 fF is the shortest of the nominal runs, 53.4 ps at ff_cold, and the worst mismatch copy below has 52.0 ps.

### Mismatch

`benches/blocks/pfd_mc_tb.sp` is pfd_tb on eight copies of the cell with mmon = 1, so every device of every copy draws its own threshold shift. The mean of the eight copies carries the fixed-capacitor offset of pfd_tb, so the spread about that mean is the figure that adds to the pump results.

| Run | Least reset pulse (ps) | Mean on-time difference (ps) | Spread of opening skew (ps rms) | Spread of closing skew (ps rms) | Spread of on-time difference (ps rms) |
|---|---|---|---|---|---|
| pfd_mc_tb, tt | 66.1 | -3.71 | 0.76 | 0.83 | 1.11 |
| pfd_mc_tb, ss_hot | 87.3 | -6.87 | 0.97 | 1.16 | 1.57 |
| pfd_mc_tb, ff_cold | 52.0 | -2.26 | 0.62 | 0.61 | 0.81 |

At three sigma the on-time difference moves by about 3.3 ps at tt and 4.7 ps at ss_hot, so the 2 ps budget holds for the nominal cell only. Eight copies give only a rough spread.

### Phase and frequency transfer at tt

`benches/blocks/pfd_phase_tb.sp` moves fb against ref for two cycles at each phase, with 4.8 fF loads. The net width is the low area of upb minus the high area of dn over the second cycle, divided by VDD, and a positive phase means fb is late. The offset at zero phase is the fixed-capacitor offset of pfd_tb.

| Phase (ps) | 0 | +5 | -5 | +20 | -20 | +100 | -100 |
|---|---|---|---|---|---|---|---|
| Net width (ps) | -3.87 | 1.17 | -8.90 | 16.29 | -23.94 | 96.33 | -103.95 |

Taken from the zero-phase offset, every point is within 0.2 ps of the phase, so there is no dead zone down to 5 ps.

`benches/blocks/pfd_freq_tb.sp` runs two copies for ten reference cycles with 4.8 fF loads, one with fb 10% slow and one with fb 10% fast. The mean of up minus dn, as a fraction of VDD, is 0.449 with fb slow and -0.460 with fb fast. A tristate detector should give about 0.45 here, since the phase error walks through one whole cycle.

## Design failures

- The first drivers (a 12/8-fin inverter for upb and a 5/7-fin pass gate for up) left upb 5.5 ps behind up at tt and 8.6 ps at ss_hot. These two figures come from pfd_tb on a hand-written trial netlist of the same circuit, run before the schematic was drawn. A wider inverter and a narrower pass-gate PMOS brought every corner within 1.4 ps.
- The wire from the first driver inverter to the upb inverter had no label, so xschem named it `net1` and left the pass gate on a separate `up_pre` net. The netlist showed it before any run. Every net between devices now carries a label.
- With 2-fin flip-flop gates, 2-fin input inverters and drivers of 6/4, 20/16 and N 5, P 6 fins, the nominal skew was 0.02 ps but the eight mismatch copies of pfd_mc_tb at tt reached 3.25 ps, mostly on the falling edge through clear, set and up_n. We widened the flip-flop gates to 6 fins, the input inverters to 4 and the drivers by about 40%, which brought the same eight copies to 1.80 ps. At ss_hot the worst copy is still 2.49 ps. Trial netlists of the same circuit, whose eight copies draw other random values, gave a worst ss_hot skew of 1.48 ps at the present sizes, 1.55 ps with every per-side device doubled again and 1.82 ps with rst_dly driven from a 4-fin inverter (which also cut the ff_cold reset pulse to 49 ps). With the mismatch kept on one group of devices at a time (trial netlists at the present sizes, ss_hot), the falling-edge spread is about 0.7 ps rms from the set and clear gates, 0.8 ps rms from the up and dn drivers and 0.3 ps rms from the up_n and dn_n gates, and nothing from the shared reset gate and delay. We think more width alone did not help because the wider clear gates also slow the rst_dly edge that they receive, and a fix that sharpens that edge must give the reset pulse its delay elsewhere.
- Sized for equal 6 fF loads, the drivers left the dn switches on 4.7 ps less than the up switches with the real pump at tt (pfd_cp_tb, schematic). The cause is the different gate-charge curves of the PMOS and NMOS switches described under Operation. NP30 went from 8 to 11 fins and NP11 from 28 to 30.
- A 14-fin N11 (slowing the upb fall) with a 36-fin NP11 brought tt to +0.7 ps but left ss_hot at -1.9 ps, and a 4-fin N30 moved the dn fall by 7 ps. These come from development copies of pfd_cp_tb with the sizes changed in the netlist. Every sizing we tried moved the opening skew by about +1.7 ps and the closing skew by about -0.8 ps from tt to the hot corners, so tt is set slightly towards the cold side.
- With 4.8 fF capacitors in place of the MOS dummies on up and dnb, the dn switches stayed on longer than the up switches at every corner (pfd_cp_tb, schematic). The on-time difference was -2.20 ps at tt, -3.86 at ss_cold, -5.44 at ss_hot, -2.04 at ff_cold and -4.28 at ff_hot, and at ss_hot the up switches opened 5.24 ps after the dn switches. The cause is that a capacitor does not follow the corners and does not take its charge late in the edge as a gate does, so up (which starts the reset) and dnb no longer loaded the drivers as dn and upb do. 80-fin MOS dummies tied to the rails brought every corner within 1.6 ps without touching the drivers.
- Dummies with their drain and source on a driven node instead of a rail failed in development copies of pfd_cp_tb and of the charge bench (tt, schematic). N33 on dn_mid and NP20 on up_mid dumped their channel charge into the switch nodes, which raised the up peak from 132 to 230 uA and moved the charge difference to +7.8 ps. N33 on dnb and NP20 on up form a channel only while both sides are on, so the load depends on the phase. The slope of charge against phase came out 74 uA against an Icp of 60 uA, with an opening skew of +4.4 ps and a closing skew of +5.6 ps.
- The first pump-current measurements in pfd_cp_tb looked for a crossing of 90% of the full current that never happened, and ngspice's failed `meas` stopped the run with an error. The deck now looks for the crossing only when the peak is above it.
- pfd_cp_tb first fed the pump an ideal iunit ramped from 10 to 20 ns, with the first edges at 33 ns, and the pump had not settled by the measured pair. It read peaks of 17 uA (up) and 13 uA (dn) at tt where the settled pump gives 135 and 74 uA, peaks that differed from the pulse before (dn at ss_cold 96 against 50 uA), and a dn charge that exceeded the up charge by 13 to 59 ps of 60 uA. From that bench we had concluded that neither side reached full current within the pulse, which the settled pump shows to be wrong. The deck now starts from the settled bias cell, pump and filter.
- In the first settling run an aligned edge pair at 500 ns, meant to clear the latches, stopped on a NaN of the device model at node ref (tt, 0.2 ns step), with 2 ns edges as well as 25 ps ones. ref and fb now rise with the supply, so the reset loop clears the latches during the ramp.

## Not run

The cell now runs in the whole loop at every corner (lock notes). Mismatch was run with 4.8 fF loads at tt, ss_hot and ff_cold only, not with the pump as the load. pfd_cp_tb runs the pump at code 30 and vctrl at vc_mid only. It reads the pump's output sources by their names in the cp cell (NP18 and N29), so a pump whose output devices are renamed needs the deck changed, and it stops with an error until then. The phase and frequency transfer were run at tt only. No run used doubled wire loads.
