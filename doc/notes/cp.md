# cp notes

The pump has one current source a side, switched at its source, and the whole 6-bit trim sits on the reference side. The output current is code x iunit, from 2 uA at code 1 to 126 uA at code 63 with the nominal 2 uA unit. The cell has 51 transistors (32 NMOS, 19 PMOS), nine capacitors and one resistor, against 128 transistors for the 5-bit pump it replaces.

| Port | Direction | Use |
|---|---|---|
| up, upb | in | up switches (upb drives them, up drives the hold) |
| dn, dnb | in | dn switches (dn drives them, dnb drives the hold) |
| trim0 to trim5 | in | static code, 1 to 63 |
| iunit | in | unit current from a PMOS of the bias cell, about 0.2 to 0.3 V at the pin |
| vctrl | out | loop filter node |
| vdd, vss | supply | |

## How it works

We start from iunit. It enters a 2-fin diode (N2) behind N1, a copy of an on trim switch. Six binary legs (N4 to N14, 2^k fins, 1 uA a fin) mirror that diode, and each leg has its own trim switch between the leg and the node sum, so sum sinks code x iunit/2. The legs only copy the diode well if their drains sit at the diode voltage, so a small amplifier with no tail (N15, N16, NP6, NP7) compares sum with iunit and drives the cascode N17. N17 then carries the DAC current up to rep_a at whatever voltage rep_a needs.

The up replica NP9 is half of the output source NP18 and sits behind NP8, a copy of the two up switches. The up amplifier holds rep_a at vctrl by driving gp, so NP9 carries the DAC current under exactly the conditions of NP18, which then carries twice that, code x iunit. NP10 copies NP9 into rep_b, where the dn replica N18 (half of N29, behind N19, a copy of the dn switches) sinks it. The dn amplifier compares rep_b with rep_a and sets gn. The replicas make the DC current independent of vctrl and of whether an output source is saturated, which matters at vc_hi, ss_hot, code 63, where NP18 has only about 0.08 V across it.

Each output source has two switches in series. While a side is off, a 1-fin hold pulls the node between the switches away from vctrl (dn_mid towards vdd, up_mid towards vss), so the inner switch sits at a negative gate drive and blocks the path from vctrl.

A few choices are not obvious:

- An off trim leg is not turned off. Its lift (NP1 to NP5) supplies its current from vdd, so the leg stays above sum and the off trim switch sees a gate drive of -v(sum). Bit 0 has no lift, since its 4 nA at ff_hot is 0.2% of code 2.
- The two replica amplifiers take their tails from gn, so the tail follows the DAC current and each amplifier's diode side stays near its output at every code. N20 (1 fin on iunit) is a start-up floor for the up amplifier, and N24 with R1 is a smaller one for the dn amplifier.
- gn is a diode node (NP15 into N28, a quarter of the DAC current) because no NMOS-input amplifier can pull its output down to gn, which is 0.1 V at ff_hot, code 1, while the inputs sit at vc_hi.
- The dn amplifier compares rep_b with rep_a rather than with vctrl, so NP10 copies NP9 at the same drain voltage and only one amplifier's offset reaches the dn side.
- C3 (0.3 pF on out_c) is the dominant pole of the dn loop and goes to vss, so NP15 starts on at power-up and gn comes up first. C4 on gn stays small (50 fF) to keep the gn pole above the crossover.
- C6 adds 0.15 fF on dn, because the PMOS switch gates on upb carry 0.1 to 0.3 fF more than the NMOS ones on dn.
- C9 (2.6 fF on dn_src) balances the switching charge. When up turns off, up_src still sits near vdd and empties into vctrl through NP18, which adds charge to every up pulse. dn_src does the same in reverse, refilling from vctrl through N29 after a dn pulse, but it had less capacitance. Without C9 the pump delivers +0.45 fC a cycle with ref and fb aligned (tt), about 7.6 ps of Icp at code 30.

The pump draws about 120 uA at tt and code 30 while idle (DAC, off legs, dn replica and amplifiers), 85 uW.

## Results

Figures are schematic, from `benches/blocks/cp_tb.sp` run with `make block BENCH=cp_tb CORNER=...` at each corner. The bench has one pump. vctrl is held by a source at vc_lo, vc_mid and vc_hi in turn, with the lpf cell on the same node and the meter between the pump and the node. In each 600 ns step the pump is on up for 100 ns, off for 100 ns and on dn for 100 ns, and the currents are averaged over the last 45 ns of each state. Each code (1, 2, 4, 8, 16, 32, 30, 63) is its own run. iunit comes from the bias cell at tap 00, with a 2-fin diode on its ifloor output. The gate load is the charge drawn through each input over its turn-on edge, divided by VDD. The current error is against code x the measured iunit, and the mismatch is (Iup - Idn) over their mean.

| Corner | iunit (uA) | Icp at code 30 (uA) | Worst current error (%) | Mismatch (%) | Leakage (nA) | upb / dn (fF) | up / dnb (fF) | Idle supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.02 | 60.4 | +0.61 (code 1, up) | 0.28 | 0.48 | 4.75 / 4.77 | 4.82 / 4.81 | 122 |
| ss_cold | 1.66 | 49.6 | -0.87 (code 63, dn) | 0.28 | 0.45 | 4.06 / 4.20 | 5.29 / 5.29 | 99 |
| ss_hot | 1.68 | 50.5 | +2.38 (code 1, up) | 1.22 | -2.99 | 4.30 / 4.22 | 5.30 / 5.29 | 101 |
| ff_cold | 2.49 | 74.5 | -0.56 (code 63, dn) | 0.30 | 0.48 | 5.47 / 5.61 | 4.34 / 4.34 | 153 |
| ff_hot | 2.52 | 75.9 | +3.43 (code 1, up) | 1.74 | -5.08 | 5.74 / 5.57 | 4.34 / 4.34 | 156 |

The limits are 5% current error and mismatch, 10 nA leakage and 6 fF a gate input. Leakage is the current at vctrl with both sides off, worst over codes and window, and it is negative where the pump sinks. Up and dnb carry the 4.8 fF dummies (C7, C8) and the 1-fin holds, and the pairs that must match (up with dnb, upb with dn) are within 3%.

Worst error over the window by code, up / dn, in %:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | +0.61 / +0.38 | +0.08 / -0.15 | +2.38 / +1.44 | +0.46 / +0.28 | +3.43 / +2.73 |
| 2 | +0.42 / +0.25 | -0.08 / -0.24 | +1.16 / +0.66 | +0.28 / +0.14 | +1.95 / +1.55 |
| 4 | +0.24 / +0.12 | -0.18 / -0.31 | +0.73 / +0.47 | +0.11 / -0.12 | +1.39 / +1.18 |
| 8 | +0.09 / -0.11 | -0.28 / -0.37 | +0.47 / +0.33 | -0.07 / -0.21 | +1.03 / +0.96 |
| 16 | -0.11 / -0.20 | -0.38 / -0.44 | +0.30 / +0.25 | -0.20 / -0.30 | +0.81 / +0.84 |
| 30 | -0.23 / -0.31 | -0.48 / -0.54 | -0.13 / -0.23 | -0.32 / -0.41 | +0.61 / +0.80 |
| 32 | -0.24 / -0.32 | -0.49 / -0.55 | +0.14 / -0.20 | -0.33 / -0.42 | +0.65 / +0.87 |
| 63 | -0.44 / -0.59 | -0.59 / -0.87 | -1.49 / -2.11 | -0.43 / -0.56 | +0.20 / +0.70 |

The hot corners are worst at code 1, where every device runs far below its size. At ff_hot the 96-fin NP18 carries 2.4 uA, only about three times what it leaks at zero gate drive, and the amplifier offsets there are a few mV. The leakage at vc_hi in the hot corners comes through NP17, whose negative gate drive is only VDD - vctrl = 0.15 V.

Not run yet: a mismatch bench (see the matching section for development decks), the charge at lead 0 at vc_lo and vc_hi and at other codes, a project bench for the charge per cycle, code 0, supply rejection and the whole loop. A run starts from zero with 100 ns supply ramps and every code settles by its first measurement at 750 ns, but a start-up time was not measured on its own.

## Matching under threshold mismatch

The cell as drawn misses the plan's matching budget by a wide margin. The figures in this section come from development decks of operating points, not from a project bench: the schematic netlist with mmon=1, an ideal iunit at the corner's nominal vmid/(222.5 kohm x kr), seeds 1 to 16, codes 8, 30 and 60, vctrl held at vc_lo, vc_mid and vc_hi, up held on and then dn held on. Trial sizes were applied to the netlist in those decks and have not been drawn.

| Deck (tt unless named) | Current error, rms (%) | Up/dn mismatch, rms (%) |
|---|---|---|
| cell as drawn | 71.5 | 38.4 |
| drawn, mismatch on the DAC, sum amplifier and N17 only | 53.6 | 1.0 |
| drawn, mismatch on NP9 and NP18 only | 10.4 | 4.7 |
| drawn, mismatch on N18 and N29 only | 11.8 | 16.8 |
| drawn, mismatch on NP10 only | 6.2 | 7.3 |
| drawn, mismatch on the two replica amplifiers | 2.9 and 7.0 | 5.0 and 10.1 |
| degenerated DAC (below), mismatch on the DAC group only | 1.5 | 0.1 |

The degenerated DAC runs every leg at 1/64 uA a fin with the same drop across its source resistor: the reference diode N2 has 128 fins over 60 kohm x kr, leg k has 64 x 2^k fins over 120 kohm x kr / 2^k, the sum amplifier inputs N15 and N16 are copies of the reference (128 fins over 60 kohm x kr), its mirror NP6 and NP7 has 64 fins over 60 kohm x kr, and N17 has 128 fins. The iunit pin sits at 0.259 V (tt), 0.304 V (ss_cold) and 0.194 V (ff_hot), nearly where it was. The sum node follows the pin, and it must stay below vc_lo by the drop of N17, which is what holds the degeneration to about 0.12 V. With this DAC alone the whole pump still spreads 29.7% rms at code 8 (tt) and 23.9% (ff_hot), because the output copies are untouched.

The output copies are the limit. In weak inversion a copy's error is the pair's threshold spread over n kT/q, so NP18 against NP9 needs several thousand fins a device to reach 1% at code 8. Resistive degeneration cannot help much at code 8, because its drop scales with the code and the up side has only 0.15 V at vc_hi, so a resistor that fits code 60 gives under 10 mV at code 8. Fins are limited too, from the other end: at ff_hot a PMOS leaks about 3 nA a fin at zero gate drive, so with NP18 at 768 fins and NP9 at 384, gp reaches vdd at code 1 and the pump sources +110% there. The original 96 fins already give +3.4%. With the amplifier pairs at 16 fins their inputs sit at low density, the tails rise with vctrl, and at vc_hi, code 60 gn and gp run out of range (dn -17% at ff_hot). The 1-fin pairs are there for that headroom.

Meeting the budget needs output devices that run at one current density whatever the code, for example output sources split into binary segments that the trim code selects, each with its own resistor scaled to its weight like the DAC legs, so that the degeneration drop stays about 0.1 V at every code and code 1 runs at a usable density. That change moves the trim to the output side, changes the switching nodes and adds transistors, so it has not been made here.

## Switching charge with aligned edges

With ref and fb aligned, the PFD turns up and dn on together for its reset width, and the pump should deliver no net charge. We measure the charge into vctrl in each 4 ns reference cycle with the pfd cell driving the pump, code 30, vctrl held at vc_mid and the bias cell supplying iunit. Every node of the bias cell and pump, vdd included, is preset from a 2 us settling run of the two cells with the pump idle, and the figure is the tenth cycle after the first edge. The time is that charge over the corner's own Icp at code 30 from cp_tb. The goal is 0.3 fC (5 ps at 60 uA).

These figures are schematic, from development decks (pfd and pump, lead 0, 2.5 ps maximum step), not from a project bench.

| Corner | C9 = 2.6 fF (fC) | C9 = 2.6 fF (ps) | C9 = 2.2 fF (fC) | No C9 (fC) |
|---|---|---|---|---|
| tt | +0.089 | +1.5 | +0.155 | +0.455 |
| ss_cold | +0.146 | +2.9 | +0.205 | not run |
| ss_hot | -0.247 | -4.9 | -0.162 | not run |
| ff_cold | +0.249 | +3.3 | +0.301 | not run |
| ff_hot | -0.063 | -0.8 | +0.012 | not run |

Each femtofarad on dn_src moves the net charge by about -0.18 fC (tt). The spread between ss_hot and ff_cold is 0.5 fC, so 2.6 fF centres it, but the margin at those two corners is only 0.05 fC. Note that the figures are still drifting at the tenth cycle by about 0.01 fC a cycle at ss_hot and ff_cold, so a longer run may put them past 0.3 fC. The PFD's own timing (about 4.7 ps of on-time difference in pfd_cp_tb) is not included here and adds to these figures in the loop.

## Start from preset nodes

The whole-loop run starts with uic from node voltages of a settling run, and vdd is not among the preset nodes. ngspice then charges every capacitor as if vdd were 0 V at the first time point. C2 holds gp 0.43 V below vdd, so the first point puts gp at vdd + 0.43 V = 1.13 V (tt), NP9 and NP18 turn off, and sum and rep_a collapse to 0 V. The up amplifier can only pull gp back at its tail current, about 5 uA into 0.5 pF, so with a 400 ps lead the pump sinks about -4.6 fC a cycle for the first 7 cycles instead of sourcing +24.2 fC (tt). With v(vdd) preset as well, the charge is within 1.5% of the tenth cycle from the first cycle on at every corner run. The figures below come from development decks of the schematic with the bias cell, pfd and pump (code 30, vc_mid, 400 ps lead), in fC a cycle.

| Corner | vdd not preset, 2nd cycle | vdd not preset, 10th cycle | vdd preset, 1st cycle | vdd preset, 10th cycle |
|---|---|---|---|---|
| tt | -4.62 | +1.84 | +24.13 | +24.18 |
| ss_cold | -4.23 | -3.75 | +19.64 | +19.91 |
| ff_hot | -3.86 | +13.29 | +30.15 | +30.10 |

The tt preset run had C9 at 2.2 fF and its entry in the third column is the second cycle. The other runs had C9 at 2.6 fF.

The bias cell has the same hazard. Its nodes og and vcas start at 1.21 V and 1.08 V, and the iunit pin falls from 0.258 V to 0.208 V over the first 30 ns, so a pump that recovered at once would still deliver the wrong charge there.

Returning C2 to rep_src instead of vdd removes the pump's own part of the kick, but it failed in cp_tb (see below), so C2 still returns to vdd. The slow recovery of gp from a large upset remains. A supply step or a precharge event that moves gp by 0.3 V takes about 30 ns to settle at 5 uA into 0.5 pF.

## Design failures

- Plain source switching leaked 4 to 7 nA a fin at ff_hot, and passive PMOS mirrors lost 8 to 13% of the up current at vc_hi. Both still hold, which is why each side has two switches with a hold and why the replicas are held at vctrl.
- The 48-transistor attempt moved the trim to the reference side but let its legs run at other drain voltages than their diode, so Icp at code 15 came out 7.7% high at tt and 20% high at ff_hot. Here the sum amplifier and N17 hold the legs at the diode voltage.
- The figures in the items below come from development decks of the same netlist before it was drawn, not from cp_tb. A trim switch that is simply off leaked 4 nA a fin at ff_hot, 12% of code 1 over the 62 off fins. Two off switches in series only halved it. The lifts fixed it.
- With fixed tails, the replica amplifiers had offsets of 10 to 20 mV wherever their output sat away from their diode side, which happens at the ends of the code range because gp and gn follow the current logarithmically. At ss_hot, code 63, vc_hi, NP18 is in triode and up fell 6% and dn 12%. Tails on gn fixed it.
- With rep_b compared against vctrl, the two amplifiers' offsets added. The replica drains were 22 mV apart at ff_hot, code 1, and dn was 4.8% high. Comparing rep_b with rep_a brought the worst case to 2.6% in the same deck.
- With 0.5 pF on gn and 10 fF on out_c the dn loop oscillated at ss_cold, code 1 (29% peak to peak, 35 ns period), because two slow poles sat close together. The dominant pole moved to out_c.
- Floors degenerated by 500 kohm on both amplifiers left the pump dead for most of the first microsecond at ss_cold. N20 lost its resistor, and C3 went to vss.
- 44-fin switches loaded upb and dn with 6.0 fF at ff_cold (cp_tb, schematic). 40 fins give 5.6 fF.
- With C2 returned to rep_src, cp_tb at ss_cold stopped with 'timestep too small' at 540 ns in the code 32 run (trouble with node en, schematic). In that run the pump sits dead from power-up until about 530 ns, with gp near vdd and sum at 0 V, while gp slews down at about 1.2 mV/ns, and the run stops as sum and rep_a come back within a few ns. The same deck with C2 to vdd and C9 in place runs through. C2 went back to vdd.
- ngspice stopped with 'timestep too small' (a NaN from the device model) just after a dn edge at tt, a few ns after a code change at tt, and during a 10 ns supply ramp at ss_hot (cp_tb, schematic). In a development deck the dn edge kicked dn_mid from 0.65 V to 0.76 V, above VDD, through the switch gates, and without the dn hold the run went through but leaked 80 nA. The bench therefore has breakpoints every 2.5 ps around every edge, one run a code and 100 ns ramps. The whole-loop run will need the same care around the pump's edges.
- The degenerated DAC with NP18 at 384 and 1536 fins (replicas and N29 scaled with it, N29 degenerated by 1.5 kohm x kr and NP18 by 0.5 kohm x kr) brought the spread at tt to 6.8% and 4.0% rms, but at ff_hot and ss_hot code 1 the sources leak more than code x iunit at zero gate drive (+110% at 768 fins, ff_hot). N17 at 512 fins had the same fault, since the sum amplifier could not pull cas_gate below its degenerated input's source. N17 went to 128 fins and the output devices back to their drawn sizes (development decks, not drawn).
- The degenerated DAC alone, with the output side as drawn, gave +4.4% at ff_hot, code 1 (development deck, nominal), against +3.4% drawn. It was not drawn, since it is worse than the cell at that point and does not fix the output copies.
- Degenerating the gn diode and the tails (N28, N21, N25 with N29) needed the diode and tails at the density of N29, otherwise gn could not rise far enough at code 60, vc_hi (dn -25% at tt). With the output at 64 fins the dn loop then sat 35% high at ff_hot, code 1.
