# Divider chain (tspc2, div345)

The feedback divider is two tspc2 stages followed by div345, so N = 4 M with M = 3, 4 or 5. Every stage is built from true single-phase clock (TSPC) flops that sample on the rising clock edge. All devices are nmos_lvt and pmos_lvt, and every reset is a single NMOS on a dynamic node, so rst is active high and needs no complement.

## tspc2

tspc2 is the usual nine-transistor TSPC flop with its stage 3 output qb fed back to its input. The rst NMOS (N2, 3 fins) holds the stage 1 node a low, which keeps stage 2 precharged, so qb goes low on the first clock high and q (the output inverter, 4 fins) goes high. It fights the two-PMOS stage 1 stack only while clk is low and rst is asserted. The output inverter keeps the next stage's clock load off the feedback node. The cell has 12 transistors.

| Port | Direction | Notes |
|---|---|---|
| clk | input | obuf clk_div, or q of the first tspc2 |
| q | output | clock of the next stage |
| rst | input | active high |
| vdd, vss | supply | |

## div345

div345 is a three-flop state machine with q1 next = not(q2 + sel1·q3 + div3·q1), q2 next = q1 and q3 next = q2, where div3 = nor(sel0, sel1) is decoded by four 1-fin devices. The logic of q1 sits inside stage 1 of flop 1, so it costs one four-high PMOS stack (3 fins) and no separate gate. Every unused state reaches the cycle within two clocks, and rst puts all three flops at 0, which lies in every cycle.

| sel1 sel0 | M | States (q1 q2, and q3 for M = 5) | fb high |
|---|---|---|---|
| 0 0 | 3 | 00, 10, 01 | 1 of 3 cycles |
| 0 1 | 4 | 00, 10, 11, 01 | 2 of 4 |
| 1 0 | 5 | 000, 100, 110, 011, 001 | 2 of 5 |

The flops alternate in polarity, so flop 2 holds q2 inverted on its stage 3 node (q2b), and its rst NMOS sits on stage 2 to reset it to q2 = 0. fb is q2 through one 4-fin inverter, which also feeds flop 1. Every rising edge of fb is therefore one flop and one inverter behind a clock edge, whatever the select code. sel code 3 is refused by the registers, and if it is applied anyway the cell divides by 5. The cell has 44 transistors.

| Port | Direction | Notes |
|---|---|---|
| clk | input | q of the second tspc2 |
| sel0, sel1 | input | static, 0 to VDD |
| fb | output | to the PFD and the logic |
| rst | input | active high |
| vdd, vss | supply | |

## Schematics

Both sheets are drawn by function. Each TSPC flop is its three stages from left to right, every stage a stack with its PMOS above its NMOS and the clocked device in its place in the stack. In tspc2 the stages are joined by wires, and qb goes back to stage 1 by label. In div345 the select decode is its own group at the upper left, the four-high stack of flop 1 shows the two parallel pairs side by side with the four pull-down branches and the reset device in a row under it, flops 2 and 3 sit below flop 1, and the fb buffer sits beside flop 2, whose q2b it inverts. Signals between flops go by label. Every device has its size and the reason for it written beside it, with the device name, and a note on each sheet gives the speed figure that the 2-fin flop devices rest on and, in div345, the clock load.

The hand-drawn sheets netlist to the same devices and nets as the generated ones they replace. The old sheets (`git show 2877634:xschem/tspc2.sch` and the same for div345) and the new ones were netlisted with the Makefile's xschem command (`xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -o DIR NAME.sch`), and the device lines of each pair were sorted and compared with `diff`. They were identical, 12 lines for tspc2 and 44 for div345, and so were the `.subckt` lines. Only the pin directions in the `*.PININFO` comment changed, because the ports are now drawn as input and output pins.

The texts beside each device were added later by hand to the sheets' text form. The device lines did not change: both sheets were netlisted before and after with the Makefile's xschem command, and the sorted netlists were compared with `diff`. They were identical apart from the `sch_path` comment, 12 device lines for tspc2 and 44 for div345, and so were the sorted outputs of `make netlists` with the wire loads (20 and 70 lines).

## Results

All figures are schematic. The speed figures come from `benches/blocks/div_tspc2_fmax_tb.sp` and `benches/blocks/div_div345_fmax_tb.sp`. Each one searches upwards from 4 GHz in steps of 25% (15% for tspc2), then from the last pass in steps of 2%. A frequency passes when two runs of four output periods are both within 2% of the expected ratio and the output swings past 10% and 90% of VDD. tspc2 is driven by a 3-fin inverter (like obuf clk_div) and loaded by a second tspc2. div345 is driven by a 4-fin inverter (like the tspc2 output) and loaded by two NAND2 inputs. A figure within one step of the search limit (40 GHz for div345) is a lower bound.

| Corner | tspc2 fmax | div345 fmax M = 3 / 4 / 5 |
|---|---|---|
| tt | 46.6 GHz | 31.6 / 33.6 / ≥ 37.3 GHz |
| ss_cold | 41.3 GHz | 26.3 / 28.5 / 32.3 GHz |
| ss_hot | 34.5 GHz | 23.3 / 24.8 / 27.4 GHz |
| ff_cold | 61.6 GHz | ≥ 37.3 GHz for every M |
| ff_hot | 51.5 GHz | ≥ 37.3 GHz for every M |

At ss_hot tspc2 counts at more than four times the band-0 frequency of the ring at vc_hi (7.80 GHz in `benches/blocks/obuf_ring_tb.sp`), and the input of div345 is a quarter of the ring frequency. With vctrl at VDD the ring reaches 9.71 GHz at ss_hot and 15.70 GHz at ff_cold (rail bench below), still well under the tspc2 figures of those corners.

The chain figures come from `benches/blocks/div_tb.sp`, which runs the whole chain from a 25 ps clock behind 300 Ω and a 3-fin inverter. The ratio was exactly 12, 16 and 20 for every code at 3, 4 and 5 GHz and again at 8 and 12 GHz. The table gives the 3, 4 and 5 GHz runs. The delay is from the clock edge at the chain input to the rising edge of fb, and it moved by less than 0.01 ps over four fb edges in every run.

| Corner | Delay, M = 3 / 4 / 5 | fb rise (10 to 90%) | fb duty M = 3 / 4 / 5 | Chain current at 4 GHz, M = 4 |
|---|---|---|---|---|
| tt | 38.3 / 38.7 / 38.7 ps | 8.0 to 8.3 ps | 33.5 / 50.1 / 40.1% | 8.1 µA |
| ss_cold | 42.9 / 43.4 / 43.4 ps | 8.2 to 8.5 ps | 33.5 / 50.2 / 40.2% | 6.8 µA |
| ss_hot | 48.4 / 49.0 / 49.1 ps | 11.2 to 11.5 ps | 33.6 / 50.2 / 40.2% | 7.5 µA |
| ff_cold | 31.4 / 31.8 / 31.8 ps | 6.3 to 6.5 ps | 33.4 / 50.1 / 40.1% | 9.2 µA |
| ff_hot | 35.7 / 36.3 / 36.3 ps | 8.4 to 8.7 ps | 33.5 / 50.1 / 40.1% | 10.4 µA |

At tt and 4 GHz the two tspc2 stages and div345 draw 8.1 µA together (5.6 µW).

The dynamic nodes also have to hold at low frequency. `benches/blocks/div_slow_tb.sp` runs the same chain from a 1 GHz clock, so div345 runs at 250 MHz and holds its nodes for 2 ns. It divided by exactly 12 and 20 (codes 0 and 2) at every corner, ff_hot being the leakiest. Lower input frequencies were not run.

With the mended obuf in front, the rail bench (`signoff sim signoff/dogpll.toml rail`, band 0 with vctrl at VDD, ratios 12, 16 and 20) counted every feedback period correctly at ss_hot (ring at 9.71 GHz) and at ff_cold (15.70 GHz), rail.misses = 0 at both.

The two tables and the slow-clock runs come from `make block` runs of the final schematics, one corner at a time. The ss_cold, ff_cold and ff_hot rows match, to the digits given, the runs made there before the benches took the block form.

## Problems met

The first divider benches stopped at the operating point with "timestep too small". TSPC stages leave a dynamic node floating at any DC point (stage 2 with clk high and its input low, or stage 3 with clk low), and the solver had nothing to fix it. The benches now ramp the supplies from zero over 50 ps, so the operating point is all zeros and every node is then driven by the transient. Any deck that holds these cells, the whole loop included, needs the same start or an initial condition on those nodes.

In the ngspice control language `>` and `<` in a `let` are taken as output and input redirection, so a comparison such as `let ok = (t3 > 0)` writes a file and breaks the expression. The benches use `gt` and `lt`.

The first speed search started at 1 GHz with a 1 ps step and 4% increments, which took over 10 minutes a corner for div345 alone, because the slow points are the long ones. It now starts at 4 GHz with a coarse and then a fine pass.

In the block form the runner stops a bench at any line that starts with "Error", and ngspice prints one for every `meas` that finds no crossing. The div345 speed search meets that at every frequency it rejects, so its first block runs at tt and ss_hot were refused although the search had finished. Both speed benches now count the rising edges of the output from the vectors first and call `meas` only when the edges it needs are there.
