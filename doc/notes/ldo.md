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

All figures are schematic (pre-layout), from runs in the regulator's run folder with the ring and bandcap netlists as the load, except where noted. The regulation error is the mean of vreg minus the mean of vref over about 6 ns of oscillation. PSRR is the 10 MHz component of vreg over that of a 7 mV sine on VDD, fitted over one ripple period with the ring oscillating. Phase margin comes from a transient with small tones in series with the Nin1 gate, the ring oscillating. Noise is from .noise with the ring replaced by its average rail resistance plus a VCCS for the rest of its dI/dvreg, so those figures hold for that stand-in load.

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

The least load is vc_lo in band 7 and the greatest is vc_hi in band 0. The PSRR, noise and phase margin runs used the cell before Nsoff was added, which changes nothing while en is high. Every crossover is far above the 250 MHz closed-loop bandwidth that the PLL needs. We have not measured the closed-loop bandwidth from vref directly and take it to be close to the crossover, which is at least 1.8 GHz.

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

These are the only runs with the bias cell. PSRR, noise and phase margin still stand on the ideal 4 uA floor, and the start-up with vctrl held high (where the bias currents collapse) has not been run.

## Design notes

The first cut had a 1600-fin pass device, sized for the plan's 6 mA. With the real ring at ff_hot, vc_hi, band 0 (12.9 mA) it pulled vg down to 0.35 V, only 70 mV above the EA tail, so Nin2 went into triode, the loop gain fell to 6 dB and vreg sat 8.8 mV low. The pass device was doubled to 3200 fins, with the sense copy and the mirror loads scaled with it, and the loop gain at that point is now 33 dB at 50 MHz.

With the floor current sharing the sense diode (a 20 uA floor in the tail), the output noise at ss_hot, vc_lo, band 7 was 6.5 nV/rtHz at 1 MHz, and the EA pair and its loads contributed about equally. A separate floor mirror of fifteen times 4 uA brought it to 5.75 nV/rtHz for 40 uA more at every load.

The first disable only shorted the floor diode. At ff_hot, vc_hi, band 0 the sense mirror kept about 650 uA in the tail, Nin2 held vg at 0.46 V against the 8-fin pull-up, and vreg stayed at 0.52 V after en fell. The self-biased loop holds itself on, so Nsoff now shorts the sense diode as well, and vreg falls to 13 mV within 3 ns.

The slow band at ss_cold, vc_lo did not oscillate in the testbench when the ring was kicked on the rising rail or with a 4 fC kick, because the ring stays metastable with no noise to start it. The testbench now kicks n1 with 100 fC after vreg has settled.

ngspice reports onoise_spectrum as a density in V/rtHz, not V^2/Hz. Taking its square root gives numbers 10^4 too high, which is what the first noise run did.

Loop-gain tones that land near a harmonic of the ring frequency give scattered points at the least load, where the ring runs at 0.7 to 1.7 GHz. The tone set was moved off those frequencies, and the crossover is read between tones that agree with their neighbours.

PSRR at vc_hi in band 0 is the weakest point, because the pass device runs with 150 mV across it and its output conductance is high. At ss_hot and ff_hot it reads -34.8 and -34.4 dB against the -36 dB budget, while every vc_mid and vc_lo point has 7 dB or more to spare. A larger pass device moves vg up and buys a few dB at the cost of gate capacitance at vg; this is open.

With the bias cell added to ldo_tb, the operating point at ss_cold, vc_hi, band 0 failed. Gmin and source stepping gave up and the transient operating point stopped with every node at NaN, while the bias cell alone and the deck with the ideal floor converged. A `.nodeset` of 0.3 V on ifloor (about the floor diode's voltage) lets Newton through. Start values on the bias core instead, or on all bias nodes, gave the same figures, and the eight points run before the hint read the same with it.
