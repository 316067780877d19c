# cp notes

The pump has one current source a side, switched at its source, and the whole 6-bit trim sits on the reference side. The output current is code x iunit, from 2 uA at code 1 to 126 uA at code 63 with the nominal 2 uA unit. The cell has 53 transistors (33 NMOS, 20 PMOS), seven capacitors and twelve resistors, against 128 transistors for the 5-bit pump it replaces.

| Port | Direction | Use |
|---|---|---|
| up, upb | in | up switches (upb drives them, up drives the hold) |
| dn, dnb | in | dn switches (dn drives them, dnb drives the hold) |
| trim0 to trim5 | in | static code, 1 to 63 |
| iunit | in | unit current from a PMOS of the bias cell, about 0.2 to 0.3 V at the pin |
| vctrl | out | loop filter node |
| vdd, vss | supply | |

## How it works

We start from iunit. It enters the diode N2 (128 fins over R2, 60 kohm x kr) behind N1, a copy of an on trim switch. Six binary legs (N4 to N14, 64 x 2^k fins over 120 kohm x kr / 2^k) mirror that diode, and each leg has its own trim switch between the leg and the node sum, so sum sinks code x iunit/2. Every leg runs at the diode's 1/64 uA a fin with the same 0.12 V across its resistor, so the legs match like wide degenerated devices rather than like 1- and 2-fin copies. The legs only copy the diode well if their drains sit at the diode voltage, so a small amplifier with no tail (N15, N16, NP6, NP7) compares sum with iunit and drives the cascode N17. N15 and N16 are copies of the diode with their own 60 kohm, and NP6 and NP7 are 64 fins over 60 kohm. N17 then carries the DAC current up to rep_a at whatever voltage rep_a needs.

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

## Sizes

| Devices | Fins | Resistor (x kr) | Reason |
|---|---|---|---|
| N1 | 2 | | on copy of the trim switches at 1 uA a fin |
| N2 | 128 | R2, 60 kohm | unit diode at 1/64 uA a fin, 0.12 V across R2 |
| N3, N5, N7, N9, N11, N13 | 1, 2, 4, 8, 16, 32 | | trim switches at 1 uA a fin |
| N4, N6, N8, N10, N12, N14 | 64, 128, 256, 512, 1024, 2048 | R3 to R8, 120 kohm / 2^k | legs at the diode's density and drop |
| NP1 to NP5 | 1, 1, 1, 1, 2 | | lifts of the off legs |
| N15, N16 | 128 | R9, R10, 60 kohm | sum amplifier inputs, copies of N2 |
| NP6, NP7 | 64 | R11, R12, 60 kohm | sum amplifier mirror |
| N17 | 128 | | cascode; 512 fins leaked past code 1 at ff_hot |
| NP8, N19 | 20, 10 | | on copies of the switches |
| NP9, NP10 | 48 | | up replica and its copy into rep_b |
| N18 | 16 | | dn replica |
| NP11, NP12 / N22, N23 / N20, N21 | 2 / 1 / 1, 2 | | up amplifier |
| NP13, NP14 / N26, N27 / N24, N25 | 1 / 1 / 1, 2 | R1, 100 kohm | dn amplifier |
| NP15, N28 | 4 | | gn diode at I_DAC/4 |
| NP16, NP17 / N30, N31 | 40 | | switches |
| NP18, N29 | 96, 32 | | output sources |
| NP19, N32 | 1 | | holds |

## Results

Figures are schematic, from `benches/blocks/cp_tb.sp` (cell with the degenerated DAC) run with `make block BENCH=cp_tb CORNER=...` at each corner. The bench has one pump. vctrl is held by a source at vc_lo, vc_mid and vc_hi in turn, with the lpf cell on the same node and the meter between the pump and the node. In each 600 ns step the pump is on up for 100 ns, off for 100 ns and on dn for 100 ns, and the currents are averaged over the last 45 ns of each state. Each code (1, 2, 4, 8, 16, 32, 30, 63) is its own run. iunit comes from the bias cell at tap 00, with a 2-fin diode on its ifloor output. The gate load is the charge drawn through each input over its turn-on edge, divided by VDD. The current error is against code x the measured iunit, and the mismatch is (Iup - Idn) over their mean.

| Corner | iunit (uA) | Icp at code 30 (uA) | Worst current error (%) | Mismatch (%) | Leakage (nA) | upb / dn (fF) | up / dnb (fF) | Idle supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 59.9 | +0.86 (code 1, up) | 0.56 | 0.48 | 4.75 / 4.77 | 3.70 / 3.83 | 118 |
| ss_cold | 1.65 | 49.4 | -0.58 (code 63, dn) | 0.50 | 0.45 | 4.07 / 4.21 | 3.16 / 3.21 | 98 |
| ss_hot | 1.65 | 49.9 | +3.20 (code 1, up) | 1.37 | -2.99 | 4.30 / 4.22 | 3.17 / 3.46 | 99 |
| ff_cold | 2.46 | 74.0 | +1.15 (code 1, up) | 0.99 | 0.49 | 5.47 / 5.61 | 4.51 / 4.50 | 149 |
| ff_hot | 2.48 | 75.5 | +5.12 (code 1, up) | 2.14 | -5.08 | 5.74 / 5.57 | 4.44 / 4.77 | 151 |

These runs have the regulated bias cell, N20 at 2 fins and the 80-fin MOS dummies on up and dnb. The limits are 5% current error and mismatch, 10 nA leakage and 6 fF a gate input, so ff_hot misses at code 1 by 0.12 points (cp_tb reports the miss). Leakage is the current at vctrl with both sides off, worst over codes and window, and it is negative where the pump sinks.

Worst error over the window by code, up / dn, in %, from the earlier runs with N20 at 1 fin and the capacitor dummies (ff_cold stopped on a NaN there):

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | +0.63 / +0.40 | +0.35 / +0.13 | +2.69 / +2.10 | - | +4.29 / +3.96 |
| 2 | +0.46 / +0.29 | +0.24 / -0.05 | +1.63 / +1.43 | - | +2.88 / +2.71 |
| 4 | +0.32 / +0.19 | +0.13 / -0.10 | +1.30 / +1.22 | - | +2.34 / +2.29 |
| 8 | +0.20 / +0.12 | +0.03 / -0.15 | +1.09 / +1.07 | - | +2.00 / +2.03 |
| 16 | +0.11 / +0.08 | -0.11 / -0.21 | +0.94 / +0.96 | - | +1.77 / +1.87 |
| 30 | +0.06 / -0.13 | -0.16 / -0.29 | +0.74 / +0.82 | - | +1.54 / +1.78 |
| 32 | +0.06 / -0.14 | -0.17 / -0.30 | +0.77 / +0.86 | - | +1.58 / +1.84 |
| 63 | -0.22 / -0.37 | -0.29 / -0.58 | -0.99 / -1.67 | - | +1.15 / +1.53 |

The hot corners are worst at code 1, where every device runs far below its size. At ff_hot the 96-fin NP18 carries 2.4 uA, only about three times what it leaks at zero gate drive, and the amplifier offsets there are a few mV. The leakage at vc_hi in the hot corners comes through NP17, whose negative gate drive is only VDD - vctrl = 0.15 V.

Not run yet: the charge at other codes, code 0, supply rejection and the whole loop with the MOS dummies. A run starts from zero with 100 ns supply ramps and every code settles by its first measurement at 750 ns, but a start-up time was not measured on its own.

## Matching under threshold mismatch

The plan's budget is 3.3% rms current error and 1.7% rms up/dn mismatch over 16 seeds, codes 8, 30 and 60 and vctrl at vc_lo, vc_mid and vc_hi, with the bias cell included. The cell misses it by a wide margin, even with the degenerated DAC. The output copies now set the spread.

Figures from `cp_match` (schematic, `signoff sim signoff/dogpll.toml cp_match --corner ...`), with the regulated bias cell, N20 at 2 fins and the MOS dummies. Retries count runs repeated at a shorter step after a NaN of the device model, or with longer holds.

| Corner | Current error, rms / worst (%) | Up/dn mismatch, rms / worst (%) | iunit, rms (%) | Nominal error, worst (%) | Leakage (nA) | Retries |
|---|---|---|---|---|---|---|
| tt | 18.8 / -74.5 | 28.1 / 135 | 0.54 | 0.65 | 0.42 | 2 |
| ss_cold | 21.5 / -87.2 | 31.8 / 162 | 0.57 | 0.97 | 0.32 | 6 |
| ss_hot | 16.6 / -63.1 | 25.6 / 110 | 0.85 | 3.12 | 3.20 | 1 |
| ff_cold | 21.8 / -81.2 | 31.0 / 147 | 0.52 | 0.82 | 0.34 | 7 |
| ff_hot | 16.8 / 54.3 | 23.9 / 102 | 1.14 | 5.40 | 5.23 | 0 |

With the earlier bias cell, whose copies spread iunit by about 8% rms, the same bench gave 20.4, 17.2 and 18.1% rms current error at tt, ss_hot and ff_hot. The bias cell's share is now about 1% rms, so the pump's output copies set almost all of the spread. The worst samples have one side nearly dead at vc_hi (an up/dn mismatch over 100%).

The nominal error is against code x vmid/Rp over codes 1 to 63, so it carries the bias cell's own error, now +0.26% at ff_hot. At ff_hot it is code 1, where cp_tb gives +5.1% against the measured unit with N20 at 2 fins (+4.3% with 1 fin), so the row misses there.

With the earlier bias cell the unit alone spread about 8% rms. The pump alone, with an ideal iunit at vmid/(222.5 kohm x kr) of the corner, comes from development decks of operating points over the same seeds, codes and vctrl levels (up held on, then dn held on):

| Deck (tt, ideal iunit) | Current error, rms (%) | Up/dn mismatch, rms (%) |
|---|---|---|
| vc_lo and vc_mid, codes 8, 30 and 60 | 22.0 | 23.4 |
| code 8 alone | 29.7 | 31.7 |
| code 60 alone | 14.3 | 15.1 |

At vc_hi several seeds settled into the state with the pump dead (-99%) or did not converge in these decks, so vc_hi is left out here. The transient bench does not have that trouble. The other corners were not run with these decks.

### First attempt: degenerated DAC (drawn)

Development decks at tt with mismatch on one group at a time gave these shares of the spread, before and after the DAC was degenerated:

| Mismatch on (tt) | Current error, rms (%) | Up/dn mismatch, rms (%) |
|---|---|---|
| whole cell, DAC with 1- and 2-fin legs | 71.5 | 38.4 |
| DAC, sum amplifier and N17 only, as before | 53.6 | 1.0 |
| DAC group only, degenerated | 1.5 | 0.1 |
| NP9 and NP18 only | 10.4 | 4.7 |
| N18 and N29 only | 11.8 | 16.8 |
| NP10 only | 6.2 | 7.3 |
| up and dn replica amplifiers | 2.9 and 7.0 | 5.0 and 10.1 |

The degenerated DAC costs no transistor and no switching speed, and it is the drawn cell. The sum node follows the iunit pin and must stay below vc_lo by the drop of N17, which holds the degeneration to about 0.12 V. The iunit pin sits at 0.259 V (tt), 0.304 V (ss_cold and ff_cold) and 0.194 V (ss_hot and ff_hot) with the ideal unit.

### Second attempt: stacked copies (not drawn)

A series stack of devices with one gate matches like the sum of its fins, because in weak inversion each device acts as a resistance proportional to exp(Vt/(n kT/q))/fins and the stack's current follows their sum. A stack of k equal devices of N fins therefore matches like k x N fins and leaks like a device k times longer, while the switched source node sees only the first device. We replaced NP18, NP9, NP10, N29, N18, the gn diode N28 and the tails N21 and N25 by stacks of four, with the first device of each at its drawn size, and enlarged the amplifier pairs. That is 75 transistors. Development decks, tt, ideal iunit:

| Trial | Upper devices (fins) | Pairs N22, N23 / N26, N27 | Current error, rms (%) | Up/dn mismatch, rms (%) | Nominal, worst (%) |
|---|---|---|---|---|---|
| equal stacks | as the first | 1 / 1 | 9.1 | 7.7 | -8.0 (tt, code 63, vc_hi, up) |
| stacks at 2x | NP18 192, NP9 96, N29 64 | 4 / 4 | 5.9 | 5.5 | -9.6 (ss_hot, code 63, vc_hi, up) |
| up side at 4x | NP18 384, NP9 192, N29 64 | 3 / 4 | 7.3 | 5.9 | -4.7 (ss_hot, code 63, vc_hi, up) |

In the last trial the shares at codes 8 and 60 were 5.3% (up stacks), 2.5% (NP10), 3.9% (dn stacks), 1.9% and 1.3% (the two amplifiers) and 1.6% (DAC) rms current error. The stacks need more gate drive, so at vc_hi the up amplifier runs out of range unless the upper devices are wide, and wide upper devices leave the narrow first device to dominate the match. In transient the trial failed outright, which is why it was not kept (see the design failures).

### Third attempt: replicas and amplifiers sized for matching (not drawn)

Here we left NP18, N29 and the switches as drawn and resized the static devices of the two replica loops, so that each copy's error is set mostly by the switched device. The DAC legs, trim switches and lifts went to four times their fins with a quarter of the leg resistance, so every leg keeps its density and its 0.12 V drop and sum sinks 2 x code x iunit. N17, NP8, NP9, NP10, N18 and N19 went to four times their fins. NP9 and NP10 are then each twice NP18 at twice its current, and N18 is twice N29. The up amplifier pair N22/N23 went to 4 fins. The dn amplifier pair N26/N27 went to 16 fins with 8-fin loads, and to keep out_c above tail_c at vc_hi, NP15 went to 128 fins at the loads' density, N28 to 64 fins (2 x code x iunit at N29's density) and the dn tail N25 to 8 fins. The cell keeps its 53 transistors, and its idle supply at code 30 rises from 118 to 560 uA at tt (cp_tb, schematic of the trial).

Development decks ran the cp_match code at tt over the 16 seeds, codes 8, 30 and 60 and the three vctrl levels, with the bias cell and its mismatch included:

| Trial (tt) | Current error, rms / worst (%) | Up/dn mismatch, rms / worst (%) |
|---|---|---|
| drawn cell (cp_match) | 18.8 / -74.5 | 28.1 / 135 |
| DAC and replicas at 4x, amplifiers as drawn | 15.7 / -79.2 | 25.4 / 144 |
| the same with both amplifier pairs at 16 fins | nominal -4.4% (up) and -12.8% (dn) at code 63, vc_hi | |
| DAC and replicas at 4x, up pair at 4 fins, dn pair and loads at 16 fins, NP15 at 256 fins | 11.9 / -31.8 | 17.0 / 45.8 |
| final trial: dn loads at 8 fins, NP15 at 128, N28 at 64 and N25 at 8 fins (cp_match, schematic of the trial) | 11.9 / -32.0 | 17.0 / 46.1 |

Two larger steps were run on fewer seeds. With N29 at 96 fins (N18, N28 and the tails scaled with it) the first 10 seeds gave 8.9% and 11.9% rms against 10.6% and 16.0% for the same seeds at 32 fins. With the DAC and replicas at 16 times instead of 4 the first 4 seeds gave 9.5% and 16.5% against 11.7% and 18.3%, and 7.7% and 12.4% with N29 at 96 fins as well. At 16 times every sample stopped once on a NaN and ran at a shorter step, so a sample took three times as long.

Shares of the final trial's spread, from development decks at tt over the same 16 seeds with mismatch on one group at a time (and none in the bias cell). The draws of every device are those of the whole-cell runs.

| Mismatch on (tt, final trial) | Current error, rms (%) | Up/dn mismatch, rms (%) |
|---|---|---|
| NP18 only | 4.2 | 5.7 |
| N29 only | 9.0 | 12.7 |
| replicas NP9, NP10 and N18 | 6.5 | 7.1 |
| up amplifier (N22, N23, NP11, NP12) | 2.4 | 3.9 |
| dn amplifier (N26, N27, NP13, NP14) | 1.3 | 1.5 |
| DAC, sum amplifier and N17 | 1.7 | 0.2 |
| the rest (switches and their copies, gn diode, tails, floors, holds, dummies) | 0.3 | 0.4 |

The amplifiers' shares fell from 2.9% and 7.0% (current) to 2.4% and 1.3%, and the dn amplifier's up/dn share from 10.1% to 1.5%. The switched devices now set most of the spread, but the replicas still add 6.5%, since NP9 and NP10 (192 fins each) and N18 (64 fins) are only twice the size of their output devices.

The final trial was drawn in the schematic and run through the benches. cp_tb passed at four corners and stopped at power-up at ff_cold (see the design failures), so the lock bench was not run and the cell stays as it was.

| Corner | cp_tb worst current error (%) | cp_tb mismatch (%) | cp_tb leakage (nA) | cp_tb upb / dn (fF) | Idle supply (uA) |
|---|---|---|---|---|---|
| tt | +0.80 (code 1, up) | 0.64 | 0.48 | 4.75 / 4.78 | 560 |
| ss_cold | +0.42 (code 1, up) | 0.52 | 0.44 | 4.07 / 4.18 | 465 |
| ss_hot | +3.16 (code 1, up) | 1.05 | -2.97 | 4.30 / 4.22 | 468 |
| ff_cold | stopped at 102.5 ns in the code 8 run | | | | |
| ff_hot | +4.99 (code 1, up) | 1.33 | -5.07 | 5.74 / 5.57 | 706 |

cp_match on the trial cell (`signoff sim signoff/dogpll.toml cp_match --corner ...`, schematic of the trial) was run at three corners, against the drawn cell's figures in the table above:

| Corner | Current error, rms / worst (%) | Up/dn mismatch, rms / worst (%) | Nominal error, worst (%) | Leakage (nA) | Retries |
|---|---|---|---|---|---|
| tt | 11.9 / -32.0 | 17.0 / 46.1 | 0.82 | 0.40 | 1 |
| ss_hot | 9.7 / -24.4 | 13.7 / 37.0 | 3.08 | 2.82 | 3 |
| ff_hot | 10.2 / 24.1 | 13.7 / 36.7 | 5.27 | 5.21 | 0 |

The cold corners were not run with cp_match, since cp_tb had already stopped at ff_cold.

The switching charge moved little. The charge bench's nominal part, run on the trial netlist as development runs (code 30, C9 at 2.6 fF), gave zero-charge phases at vc_lo / vc_mid / vc_hi of +0.39 / +0.82 / +1.65 ps at tt (-0.34 / -0.07 / +1.45 ps for the drawn cell in the same runs), -1.68 / -1.67 / -1.39 ps at ss_cold, +3.74 / +5.05 / +7.04 ps at ss_hot and -0.05 / -0.14 / +0.53 ps at ff_cold. With C9 at 2.4 fF, ss_hot came out +3.20 / +4.56 / +6.49 ps and ff_hot +2.40 / +3.77 / +5.17 ps. The fitted slope at tt rose from about 87 uA for the drawn cell to 112 uA, following the 4x replicas (113 uA with the amplifiers as drawn, 87 uA with the amplifiers changed alone). These runs used the charge bench before it waited out the start from preset nodes, and its slope was then high because the pump's replica loops were still recovering from the kick of the first time point (charge notes). Larger replicas take a larger kick, which fits the higher slope, but the trial was not run with the present bench, so its phases above carry the same start error.

N29 at 96 fins was tried at tt for the charge as well. Without C9 the zero-charge phase was -4.12 / -3.75 / -3.48 ps, and with C9 at 2.3 fF it was -1.03 / -0.68 / +1.07 ps, so the larger N29 still needs a C9 of about the drawn size. It was not kept because it raised code 1 at ff_hot (see the design failures).

### Floor

In weak inversion a copy's error is the pair's threshold difference over n kT/q, about 40 mV in these decks (from the NP9 and NP18 share above). With 25 mV/sqrt(fins) a device, a copy at a ratio of 2 needs 25 mV x sqrt(3/N) = 0.4 mV for 1%, so N is about 12000 fins for the larger device. A plain device cannot get there, because at ff_hot a PMOS leaks about 3 nA a fin at zero gate drive and code 1 is only 2.5 uA. NP18 at 768 fins already sourced +110% at code 1. A stack avoids the leakage, but with its first device held at the drawn size it matches at best like about five times that device (N29 about 150 fins, NP18 about 450), which leaves several percent a copy.

With the replicas large, as in the third attempt, only the switched device is left. NP18 at 96 fins spreads by 25 mV / sqrt(96) = 2.6 mV, about 6.4% of its current, and N29 at 32 fins by 4.4 mV, about 11%, so the up/dn mismatch cannot fall below about 13% rms with the drawn output devices, against the plan's 1.7%. A single device needs (25 mV / 0.4 mV)^2, about 3900 fins, for 1%. The bounds on the switched devices are these:

- Leakage at code 1, ff_hot. At about 3 nA a fin (PMOS) and 4 to 7 nA a fin (NMOS) at zero gate drive, 3900 fins leak 12 to 27 uA against the 2.5 uA of code 1. Keeping the zero-drive current below a third of code 1 holds NP18 to about 270 fins and N29 to about 120 to 200 fins, which is still 3.8% and 4.5 to 5.8% a side. In the runs N29 at 96 fins already moved code 1 at ff_hot by 1.1 points (dn side, vc_hi).
- Source-node charge. up_src and dn_src each dump or refill a charge that grows with the fins of their output device, and C9 balances the two sides at one corner only. The spread between corners is set by the dn tail's refill below threshold (-1.39 ps at ss_cold against +7.04 ps at ss_hot at vc_hi, third attempt), so a larger NP18 adds switching charge that no fixed capacitor follows over the corners. At tt, N29 at 96 fins with C9 at 2.3 fF left the zero-charge phase within about 1 ps of the 4x trial with N29 at 32 fins and C9 at 2.6 fF.

The up side cannot be degenerated. Resistive degeneration helps only while its drop is a few n kT/q at the lowest budget code (code 8), so at code 63 the drop would be eight times that, more than the 0.15 V between vdd and vc_hi that the two switches and NP18 share.

### Open: other architectures

The figures suggest that the pump current has to be made by devices that are not copied in weak inversion at all, which would be a new architecture and has not been tried. Two directions:

- Build the dn side from the degenerated DAC itself. The DAC's legs already match to about 1.5%, and vctrl never falls below 0.34 V, so a second set of legs (or the same legs switched between sum and the dn output) can sink code x iunit directly, degenerated like the DAC, with no gn copy.
- Null the up/dn difference with a slow servo that compares the two output currents (for example through the replica at vctrl) and trims the up side, which the current copies cannot do open loop.

Either needs the switching charge, the start from preset nodes and the loop stability checked again, since all of them depend on the output devices.

## Switching charge and the zero-charge phase

With ref and fb aligned, the PFD turns up and dn on together for its reset width, and the pump should deliver no net charge. The charge bench (`make charge CORNER=C`, run through `signoff sim ... cp_charge` while it was a signoff bench) drives the pfd cell into the pump with the bias cell and filter, code 30, and vctrl held at vc_lo, vc_mid and vc_hi. It starts from a settled state, steps fb against ref by 0 and ±10 ps, and fits the charge a reference cycle against the phase. The zero-charge phase is where that line crosses zero, and the aligned charge is the charge of the aligned cycle. A positive zero-phase means the loop settles with fb that much late. The slope equals Icp, so there is no dead zone. The bench repeats the three levels over 16 mismatch seeds.

Two things set the zero-charge phase. One is the PFD's switch timing, which pfd_cp_tb now puts within 1.6 ps of on-time difference at every corner (pfd notes). The other is the pump's own switching charge on its source nodes. While a side is on, up_src sits near vdd and dn_src near vss. When the switches open, up_src empties into vctrl through NP18 and dn_src refills from vctrl through N29, each until its output device is off. In a development copy of the charge deck (tt, vc_mid, capacitor dummies) up_src fell from 0.687 V to 0.459 V over the cycle, only 14 mV above vctrl, and dn_src rose from 0.005 V to 0.234 V. Most of that charge moves in the first 50 ps, but the slow tail after the pulse was 0.22 fC on the up side and 0.55 fC on the dn side.

The two nodes do not stop for the same reason. dn_src stops where N29 runs out of gate drive, whatever vctrl is, while up_src stops only because NP18 runs out of drain voltage near vctrl. So the up side gives less charge at vc_hi, and the dn tail grows more in the hot corners, where the subthreshold current is larger. C9 (2.6 fF on dn_src) still sets the balance at the centre of the corners.

Nominal figures from the charge bench (`make charge CORNER=X`, the present bench with its 300 ns wait, schematic):

| Corner | Zero-charge phase vc_lo / vc_mid / vc_hi (ps) | Aligned charge vc_mid (fC) | Slope vc_mid (uA) |
|---|---|---|---|
| tt | -0.39 / -0.07 / +2.25 | +0.008 | 60.4 |
| ss_cold | -1.83 / -1.77 / -0.18 | +0.094 | 49.5 |
| ss_hot | +3.88 / +6.09 / +9.09 | -0.310 | 50.7 |
| ff_cold | -2.27 / -2.27 / -0.96 | +0.167 | 72.6 |
| ff_hot | +1.10 / +2.50 / +5.63 | -0.186 | 76.1 |

With the capacitor dummies an earlier version of the bench gave +2.53, +2.87 and +5.31 ps at tt.

Over the 16 mismatch seeds the zero-charge phase spreads by 11 to 17 ps rms at vc_lo and vc_mid and by 43 to 74 ps rms at vc_hi, where one or two seeds have a nearly dead pump side (worst -285 ps at ss_cold). The spread comes from the pump's DC part, whose up/dn balance falls apart under mismatch, and not from the switching charge (charge notes). The aim is within about 3 ps at every corner and vctrl, so that the loop offset stays inside the plan's 5 ps. ss_hot misses at every level and ff_hot at vc_hi. Taken alone, the spread between the cold and hot corners (about 8 ps at vc_mid) cannot be removed by moving C9 or the PFD timing, since each shifts every corner by about the same amount. Each femtofarad on dn_src moves the aligned charge by about -0.18 fC (tt, development deck with the capacitor dummies).

Most of that spread is the slow part of the dn tail. We split the aligned cycle of the charge bench's nominal runs by time (development decks running the bench's own code on the schematic netlist, code 30, vc_lo / vc_mid / vc_hi). From 200 ps after the reference edge to the end of the cycle the pump sinks 0.18 / 0.21 / 0.33 fC at tt and 0.33 / 0.46 / 0.53 fC at ss_hot. At the end of the cycle dn_src is still rising through N29 below threshold, at 0.26 V against gn at 0.32 V (tt) and at 0.31 V against 0.29 V (ss_hot), and vctrl still gives up 13 to 25 nA at tt and 24 to 38 nA at ss_hot. The up side stops where NP18 runs out of drain voltage at vc_mid and vc_hi, and it has almost no slow part. In the same decks the zero-charge phase came out -0.46 / -0.03 / +1.69 ps at tt and +3.39 / +5.42 / +8.10 ps at ss_hot. These decks used the bench code from before its start wait, whose fitted slope was 76 to 88 uA at tt against about 60 uA now (charge notes), so their phases are about 30% small.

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

- The first cp_match bench took each state (code, side, vctrl) as its own operating point from the settled nodes. Some states did not converge and others went to NaN in the device model in the first Newton step (tt, several codes). A DC sweep that stepped the pins from state to state through B sources went to NaN at its first point too. The bench now holds each state for 300 ns in one transient and reads its last 20 ns, with 40 ns ramps between states.
- A cp_match transient with 1 ns ramps stopped on a NaN at the first change of code and side. With 40 ns ramps it stopped where a code change, a vctrl change and a flip from dn to up fell together (code 1 at vc_hi to code 2 at vc_lo, ss_cold and ff_cold). The side order now turns round from group to group, so a code or vctrl change never meets a change of side, and a stop on a NaN or a 'timestep too small' is run again at 0.4 and 0.16 times the step.
- Under mismatch some samples settle slowly (seed 9 at ss_hot, code 30, dn at vc_hi, a time constant of about 70 ns with the dn side at a third of its current), and the bench refused them as unsettled. Such a sample is now run again with 1.2 us holds, and still fails the bench if it has not settled then.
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
- The stacked copies of the second matching attempt (75 transistors, development decks) ran in operating points but not in transient. The gn node carried about seven times its former gate load (about 400 fins against 56), which put the gn pole near the crossover of the dn loop, and in the cp_match nominal sweep at tt rep_b swung between 0.26 and 0.60 V with a period of a few ns until ngspice stopped on a NaN at 59 ns. cp_tb stopped the same way at tt, 4 ns after a dn edge in the code 4 run. With C3 at 3 pF the sweep ran to 5.7 us before a NaN, and at 1.5 pF it ran but code 1 (up, vc_lo) had not settled within 200 ns (2.09 then 1.96 uA). The up loop, whose tail also hangs on gn, would need the same work. The stacks were taken out and the amplifier pairs went back to 1 fin.
- A cp_match sample started from preset nodes with uic stopped on a NaN 1.8 ns into the run (tt, seed 13, degenerated DAC). The model's internal nodes start at 0 V, so the first point pulls the pump's nodes down (a 2.5 mA spike at the output), and the long steps through the recovery diverge. The bench now places breakpoints every 20 ps over the first 20 ns. The whole-loop run starts the same way and can meet the same stop.
- cp_tb at ff_cold stopped on a NaN at 286 ns in the code 32 run (schematic, degenerated DAC). The pump sits dead after power-up with gp near vdd and sum and rep_a at 0 V while gp slews down at about 3 mV/ns on the N20 floor, and the run stops as sum and rep_a come back within a few ns. It is the same start-up hazard as with C2 returned to rep_src. Not fixed yet. In a development deck of that run alone (ff_cold, code 32, to 600 ns) the stop repeats with N20 at 1 fin and goes away with N20 at 2 fins, which doubles the floor and the slew of gp. That change must still be run through cp_tb and cp_match at every corner, since the floor also sets the code 1 offset at ff_hot.
- cp_match's settling run (supply ramp, 1.5 us at a 0.5 ns step, before any sample) stopped on a NaN of the device model at 129.75 ns at ff_cold (node trim0 named) in the CI run after the bias cell's nulling resistors went to 80 kohm; it had run through at every corner before. The settling run now takes the same retry at a shorter step as the samples (0.2 and then 0.08 ns), and the retries count in `retries`.
- cp_match at ss_cold and ff_cold stopped on a NaN at 2.12 us of the nominal sweep (schematic, degenerated DAC), about 20 ns into the 40 ns ramp from code 1 at vc_hi to code 2 at vc_lo. The cause has not been looked at yet. The hot corners and tt ran through.
- The degenerated DAC with NP18 at 384 and 1536 fins (replicas and N29 scaled with it, N29 degenerated by 1.5 kohm x kr and NP18 by 0.5 kohm x kr) brought the spread at tt to 6.8% and 4.0% rms, but at ff_hot and ss_hot code 1 the sources leak more than code x iunit at zero gate drive (+110% at 768 fins, ff_hot). N17 at 512 fins had the same fault, since the sum amplifier could not pull cas_gate below its degenerated input's source. N17 went to 128 fins and the output devices back to their drawn sizes (development decks, not drawn).
- The degenerated DAC alone, with the output side as before, gave +4.4% at ff_hot, code 1 (development deck, nominal), against +3.4% with the 2-fin DAC. It is drawn anyway, since it removes the DAC's share of the spread (53.6% to 1.5% rms), and cp_tb at ff_hot gives +4.29% there.
- Degenerating the gn diode and the tails (N28, N21, N25 with N29) needed the diode and tails at the density of N29, otherwise gn could not rise far enough at code 60, vc_hi (dn -25% at tt). With the output at 64 fins the dn loop then sat 35% high at ff_hot, code 1.
- A copy of the output device that carries the source node's tail from a replica node instead of vctrl did not balance the switching charge by construction (development decks of the charge bench's nominal part on hand-edited netlists of the schematic, code 30, zero-charge phase at vc_lo / vc_mid / vc_hi). The copy has its gate on gn (or gp) and its source on dn_src (or up_src), and a small switch on dnb (or up) joins its drain to rep_b (or rep_a) while the side is off.
  - On both sides (96-fin PMOS and 32-fin NMOS copies, 4-fin switches, C9 removed), cp_tb at ss_hot leaked -538 nA at code 63, vc_hi and +21 nA at code 30, vc_hi. At vc_mid and vc_hi NP18 conducts with its source at vctrl, so the path from rep_a through the copy, up_src and NP18 into vctrl carries the up amplifier's offset. The charge runs at vc_hi did not settle within 14 leading cycles at tt or ss_hot, and vc_mid came out -9.30 ps (tt) and -12.21 ps (ss_hot). No clamp on up_src to a node other than vctrl can avoid this path.
  - On the dn side only, cp_tb at ss_hot gave -2.86 nA of leakage (worst at vc_hi) and gate loads of 3.17 (up), 4.30 (upb), 4.23 (dn) and 3.54 fF (dnb). The slow part of the tail from vctrl fell to 0.10 / 0.22 / 0.30 fC at ss_hot. With 32 fins, a 4-fin switch and C9 kept, the zero-charge phase was -9.49 / -9.93 / -8.78 ps at tt and -9.78 / -8.80 / -6.87 ps at ss_hot. With 64 fins, a 1-fin switch and no C9 it was -15.50 / -16.86 / -16.41 ps at tt and -17.99 / -18.22 / -16.83 ps at ss_hot. That is flat within 1.5 ps over both corners and all three levels, but 17 ps off.
  - The offset comes from the next dn pulse. The copy keeps filling dn_src from rep_b, so the node rests higher (0.31 V at tt and 0.37 V at ss_hot, vc_mid, against 0.26 V and 0.31 V as drawn). The dn switches must pull it down before N29 conducts, and the dn side loses about 0.8 fC (tt) during the pulse. Charge added back on dn_src brings the corner spread back, because it follows N29's subthreshold current. With C9 at 12 fF (64 fins, 1-fin switch) the phase was -5.52 / -7.22 / -6.96 ps at tt and +2.51 / +0.86 / +0.05 ps at ss_hot. A 100 kohm resistor in series with the switch, meant to leave the fast refill to N29, moved tt only to -10.47 / -11.02 / -10.55 ps with C9 at 2.6 fF.
  - Nothing was drawn, and C9 stays. Balancing the two sides would need an element on the dn side whose charge follows the up tail in picoseconds of Icp over the corners. Neither a capacitor on dn_src nor a fixed charge does that.
- In the third matching attempt both amplifier pairs at 16 fins lost 4.4% (up) and 12.8% (dn) at code 63, vc_hi (development deck, tt). The lower density raised tail_b and tail_c until N23 and N27 left saturation, and on the dn side out_c also sat low because NP15 ran far denser than the 16-fin loads. The up pair went to 4 fins, and the dn pair kept 16 fins with NP15 moved to the loads' density.
- NP15 at 256 fins, with the gn diode at code x iunit/2, leaked about as much as code 1 needs in the hot corners, and cp_tb at ss_hot gave +127% dn at code 1 (schematic of the trial, N29 at 96 fins). The gn diode went to 2 x code x iunit (N28 at 64 fins with N29 at 32) and NP15 to 128 fins, and code 1 at ss_hot came back to +2.5% dn.
- N29 at 96 fins raised the dn current at code 1, ff_hot, vc_hi from +5.1% to +6.3% against code x vmid/Rp (development deck, nominal). N29 stayed at 32 fins.
- With the third attempt cp_tb stopped with 'timestep too small' (node en named) at power-up, at ss_cold in the code 16 run at 280 ns with N29 at 96 fins, and at ff_cold in the code 8 run at 102.5 ns with the final trial (schematic). While vdd ramps, C2 carries gp up with it faster than the up amplifier's tail can pull it down, the DAC comes up with iunit, rep_a and sum collapse to 0 V, and the run stops as they come back within a few ns. It is the start-up hazard met before with N20 at 1 fin. The drawn cell, run again with cp_tb at ff_cold in the same checkout, passed (1.15% worst error). Development runs of cp_tb at ff_cold stopped the same way with only the DAC and replicas at 4x (code 2), with only the amplifier and gn changes (code 32), with the DAC and replicas at 2x (code 4), with N20 at 4 fins (code 4), with C1 at 0.4 pF (code 16) and with C2 split into 0.25 pF to vdd and 0.25 pF to vss (code 63). Not fixed, so the attempt was not drawn. A fix would keep gp from following vdd during the ramp, or pull it down at a rate that does not depend on iunit.
