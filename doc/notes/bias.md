# bias notes

A weak-inversion beta multiplier (diode 1 fin, degenerated device 4 fins, Rs = 22 kohm x kr) sets the core current, and a resistor to vdd with an NMOS sense forms the start-up. The start-up pulls the PMOS mirror gate down whenever the core NMOS gate is low. ifloor is a PMOS copy of the core branch. vmid comes from a 2 Mohm divider of VDD (ratio 0.6357, centred at 0.70 V) through a five-transistor OTA and a 16-fin PMOS pull-up, so the buffer can precharge the loop filter. A second OTA forces the divider voltage across Rp = 111 kohm x kr, and a PMOS copy of that branch is iunit. en low turns the core, the divider, both OTAs and the outputs off.

Figures are schematic, from `benches/blocks/bias_tb.sp` (iunit into the cp at code 15, ifloor into a 0.35 V stand-in, en rising at 100 ns).

| Corner | iunit (uA) | ifloor (uA) | vmid (V) | vmid error (mV) | Supply (uA) | Disabled (nA) | Start after en (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.15 | 6.06 | 0.4482 | +3.2 | 39.6 | 6.7 | 70 |
| ss_cold | 3.37 | 3.80 | 0.4242 | -3.3 | 26.3 | 0.4 | 118 |
| ss_hot | 3.44 | 6.99 | 0.4317 | +4.2 | 42.3 | 197 | 65 |
| ff_cold | aborted | | | | | | |
| ff_hot | 5.24 | 10.71 | 0.4765 | +14.0 | 65.8 | 375 | 42 |

From `benches/blocks/lpf_tb.sp` with this cell driving the filter from empty, vctrl came within 5 mV of vmid 484 ns after pre at ss_hot and 244 ns at ff_hot. C1 took 610 ns and 333 ns.

## Open items

- The vmid buffer sits about 9 mV above the divider at the hot corners. The 16-fin pull-up runs at a different vsg from the OTA load, and the OTA's gain is too low to hide it. At ff_hot this, added to the 4.7 mV divider error at 0.735 V, gives +14 mV against the 5 mV limit. The fix is a second gain stage, or a pull-up whose standing current puts its vsg on the OTA load.
- ifloor is PTAT and runs from 3.8 to 10.7 uA against the 4 uA plan.
- At ff_cold the transient aborts on the en edge (timestep too small at node en), and the tt run aborted the same way at a 0.5 ns maximum step.

## Design failures

- The start-up resistor was written as `1M`, which SPICE reads as one milliohm. The start-up device stayed on and the core ran at about 18 uA. It must be written `1Meg`.
