# obuf

The ring node n3 swings 0 to vreg, and the link input and the divider need a VDD clock. obuf takes n3 into a small inverter on vreg (N1/N2, 4 fins), couples that stage's output a through C1 (5 fF, scaled by kc) into a VDD inverter (N3/N4) that R1 (100 kΩ, scaled by kr) biases at its own trip point, and then tapers into the 10 fF link input (N6/N7, N8/N9, N10/N11). N12/N13 drive clk_div into the first tspc2 from node z.

The coupled stage restores the level whatever vreg is, and it also trims the duty cycle. x settles at the average of y, so when y runs long on one side the bias point moves against it. The loop has more slope to work on when the coupled edge is slow, so it removes only part of the ring's own duty error here (see the results). The first stage on vreg is there so that n3 sees a plain gate and so that a stopped ring can switch the cell off.

With the ring stopped, vreg is low. N5, the footer of the coupled stage, has its gate on vreg, so it turns off and y rises most of the way to VDD through N3, which R1 holds diode-connected. z, w and the outputs then rest at their rails. Without the footer the coupled stage rests at its trip point and draws tens to hundreds of µA. N4 has 6 fins against the 4 of N3 to make up for the footer in series, so the trip point stays near the middle of the supply.

R1 C1 is 0.5 ns, a high-pass corner near 320 MHz, under half the 0.70 GHz of band 7 at vc_lo and ss_cold. The coupled stage needs about 3 ns to settle after the ring starts. The cell has 13 transistors, one R and one C.

| Port | Direction | Notes |
|---|---|---|
| in | input | ring node n3, 0 to vreg |
| vreg | supply | first stage and the footer gate |
| clk_out | output | link input (10 fF), inverted from n3 |
| clk_div | output | first tspc2 clock, same polarity as n3 |
| vdd, vss | supply | |

## Schematic

The sheet is drawn as a chain from left to right: the vreg inverter, C1 with R1 below it in the feedback path, the restore inverter with its footer stacked under the NMOS, then the three taper stages, with the clk_div inverter hanging off z below the chain. The reason for each size is written beside the device.

Before the cell was changed, the generated sheet was redrawn by hand with the same devices and nets. Both were netlisted with the Makefile's xschem command (`xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -o DIR obuf.sch`), the old one taken from `git show 2877634:xschem/obuf.sch`. The device lines of both were sorted and compared with `diff`, and the 12 lines were identical, as was the `.subckt` line. The mended cell below then replaced the redrawn one.

## Results

All figures are schematic. `benches/blocks/obuf_tb.sp` drives n3 with a 50% trapezoid from 0 to the rail with edges of a quarter period, behind 300 Ω and onto 20 fF, and loads obuf with 10 fF on clk_out and two tspc2 stages on clk_div. Duty is read at VDD/2, and the delay is from n3 at vreg/2 to clk_out at VDD/2, averaged over both edges. The VDD and vreg currents are at vc_mid and 4 GHz. The stopped case has vreg and the input at 0. The input load is the charge drawn by a second cell's input when it is stepped from 0 to vc_mid in 50 ps, read over the edge and 20 ps after it.

| Corner | Duty, vc_lo 3 / 5 GHz | Duty, vc_hi 5 / 8 GHz | Duty, rail at VDD, 10 GHz | Delay, vc_lo 3 / 5 GHz | Delay, vc_hi 5 / 8 GHz | VDD / vreg current | Ring stopped | Load on n3 |
|---|---|---|---|---|---|---|---|---|
| tt | 49.5 / 48.9% | 49.4 / 49.2% | 49.1% | 48.6 / 44.5 ps | 32.0 / 30.3 ps | 52 / 3.2 µA | 0.31 µA | 0.38 fF |
| ss_cold | 48.9 / 48.2% | 49.1 / 48.9% | 48.9% | 59.7 / 53.7 ps | 39.2 / 36.3 ps | 46 / 2.4 µA | 0.23 µA | 0.33 fF |
| ss_hot | 50.3 / 49.3% | 49.6 / 49.1% | 48.7% | 53.2 / 50.2 ps | 40.4 / 38.7 ps | 49 / 2.9 µA | 0.64 µA | 0.36 fF |
| ff_cold | 48.5 / 48.5% | 49.3 / 49.2% | 49.2% | 45.5 / 40.0 ps | 25.6 / 24.2 ps | 59 / 3.7 µA | 0.26 µA | 0.42 fF |
| ff_hot | 50.2 / 49.6% | 49.7 / 49.6% | 49.4% | 37.3 / 36.2 ps | 26.7 / 25.9 ps | 66 / 4.4 µA | 0.87 µA | 0.46 fF |

The clk_div duty stays between 49.4 and 51.6% at every point. At tt and 4 GHz obuf takes 38 µW from both supplies. The first stage on vreg makes the cell slower than the old one (see below). A fixed delay here moves clk_out against the reference by the same amount at every ratio and does not change the loop dynamics.

With the ring stopped the cell draws 0.23 to 0.87 µA from VDD (ss_cold to ff_hot), against 51 to 307 µA for the cell without the vreg stage and footer. y rests at 0.47 to 0.66 V, which z reads as high.

`benches/blocks/obuf_ring_tb.sp` runs obuf on the ring and band bank with an ideal vreg source, at bands 0 and 7 and both ends of the window. Each cell gives the frequency, the clk_out duty and, in brackets, the n3 duty at vreg/2.

| Corner | vc_lo, band 0 | vc_lo, band 7 | vc_hi, band 0 | vc_hi, band 7 |
|---|---|---|---|---|
| tt | 3.35 GHz, 49.9% (50.8%) | 1.09 GHz, 47.7% (52.5%) | 10.33 GHz, 49.7% (51.0%) | 3.38 GHz, 47.8% (52.8%) |
| ss_cold | 2.20 GHz, 50.2% (50.5%) | 0.70 GHz, 48.7% (51.9%) | 8.55 GHz, 49.8% (51.2%) | 2.73 GHz, 47.9% (53.2%) |
| ss_hot | 3.59 GHz, 49.6% (51.6%) | 1.20 GHz, 48.3% (53.1%) | 7.80 GHz, 49.6% (51.1%) | 2.61 GHz, 48.6% (52.4%) |
| ff_cold | 3.20 GHz, 50.4% (50.3%) | 1.01 GHz, 47.6% (52.1%) | 13.38 GHz, 49.7% (51.3%) | 4.34 GHz, 47.0% (53.2%) |
| ff_hot | 5.03 GHz, 49.6% (51.2%) | 1.68 GHz, 47.8% (53.0%) | 11.75 GHz, 49.7% (50.8%) | 3.97 GHz, 48.3% (52.1%) |

clk_out is inverted from n3, so a ring duty of 53% would give 47% with no correction. At band 7, where the ring edges are sharp against the period, the coupled stage corrects little and the duty lands at 47.0 to 48.7%. The worst point is ff_cold at vc_hi in band 7, 2 points inside the 45% limit.

With threshold mismatch on, `benches/blocks/obuf_mc_tb.sp` runs eight copies of the obuf_tb circuit in one deck, each cell with its own draws, at vc_lo and 5 GHz and at vc_hi and 8 GHz. The worst sample is the same copy at every corner, at vc_lo.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Duty, least / greatest | 47.0 / 50.3% | 45.8 / 50.2% | 47.5 / 50.6% | 46.5 / 50.1% | 47.9 / 50.6% |

Every sample meets the 45 to 55% budget, but with little room for mismatch. At ss_cold and vc_lo the nominal duty is 48.2% and the worst of eight samples 45.8%, which puts one sigma near 1.5 points, so a cell three sigma out would land near 43.5%.

The ring's tuning and the loop's oscillator gain depend on the load on n3, so the old cell was run through the same benches at tt from a netlist of the commit before this change (schematic). Its input load reads 1.27 fF in obuf_tb against 0.38 fF for this cell, so n3 is 0.9 fF lighter. On the ring, with a node carrying thousands of fins of gate, this moves the frequency by less than 0.05% at the four points of obuf_ring_tb at tt and ss_hot (for example 10.320 to 10.325 GHz at vc_hi, band 0, tt). The old cell in obuf_tb drew 217 µA at tt with the ring stopped. Its delay is not comparable in this bench, which expects clk_out inverted from n3, and the old cell's own bench gave 12 to 22 ps at tt, so the first stage on vreg costs about 8 to 36 ps.

The divider chain was run behind the mended cell by the rail bench (`signoff sim signoff/dogpll.toml rail`), with bias, LDO, ring, band bank and dividers on transistors, band 0 and vctrl at VDD, for ratios 12, 16 and 20. It gave rail.misses = 0 at ss_hot (ring at 9.71 GHz) and at ff_cold (15.70 GHz). The other three corners were not run on the rail bench.

## Problems met

The plan asks for a first stage on vreg and then a level-restoring stage, so the first try was a DC-coupled level shifter: N1/N2 on vreg, a second vreg inverter for the complement, and a cross-coupled VDD pair with 8-fin pull-downs and 1-fin PMOS loads. With 4-fin pull-downs it did not switch at vc_lo. With 8 fins, a trial deck in the form of obuf_ring_tb at tt (schematic) gave 45.4 to 55.9% duty over its four points. The complement comes one vreg inverter later than the true side, and that delay changes by about three times over the window while the PMOS rise on VDD does not, so no fixed sizing balances both ends. A third pull-down from n3 itself, meant to average the two paths, moved vc_hi and band 0 to 64%. The AC-coupled restore behind the same vreg inverter did better, so it was kept and the stopped-ring current was removed with the footer instead.

With 2 fins in N1/N2 the mismatch bench reached 45.1% at ff_cold, because the trip-point offset of the first stage moves both edges of a against a slow input edge. N1/N2 were raised to 4 fins, which gave 46.5% at the same point and doubled the load on n3 to 0.38 fF at tt, still well under the old cell's.

The first footer trial had 4 fins on N4, like N3, and gave 46.8 to 49.3% in the same trial deck. Raising N4 to 6 fins put the trip point back near the middle of the supply and gave 47.6 to 50.2%.

The ring stand-in of the earlier obuf_tb (a 16-fin vreg inverter into a load scaled by the period) gave n3 a duty of 28 to 49%, which the old AC-coupled input corrected but a cell that follows its input more closely does not. The real ring gives 50 to 53.2% (obuf_ring_tb above). obuf_tb now uses a symmetric trapezoid, so it measures the cell's own duty error, and obuf_ring_tb covers the ring's.

obuf_ring_tb ran band 7 for 6 ns and measured from 4 ns, which holds under 1.5 periods at ss_cold and vc_lo (0.70 GHz), so the n3 duty read failed. Band 7 now runs for 9 ns and is measured from 5 ns.

The earlier mismatch bench looped over eight seeds with `setseed` and `reset`. The block corner header sets `.option seed=1`, and every reset reads it again and draws the same numbers, so all eight seeds gave the same duty. The bench now holds eight copies of the circuit, each drawing its own numbers in one run.
