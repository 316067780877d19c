# obuf

The ring node n3 swings 0 to vreg, so obuf must restore it to VDD before the link input and the divider. We AC couple n3 through C1 (5 fF, scaled by kc) into a VDD inverter (N1/N2) that R1 (100 kΩ, scaled by kr) biases at its own trip point. Because the gate draws no DC current, the input node x settles at the average of the inverter output y, and that average is only at the trip point when y runs at about 50% duty. The bias loop therefore pulls the duty cycle toward 50% whatever the duty of n3 is, and it does not care where the swing sits between vc_lo and VDD. Three inverters follow: N3/N4 restore a full swing, N5/N6 and N7/N8 taper into the 10 fF link input, and N9/N10 drive clk_div into the first tspc2.

R1 C1 is 0.5 ns, so the high-pass corner (about 300 MHz) is far under the 3 GHz band edge. N1 to N4 have 4 fins each to hold the trip-point mismatch down. The coupled stage needs about 3 ns to settle after the ring starts. The cell has 10 transistors, one R and one C. The vreg port is not used by this version and stays in the port list.

| Port | Direction | Notes |
|---|---|---|
| in | input | ring node n3, 0 to vreg |
| vreg | unused | |
| clk_out | output | link-driver input (10 fF), same polarity as n3 |
| clk_div | output | first tspc2 clock, inverted from n3 |
| vdd, vss | supply | |

## Results

All figures are schematic and come from `benches/blocks/obuf_tb.sp`. The input is a bench-side vreg inverter driven by a 50% pulse, with a load that makes the n3 edges about 20 to 30% of the period. Duty is measured at VDD/2.

| Corner | Duty, vc_lo 3 / 5 GHz | Duty, vc_hi 5 / 8 GHz | Duty, rail at VDD, 10 GHz | Delay, vc_lo 3 / 5 GHz | Delay, vc_hi 5 / 8 GHz | VDD current, vc_mid 4 GHz |
|---|---|---|---|---|---|---|
| tt | 50.1 / 49.6% | 49.5 / 49.2% | 49.2% | 12.4 / 21.6 ps | 21.6 / 22.3 ps | 53 µA |
| ss_cold | 49.8 / 49.3% | 49.3 / 49.1% | 49.1% | 14.5 / 25.8 ps | 27.0 / 27.2 ps | 46 µA |
| ss_hot | 49.8 / 49.4% | 49.0 / 48.6% | 48.4% | 26.1 / 31.7 ps | 30.0 / 30.5 ps | 51 µA |
| ff_cold | 50.5 / 49.7% | 49.8 / 49.5% | 49.6% | -2.0 / 11.8 ps | 15.9 / 16.7 ps | 58 µA |
| ff_hot | 50.1 / 49.9% | 49.7 / 49.5% | 49.4% | 11.0 / 18.4 ps | 18.3 / 19.3 ps | 67 µA |

The delay runs from n3 at vreg/2 to clk_out at VDD/2, averaged over both edges. It is short at vc_lo, and slightly negative at ff_cold and 3 GHz, because the coupled stage switches at the average of n3, which a slow ring edge reaches before vreg/2. The same bench at three crossings (ff at 0.665 V and 125 C, ss at -40 C with kr 0.85 and kc 0.90, ff at -40 C with kr 1.15 and kc 1.10) gave duty cycles from 49.1 to 50.1% at every point. With threshold mismatch on (`benches/blocks/obuf_mc_tb.sp`, eight fixed seeds at vc_lo 5 GHz and vc_hi 8 GHz) the duty stayed between 47.8 and 50.9% at tt and between 46.6 and 50.8% at ss_hot.

The n3 duty of the bench stand-in is 28 to 49% at the same points (its vreg inverter is weak at vc_lo and cold), so the bias loop corrects up to 20 points. The clk_div duty stays between 49.4 and 51.3%. At tt and 4 GHz obuf draws 53 µA from VDD (37 µW). With the ring stopped the chain rests near its trip points and draws 51 to 307 µA (ss_hot to ff_cold).

With the ring and bandcap cells as they stood when this was written, and an ideal vreg source in place of the LDO, `benches/blocks/obuf_ring_tb.sp` gave the following at bands 0 and 7.

| Corner | vc_lo, band 0 | vc_lo, band 7 | vc_hi, band 0 | vc_hi, band 7 |
|---|---|---|---|---|
| tt | 3.35 GHz, 51.1% | 1.09 GHz, 50.4% | 10.33 GHz, 50.5% | 3.38 GHz, 52.7% |
| ss_hot | 3.59 GHz, 50.9% | 1.20 GHz, 51.2% | 7.81 GHz, 50.1% | 2.61 GHz, 52.1% |

The ring gives n3 a duty of 50.8 to 53.1% at these points. The other corners were not run on the ring.

## Problems met

The first version had a small vreg inverter in front of C1, as the architecture sketches. It worked at every rail, but its sharp output edges carry the full duty error of the ring node into the coupled stage, and the bias loop has little slope to act on. At tt it gave 52.5 to 55.5% duty at vc_lo with a 45% input. Coupling n3 directly gives the loop the slow ring edge to work on, and the same input then gives 49.8%. It also removes two devices, and the load on the ring (C1 in series with about 0.6 fF) is smaller than an inverter gate.

The first ring stand-in in the bench (an 8-fin vreg inverter into 12 fF) was too weak at vc_lo and gave n3 a 31% duty with incomplete swing, which is a bench fault and not a ring property. The stand-in is now 16 fins with a load that scales with the period and the rail.

The delay from n3 at vreg/2 to clk_out was first read from the next output edge after the input edge. At the cold corners and vc_lo the coupled stage switches at the average of n3, which comes before the vreg/2 crossing when the edges are slow, and the measurement then wrapped by a whole period (170 to 190 ps at 3 GHz). Each output edge is now searched from half a period before its input edge.

With 2-fin devices in N1 to N4, the mismatch bench reached 45.5% duty at ss_hot and 8 GHz, inside the 45 to 55% budget but with no margin. The duty error follows the trip-point offset of the self-biased stage, so N1 to N4 were raised to 4 fins, which gave 46.6% at the same seed and corner. The nominal corner figures above are for the 4-fin cell.
