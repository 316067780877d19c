# Band capacitor bank (bandcap)

The bank sets the band of the ring. Each ring node carries three binary-weighted MOS capacitors of 4200, 8400 and 16800 fins, for band0, band1 and band2. A capacitor is an NMOS with its gate on the ring node and its source and drain joined into a plate, and each plate goes to vss through an NMOS switch of 210, 420 or 840 fins whose gate is the band bit. With the bit high the capacitor loads the node. With the bit low the plate floats and the capacitor is left in series with the plate's small parasitic capacitance, so it adds little. Band code 0 (all switches off) is the fastest band and code 7 the slowest.

| Port | Direction | Function |
|---|---|---|
| n1, n2, n3 | inout | ring nodes |
| band0, band1, band2 | in | band code, bit 0 first, 0 to VDD |
| vss | supply | ground |

## Schematic

`xschem/bandcap.sch` is drawn by hand with one row per ring node (n1, n2, n3 from the top). Each row holds bits 0, 1 and 2 from left to right, each bit a capacitor with its switch directly below it, so the plate is the short wire between them. The node and the vss rail of each row are wires, and the band bits reach the switch gates by labels. The reasons for the unit and switch sizes stand beside the n1 row, and the other rows refer to it.

The redraw kept every device name, size and net. We netlisted the generated schematic of commit 2877634 and the drawn one with the same commands as for the ring (see the ring notes, with bandcap in place of ring) and compared the sorted device lines. The 18 device lines are identical, and so is the `.subckt bandcap n1 n2 n3 band0 band1 band2 vss` line. The bank is only simulated inside the ring benches, and ring_tb at tt, band 3, vc_mid gave 3.730 GHz with the drawn schematic, as in the code table below.

## Bands

Because the capacitors are linear in the code, the steps are not equal. At tt at vc_mid the frequency falls by 28, 23, 19, 16, 14, 12 and 11% from one code to the next, 17.5% on average, and band 0 runs 3.09 times as fast as band 7 (ring_tb, schematic). The span is between 3.00 and 3.15 at the other corners. Adjacent bands overlap by 77% or more of the narrower band at every corner, since each band alone tunes over a factor of 2.2 (band 0 at ss_hot) to 4.4 (band 2 at ff_cold) across the control window.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f at vc_mid, tt (GHz) | 6.99 | 5.46 | 4.44 | 3.73 | 3.21 | 2.82 | 2.51 | 2.26 |

The switch width is a trade. A wider switch lowers the series resistance of a capacitor that is switched in, but its drain adds to the plate parasitic of a capacitor that is switched out. With twice the width band 0 slows by 3.4% and band 7 by 1.0%, and with half the width band 0 speeds up by 1.8% and band 7 by 2.5% (ring_tb, tt, vc_mid, schematic). Both shrink the span, so 210 fins a unit was kept.

The plate of a switched-out capacitor has no DC path other than leakage, so its voltage depends on history. It follows the gate through the capacitor and swings almost rail to rail. The frequency does not depend on where the plate started. ring_tb, which starts all plates at 0 V, and ring_start, which ramps the rail from a DC solution, agree within 0.02% (3.730 GHz at tt, band 3, vc_mid, schematic).

The band bits only drive switch gates, so they carry no DC current. The band2 line carries the gates of three 840-fin switches.

## Design failures

**First-cut bank too narrow.** The first sizing run used a 3000-fin unit with 130-fin switches. Band 0 ran only 2.69 times as fast as band 7 at vc_mid at tt (schematic). With the corner spread of the ring (about 1.7 at vc_mid from ss_cold to ff_hot), a span of at least 2.8 is needed for one band near vc_mid at every corner for each of 3.0 and 5.0 GHz. The unit was raised to 4200 fins, and the switch was scaled with it.
