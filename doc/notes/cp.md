# cp notes

The pump has one current source a side, switched at its source, and the whole 6-bit trim sits on the reference side. The output current is code x iunit, from 2 uA at code 1 to 126 uA at code 63 with the nominal 2 uA unit. The cell has 53 transistors (33 NMOS, 20 PMOS), seven capacitors and one resistor, against 128 transistors for the 5-bit pump it replaces.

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
- up and dnb carry MOS dummies that copy the other line's switch gates. N33 (80 NMOS fins on up, drain, source and body at vss) copies N30 and N31 on dn, and NP20 (80 PMOS fins on dnb, at vdd) copies NP16 and NP17 on upb. The PFD's up side then drives a PMOS load on its inverter and an NMOS load on its pass gate, exactly as its dn side does, and the gate charge of each pair follows the corners together. Capacitors in their place (4.8 fF each) left the dn switches on 5.4 ps longer than the up switches at ss_hot (pfd notes).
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

The limits are 5% current error and mismatch, 10 nA leakage and 6 fF a gate input. Leakage is the current at vctrl with both sides off, worst over codes and window, and it is negative where the pump sinks. The up / dnb column is from the 4.8 fF capacitor dummies. With the 80-fin MOS dummies cp_tb was rerun at ff_cold only, where it gives up 4.51, upb 5.47, dn 5.61 and dnb 4.50 fF, with 0.48 nA of leakage and the same currents. The dummies sit on the rails and touch no node of the current path, so the current and leakage figures of the other corners stand.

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

Not run yet: the charge at other codes, code 0, supply rejection and the whole loop with the MOS dummies. A run starts from zero with 100 ns supply ramps and every code settles by its first measurement at 750 ns, but a start-up time was not measured on its own.

## Switching charge and the zero-charge phase

With ref and fb aligned, the PFD turns up and dn on together for its reset width, and the pump should deliver no net charge. The project bench `cp_charge` (`signoff sim signoff/dogpll.toml cp_charge --corner C`) drives the pfd cell into the pump with the bias cell and filter, code 30, and vctrl held at vc_lo, vc_mid and vc_hi. It starts from a settled state, steps fb against ref by 0 and ±10 ps, and fits the charge a reference cycle against the phase. The zero-charge phase is where that line crosses zero, and the aligned charge is the charge of the aligned cycle. A positive zero-phase means the loop settles with fb that much late. The slope equals Icp, so there is no dead zone. The bench repeats the three levels over 16 mismatch seeds.

Two things set the zero-charge phase. One is the PFD's switch timing, which pfd_cp_tb now puts within 1.6 ps of on-time difference at every corner (pfd notes). The other is the pump's own switching charge on its source nodes. While a side is on, up_src sits near vdd and dn_src near vss. When the switches open, up_src empties into vctrl through NP18 and dn_src refills from vctrl through N29, each until its output device is off. In a development copy of the charge deck (tt, vc_mid, capacitor dummies) up_src fell from 0.687 V to 0.459 V over the cycle, only 14 mV above vctrl, and dn_src rose from 0.005 V to 0.234 V. Most of that charge moves in the first 50 ps, but the slow tail after the pulse was 0.22 fC on the up side and 0.55 fC on the dn side.

The two nodes do not stop for the same reason. dn_src stops where N29 runs out of gate drive, whatever vctrl is, while up_src stops only because NP18 runs out of drain voltage near vctrl. So the up side gives less charge at vc_hi, and the dn tail grows more in the hot corners, where the subthreshold current is larger. C9 (2.6 fF on dn_src) still sets the balance at the centre of the corners.

Nominal figures from `cp_charge` on the schematic (the nominal part of the bench, and development runs of the same code for the corners marked *):

| Corner | Zero-charge phase vc_lo / vc_mid / vc_hi (ps) | Aligned charge vc_mid (fC) | Slope vc_mid (uA) |
|---|---|---|---|
| tt | -0.43 / -0.10 / +2.28 | +0.003 | 60.3 |
| ss_cold | -1.79 / -1.71 / -0.07 | +0.095 | 49.4 |
| ss_hot | +3.87 / +6.06 / +9.02 | -0.310 | 51.3 |
| ff_cold * | -2.35 / -2.30 / -0.93 | +0.163 | 72.5 |
| ff_hot | +1.12 / +2.54 / +5.71 | -0.189 | 75.9 |

With the capacitor dummies the same bench gave +2.53, +2.87 and +5.31 ps at tt.

Over the 16 mismatch seeds the zero-charge phase spreads by 14.4 ps rms at tt (worst -38.1 ps) 14.9 ps rms at ss_hot (worst +42.6 ps) and 12.4 ps rms at ff_hot (worst +32.8 ps), and by 110 ps rms at ss_cold (worst +311 ps). The spread comes from the pump's DC part, whose up/dn balance falls apart under mismatch, and not from the switching charge. At ff_cold the bench stopped on a NaN of the device model in the settling run of seed 2 (246.75 ns, node iunit), after its nominal part had run, so the ff_cold row above is from a development run of the same code. The aim is within about 3 ps at every corner and vctrl, so that the loop offset stays inside the plan's 5 ps. ss_hot misses at every level and ff_hot at vc_hi. Taken alone, the spread between the cold and hot corners (about 8 ps at vc_mid) cannot be removed by moving C9 or the PFD timing, since each shifts every corner by about the same amount. Each femtofarad on dn_src moves the aligned charge by about -0.18 fC (tt, development deck with the capacitor dummies).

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
- The dummies on up and dnb were first MOS gates with drain, source and body on one rail, and were then replaced by 4.8 fF capacitors (C7, C8) because their internal drain nodes were thought to leave the operating point singular. The capacitors did not follow the gate charge over the corners and left the dn switches on up to 5.4 ps longer than the up switches (ss_hot, pfd notes). The dummies are MOS gates on the rails again. An operating point of the pump and bias cell with them (development deck, tt, code 30, vctrl at 0.445 V) converged through gmin stepping, and the benches and the loop start with uic from preset nodes in any case. Dummies tied to the switch nodes or to the other lines failed (pfd notes).
