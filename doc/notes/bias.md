# bias notes

The cell has 20 transistors. A weak-inversion beta multiplier (diode 4 fins, degenerated device 16 fins, Rs = 22 kohm x kr, about 2 uA a branch) sets the core current. The start-up resistor (1 Meg x kr) is fed from en rather than vdd, so nothing flows when the cell is disabled, and its sense device pulls the kick gate low once vnb rises.

vmid is a 2 Mohm divider of vdd (ratio 0.6357, exact at 0.70 V) buffered by a five-transistor OTA and a 6-fin PMOS pull-up. The buffer's only DC load is Rp = 111 kohm x kr from vmid to vss, so the pull-up carries vmid/Rp. iunit and ifloor are 6-fin copies of the pull-up, which makes both vmid/Rp (finding 7) and keeps ifloor flat over temperature. Most of the OTA tail (4 uA) is mirrored from a third copy of the pull-up, so the load and pull-up current densities track over temperature and kr. The other 0.5 uA comes from the core and starts the buffer. A 2 pF cap on vmid is the dominant pole when the loop filter is not attached.

en low holds the core mirror, the pull-up gate and the divider off. No inverter is needed.

| Port | Direction | Value |
|---|---|---|
| en | in | high enables |
| iunit | out | vmid/Rp, about 4 uA into the cp diode |
| ifloor | out | vmid/Rp, about 4 uA into the ldo 2-fin diode |
| vmid | out | (vdd + 0.19)/2 |

## Results

Schematic figures from `benches/blocks/bias_tb.sp`: iunit into the cp at code 15, ifloor into a 2-fin NMOS diode, en from 1 kohm with 2 fF at the pin rising at 100 ns, and the lpf cell precharged from 0 V at 500 ns. Supply current includes the two output currents.

| Corner | iunit (uA) | ifloor (uA) | vmid error (mV) | Supply (uA) | Disabled (nA) | Start after en (ns) | Precharge to 5 mV (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.61 | 4.53 | +0.45 | 26.2 | 13.8 | 6.4 | 348 |
| ff_cold | 5.95 | 5.83 | +5.12 (fails) | 31.9 | 3.8 | 4.2 | 233 |

The ss_cold, ss_hot and ff_hot rows of this version have not been run yet.

The pull-up also slews the loop filter during precharge, so iunit and ifloor rise with it for those few hundred nanoseconds. The pump is off during calibration, and the ldo follows vctrl then anyway.

## Open items

- vmid sits above the divider by a buffer offset that grows with temperature (about 0.2 mV cold to 1.2 mV hot at 0.70 V). Most of it comes from the pull-up's vds (vdd - vmid) differing from the OTA load's vsg, and the OTA gain (about 16) is too low to hide it. Because a plain ratio already uses 4.75 mV of the 5 mV limit at 0.665 and 0.735 V, the offset must stay within about 0.25 mV, which this design does not yet do at the fast corners.
- Precharge pull-down is only vmid/Rp, so a filter that starts above vmid will settle slowly. The benches start it empty.

## Design failures

- The start-up resistor was written as `1M`, which SPICE reads as one milliohm. It must be written `1Meg`.
- The old ratiometric divider used a 1-fin NMOS switch at its foot. Its drop raised vtap by 0.6 to 0.75 mV. The switch is now 8 fins (under 0.1 mV).
- A core-fed OTA tail with a vmid/Rp pull-up gave a PTAT density mismatch and a buffer offset from 0.6 mV cold to 2.8 mV hot. The tail now mostly tracks the pull-up.
- The transient aborted at the en edge at the ff corners with "timestep too small at node en". en is a 2 ps node (1 kohm and 2 fF), and trap integration rang on it at a 0.1 ns maximum step. The bench now uses a 20 ps maximum step.
