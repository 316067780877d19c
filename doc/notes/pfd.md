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

The drivers take up_n through an 8/6-fin inverter to up_pre. A 28/22-fin inverter makes upb from up_pre, and an always-on pass gate (N 7, P 8 fins) makes up. The pass gate stands in for the delay of the inverter, so up and upb cross together. Each output is sized for the 6 fF switch-gate budget of the pump.

The flip-flop gates have 6 fins and the input inverters 4, far more than speed needs. We sized them for the up/dn skew under threshold mismatch (see the design failures). Fins are cheap in the loop run, since the cost follows the device count.

Every stack is two devices deep. The compiled device model has returned NaN at a floating stack node in the loop run, so where the timing allows, a NAND has at the bottom the input that stays high while the gate waits. For example, the clear gate has rst_dly at the bottom, which keeps its stack node tied to vss except during reset. The nodes that still float are the arm stack during the up pulse, the set stack while idle and the reset stack while idle.

## Results

All figures are from the schematic (`xschem/pfd.sch`, netlisted by `make netlists` with the 0.15 fF wire load on every local net) and were run with `make block`. The budgets are a reset pulse of at least 50 ps at every corner and an up/dn skew of at most 2 ps.

### Aligned inputs into 6 fF

`benches/blocks/pfd_tb.sp` drives ref and fb with aligned 250 MHz edges of 25 ps through 200 ohm and puts 6 fF on each output. The figures come from the third edge pair. Reset pulse is the up (dn) width at VDD/2, skew is the larger of the rising and falling differences between up and dn, and alignment is the worst gap between a true edge and its complement edge. The low level of upb (dnb) is its minimum during the pulse, and the high level of up (dn) is its maximum.

| Corner | Reset pulse (ps) | up/dn skew (ps) | Complement alignment (ps) | upb, dnb low (mV) | up, dn high (mV) | ref to up (ps) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 71.7 | 0.01 | 0.26 | -9.6 | 695 | 34.9 | 9.9 |
| ss_cold | 83.7 | 0.02 | 0.42 | -9.6 | 662 | 40.7 | 8.4 |
| ss_hot | 95.8 | 0.02 | 0.99 | -6.8 | 653 | 46.4 | 9.8 |
| ff_cold | 55.8 | 0.02 | 0.56 | -11.6 | 733 | 27.0 | 11.1 |
| ff_hot | 64.8 | 0.02 | 0.71 | -8.6 | 728 | 30.9 | 13.6 |

The complement lines reach the rail during the pulse, and up and dn reach 98% of VDD or more.

Copies of this bench with a maximum step of 1, 2.5 and 5 ps ran through at every corner, and the reset pulse moved by at most 1.7 ps, except ff_cold at 5 ps. That run stopped with 'timestep too small' at 5.03 ns, on the falling ref edge, and `set ngdebug` showed the NaN node message. At ff_cold, steps of 0.5, 2, 3 and 4 ps ran through. The same bench on the earlier cell with 2-fin flip-flop gates had run through at 5 ps. As in the loop run, whether a run meets the NaN depends on its step history, so the loop should keep its maximum step at 2.5 ps or less around the PFD edges.

### Mismatch

`benches/blocks/pfd_mc_tb.sp` is pfd_tb on eight copies of the cell with mmon = 1, so every device of every copy draws its own threshold shift. It prints the skew of each copy and the worst over the eight.

| Run | Worst skew (ps) | Worst alignment (ps) | Least reset pulse (ps) |
|---|---|---|---|
| pfd_mc_tb, tt | -1.80 | 1.15 | 69.3 |
| pfd_mc_tb, ss_hot | -2.49 | 2.05 | 92.0 |
| pfd_mc_tb, ff_cold | -1.33 | 1.19 | 54.3 |

At ss_hot the worst copy misses the 2 ps skew budget on its falling edge. The skews of the eight copies have a spread of about 0.9 ps rms at tt and 1.2 ps rms at ss_hot, so eight copies say little about the 3-sigma tail.

### Phase and frequency transfer at tt

`benches/blocks/pfd_phase_tb.sp` moves fb against ref for two cycles at each phase, with the same drive and load. The net width is the area of up minus the area of dn over the second cycle, divided by VDD. A positive phase means fb is late.

| Phase (ps) | 0 | +5 | -5 | +20 | -20 | +100 | -100 |
|---|---|---|---|---|---|---|---|
| Net width (ps) | 0.00 | 5.09 | -5.09 | 20.26 | -20.25 | 100.32 | -100.32 |

The gain stays within 2% of one down to 5 ps, so there is no dead zone there.

`benches/blocks/pfd_freq_tb.sp` runs two copies for ten reference cycles, one with fb 10% slow and one with fb 10% fast. The mean of up minus dn, as a fraction of VDD, is 0.450 with fb slow and -0.459 with fb fast. A tristate detector should give about 0.45 here, since the phase error walks through one whole cycle.

### Today's pump and filter as the load

`benches/blocks/pfd_cp_tb.sp` is pfd_tb at tt with the present cp cell (code 15, 4 uA unit) and lpf cell as the load in place of the 6 fF capacitors.

| Run | Reset pulse (ps) | up width (ps) | dn width (ps) | Rising skew (ps) | Falling skew (ps) | Complement alignment (ps) | upb, dnb low (mV) | up, dn high (mV) |
|---|---|---|---|---|---|---|---|---|
| pfd_cp_tb, tt | 70.6 | 70.6 | 76.0 | 2.98 | -2.43 | 1.24 | -8.7, -9.3 | 695, 681 |

This misses the 2 ps skew budget. The present cp loads up with 9 PMOS fins and a 5.7 fF capacitor, but dn with 124 NMOS and 9 PMOS fins, and here dn rises 3.0 ps before up and stays on 5.4 ps longer. With equal 6 fF loads the skew is 0.01 ps, so the skew comes from the unequal loads of this pump and not from the cell.

## Design failures

- The first drivers (a 12/8-fin inverter for upb and a 5/7-fin pass gate for up) left upb 5.5 ps behind up at tt and 8.6 ps at ss_hot. These two figures come from pfd_tb on a hand-written trial netlist of the same circuit, run before the schematic was drawn. A wider inverter and a narrower pass-gate PMOS brought every corner within 1.4 ps.
- The wire from the first driver inverter to the upb inverter had no label, so xschem named it `net1` and left the pass gate on a separate `up_pre` net. The netlist showed it before any run. Every net between devices now carries a label.
- With 2-fin flip-flop gates, 2-fin input inverters and drivers of 6/4, 20/16 and N 5, P 6 fins, the nominal skew was 0.02 ps but the eight mismatch copies of pfd_mc_tb at tt reached 3.25 ps, mostly on the falling edge through clear, set and up_n. We widened the flip-flop gates to 6 fins, the input inverters to 4 and the drivers by about 40%, which brought the same eight copies to 1.80 ps. At ss_hot the worst copy is still 2.49 ps. Trial netlists of the same circuit, whose eight copies draw other random values, gave a worst ss_hot skew of 1.48 ps at the present sizes, 1.55 ps with every per-side device doubled again and 1.82 ps with rst_dly driven from a 4-fin inverter (which also cut the ff_cold reset pulse to 49 ps). With the mismatch kept on one group of devices at a time (trial netlists at the present sizes, ss_hot), the falling-edge spread is about 0.7 ps rms from the set and clear gates, 0.8 ps rms from the up and dn drivers and 0.3 ps rms from the up_n and dn_n gates, and nothing from the shared reset gate and delay. We think more width alone did not help because the wider clear gates also slow the rst_dly edge that they receive, and a fix that sharpens that edge must give the reset pulse its delay elsewhere.

## Not run

The cell has not been run in the whole loop, so the NaN case at ff_cold is checked only in the block benches. The phase and frequency transfer and the load of today's pump were run at tt only, and mismatch at tt, ss_hot and ff_cold only. No run used doubled wire loads.
