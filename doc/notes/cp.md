# cp notes

The pump is one switched source per side, and the 5-bit trim sits on the reference side. The unit diode takes iunit at 0.5 uA a fin. Five binary legs (1 to 16 fins, each a trim switch on the drain side over two mirror devices in series) sum code x iunit / 8 into the PMOS diode pr. A stacked copy of pr feeds the gn diode, an eighth of the dn source stack, so the dn source carries code x iunit. The trim is static, so the legs settle once after calibration.

The up bias gp comes from a replica of both pump sides at an eighth of the size, whose drain is forced to vctrl by an amplifier, so the up source equals the dn source at the present vctrl. A second amplifier, wired as a follower, holds the node between the two series switches of each idle side at vctrl. The inner switch then has no drain voltage and is held off at a negative vgs, which keeps the leakage in the nA range. The two amplifiers share one tail, since both pairs sit at vctrl.

The cell has 48 transistors (the previous per-bit pump had 128).

| Group | Transistors |
|---|---|
| unit diode | 2 |
| trim legs | 15 |
| pr diode and copy | 4 |
| gn diode, replica, shared switch copy | 8 |
| amplifiers (shared tail) | 9 |
| up and dn sides with holds | 10 |

## Figures

Schematic, from `benches/blocks/cp_tb.sp` at code 15 (4 uA ideal iunit). Currents are at vc_mid, mismatch and leakage are the worst over the window, and the error is Iup against 15 x 4 uA.

| Corner | Iup (uA) | Idn (uA) | Error (%) | Mismatch (%) | Leakage (nA) | Idle supply (uA) |
|---|---|---|---|---|---|---|
| tt | 64.6 | 64.4 | +7.7 | 0.41 | 2.53 | 44.1 |
| ss_cold | 60.3 | 60.2 | +0.5 | 0.35 | 2.02 | 42.3 |
| ss_hot | 64.1 | 63.9 | +6.8 | 0.24 | 2.64 | 44.0 |
| ff_cold | not run to the end | | | | | |
| ff_hot | 72.0 | 71.8 | +20.1 | 0.46 | 3.69 | 47.4 |

At tt the error at vc_mid is +30% at code 1, +12.7% at code 8, +7.7% at code 15 and +1.2% at code 31. The cell does not yet meet the current accuracy, and ff_cold is open.

## Open problems

- Current accuracy. The leg, pr copy and gn mirrors each see a drain voltage different from their diode, and at low codes they run in weak inversion, where two devices in series barely reduce DIBL. At code 1 and tt we measured the leg at +5%, the pr copy at +13% and the dn source at +8% against their diodes. A try with four times the density (unit diode 2 fins, ratio 2) moved the code 15 error to -22% and the idle supply to 137 uA, so it was reverted.
- ff_cold stops with "timestep too small" at node iuu at 83 ns, during the supply ramp. The bench's failure check only tests that the idle supply was measured, so it prints zeros instead of failing. Both need fixing before the figures are complete.
- The 5.7 fF and 5.9 fF load-balance capacitors on up and dnb are carried over from the per-bit pump. With single PMOS holds, up drives one 8-fin gate and dnb drives nothing, so they must be measured again in the pfd bench.

## Design failures

- The per-bit pump had 128 transistors, about one third of the loop, which made the transistor lock run too slow. That is why the pump was redesigned with the trim on the reference side.
- Single-device trim legs over a single unit diode gave +12% per mirror (leg drain at pr near 0.46 V against 0.24 V on the diode), and with a dense pr diode the error moved from +30% at code 1 to -18% at code 31. The legs now have two mirror devices in series.
- With the amplifier driving gn and the up side copied passively from pr, the replica drain sat 38 mV under vctrl at vc_hi (tt). The NMOS pair cannot pull its output down to gn, near 0.3 V, when its inputs are at 0.55 V. The amplifier drives gp again, which stays near its load diode.
- Plain source switching leaked 4 to 7 nA a fin at ff_hot. Holding the idle source node at vctrl was enough for the NMOS side but not for the PMOS side, where a 2 mV follower offset drew 5 nA at vc_hi. The fix is the two-switch stack with the follower on the node between the switches.
- Passive PMOS mirrors lost 8 to 13% of the up current at vc_hi (DIBL of the stacked PMOS at 0.15 V of headroom). The replica amplifier replaced them.
- A single shared switch per side, without a switch copy in the reference, gave 36% too much current at code 1 and 7% too little at code 16, because a few mV of switch drop matters at a gm/Id near 19 /V. Every reference branch now carries an on copy of the series switches at the same current density.
- The `.dc` operating point of the cell does not converge, so the bench ramps the supplies and steps vctrl in a slow transient instead.
- Dummy MOS gates with all terminals on one rail made the matrix singular in the three-pump bench. They were replaced by ideal capacitors.
- xschem exits with 10 when a label names a net that nothing drives. That is how a tail gate tied to an undefined `gn` net was caught.
