# dogpll

dogpll is a 3.0 to 5.0 GHz integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at 0.7 V, the forwarded-clock source of a die-to-die link. It multiplies a 250 MHz reference by 12, 16 or 20. The loop filter voltage `vctrl` is the reference of a capacitor-less LDO whose rail `vreg` supplies a three-stage inverter ring, so the ring is tuned through its own supply and shielded from VDD. The regulator's error amplifier is self-biased: its tail current is a mirror of the pass device's current, so its pole follows the ring current from band to band, and a floor current from the bias cell lets it start. A 3-bit MOS-capacitor bank sets the band, and a 5-bit pump trim holds the loop bandwidth.

```
 ref ──► pfd ──up/upb/dn/dnb──► cp ──► vctrl ──┬──► ldo ──► vreg ──► ring ◄── bandcap (band2:0)
 250 MHz  ▲                     ▲ trim4:0       lpf (R1 C1 ∥ C2, precharge to vmid)  │ n3
          │                     │ iunit                                               ▼
          └── fb ◄── div345 (sel1:0) ◄── tspc2 ◄── tspc2 ◄── clk_div ◄──────────── obuf ──► clk_out (10 fF)
 bias ──► iunit = vmid/Rp, ifloor, vmid
```

This is a pre-layout design. Every figure below comes from the schematic netlists (with an estimated 0.15 fF wire load on every local net) and names the run that made it. Nothing is extracted yet.

## Results

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| Output range, lowest (range_low) | at most 3.0 GHz | 1.69 GHz (worst, ff_hot) | all five | vco bench, schematic |
| Output range, highest (range_high) | at least 5.0 GHz | 8.27 GHz (worst, ss_hot) | all five | vco bench, schematic |
| Band overlap (band_overlap) | at least 10 % | 77.7 % (worst, ss_hot) | all five | vco bench, schematic |
| Divider at the rail (divider_at_rail, the project's own row) | 0 wrong periods | 0 | all five | rail bench, schematic |
| Lock from a 0.1 Tref step (lock_typical, lock_corners) | settled within 1000 ns | 284 ns at ss_hot (offset 3.0 ps); not met at tt, ss_cold, ff_cold, ff_hot, where the run stops after the divider reset | all five | lock bench, schematic |
| Power (power) | at most 13 mW | not measured at tt (the run does not complete); 2.74 mW at ss_hot | tt | lock bench, schematic |

The figures come from `signoff run signoff/dogpll.toml` in a clean clone (the CI run), with every leaf as schematic transistors. The range is wide because each band tunes over a factor of about three across the control window, so the overlap of adjacent bands is large at every corner. The whole transistor loop locks at ss_hot: from a 390 ps late feedback edge it settles within 10 ps of its 3.0 ps static offset in 284 ns, in a run of 126,173 time points and 1477 CPU seconds. At the other four corners ngspice stops with 'timestep too small' within half a nanosecond of the divider reset release, and `doc/notes/lock.md` records what was tried and the step-size finding. The rows of the specification that have no bench yet, the rows not met, and every part not built yet are listed in `signoff/pending`, which CI prints.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at ss_hot](doc/plots/lock_ss_hot.png)

The tuning curves are from the vco bench at tt, and the lock transient from the lock bench at ss_hot, both in the same run (schematic, through the regulator, 10 fF on clk_out). The grey band is the 3.0 to 5.0 GHz output range. In the lock transient the error first grows to 700 ps, because the preset vctrl (437 mV, found with the oscillator alone) is 10 mV below where the loop settles, so the step is a frequency step as well as a phase step.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the schematic netlists and the ngspice start-up file):

```
make lock    # the whole transistor loop at the typical corner, printing its figures
make test    # unit tests, then signoff run signoff/dogpll.toml at every corner
```

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN.

Other targets: `make schematics` writes every leaf schematic from its generator in `tools/cells`, `make netlists` netlists them (`WIRE_SCALE=2` doubles the wire loads into `build/netlists_w2`), and `make plots` draws the tuning curves and the lock transient at tt in `doc/plots` from the bench records of the last `make test` (`make tuning-plot` draws the tuning curves alone, while the lock run does not complete).

## Layout of the repository

| Path | Contents |
|---|---|
| `tools/cells/*.py`, `xschem/*.sch` | leaf cells: the generator of each schematic, and the schematic it writes |
| `sym/` | nmos_lvt and pmos_lvt symbols that netlist as BSIM-CMG N devices with optional threshold mismatch |
| `spice/pll.spice` | hand-written top level |
| `spice/window.inc` | control window of vctrl, read by every bench |
| `benches/blocks/` | short block testbenches, plain ngspice decks |
| `benches/lock`, `benches/vco`, `benches/rail` | command benches that signoff runs at every corner |
| `dogbench/`, `pllmeas/` | bench plumbing and the measurement code, with tests in `tests/` |
| `tools/wirecap.py` | adds the wire load to every local net of a netlist |
| `doc/` | design review, design notes of each block, plots |

## Run time

The CI run (`bash .ci/run` in a clean clone, 8 cores) took 1876 s of wall time. The lock run at ss_hot took 1477 CPU seconds for its 126,173 time points, and the loop stopped early at the other corners. Each band point of the vco bench takes 10 to 50 s of CPU (a 7 ns transient, or 22 ns where the band is slow), so the vco bench takes about 10 to 20 minutes a corner and the rail bench about 4. A BSIM-CMG evaluation costs about 10 us here whatever its fin count, so the 356-transistor loop costs 10 to 25 ms of CPU a time point, and a 150-cycle lock run has about 120,000 points. That is well over the 10 CPU-minute budget a corner (24.6 minutes at ss_hot), and it is why the loop run has a limit of 110 minutes.
