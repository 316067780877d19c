# ldo

The regulator is a capacitor-less PMOS LDO at unity gain. The EA compares vreg with vref (the loop filter voltage vctrl) directly, with no divider, and its output vg drives the gate of the pass device. The EA is self-biased in the way of the thesis (Supply Noise Analysis and Noise, Power-Optimized Capacitor-less LDO Design for Ring Oscillators, chapter 5 and Figure 5.2). A 1/100 sense copy of the pass device feeds a diode, and the tail mirrors it five times, so the EA current and the pole at vg follow the ring from band to band. A second tail device mirrors the floor current from the bias cell (ifloor, 4.47 uA at tt) fifteen times, which starts the loop and holds the noise down at the least load.

The EA is a five-transistor OTA with an NMOS pair, because a PMOS pair has no headroom at vc_hi. The feedback input sits on the diode side of the PMOS mirror, so a rising vreg raises vg. The mirror loads are sized at the pass device's current density (80 fins against 3200 at the same current ratio as the tail), so the balanced vg is the gate voltage the load needs and the OTA carries almost no systematic offset. Because vg is referred to VDD through the PMOS mirror, the pass device's gate-source voltage stays put when VDD moves, and PSRR rests on the loop gain against the pass device's output conductance.

When en is low, Npullup holds vg at VDD, Noff and Nsoff short both tail mirrors so the EA carries no current, and Npulldown discharges vreg. The enable inverter inside the cell makes enb.

## Schematic

`xschem/ldo.sch` is drawn by hand in three groups. The error amplifier is on the left, with the PMOS mirror loads side by side at the top, the input pair below them, and the two tail devices under the pair, each facing its own diode (Nfdiode on the left, Nsdiode on the right). The pass device and its sense copy stand side by side in the middle with their gates joined to vg, and the sense drain runs down to Nsdiode. The enable devices are placed apart on the right and connect by labels (en, enb, vg, ifloor, sense, vreg). The reason for each size is written beside the device.

The redraw kept every device name, size and net. We netlisted the generated schematic of commit 2877634 and the drawn one with the same commands as for the ring (see the ring notes, with ldo in place of ring) and compared the sorted device lines. The 16 device lines are identical, and so is the `.subckt ldo vref vreg en ifloor vdd vss` line. The only other change in the netlist is its `*.PININFO` comment, which now lists en as an input (en:I) because en is drawn as an input pin.

## Devices

| Device | Type | Fins | Role |
|---|---|---|---|
| Npass | pmos_lvt | 3200 | pass device |
| Nsense | pmos_lvt | 32 | sense copy of the pass current (1/100) |
| Nsdiode, Nstail | nmos_lvt | 20, 100 | sense mirror into the tail (x5) |
| Nfdiode, Nftail | nmos_lvt | 2, 30 | floor mirror into the tail (x15, 67 uA at tt) |
| Nin1, Nin2 | nmos_lvt | 100 each | EA pair, Nin1 on vreg, Nin2 on vref |
| Nload1, Nload2 | pmos_lvt | 80 each | EA mirror load |
| Ninvp, Ninvn | pmos/nmos | 2 each | en inverter |
| Npullup | pmos_lvt | 8 | vg to VDD when disabled |
| Noff, Nsoff | nmos_lvt | 4 each | floor and sense mirrors off when disabled |
| Npulldown | nmos_lvt | 16 | vreg to ground when disabled |

## Load

The ring draws far more than the plan's 1 to 6 mA. On an ideal rail (ring with bandcap, schematic) it takes 0.77 mA at ss_cold, vc_lo, band 7 and 13.8 mA at ff_cold, vc_hi, band 0, with dI/dvreg from 15 to 69 mS. The least and greatest loads below are these two band and window corners at each corner. The ring also puts 25 to 50 mV peak to peak of ripple at its own frequency on vreg, because nothing but the ring's own capacitance holds the rail above the loop's crossover.

## Results

All figures are schematic (pre-layout), from runs in the regulator's run folder with the ring and bandcap netlists as the load, except where noted. The regulation error is the mean of vreg minus the mean of vref over about 6 ns of oscillation. PSRR is the 10 MHz component of vreg over that of a 7 mV sine on VDD, fitted over one ripple period with the ring oscillating. Phase margin comes from a transient with small tones in series with the Nin1 gate, the ring oscillating, read up to the crossover. At the least load that is above half the ring frequency, where a tone mixes with the ring's harmonics, so the least-load margins and crossovers in the second table are not linear figures. The command bench below replaces them. Noise is from .noise with the ring replaced by its average rail resistance plus a VCCS for the rest of its dI/dvreg, so those figures hold for that stand-in load.

Regulation and start-up come from `ldo_tb.sp` run at each corner (vc_lo in band 7, vc_mid in band 3, vc_hi in band 0), with the floor diode fed from an ideal 4 uA source. The supply current is the regulator's VDD current at vc_mid, ring included, with the regulator's own share in parentheses. Start-up is from en at VDD/2 to vreg at 95% of vref, the worst of the three points.

| Corner | vreg - vref at vc_lo / vc_mid / vc_hi (mV) | Supply at vc_mid (mA) | Start-up (ns) |
|---|---|---|---|
| tt | 1.11 / 0.59 / 1.13 | 4.63 (0.33) | 0.70 |
| ss_cold | 1.11 / 0.36 / 0.63 | 2.92 (0.22) | 0.79 |
| ss_hot | 2.19 / 1.58 / 2.13 | 3.52 (0.27) | 0.58 |
| ff_cold | 0.88 / 0.34 / 1.04 | 6.68 (0.45) | 0.79 |
| ff_hot | 2.05 / 1.37 / 2.81 | 7.36 (0.51) | 0.59 |

The regulator's own current is 6 to 8% of the ring current plus about 64 uA, so it reaches 1.06 mA at ff_hot, vc_hi, band 0. Three nanoseconds after en falls, vreg is below 20 mV at every point.

| Corner | PSRR at 10 MHz, vc_lo / vc_mid / vc_hi (dB) | Noise at 1 MHz, least / greatest load (nV/rtHz) | Phase margin, least / greatest load (deg) | Crossover, least / greatest load (GHz) |
|---|---|---|---|---|
| tt | -48.6 / -53.1 / -38.0 | 4.37 / 3.76 | 74.5 / 79.0 | 3.0 / 5.7 |
| ss_cold | -43.2 / -56.4 / -41.2 | 4.11 / 3.50 | 65.5 / 77.5 | 1.8 / 6.3 |
| ss_hot | -43.5 / -44.7 / -34.8 | 5.75 / 5.09 | 77.7 / 81.1 | 1.9 / 3.4 |
| ff_cold | -45.7 / -55.9 / -38.1 | 3.48 / 2.97 | 72.6 / 78.4 | 3.5 / 8.4 |
| ff_hot | -47.9 / -56.9 / -34.4 | 4.81 / 4.44 | 78.2 / 83.3 | 2.4 / 4.0 |

The least load is vc_lo in band 7 and the greatest is vc_hi in band 0. The PSRR, noise and phase margin runs used the cell before Nsoff was added, which changes nothing while en is high. The closed-loop bandwidth from vref is measured by the command bench below, on the averaged load, and is far above the 250 MHz that the PLL needs.

Mismatch (mmon=1) has not been run. By arithmetic from sigvt, the pair and the mirror give about 4 mV of input offset at one sigma.

### Floor from the bias cell

The bench now takes ifloor from the bias cell instead of the ideal source, because the real floor moves with the corner and a restart depends on it. The bias cell is enabled from the start on its own supply source, so the supply columns still read the regulator and ring alone, and its iunit goes into a copy of the pump's input diode. The bias cell with the vtap selector (ports en tap0 tap1 iunit ifloor vtap vdd vss) drops in by swapping the Xbias line for the commented one below it, which ties both taps low through 500 ohm.

The deck is run with `make block BENCH=ldo_tb CORNER=...` for the vc_mid, band 3 point. The vc_lo, band 7 and vc_hi, band 0 points are the same deck with its band and vset parameters edited, run at the same corner through the same dogbench runner. All are schematic, with the drawn ldo, ring and bandcap.

| Corner | ifloor (uA) | vreg - vref at vc_lo / vc_mid / vc_hi (mV) | Supply at vc_mid (mA) | Start-up, vc_lo / vc_mid / vc_hi (ns) |
|---|---|---|---|---|
| tt | 4.47 | 1.24 / 0.74 / 1.30 | 4.64 (0.33) | 0.68 / 0.66 / 0.69 |
| ss_cold | 3.53 | 0.98 / 0.33 / 0.54 | 2.90 (0.21) | 0.94 / 0.89 / 0.90 |
| ss_hot | 3.61 | 1.76 / 1.50 / 1.96 | 3.50 (0.26) | 0.63 / 0.62 / 0.67 |
| ff_cold | 5.80 | 1.15 / 0.47 / 1.35 | 6.71 (0.47) | 0.62 / 0.60 / 0.61 |
| ff_hot | 5.76 | 2.34 / 1.72 / 3.53 | 7.39 (0.53) | 0.43 / 0.43 / 0.50 |

The same deck with the ideal 4 uA source put back reproduced the ideal-floor regulation and start-up table at all five corners, within 0.07 mV of regulation error (for example 1.11 / 0.60 / 1.13 mV and 0.70 ns worst at tt). The redraw therefore changed nothing, and every difference here comes from the floor. The floor is vmid/Rp, so it is low at the ss corners and high at the ff corners. At ss_cold 3.53 uA lengthens the worst start-up from 0.79 to 0.94 ns, and at ff_hot 5.76 uA raises the error at vc_hi from 2.81 to 3.53 mV. The regulator's own share here leaves out ifloor itself, which the ideal source drew from VDD.

After en falls, vreg is below 16 mV at 2.9 ns at every point except ss_hot, vc_lo, band 7, where it reads 23.4 mV (16.2 mV with the ideal floor). In both runs vreg follows a ring node that is left charged when en falls and then decays slowly (n1 still at 0.13 and 0.08 V), so this figure depends on the ring's phase at the moment en falls rather than on the floor.

Noise, phase margin and the start-up with vctrl held high are run with the bias cell's floor by the command bench below.

### PSRR with the bias cell's floor

PSRR at 10 MHz was rerun at vc_hi in band 0 with the floor from the bias cell, in a development copy of `ldo_tb.sp` that puts the 7 mV sine at 10 MHz on the supplies of the regulator and of the bias cell and adds `rshunt=1e10` (without the shunt the operating point failed at ss_cold, ff_cold and at tt vc_mid). With the ideal floor put back the copy reads -34.69 dB at ff_hot, against -34.4 dB in the table above. vreg is averaged over each ring cycle before the tone is fitted, because the ring's own ripple otherwise aliases into it.

| Corner (vc_hi, band 0) | ifloor (uA) | PSRR with the bias cell's floor (dB) | With the ideal floor, table above (dB) |
|---|---|---|---|
| tt | 4.48 | -39.03 | -38.0 |
| ss_cold | 3.69 | -44.23 | -41.2 |
| ss_hot | 3.71 | -38.32 | -34.8 |
| ff_cold | 5.53 | -37.39 | -38.1 |
| ff_hot | 5.56 | -32.76 | -34.4 |

At tt, vc_mid in band 3 it reads -53.13 dB (-53.1 with the ideal floor). ff_hot at vc_hi misses the plan's -36 dB budget by 3.2 dB, and the floor costs 1.6 dB of it there. vc_hi lies above every lock point that the push bench visits (vmid and one band step either side), where the rejection is -43.8 to -62.4 dB and pushing meets its row with half its limit to spare (`doc/notes/push.md`). The ifloor means here (over 12 to 112 ns) differ from the shorter window of the table above by up to 4%.

## Command bench

`benches/ldo/ldo.py` is the signoff bench `ldo` and gives the rows `ldo.noise_nv`, `ldo.pm_low_deg` and `ldo.pm_high_deg`. It takes the corner's netlists of bias, ldo, ring, bandcap and obuf, and builds every deck from them. The bias cell is enabled from the start and feeds ifloor through a 0 V meter. The ring, the band bank and obuf hang on vreg behind a second meter (Vload), and clk_out drives 10 fF. Runs start from rest with the oscillator bench's start (10 Gohm shunts and start values on n1 and n2), at 50 steps a ring cycle and never over 2.5 ps. A run that stops on the device model's NaN is repeated at 0.6 times the step, three times at most.

### Loads

The least load is band 7 at vc_lo and the greatest is band 0 at vc_hi. Each is run with the ring oscillating, and then vctrl is stepped up by 5 mV. The ring's mean current, the mean of vreg and the ring frequency are read over whole ring cycles before the step, and dI/dvreg is the change of the mean current over the change of the mean vreg. The bench prints that change of vreg over the 5 mV (`low_tracking`, `high_tracking`), which is close to 1 for a working regulator, and reads dI/dvreg as long as vreg moves by 0.5 mV. The bench fails unless band 7 at vc_lo draws less than band 0 at vc_hi. It does not run the other bands.

### Loop gain and its margin

The loop is broken at the gate of Nin1. The bench derives a copy of the ldo subcircuit (`ldo_open`) in which that gate is a port (fb) and every other line is unchanged, and puts sources in series from vreg to fb.

With the ring oscillating, three tones of 3 mV each are injected at 1/8, 2/8 and 3/8 of the ring frequency, and the loop gain is -v(vreg)/v(fb) at each tone. We keep the tones below half the ring frequency because a tone above it mixes with the ring's harmonics, and products such as f_ring - f_tone would land near the tones. The window holds 8 ring cycles (32 for band 0), so every tone has whole periods in it, and both signals are averaged over one ring period before `pllmeas.tone` reads them. At the lowest tone the ripple on vreg is over a hundred times the tone on fb, and without the averaging the fit let enough of it through to move that reading by 1.7 dB. The same demodulation of i(Vload) against vreg gives the ring's admittance. Its real part agrees with dI/dvreg within 4.2%, and its imaginary part gives the ring's mean capacitance by a least-squares fit of 2 pi f C. At the least load that capacitance is not constant: at tt it reads 0.51, 0.95 and 1.08 pF at the three tones, and the fit leans on the upper ones (1.00 pF).

The margin is taken from an AC analysis with the ring replaced by its averaged load: a DC current, a VCCS for dI/dvreg and the fitted capacitance. This averaged loop gain must agree with the three transient readings within 2 dB and 10 degrees, or the bench fails. The margin is the worst over every 0 dB crossing. If the loop gain reads near 180 degrees at DC (the loop is regenerative as broken) or is below 0 dB there, the regulator is not working as a negative-feedback loop, no margin is claimed and the row gets 0. The bench prints the loop gain at 1 MHz (`low_dc_gain_db`, `high_dc_gain_db`) and whether it is regenerative.

At the least load the crossover (2.1 to 3.3 GHz) lies well above half the ring frequency (0.35 to 0.85 GHz). There the ring's response is not that of a linear load, and its capacitance has only been read below half its frequency. The margin at crossover is therefore the averaged load's margin, and nothing more. To show how much it rests on the capacitance, the bench also prints the margin with the capacitance halved and doubled (`low_pm_c_half_deg`, `low_pm_c_double_deg`). At the greatest load the crossover is below half the ring frequency at ss_hot and ff_hot, and 1.2 (tt), 1.6 (ss_cold) and 1.4 (ff_cold) times it at the other corners.

Noise is from .noise at 1 MHz on the same averaged load, with the sparse solver because KLU breaks .noise. The VCCS has no noise, so the figure is the regulator's own, bias cell included. The closed-loop bandwidth is the -3 dB point of vreg/vref on the averaged load.

### Large-signal cases

These are all at the least load and read vreg averaged over each ring cycle (between rising edges of clk_out), which removes the ring's own ripple. The settling band is 50 uV, about 50 times the cycle-to-cycle scatter of a settled rail. The settled value is the mean of the last three cycles, and the bench fails if any of them is outside the band.

| Case | What is run |
|---|---|
| Band switch | band 7 to band 6 at 5 ns, and back to 7 eight ring cycles later, through the 1 kohm band drivers |
| Enable | en rises through 300 ohm with the ring on vreg, and n1 gets a 100 fC kick 1.5 ns later |
| Precharge | as the enable case, in band 0 with vctrl held at 0.60 V, as when the regulator starts while the filter is still precharged |

For each, the peak is the largest deviation from the settled value, the overshoot is the largest deviation past it on the far side of the first excursion, the settling time runs from the event to the last cycle outside the band, and an excursion is a run of cycles outside the band on one side. In the enable and precharge cases the reach time is from en to vreg at 95% of vctrl. In the precharge case the filter is not connected, so vtap's buffer is not loaded, and vctrl is an ideal source.

### Results

Development runs of `signoff sim signoff/dogpll.toml ldo --corner C --out DIR` at each corner, on 23 Dec 2026, schematic (pre-layout). Figures are least / greatest load.

| Corner | Ring current (mA) | Ring frequency (GHz) | dI/dvreg (mS) | Ring capacitance (pF) | vreg - vctrl (mV) | Ripple (mV pp) | ifloor (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.3889 / 8.6746 | 1.0932 / 10.2436 | 20.12 / 47.01 | 1.000 / 0.338 | 1.159 / 1.282 | 36.1 / 40.5 | 4.493 |
| ss_cold | 0.7789 / 5.7048 | 0.7080 / 8.4396 | 15.33 / 39.04 | 0.900 / 0.287 | 0.748 / 0.542 | 29.8 / 44.7 | 3.708 |
| ss_hot | 1.5053 / 5.6342 | 1.2185 / 7.8111 | 16.01 / 30.79 | 0.934 / 0.297 | 1.925 / 2.030 | 42.8 / 34.0 | 3.719 |
| ff_cold | 1.3558 / 13.8138 | 1.0148 / 13.1974 | 25.82 / 68.82 | 1.082 / 0.417 | 1.087 / 1.294 | 24.9 / 51.6 | 5.547 |
| ff_hot | 2.5605 / 12.9285 | 1.6918 / 11.7620 | 26.47 / 55.93 | 1.172 / 0.435 | 2.340 / 3.475 | 39.5 / 32.2 | 5.580 |

| Corner | Noise at 1 MHz (nV/rtHz) | Phase margin (deg) | Least-load margin, C halved to C doubled (deg) | Crossover (GHz) | Half the ring frequency (GHz) | Agreement with the tones (dB, deg) | Closed-loop bandwidth (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 4.326 / 3.780 | 59.84 / 77.94 | 70.58 to 47.12 | 2.666 / 6.056 | 0.5466 / 5.1218 | 0.55, 1.2 / 0.41, 1.3 | 4.513 / 7.992 |
| ss_cold | 4.168 / 3.497 | 58.84 / 75.32 | 69.78 to 46.12 | 2.350 / 6.743 | 0.3540 / 4.2198 | 0.49, 1.4 / 0.39, 3.0 | 3.988 / 9.406 |
| ss_hot | 5.812 / 5.117 | 61.66 / 80.46 | 71.96 to 49.05 | 2.117 / 3.487 | 0.6092 / 3.9055 | 0.51, 0.8 / 0.23, 0.7 | 3.576 / 4.344 |
| ff_cold | 3.318 / 3.001 | 58.98 / 75.59 | 69.94 to 46.28 | 3.283 / 9.245 | 0.5074 / 6.5987 | 0.31, 1.3 / 0.56, 1.4 | 5.567 / 12.952 |
| ff_hot | 4.653 / 4.540 | 60.48 / 82.65 | 71.15 to 47.83 | 2.940 / 4.128 | 0.8459 / 5.8810 | 0.42, 1.3 / 0.38, 1.4 | 4.980 / 4.967 |

Every row passes at every corner. The least-load margins are 7 to 18 degrees below those of the tone readings in the Results above, which were read through the ring's harmonics. With the capacitance doubled they stay above 45 degrees, by 1.1 to 4.1 degrees. The closed-loop bandwidth is at least 3.6 GHz, against the 250 MHz of the plan.

| Corner | Band 7 to 6: peak (mV), settling (ns), excursions | Band 6 to 7 | Enable: reach (ns), overshoot (mV), settling (ns), excursions | Precharge: reach (ns), vreg - vctrl (mV) | ifloor in the precharge case (uA) | Time points | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | -0.100, 0.428, 1 | 0.107, 0.598, 1 | 0.702, 0.001, 3.160, 1 | 0.719, 1.051 | 4.342 | 36,736 | 64.5 |
| ss_cold | -0.068, 0.569, 1 | 0.087, 0.825, 1 | 0.920, 0.001, 2.969, 1 | 0.896, -6.547 | 3.573 | 43,046 | 67.2 |
| ss_hot | -0.148, 0.665, 1 | 0.195, 0.847, 2 | 0.656, 0.008, 2.904, 1 | 0.724, -10.825 | 3.604 | 42,043 | 62.2 |
| ff_cold | -0.066, 0.820, 1 | 0.127, 1.029, 2 | 0.674, 0.714, 3.505, 3 | 0.668, 1.661 | 5.349 | 47,638 | 79.1 |
| ff_hot | -0.104, 0.284, 1 | 0.105, 0.393, 1 | 0.483, 0.617, 2.510, 2 | 0.517, 4.090 | 5.409 | 33,141 | 53.1 |

The band switch moves the cycle-averaged rail by 0.2 mV at most, and it settles within about one ring cycle. The enable step overshoots by 0.7 mV at most, and only at ff_cold does the rail cross its settled value twice (three excursions) before it settles. With vctrl held at 0.60 V, vreg reaches 95% within 1 ns at every corner, and the bias cell's floor, averaged from en to the end of the run, stays within 4% of its value in the least-load run. At the ss corners, where VDD is 0.665 V, the pass device is left with 65 mV and vreg settles 6.5 mV (ss_cold) and 10.8 mV (ss_hot) below vctrl. cpu_s is the CPU of every ngspice run of the bench on a machine shared with other simulations.

### Bias fault

`tests/faults/regulator_bias.patch` is planted in a copy of the project by signoff. It gives Nftail 500 fins instead of 30 in both the schematic and the built netlist, so the tail takes 250 times ifloor instead of 15 times. It must fail `regulator_noise` at every corner. Runs of the bench on a patched copy of the checkout, `signoff sim signoff/dogpll.toml ldo --corner C --out DIR` at each corner, 23 Dec 2026, schematic:

| Corner | noise_nv (nV/rtHz) | pm_low_deg | pm_high_deg | Band 0: vreg - vctrl (mV), loop gain at 1 MHz (dB) | Band 7: vreg - vctrl (mV) |
|---|---|---|---|---|---|
| tt | 30.274 | 42.74 | 0.00 | 40.763, 24.89 | 7.164 |
| ss_cold | 14.054 | 39.71 | 0.00 | 19.680, 35.50 | 4.085 |
| ss_hot | 38.515 | 52.89 | 124.79 | 62.989, 7.41 | 14.961 |
| ff_cold | 19.268 | 39.86 | 0.00 | 32.065, 23.67 | 5.344 |
| ff_hot | 14.456 | 52.25 | 0.00 | 69.345, -8.31 | 16.434 |

The noise row fails at every corner, by 1.4 to 3.9 times its limit. Band 0 loses regulation everywhere (see the design notes). Its loop gain reads regenerative at tt and the cold corners, where pm_high_deg gets 0, is below 0 dB at ff_hot, also 0, and at ss_hot reads 7.4 dB with a 125 degree margin in a state that regulates 63 mV high. The margin rows therefore do not fail at every corner, and the fault is aimed at the noise row.

## Design notes

The first cut had a 1600-fin pass device, sized for the plan's 6 mA. With the real ring at ff_hot, vc_hi, band 0 (12.9 mA) it pulled vg down to 0.35 V, only 70 mV above the EA tail, so Nin2 went into triode, the loop gain fell to 6 dB and vreg sat 8.8 mV low. The pass device was doubled to 3200 fins, with the sense copy and the mirror loads scaled with it, and the loop gain at that point is now 33 dB at 50 MHz.

With the floor current sharing the sense diode (a 20 uA floor in the tail), the output noise at ss_hot, vc_lo, band 7 was 6.5 nV/rtHz at 1 MHz, and the EA pair and its loads contributed about equally. A separate floor mirror of fifteen times 4 uA brought it to 5.75 nV/rtHz for 40 uA more at every load.

The first disable only shorted the floor diode. At ff_hot, vc_hi, band 0 the sense mirror kept about 650 uA in the tail, Nin2 held vg at 0.46 V against the 8-fin pull-up, and vreg stayed at 0.52 V after en fell. The self-biased loop holds itself on, so Nsoff now shorts the sense diode as well, and vreg falls to 13 mV within 3 ns.

The slow band at ss_cold, vc_lo did not oscillate in the testbench when the ring was kicked on the rising rail or with a 4 fC kick, because the ring stays metastable with no noise to start it. The testbench now kicks n1 with 100 fC after vreg has settled.

ngspice reports onoise_spectrum as a density in V/rtHz, not V^2/Hz. Taking its square root gives numbers 10^4 too high, which is what the first noise run did.

Loop-gain tones that land near a harmonic of the ring frequency give scattered points at the least load, where the ring runs at 0.7 to 1.7 GHz. The tone set was moved off those frequencies, and the crossover is read between tones that agree with their neighbours. Moving the tones does not make those readings linear: a tone above half the ring frequency still mixes with the ring's harmonics, so the command bench keeps its tones below that and takes the margin from the averaged load.

PSRR at vc_hi in band 0 is the weakest point, because the pass device runs with 150 mV across it and its output conductance is high. At ss_hot and ff_hot it reads -34.8 and -34.4 dB against the -36 dB budget, while every vc_mid and vc_lo point has 7 dB or more to spare. A larger pass device moves vg up and buys a few dB at the cost of gate capacitance at vg; this is open. With the bias cell's floor the point reads -38.32 dB at ss_hot and -32.76 dB at ff_hot, so ff_hot alone now misses the budget (see PSRR with the bias cell's floor).

With the bias cell added to ldo_tb, the operating point at ss_cold, vc_hi, band 0 failed. Gmin and source stepping gave up and the transient operating point stopped with every node at NaN, while the bias cell alone and the deck with the ideal floor converged. A `.nodeset` of 0.3 V on ifloor (about the floor diode's voltage) lets Newton through. Start values on the bias core instead, or on all bias nodes, gave the same figures, and the eight points run before the hint read the same with it.

The first ss_cold run of the command bench stopped because its 4 ns load record held only two ring cycles (band 7 runs at 0.71 GHz there). The records of the load runs are now at least four cycles of the slowest ring the band can have, and the settling windows of the large-signal cases are counted in ring cycles.

In the first tt run of the command bench the tones were read straight from vreg and fb. The averaged-load loop gain then differed from them by up to 2.0 dB at the least load and 12.6 degrees at the greatest, and the bench failed its agreement check. The fit interpolates onto a grid of its own, so the ring's ripple (36 mV peak to peak against 0.14 mV of tone on fb) was not fully orthogonal to the tones, and the drift line coupled the three tones to each other. Averaging both signals over one ring period and fitting no drift line brought the differences to 0.55 dB and 1.3 degrees at tt, and to 0.56 dB and 3.0 degrees at worst over the five corners.

The self-biased tail has an inner loop of its own: a rising pass current raises the sense current, the tail current and the pull of Nin2 on vg, which raises the pass current further. The main loop outweighs it at the drawn sizes, where the tail takes about 0.5 mA at tt, vc_hi, band 0 by arithmetic (five times a hundredth of 8.7 mA, plus 67 uA). With a larger floor it wins at band 0. With Nftail at 300 fins (tail about 1.1 mA) the band 0 loop gain already read regenerative at tt and ss_cold, with vreg 17 and 8.9 mV above vctrl, and at ff_hot it stayed below regeneration but regulated 40 mV high. With 500 fins (the fault patch) band 0 is lost at every corner, as the fault table below shows. The least-load margin falls too, because the larger tail moves the least-load crossover up (2.7 to 5.2 GHz at tt with 300 fins). A larger floor or sense ratio must therefore be checked at band 0 with this bench.
