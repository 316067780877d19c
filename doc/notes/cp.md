# cp notes

The pump has five binary bits. Each bit is a stack of two current-source devices per side (2 fins a unit for NMOS, 4 for PMOS) with two source switches in series, and the switches are sized with the bit so that every unit sees exactly the drop of the replica. The trim bits switch the source gates between the bias line and the rail. They are static, so this is not the pump's switching.

The dn sources copy the diode that receives iunit. The up bias gp comes from a replica unit whose drain is forced to vctrl by a five-transistor OTA, so the up unit equals the dn unit at the present vctrl. A second OTA, wired as a follower, holds the inner source node of every idle bit at vctrl. The inner switch then has no drain voltage and the outer switch is held off with a negative vgs, which is what keeps the leakage in the nA range.

Figures are schematic, from `benches/blocks/cp_tb.sp` at code 15 (4 uA ideal iunit). Currents are in uA at vc_lo, vc_mid and vc_hi, and mismatch and leakage are the worst over the window.

| Corner | Iup lo/mid/hi | Idn lo/mid/hi | Mismatch (%) | Leakage (nA) | Idle supply (uA) |
|---|---|---|---|---|---|
| tt | 59.9 / 60.9 / 61.5 | 59.9 / 60.9 / 61.8 | 0.52 | 1.77 | 18.7 |
| ss_cold | 59.6 / 60.4 / 60.9 | 59.6 / 60.4 / 61.1 | 0.38 | 1.36 | 18.6 |
| ss_hot | 59.8 / 60.5 / 58.9 | 59.7 / 60.5 / 61.2 | 3.80 | 3.19 | 18.9 |
| ff_cold | 60.0 / 61.3 / 62.5 | 60.0 / 61.4 / 62.6 | 0.12 | 2.23 | 18.6 |
| ff_hot | 60.3 / 61.6 / 62.2 | 60.2 / 61.5 / 62.5 | 0.74 | 4.10 | 18.6 |

The dummy gate capacitors on up and dnb were enlarged after the five runs. The reruns at ss_hot and ff_hot gave the same figures.

## Design failures

- Plain source switching leaked 4 to 7 nA a fin at ff_hot (a stack of an off switch under the source devices), which is tens of nA at code 15. Holding the idle source node at vctrl fixed that for the NMOS side but not for the PMOS side. At vc_hi the PMOS source device has about 0.19 V of vsg relative to vctrl, so a 2 mV follower offset was enough to draw 5 nA. The fix is the two-switch stack, with the follower on the node between the switches.
- Passive PMOS mirrors lost 8 to 13% of the up current at vc_hi (DIBL of the stacked PMOS at 0.15 V of headroom). The replica OTA replaced them.
- A single shared switch per side gave 36% too much current at code 1 and 7% too little at code 16. At 1 uA a fin the sources run at a gm/Id near 19 /V, so a few mV of switch drop matters. Per-bit switches fixed it.
- The `.dc` operating point of the cell does not converge (gmin and source stepping fail) once the per-bit switches are in, so the bench ramps the supplies and steps vctrl in a slow transient instead.
- Dummy MOS gates with all terminals on one rail made the matrix singular in the three-pump bench. They were replaced by ideal capacitors equal to the measured gate charge.
- xschem exits with 10 when a label names a net that nothing drives. That is how a tail gate tied to an undefined `gn` net was caught.
- A leaner pump of 48 transistors was tried to cut the cost of the whole-loop run, with the trim moved to the reference side (five binary legs summing code x iunit into one diode) and one switched source a side. It kept the mismatch (0.4%) and leakage (under 4 nA), but the mirrors of the trim legs ran at other drain voltages than their diodes, so Icp at code 15 came out 7.7% high at tt and 20% high at ff_hot. Worse, in the closed loop at ff_cold the run stopped with 'timestep too small' whenever dn switched on, while this cell ran through the same case. We kept this cell and list the pump's device count as the main cost of the loop run.
