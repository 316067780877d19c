# bias notes

The bias cell gives the pump its unit current iunit, the regulator its floor current ifloor, and the loop filter its precharge voltage vtap. It has 44 transistors in five groups: a constant-gm core, a V-to-I that forces vmid across Rp, one resistor string for the three taps, a tap select, and a class-AB buffer that drives vtap. The V-to-I and the buffer have their own branches, so nothing the buffer does reaches iunit or ifloor except through the core's bias lines.

## Core and enable

The core is a weak-inversion beta multiplier. The diode N1 has 4 fins and the degenerated device N2 has 16, with Rs = 22 kohm x kr, so a branch carries n kT/q ln 4 / Rs, about 2.1 uA at tt. We call this current a core unit below. It is PTAT and scales as 1/kr, which is what the OTA tails want.

The start-up resistor Rst (1 Meg x kr) is fed from en, not from vdd, so nothing flows while en is low. N3 pulls st low once vnb rises, and N4 kicks vpb while it does not. With en low, NP3 holds vpb at vdd, NP4 holds og at vdd, NP5 holds g1 at vdd and N5 opens the foot of the string. No inverter is needed. What is left with en low is leakage (see the results).

## iunit and ifloor

A five-transistor OTA (NMOS pair 16 fins, PMOS mirror 8 fins, tail one core unit) drives og, the gate of the pull-up NPv. NPv feeds only Rp = 222.5 kohm x kr, and the OTA holds the top of Rp (vr) at the string's vmid, so NPv carries vmid/Rp = 2.0 uA at tt. The feedback input is on the diode side of the mirror. Rp is of R1's kind, so Icp times R1 follows vmid and not kr.

iunit and ifloor are copies of NPv (NPu the same size, NPf 2.25 times), so ifloor is 4.5 uA at tt and both follow vmid/Rp over the corners. Two details keep the copies accurate:

- Each copy has a cascode (NPvc, NPuc, NPfc, gate vcas), so the three devices see the same drain voltage although vr sits at 0.445 V and the pump and regulator diodes near 0.30 V. Without the cascodes iunit came out 15% high.
- Each copy has 30 mV of source degeneration (15 kohm x kr, 6.67 kohm for NPf) and 64 fins (144 for NPf). This roughly halves the mismatch of the copies, which work deep in weak inversion.

vcas comes from NPcb (4 fins) fed with four core units by Ncb. Ccas (0.5 pF to vdd) holds it still while the buffer slews, and Cog (1 pF to vdd) sets the dominant pole of the V-to-I.

## Tap string and select

One string of 400 kohm x kr from vdd to the foot switch N5 gives all three taps:

| Resistor | Value (x kr) | Between |
|---|---|---|
| Rtop | 122.648 k | vdd and vhigh |
| Rhigh | 22.857 k | vhigh and vmid |
| Rlow | 22.857 k | vmid and vlow |
| Rbot | 231.638 k | vlow and the foot switch |

vmid is 0.63624 of vdd (0.4454 V at 0.70 V), and vhigh minus vmid and vmid minus vlow are vmid x 40/445 each, which is 40 mV at 0.70 V. The window centre vc_mid = (vdd + 0.19)/2 has a slope of one half against vdd while a ratio has a slope of 0.636, so a plain ratio is 4.75 mV off at both ends of the supply range (0.665 and 0.735 V). That leaves only 0.25 mV for the spread of the buffer offset and the foot switch over the corners. The buffer's own offset is -0.28 to -0.62 mV, so the string is set 229 ohm (in 400 kohm) above the plain ratio to centre vtap on the window. N5 has 48 fins so its drop moves vmid by under 0.1 mV.

The tap select uses series PMOS and NMOS pairs, so it needs no inverters. Each path is two 2-fin devices between a tap and the buffer input sel:

| tap1 tap0 | Tap | Path that conducts |
|---|---|---|
| 00 | vmid | NPma (gate tap0) and NPmb (gate tap1) |
| 01 | vlow | NPl (gate tap1) and Nl (gate tap0) |
| 10 | vhigh | NPh (gate tap0) and Nh (gate tap1) |
| 11 | vmid | Nma (gate tap0) and Nmb (gate tap1) |

The buffer input draws no current, so the switches carry no DC and add no error.

## vtap buffer

The buffer is a two-stage amplifier in unity feedback with a Miller capacitor (Cc, 0.4 pF x kc) from vtap to g1. The first stage is an NMOS pair (32 fins, tail one core unit) with a PMOS mirror (8 fins), and vtap is fed back on the diode side. The output stage is class AB:

- g1 drives the pull-up NPo (160 fins) directly. When g1 falls, NPo sources milliamps.
- g1 also drives NPr, a quarter-size replica of NPo. Nr and Nrs take NPr's current away from four core units (NPc) at node nd, and the rest flows in the diode Nnd, which Nno (16 times Nnd) mirrors onto vtap. Two diodes in series (Nr2 on Nr) hold NPr's drain near vtap, so NPr and NPo see similar drain voltages.
- At rest NPo and Nno both carry about 13 core units (27 uA at tt). When g1 rises, NPr turns off and Nno sinks up to 64 core units (99 uA at ss_cold).

The 160-fin NPo, a little above the mirror's density at rest, gives the least spread of the systematic offset over the corners, 0.34 mV from -0.62 mV at ss_hot to -0.28 mV at ff_hot (bias_tb). Cvt (0.5 pF x kc) loads vtap while the filter is disconnected.

## Ports

| Port | Direction | Use |
|---|---|---|
| en | in | high enables the cell |
| tap0, tap1 | in | tap select: 00 and 11 vmid, 01 vlow, 10 vhigh |
| iunit | out | vmid/Rp into the pump's diode, 2.0 uA at tt |
| ifloor | out | 2.25 x iunit into the regulator's 2-fin diode, 4.5 uA at tt |
| vtap | out | the selected tap, buffered |
| vdd | supply | 0.665 to 0.735 V |
| vss | supply | ground |

## Results

Every figure below is from the schematic netlist (xschem/bias.sch and xschem/lpf.sch with the 0.15 fF wire load on every net), run with `make block BENCH=<bench> CORNER=<corner>`.

### Currents, taps and start-up (bias_tb)

`benches/blocks/bias_tb.sp` loads iunit with a copy of the pump's input stack (two 2-fin diodes and two on switches), ifloor with a 2-fin NMOS diode and vtap with the lpf cell, precharge open. en rises at 100 ns from 1 kohm with 2 fF at the pin, then the code steps 00, 01, 10, 11 at 1.2 us intervals. Supply current includes iunit and ifloor. The disabled current is the supply current with en low (leakage), and start-up is the time after en for iunit to settle within 1% and vtap within 1 mV.

| Corner | iunit (uA) | iunit x Rp/vmid | ifloor (uA) | vtap at 00 (V) | vmid error (mV) | vlow (V) | vhigh (V) | vhigh - vmid, vmid - vlow (mV) | Supply (uA) | Disabled (nA) | Start-up iunit, vtap (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.013 | 1.006 | 4.53 | 0.44506 | +0.06 | 0.40507 | 0.48504 | 39.98, 39.99 | 83.1 | 55 | 79, 65 |
| ss_cold | 1.659 | 1.003 | 3.73 | 0.42278 | -4.72 | 0.38479 | 0.46076 | 37.98, 37.99 | 53.5 | 9 | 189, 122 |
| ss_hot | 1.682 | 1.017 | 3.79 | 0.42256 | -4.95 | 0.38457 | 0.46052 | 37.97, 37.99 | 90.1 | 1426 | 47, 44 |
| ff_cold | 2.488 | 1.006 | 5.60 | 0.46736 | +4.86 | 0.42537 | 0.50935 | 41.99, 41.99 | 87.4 | 13 | 89, 62 |
| ff_hot | 2.516 | 1.018 | 5.66 | 0.46743 | +4.93 | 0.42543 | 0.50942 | 41.99, 42.00 | 141.4 | 2902 | 23, 23 |

The vmid error is vtap at code 00 minus vc_mid, and the limit is 5 mV. Code 11 gives the same within 0.005 mV (worst +4.934 mV at ff_hot). The margin is about 0.05 mV at ss_hot and 0.07 mV at ff_hot, so any change to the buffer or the string must be checked at all five corners. iunit changes by under 0.001% between codes once settled, and moves by up to 1.3% for a few nanoseconds when the code changes.

### Drive (bias_drive_tb)

`benches/blocks/bias_drive_tb.sp` holds vtap at vc_lo (the buffer sources) and at vc_hi (it sinks) for each tap, and then measures the closed-loop output resistance from a 10 uA load step with the hold removed. The limit is 40 uA each way at ss_cold.

| Corner | Source, least (uA) | Sink, least (uA) | Output resistance, worst (ohm) |
|---|---|---|---|
| tt | 2556 | 162 | 12.3 |
| ss_cold | 2122 | 99 | 12.0 |
| ss_hot | 1152 | 172 | 22.6 |
| ff_cold | 4945 | 168 | 9.0 |
| ff_hot | 2944 | 277 | 15.8 |

iunit does not move while the buffer is held at either end (under 0.001%).

### Precharge (precharge_tb)

`benches/blocks/precharge_tb.sp` connects the lpf cell to vtap with the bias cell settled, the filter first set to 0.60 V or to vc_lo (0.34 V) by a bench switch that opens 100 ns before pre rises. The residual is the distance from the tap at 512 ns (128 reference cycles) after pre, both at vctrl and at the C1 node (vz), worst over the three taps and both starts. iunit and ifloor are the largest deviation from their settled values during those 512 ns.

| Corner | vctrl residual (mV) | vz residual (mV) | Worst case | iunit (%) | ifloor (%) |
|---|---|---|---|---|---|
| tt | 0.027 | 0.22 | from 0.60 V to vlow | 0.41 | 0.41 |
| ss_cold | 0.21 | 1.31 | from 0.60 V to vlow | 0.44 | 0.43 |
| ss_hot | 0.19 | 1.25 | not named | 0.29 | 0.29 |
| ff_cold | 0.002 | 0.021 | not named | 0.50 | 0.50 |
| ff_hot | 0.007 | 0.027 | from 0.60 V to vlow | 0.32 | 0.32 |

The bench prints only the worst residual over the six cases, so the ss_hot and ff_cold rows (later `make block` runs) do not name their case.

The slowest case is the restart from 0.60 V down to vlow at ss_cold. The buffer's sink current is the limit early in the slew, and the R1 C1 time constant of 84 ns at ss_cold sets the tail. vctrl itself is within 0.2 mV because the switch holds it on the tap while C1 catches up through R1.

The resistance of the whole path from vctrl through the switch and the buffer to the tap is in the lpf notes (`precharge_path_tb`). The worst at ss_cold is 315 ohm at vmid, against the 500 ohm budget.

### Tap differences with mismatch (bias_mc_tb)

`benches/blocks/bias_mc_tb.sp` places ten cells with mmon=1 in one run, each drawing its own thresholds (the header's `.option seed=1` is applied again on every reset, so a setseed loop would repeat one draw). The step error is vhigh - vmid and vmid - vlow at vtap against the same differences on the string, worst over the ten cells and both steps.

| Corner | Step error, worst (mV) | (% of the step) | Buffer offset, worst (mV) | iunit against vmid/Rp, worst (%) |
|---|---|---|---|---|
| tt | 0.071 | 0.18 | 41 | 18 |
| ss_cold | 0.077 | 0.20 | 41 | 41 |
| ss_hot | 0.111 | 0.29 | 43 | 14 |
| ff_cold | 0.083 | 0.20 | 41 | 34 |
| ff_hot | 0.082 | 0.20 | 42 | 14 |

The tap differences hold to 0.3% because the one buffer's offset is common to all three taps. The offset itself and the iunit copies do not hold up as well, which is listed below.

## Open items

- The buffer offset with mismatch reaches 41 mV in one of the ten cells at tt (the next is 27 mV), almost all of it from the first stage's pair and mirror. It moves all three taps together, so the gain measurement is unaffected, but the search point and the start of tracking move with it. A larger first stage would need NPo and the string to be retuned for the corner spread again.
- iunit with mismatch is up to 41% off vmid/Rp at ss_cold and 34% at ff_cold. In those cells the cascode bias and NPv's threshold together leave NPv almost no drain voltage, because vr at vmid leaves only 0.24 V of headroom at ss_cold for the degeneration, NPv and its cascode. At tt, where nothing collapses, the ten cells lie between -9% and +18%.
- The disabled current is leakage of the large PMOS devices with their gates at vdd, 1.4 uA at ss_hot and 2.9 uA at ff_hot.
- The nominal vmid error has about 0.05 mV of margin at ss_hot and 0.07 mV at ff_hot.
- iunit is 1.8% above vmid/Rp at the hot corners, which counts against the pump's 5% budget.

## Design failures

- With the copies tied straight to og, iunit was 2.30 uA against 2.00 uA at tt and ifloor 5.2 uA, because the pump diode sits at 0.31 V and vr at 0.445 V. The cascodes brought both within 1.8% at every corner.
- The first buffer put vmid 5.9 mV off at ff_hot. Its systematic offset ran from 0.08 mV at ss_cold to 1.09 mV at ff_hot, because NPr's drain sat at one diode voltage and the output stage's rest current amplified that error three times. Two diodes under NPr and an NPo a little above the mirror's density brought the spread to 0.39 mV, and 0.34 mV after the first stage was doubled. Stacking the first-stage devices (two in series) made it worse (1.6 mV at ff_hot) and was dropped.
- The operating point of the cell lands on the core's zero-current state with en high, so bias_tb and the other benches start with a transient from the supply ramp.
- The transient stopped with 'timestep too small at node en' at ff_cold with a 5 ns maximum step, just after the en edge. A 1 ns maximum step ran at every corner until the first stage was doubled, when tt stopped the same way, so bias_tb now uses 0.2 ns. The other benches raise en with the supply, since start-up is not their case.
- In one mismatch sample a 1-fin NPcb moved vcas far enough to leave NPv in triode, and vr fell to 0.335 V. NPcb now has 4 fins, which helps but does not cure it (see the open items).
- While the buffer slewed the filter, iunit moved by 3% at tt. The slew kicked the core through NPc and Ntb and vcas followed. Ccas on vcas brought it to 0.2%, and it is 0.4% with the final buffer.
- With a 16-fin pair and a 4-fin mirror the worst buffer offset of the ten mismatch samples was 56 mV. Doubling both (32 and 8 fins, with NPo at 160) brought it to 41 mV.
- A setseed loop in bias_mc_tb gave the same draw for every seed because the header's `.option seed=1` is applied again at each reset. The bench places ten cells instead.

## Not run

- bias_tb, bias_drive_tb, bias_mc_tb and precharge_tb ran at all five corners.
- The cell has not been run in the whole loop, and the ldo bench still uses its ideal floor current.
- Noise of vtap and iunit was not simulated.
