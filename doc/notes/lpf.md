# lpf notes

The loop filter is R1 (1.25 kohm x kr) in series with C1 (53 pF x kc), shunted by C2 (2.65 pF x kc) from vctrl to ground. All three are ideal elements of the kit's kind. The cell also holds the precharge switch, which connects vctrl to the bias cell's vtap while pre is high. During calibration it holds vctrl at the tap the logic selects, and during tracking it must leave vctrl alone.

## Precharge switch

The switch is an NMOS (Nsw, 48 fins, gate pre) in parallel with two PMOS in series (NPo and NPi, 96 fins each, gate preb). The NMOS carries the low end of the window and the PMOS pair the high end, where the NMOS has only about 0.15 V of gate drive at ss_cold. A three-fin inverter inside the cell makes preb.

The PMOS pair is split in two because of leakage. With pre low, the PMOS gate sits at vdd and its source can be as high as vc_hi, so it is held off by only 0.15 V. At ff_hot one fin leaks about 0.08 nA that way, while at ss_cold one fin conducts about 10.8 kohm at vc_hi. A single PMOS of 500 ohm would then leak about 1.8 nA, and stacking does not help because it costs resistance and leakage in the same proportion. We therefore hold the node between NPo and NPi (guard) at vctrl while pre is low, so NPo has almost no drain voltage. A small follower does this: an NMOS pair (8 fins each) with a PMOS mirror load (4 fins each) and the guard node fed back on the output side. Its tail is a one-fin NMOS gated by preb in series with 200 kohm x kr, so it draws 0.5 to 2.5 uA while tracking and nothing while precharging. The leakage of NPi then comes from the follower, not from vctrl.

The mirror load is sized so that its diode voltage is close to vdd minus vc_hi at ff_hot, which is where the leakage matters. There the guard node sits within 0.1 mV of vctrl, and the 0.22 nA that remains comes from the other devices on vctrl (Nsw and the follower's input).

| Port | Direction | Use |
|---|---|---|
| vctrl | inout | loop filter node, pump output and ldo reference |
| pre | in | precharge, high connects vctrl to vtap |
| vtap | in | tap voltage from the bias cell's buffer |
| vdd | supply | 0.665 to 0.735 V |
| vss | supply | ground |

## Results

All figures are from the schematic netlist (xschem/lpf.sch, with the 0.15 fF wire load on every net). The switch resistance is 1 mV divided by the current with vtap on an ideal source at eight points from vc_lo to vc_hi. The leakage is the current out of vctrl with pre low, vtap at vc_mid and vctrl at the same eight points. The same bench then repeats the leakage on ten more cells with threshold mismatch (mmon=1) and prints the worst. All of it comes from `benches/blocks/lpf_tb.sp`.

| Corner | Switch, worst (ohm) | at vctrl (V) | Switch, best (ohm) | Leakage, worst (nA) | at vctrl (V) | Leakage with mismatch, worst of ten (nA) |
|---|---|---|---|---|---|---|
| tt | 208 | 0.49 | 162 | 0.13 | 0.55 | 0.14 |
| ss_cold | 306 | 0.415 | 227 | 0.07 | 0.515 | 0.07 |
| ss_hot | 306 | 0.465 | 242 | 0.10 | 0.49 | 6.9 |
| ff_cold | 140 | 0.515 | 108 | 0.21 | 0.585 | 0.21 |
| ff_hot | 157 | 0.55 | 119 | 0.22 | 0.585 | 10.1 |

The limits are 500 ohm with the buffer at ss_cold and 1 nA at every corner. The settling of the whole filter through the buffer is in the bias notes (`precharge_tb`).

### Path through the bias buffer

`benches/blocks/precharge_path_tb.sp` measures the whole precharge path, from vctrl through the closed switch and the bias cell's buffer to the selected tap. The bias cell drives the lpf cell as in the loop, with the pump's input stack on iunit and a 2-fin diode on ifloor, and en, pre and the tap code come from 1 kohm drivers. After 1.5 us of settling a bench source steps the current into vctrl to +10 uA and then to -10 uA, 1.5 us each. The resistance is the change of vctrl at the end of each step over 10 uA, so it covers both the buffer sinking and the buffer sourcing. The three taps are run as the code selects them. Since precharge never holds vctrl outside the taps, the window ends and centre are reached by forcing the buffer's input (sel) through 1 ohm, and the deck checks that vtap follows within 5 mV.

| Corner | vlow | vmid | vhigh | vc_lo | vc_mid | vc_hi | Worst (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 199 | 216 | 221 | 174 | 216 | 206 | 221 at vhigh |
| ss_cold | 313 | 315 | 285 | 275 | 313 | 243 | 315 at vmid |
| ss_hot | 290 | 313 | 327 | 262 | 315 | 326 | 327 at vhigh |
| ff_cold | 132 | 145 | 150 | 117 | 144 | 136 | 150 at vhigh |
| ff_hot | 146 | 156 | 167 | 133 | 154 | 179 | 179 at vc_hi |

Each entry is the larger of the sinking and sourcing figures, which differ by under 3.5 ohm. The taps sit at 0.385, 0.423 and 0.461 V at ss_cold, near the 0.415 V where the switch alone is weakest, so the worst path at ss_cold is 315 ohm at vmid, 185 ohm under the 500 ohm budget. The worst of any corner is 327 ohm at ss_hot. The switch alone gave 306 ohm at ss_cold in lpf_tb, and the buffer adds about 10 ohm, as its output resistance in bias_drive_tb (12 ohm) suggests.

## Open items

- With threshold mismatch the leakage reaches 6.9 nA at ss_hot and 10.1 nA at ff_hot in the worst of ten cells. The follower's offset with mismatch (8-fin pair, 4-fin mirror) leaves a drain voltage across NPo again, and at the hot corners that gives back the plain PMOS leakage. A follower large enough to hold its offset near 1 mV was not tried. The 1 nA limit is met for the nominal devices only.

## Not run

- The pump's and the regulator's own leakage on vctrl are not part of this bench.
- precharge_path_tb ran at all five corners with nominal devices only. The buffer's offset with mismatch moves the tap (bias notes) but was not run against the path's resistance.

## Design failures

- A plain PMOS and NMOS switch can't meet both limits. For 500 ohm at vc_hi and ss_cold the PMOS needs at least 22 fins, and those leak about 1.8 nA at ff_hot with vctrl at vc_hi. The guard follower fixed this.
- The first sizing (36-fin NMOS, 56-fin PMOS pair) gave 508 ohm at vctrl = 0.415 V at ss_cold, in the middle of the window where neither half is strong. The switch is now 48 and 96 fins.
- With a 2-fin follower the guard node sat 2.1 mV below vctrl at ff_hot and the leakage was 0.70 nA. The larger mirror (4 fins) raises the diode's drain voltage toward the output's, and the leakage fell to 0.22 nA.
