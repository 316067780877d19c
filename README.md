# dogpll

dogpll is a 3.0 to 5.0 GHz integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at 0.7 V, the forwarded-clock source of a die-to-die link. It multiplies a 250 MHz reference by 12, 16 or 20. The loop filter voltage `vctrl` is the reference of a capacitor-less LDO whose rail `vreg` supplies a three-stage inverter ring, so the ring is tuned through its own supply and shielded from VDD. The regulator's error amplifier is self-biased: its tail current is a mirror of the pass device's current, so its pole follows the ring current from band to band, and a floor current from the bias cell lets it start. A 3-bit MOS-capacitor bank sets the band, and a 6-bit pump trim with a 2 uA unit holds the loop bandwidth. The unit current is the drop across the top of the bias cell's tap string forced across a resistor of R1's kind, so it equals vmid/(222.5 kohm x kr) and Icp x R1 follows vmid. The bias cell precharges the filter to one of three taps (vlow, vmid, vhigh) through one class-AB buffer, so that calibration can measure the oscillator's gain.

```
 ref ──► pfd ──up/upb/dn/dnb──► cp ──► vctrl ──┬──► ldo ──► vreg ──► ring ◄── bandcap (band2:0)
 250 MHz  ▲                     ▲ trim5:0       lpf (R1 C1 ∥ C2, precharge to vtap)  │ n3
          │                     │ iunit                                               ▼
          └── fb ◄── div345 (sel1:0) ◄── tspc2 ◄── tspc2 ◄── clk_div ◄──────────── obuf ──► clk_out (10 fF)
 bias (tap1:0) ──► iunit = vmid/Rp, ifloor, vtap

 pll_ctrl (on ref) ◄── fb, registers (addr3:0, wdata7:0, we)
   └──► bias_en, ldo_en, pre, tap1:0, band2:0, trim5:0, sel1:0, div_rst, lock, cal_fail
```

The control logic `pll_ctrl` (synthesisable SystemVerilog in `rtl/`) runs the start-up sequence, the band search, the gain calibration that sets the trim, and lock detection, behind a small register block on the reference clock. It is reset-tested in Icarus and runs inside a real-number model whose blocks are fitted from the transistor cells at the corner (`model/`), where the logic bench calibrates and locks all three ratios at tt (`doc/notes/ctrl.md`, `doc/notes/model.md`). It is not co-simulated with the transistor loop yet.

This is a pre-layout design. Every figure below comes from the schematic netlists (with an estimated 0.15 fF wire load on every local net) and names the run that made it. Nothing is extracted yet.

## Results

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| Output range, lowest (range_low) | at most 3.0 GHz | 1.69 GHz (worst, ff_hot) | all five | vco bench, schematic |
| Output range, highest (range_high) | at least 5.0 GHz | 7.81 GHz (worst, ss_hot) | all five | vco bench, schematic |
| Band overlap (band_overlap) | at least 10 % | 76.7 % (worst, ss_hot) | all five | vco bench, schematic |
| Divider at the rail (divider_at_rail, the project's own row) | 0 wrong periods | 0 | all five | rail bench, schematic |
| Lock from a 0.1 Tref step (lock_typical) | settled within 1000 ns | 132 ns | tt | lock bench, schematic |
| Lock from a 0.1 Tref step (lock_corners) | settled within 1000 ns | 148 ns (worst, ss_hot) | all five | lock bench, schematic |
| Static phase offset (static_offset, the project's own row) | within 5 ps | -3.4 ps (worst, ss_cold) | all five | lock bench, schematic |
| Power (power) | at most 13 mW | 3.91 mW | tt | lock bench, schematic |
| Pump leakage (cp_leakage, the project's own row) | at most 10 nA | 5.2 nA (worst, ff_hot) | all five | cp_match bench, schematic |
| Logic outputs unknown after reset (logic_reset) | 0 bits | 0 | once | reset bench, Icarus on the RTL |
| Logic bench failed checks (logic_bench) | 0 | 0 of 41 | tt | ctrl bench, RTL in the model fitted at tt |
| Ratios that calibrate and lock (logic_ratios) | at least 3 | 3 | tt | ctrl bench, RTL in the model fitted at tt |
| Unreachable references flagged (logic_cal_fail) | at least 1 | 2 of 2 | tt | ctrl bench, RTL in the model fitted at tt |

Every figure comes from `signoff run signoff/dogpll.toml` in the clean-clone CI run of commit 0da7318, with every leaf as schematic transistors (the ctrl bench fits the model from those cells, and its logic is the RTL). The whole transistor loop settles from a 385 to 388 ps late feedback edge at every corner, with static offsets of -1.3 ps (tt), -3.4 ps (ss_cold), 3.4 ps (ss_hot), -3.0 ps (ff_cold) and 1.6 ps (ff_hot), and the oscillator preset lands within 0.31 mV of the settled vctrl. The range is wide because each band tunes over a factor of two to four across the control window, so adjacent bands overlap by 77% or more at every corner.

The pump's matching budgets are not met. Over 16 mismatch seeds the pump current is 16.6 to 21.8% rms off code x vmid/Rp and its up/dn mismatch is 23.9 to 31.8% rms, against 3.3% and 1.7% (cp_match, same run). The bias cell contributes 0.5 to 1.1% rms of that, and the weak-inversion output copies of the pump the rest (`doc/notes/cp.md`). The nominal current at code 1 is 5.4% high at ff_hot, against 5%. These rows stay in `signoff/pending`.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The tuning curves are from the vco bench at tt and the lock transient from the lock bench at tt, both in the CI run (schematic, through the regulator, 10 fF on clk_out). The grey band is the 3.0 to 5.0 GHz output range. In the lock transient the feedback edge starts 387 ps late, the loop overshoots by about 40 ps and settles within 10 ps of its -1.3 ps static offset in 132 ns. The preset vctrl, found with the oscillator alone, lands within 0.31 mV of where the loop settles at every corner (the bench fails beyond 2 mV), so the step is a pure phase step. The rows of the specification that have no bench yet, the budgets not met and every part not built yet are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the schematic netlists and the ngspice start-up file):

```
make lock    # the whole transistor loop at the typical corner, printing its figures
make test    # unit tests, then signoff run signoff/dogpll.toml at every corner
```

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN.

Other targets: `make netlists` netlists every leaf schematic (`WIRE_SCALE=2` doubles the wire loads into `build/netlists_w2`), `make block BENCH=cp_tb CORNER=ss_hot` runs one block testbench of `benches/blocks` at one corner of the locked corner table, `make rtl` lints and synthesises the logic into `build/rtl`, `make fit CORNER=tt` measures the model's parameters at one corner, `make charge CORNER=ss_hot` runs the charge bench (charge a reference cycle against phase, nominal and 16 seeds, about 17 CPU-minutes at tt) outside CI, `signoff run signoff/dogpll.toml -D netlists=build/netlists_w2` runs every bench on the doubled wire loads, and `make plots` draws the tuning curves and the lock transient at tt in `doc/plots` from the bench records of the last `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/*.sch` | leaf cells, drawn and edited as schematics, with the reason for each size beside its device |
| `sym/` | nmos_lvt and pmos_lvt symbols that netlist as BSIM-CMG N devices with optional threshold mismatch |
| `spice/pll.spice` | hand-written top level |
| `spice/window.inc` | control window of vctrl, read by every bench |
| `benches/blocks/` | block testbenches, plain ngspice decks run by `make block` at any corner; a deck that includes `settled.spice` first runs a settling pass and then starts from its last point |
| `benches/lock`, `benches/vco`, `benches/rail` | command benches that signoff runs at every corner |
| `rtl/` | the control logic `pll_ctrl`, one module a file |
| `benches/reset` | the Icarus reset test of the logic, a command bench |
| `model/` | the real-number model around `pll_ctrl`, one block a file, and the fitting script of its parameters (`make fit`) |
| `benches/ctrl` | the logic bench: the fit, then the self-checking Verilator testbench around the model |
| `benches/match`, `benches/charge` | pump current and up/dn balance over 16 mismatch seeds, and the charge a reference cycle against phase |
| `dogbench/`, `pllmeas/` | bench plumbing and the measurement code, with tests in `tests/` |
| `tools/wirecap.py` | adds the wire load to every local net of a netlist |
| `doc/` | design review, design notes of each block, plots |

## Run time

The lock run is 100 reference cycles at a maximum step of 2.5 ps (100 steps an output cycle), and 1.5 ps at ff_cold, whose faster edges otherwise meet a NaN of the compiled device model (`doc/notes/lock.md`). In the CI run of 0da7318, with up to eleven benches sharing the machine, the 170,000-point loop runs at tt, ss_cold, ss_hot and ff_hot took 1669 to 1862 CPU seconds and the 283,000-point run at ff_cold 2226 s. The previous round timed the ff_cold loop run on an idle core at 1203 s, within the plan's budget of 25 CPU-minutes a corner; the present cells were not timed on an idle core. The vco bench took 380 to 627 CPU seconds a corner, and cp_match about 7 to 13 CPU-minutes. The ctrl bench runs at tt only and took 584 CPU seconds, nearly all of it the fit, since the model run takes about 43 s and its build about a minute. The whole CI run (`bash .ci/run` in a clean clone, 8 cores) took 3636 s of wall time, over the 30-minute aim; the ff_cold lock bench and then the planted fault of the logic bench, which runs the fit again, set it.
