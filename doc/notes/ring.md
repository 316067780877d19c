# Ring oscillator core (ring)

The ring is three single-ended inverters on the regulated rail, n1 to n2 to n3 and back to n1. Every transistor is a series pair of 1400-fin devices, so each one runs at twice the minimum length for lower flicker noise. Each node also carries a fixed MOS load of 4500 fins (an NMOS with its gate on the node and source, drain and body on vss). The PMOS bodies sit on vreg. The band bank (bandcap) hangs on the same three nodes, and obuf's first stage is driven from n3.

| Port | Direction | Function |
|---|---|---|
| vreg | supply | regulated rail from the LDO, 0.34 V to VDD − 0.15 V |
| n1, n2, n3 | inout | ring nodes, swinging 0 to vreg |
| vss | supply | ground |

## Schematic

`xschem/ring.sch` is drawn by hand. The three stages stand left to right (n1 to n2, n2 to n3, n3 to n1), each with its PMOS pair stacked above the output and its NMOS pair below, and the stage's MOS load to the right of the output. The rails and the stage-to-stage nodes are wires. The bodies and the feedback from n3's stage back to n1 are labels. The size reasons of stage 1 stand beside its devices, and stages 2 and 3 refer to them.

The redraw kept every device name, size and net. We checked it by netlisting the generated schematic of commit 2877634 and the drawn one the way make does, and comparing the sorted device lines (in bash from the repository root, with two scratch folders old and new):

```
git show 2877634:xschem/ring.sch > old/ring.sch
cp xschem/ring.sch new/ring.sch
xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -o old old/ring.sch
xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -o new new/ring.sch
diff <(grep -v -e '^\*' -e '^\.' -e '^$' old/ring.spice | sort) <(grep -v -e '^\*' -e '^\.' -e '^$' new/ring.spice | sort)
```

The 15 device lines are identical, and so is the `.subckt ring vreg n1 n2 n3 vss` line.

## Sizing

We sized the devices for current and the load for frequency. At a given rail the ring current depends on the fin count and hardly at all on the load, because a heavier load slows the ring by as much as it adds charge per cycle. With 1400 fins the ring draws 4.3 mA at vc_mid (0.445 V) at tt, about 1.9 mW of its own. The fixed load then puts band 0 at 7.0 GHz at vc_mid at tt, which lets the bank reach 5.0 GHz at ss_cold and 3.0 GHz at ff_hot near vc_mid.

## Measured tuning

All figures below are schematic, from `benches/blocks/ring_tb.sp` with a bench-side ideal rail, obuf on n3 and 10 fF on clk_out. The block benches run at any corner of the locked table through `make block BENCH=ring_tb CORNER=tt` (likewise for ring_load and ring_start). S is d ln f / d ln vreg from ±2% steps of the rail.

| Corner | vc_mid (V) | Band 0 at vc_mid (GHz) | Band 7 at vc_mid (GHz) | S at vc_mid, band 3 | Current at vc_mid (mA) | Range over the window (GHz) |
|---|---|---|---|---|---|---|
| tt | 0.445 | 6.99 | 2.26 | 2.24 | 4.32 | 1.09 to 10.33 |
| ss_cold | 0.4275 | 5.38 | 1.71 | 3.04 | 2.72 | 0.70 to 8.55 |
| ss_hot | 0.4275 | 5.74 | 1.91 | 1.86 | 3.23 | 1.20 to 7.81 |
| ff_cold | 0.4625 | 8.81 | 2.80 | 2.36 | 6.30 | 1.01 to 13.38 |
| ff_hot | 0.4625 | 8.68 | 2.89 | 1.57 | 6.81 | 1.68 to 11.76 |

At tt, 4.0 GHz is reached in band 2 at 0.425 V (Kvco 22.5 GHz/V, 3.6 mA) and in band 3 at 0.459 V (Kvco 18.6 GHz/V, 4.8 mA). The duty cycle of n1 at half the rail is 51 to 52% in the cases checked at every corner. The current barely changes with the band, so the regulator load is set by the rail alone (1.4 mA at vc_lo to 8.8 mA at vc_hi at tt, and up to 14.0 mA at vc_hi at ff_cold).

At this rail the kit's LVT devices show temperature inversion. At vc_mid ss_cold is slower than ss_hot (band 0 at 5.38 against 5.74 GHz), while at vc_hi it is faster (8.55 against 7.81 GHz). The cold corners also have the highest S, and ss_cold the highest of all (3.04 at vc_mid in band 3), which matters for supply pushing.

Stacking costs area, not gain. A sizing run with single 700-fin devices in place of the 1400-fin pairs (same current) gave S of 2.20 against 2.23 at tt and 2.98 against 3.04 at ss_cold (band 3 at vc_mid, schematic), so S is set by the threshold of the LVT devices and not by the series pairs.

After the redraw, ring_tb at tt (band 3, vc_mid) gave 3.730 GHz, 4.32 mA, 52.3% duty and a swing of -10 to 438 mV, the same as the table and the bank's code table (make block, tt, drawn schematic).

## Load on the regulator

`benches/blocks/ring_load.sp` puts a 5 mV sine on the rail and demodulates the rail current under a Hann window. It gives the conductance and capacitance that the running ring presents to vreg. At tt, band 3, vc_mid it reads 35.7 mS and 0.63 pF at 300 MHz and 36.3 mS and 0.61 pF at 1 GHz. The conductance agrees with the static dI/dvreg of 35.6 mS from ring_tb. The capacitance grows with the band, since the bank capacitance reaches the rail through the conducting PMOS.

| Corner | Band 0, vc_lo to vc_hi | Band 7, vc_lo to vc_hi |
|---|---|---|
| tt | 0.25 to 0.35 pF | 0.72 to 1.15 pF |
| ss_cold | 0.22 to 0.29 pF | 0.49 to 0.97 pF |
| ss_hot | 0.25 to 0.30 pF | 0.72 to 0.95 pF |
| ff_cold | 0.27 to 0.44 pF | 0.65 to 1.46 pF |
| ff_hot | 0.32 to 0.45 pF | 1.00 to 1.48 pF |

These are at 1 GHz, schematic. Where the ring runs below the modulation frequency (band 7 at vc_lo at the cold corners) the figure is only a rough guide. The converted bench at tt, band 3, vc_mid gave 36.30 mS, 0.606 pF and 4.32 mA at 1 GHz after the redraw (make block, tt, drawn schematic), as before.

## Start-up

`benches/blocks/ring_start.sp` ramps the rail from 0 in 1 ns with no initial condition. The ring starts from a 0.1 fC seed on n1, about the kT/C noise of a node, and from whatever the ramp couples in. At vc_mid it reaches full swing 0.5 ns after the ramp at tt and 1.9 ns at ss_cold (band 3). At vc_lo the growth is slow at the cold corners: 5.8 ns at ss_cold in band 0, 14.4 ns at ff_cold in band 7, and 23.6 ns at ss_cold in band 7 in an 80 ns run. All are schematic, and the times shift with the size of the first disturbance. A closed-loop bench that starts the ring at a low rail should therefore kick it with an initial condition, as ring_tb does. The converted bench in band 3 at vc_mid gave 0.51 ns (3.730 GHz) at tt and 1.93 ns (2.823 GHz) at ss_cold after the redraw (make block, drawn schematic).

## Design failures

**Cycle count from an early period.** The first ring_tb counted cycles by dividing the measured interval by the first period. In a copy started by a rail ramp the first period is long, so the count came out wrong and the frequency read 7% high (3.88 against 3.63 GHz, tt, band 3, schematic, with an earlier 5200-fin load). The bench now takes the period from the second half of the run.

**First-cut load too light.** The first sizing run used a 3000-fin fixed load and a 3000-fin bank unit. Band 7 ran at 3.8 GHz at vc_mid at ff_hot (schematic), so 3.0 GHz could only lock well below vc_mid, where S is higher. The load and the bank unit were raised until band 7 at ff_hot and band 0 at ss_cold both bracket the targets near vc_mid.

**Stale measurement in a start-up probe.** A probe printed node voltages at times after the end of a run whose stop time had not been changed, and every failed `find` kept its previous value. The ring looked frozen at its trip point for 15 ns. Every deck now checks the last time point against tstop and resets each measured value before its `meas`.

**Control-block access to parameters.** `.param` values are not vectors in the control block, and `$&v(vreg)[0]` in an `echo` prints the whole vector. The decks export what they need with `.csparam` and copy indexed values into scalars first.

## Not covered yet

After the redraw only band 3 at vc_mid has been rerun, at tt for ring_tb, ring_load and ring_start and at ss_cold for ring_start. The other corners, bands and rail points in the tables come from the generated schematic, which netlists to the same devices. Mismatch (mmon=1) and doubled wire loads have not been run on the ring. The wire load tool adds nothing to n1, n2 and n3 because they are ports of both cells, and 0.15 fF would be lost against about 1 pF a node anyway. The ring's own benches use an ideal rail, and behind the regulator it has only been run in ldo_tb (see the ldo notes). There is no layout, and an extracted ring usually runs well below its schematic, so the band set has to be checked again once there is one.
