# cp notes

The pump has one current source a side, switched at its source, and the whole 6-bit trim sits on the reference side. The output current is code x iunit, from 2 uA at code 1 to 126 uA at code 63 with the nominal 2 uA unit. The cell has 51 transistors (32 NMOS, 19 PMOS), six capacitors and one resistor, against 128 transistors for the 5-bit pump it replaces.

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

The pump draws about 120 uA at tt and code 30 while idle (DAC, off legs, dn replica and amplifiers), 85 uW.

## Results

Figures are schematic, from `benches/blocks/cp_tb.sp` run with `make block BENCH=cp_tb CORNER=...` at each corner. The bench has one pump. vctrl is held by a source at vc_lo, vc_mid and vc_hi in turn, with the lpf cell on the same node and the meter between the pump and the node. In each 600 ns step the pump is on up for 100 ns, off for 100 ns and on dn for 100 ns, and the currents are averaged over the last 45 ns of each state. Each code (1, 2, 4, 8, 16, 32, 30, 63) is its own run. iunit comes from a bench stand-in that sources vc_mid/Rp from vdd, with Rp = 222.5 kohm x kr, so it moves with kr and vmid like the bias cell's. One instance line swaps the stand-in for the bias cell. The gate load is the charge drawn through each input over its turn-on edge, divided by VDD. The current error is against code x the measured iunit, and the mismatch is (Iup - Idn) over their mean.

| Corner | iunit (uA) | Icp at code 30 (uA) | Worst current error (%) | Mismatch (%) | Leakage (nA) | upb / dn (fF) | up / dnb (fF) | Idle supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 59.9 | +0.62 (code 1, up) | 0.28 | 0.56 | 4.75 / 4.79 | 0.014 / 0.013 | 121 |
| ss_cold | 1.67 | 49.9 | -0.88 (code 63, dn) | 0.29 | 0.44 | 4.06 / 4.18 | 0.012 / 0.013 | 100 |
| ss_hot | 1.67 | 50.1 | +2.40 (code 1, up) | 1.23 | -2.80 | 4.30 / 4.24 | 0.014 / 0.013 | 100 |
| ff_cold | 2.45 | 73.2 | -0.55 (code 63, dn) | 0.30 | 0.47 | 5.47 / 5.61 | 0.014 / 0.014 | 150 |
| ff_hot | 2.45 | 73.6 | +3.49 (code 1, up) | 1.78 | -4.94 | 5.74 / 5.59 | 0.015 / 0.015 | 151 |

The limits are 5% current error and mismatch, 10 nA leakage and 6 fF a gate input. Leakage is the current at vctrl with both sides off, worst over codes and window, and it is negative where the pump sinks. Up and dnb carry only the 1-fin holds, so the pairs that must match (up with dnb, upb with dn) are within 0.002 fF and 3%.

Worst error over the window by code, up / dn, in %:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | +0.62 / +0.38 | +0.09 / -0.15 | +2.40 / +1.45 | +0.47 / +0.29 | +3.49 / +2.80 |
| 2 | +0.42 / +0.25 | -0.08 / -0.24 | +1.17 / +0.66 | +0.29 / +0.14 | +1.98 / +1.58 |
| 4 | +0.25 / +0.12 | -0.18 / -0.31 | +0.74 / +0.47 | +0.12 / -0.11 | +1.41 / +1.20 |
| 8 | +0.10 / -0.11 | -0.28 / -0.37 | +0.48 / +0.34 | -0.06 / -0.20 | +1.05 / +0.98 |
| 16 | -0.11 / -0.20 | -0.38 / -0.44 | +0.30 / +0.25 | -0.19 / -0.29 | +0.82 / +0.86 |
| 30 | -0.22 / -0.31 | -0.48 / -0.54 | -0.12 / -0.22 | -0.31 / -0.40 | +0.62 / +0.80 |
| 32 | -0.24 / -0.32 | -0.49 / -0.55 | +0.14 / -0.20 | -0.33 / -0.41 | +0.66 / +0.87 |
| 63 | -0.43 / -0.57 | -0.60 / -0.88 | -1.41 / -2.00 | -0.42 / -0.55 | +0.22 / +0.79 |

The hot corners are worst at code 1, where every device runs far below its size. At ff_hot the 96-fin NP18 carries 2.4 uA, only about three times what it leaks at zero gate drive, and the amplifier offsets there are a few mV. The leakage at vc_hi in the hot corners comes through NP17, whose negative gate drive is only VDD - vctrl = 0.15 V.

Not run yet: the bias cell in place of the stand-in (its new ports have not landed), mismatch seeds, short PFD-width pulses (charge per pulse and the kicks on gp and gn), code 0, supply rejection and the whole loop. A run starts from zero with 100 ns supply ramps and every code settles by its first measurement at 750 ns, but a start-up time was not measured on its own.

## Design failures

- Plain source switching leaked 4 to 7 nA a fin at ff_hot, and passive PMOS mirrors lost 8 to 13% of the up current at vc_hi. Both still hold, which is why each side has two switches with a hold and why the replicas are held at vctrl.
- The 48-transistor attempt moved the trim to the reference side but let its legs run at other drain voltages than their diode, so Icp at code 15 came out 7.7% high at tt and 20% high at ff_hot. Here the sum amplifier and N17 hold the legs at the diode voltage.
- The figures in the items below come from development decks of the same netlist before it was drawn, not from cp_tb. A trim switch that is simply off leaked 4 nA a fin at ff_hot, 12% of code 1 over the 62 off fins. Two off switches in series only halved it. The lifts fixed it.
- With fixed tails, the replica amplifiers had offsets of 10 to 20 mV wherever their output sat away from their diode side, which happens at the ends of the code range because gp and gn follow the current logarithmically. At ss_hot, code 63, vc_hi, NP18 is in triode and up fell 6% and dn 12%. Tails on gn fixed it.
- With rep_b compared against vctrl, the two amplifiers' offsets added. The replica drains were 22 mV apart at ff_hot, code 1, and dn was 4.8% high. Comparing rep_b with rep_a brought the worst case to 2.6% in the same deck.
- With 0.5 pF on gn and 10 fF on out_c the dn loop oscillated at ss_cold, code 1 (29% peak to peak, 35 ns period), because two slow poles sat close together. The dominant pole moved to out_c.
- Floors degenerated by 500 kohm on both amplifiers left the pump dead for most of the first microsecond at ss_cold. N20 lost its resistor, and C3 went to vss.
- 44-fin switches loaded upb and dn with 6.0 fF at ff_cold (cp_tb, schematic). 40 fins give 5.6 fF.
- ngspice stopped with 'timestep too small' (a NaN from the device model) just after a dn edge at tt, a few ns after a code change at tt, and during a 10 ns supply ramp at ss_hot (cp_tb, schematic). In a development deck the dn edge kicked dn_mid from 0.65 V to 0.76 V, above VDD, through the switch gates, and without the dn hold the run went through but leaked 80 nA. The bench therefore has breakpoints every 2.5 ps around every edge, one run a code and 100 ns ramps. The whole-loop run will need the same care around the pump's edges.
