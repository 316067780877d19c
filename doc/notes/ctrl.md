# Control logic (pll_ctrl)

pll_ctrl is synthesisable SystemVerilog in `rtl/`, one module a file. Every register runs on ref_clk (250 MHz) except a free-running Gray counter of fb edges. The reference domain samples that counter on every falling edge through a two-flop synchroniser, so every fb count we need, in calibration and in the lock detector, is the difference of two samples. After reset the block powers up the bias cell and the regulator, searches the band, measures the oscillator gain at three precharge taps, sets the pump trim from it and closes the loop.

| Module | Contents |
|---|---|
| pll_ctrl | top: reset synchroniser, fb counter and its synchroniser, Gray to binary, the blocks below |
| reset_sync | rst_n asserted at once and released on the second ref_clk edge (`rst_q1`, `rst_q2`) |
| gray_counter | 12-bit Gray counter clocked by fb, cleared by div_rst |
| gray_sync | `sync_q1`, `sync_q2`, 12 bits each, on the falling edge of ref_clk |
| sequencer | states, band search, gain counts, cal_fail, registered analog controls |
| trim_calc | dC from the bracketing taps, trim division and clamp (combinational) |
| lock_detect | fb step of each cycle, windows, lock and loss of lock |
| ctrl_regs | register file and read mux |

The parameter `DC_NOMINAL` (default 164) is the 1024-cycle count step between two adjacent taps that gives the target bandwidth at the nominal code.

## Ports

| Port | Dir | Width | Use |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously inside |
| fb | in | 1 | divided clock from div345, asynchronous to ref_clk |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, sampled on ref_clk |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| bias_en | out | 1 | bias cell enable |
| ldo_en | out | 1 | regulator enable |
| pre | out | 1 | precharge switch, high holds vctrl at vtap |
| tap | out | 2 | 00 vmid, 01 vlow, 10 vhigh |
| band | out | 3 | band code, 0 fastest |
| trim | out | 6 | pump code, 0 (pump off) outside TRACK and LOCKED, except with manual trim in IDLE |
| sel | out | 2 | 0, 1, 2 for N = 12, 16, 20 |
| div_rst | out | 1 | holds the feedback dividers in reset |
| lock | out | 1 | STATUS bit 0 |
| cal_fail | out | 1 | STATUS bit 3 |

Every analog control (bias_en, ldo_en, pre, tap, band, trim, div_rst) and lock comes straight from a flop. The sequencer loads these flops with the decode of its next state, so they change on the same edge as the state and never glitch. A glitch on div_rst or pre would upset the dividers or the filter node, and a decode of a 3-bit state can glitch when two bits change together (SEARCH to GAIN changes all three, for example).

## States

| State | Code | Outputs | Leaves after |
|---|---|---|---|
| IDLE | 0 | everything off, div_rst | one cycle once enable is set |
| BIAS | 1 | bias_en, div_rst | 256 cycles |
| LDO | 2 | bias_en, ldo_en, pre at vmid, div_rst | 256 cycles |
| SEARCH | 3 | dividers running, pre at vmid, trim 0 | 4 × 96 cycles |
| GAIN | 4 | pre at vhigh, vlow, then vmid | 3 × 1152 cycles |
| TRIM | 5 | pre at vmid | 1 cycle |
| TRACK | 6 | pre off, trim applied | lock |
| LOCKED | 7 | lock | loss of lock |

Enable low sends every state to IDLE and clears cal_done and cal_fail. CTRL resets to 0x03 (enabled, ratio 16), so the block starts up by itself after reset. From IDLE to TRACK takes 4354 cycles (17.4 µs).

### Band search

SEARCH is a binary search of the band at vmid with the pump off, MSB first from band 4. Each step waits 32 cycles for the ring and the dividers to settle, then counts fb over 64 cycles. A count above 57 (`SEARCH_SPLIT`) means the band is too fast, so its bit stays set (higher codes are slower). The search therefore ends on the slowest band whose count is above 57, or on band 0 when none is. A fourth step counts the chosen band once more. When that count is below 48 or above 80 (more than 25% off the target of 64), cal_fail is set, and otherwise GAIN follows. The fourth count, saturated at 255, is kept in COUNT.

The split sits below the target because a band step can be as large as 1.3 (ss_cold). With the split at 64 the search kept the slower band only when it was fast, so it could keep a band up to a whole step fast, past the 25% limit, while the next band was only a little slow. For example, at ratio 20 with the ring at 0.92 of its tt speed, band 0 counts about 81 and band 1 about 64. A split at 64 keeps band 0 and fails its fourth count, and band 1 would have locked within 1% of vmid. 57 is 64 over the square root of a 1.26 step, so the band kept is the one nearer the target in ratio.

For example, with bands that give fb/fref of 1.60, 1.38, 1.19, 1.03, 0.89, 0.77, 0.66 and 0.57 at vmid, band 4 counts 57 and its bit clears, band 2 counts 76 and keeps its bit, band 3 counts 66 and keeps its bit, and the fourth count on band 3 is 66.

### Gain and trim

GAIN counts fb over 1024 cycles at vhigh, then vlow, then vmid, each after 128 cycles of precharge settling, on the chosen band. The vmid count comes last so that TRACK starts from vmid. In TRIM the pair of taps that brackets the target count 1024 gives dC. When the vmid count is above 1024 the lock point lies below vmid and dC is the vmid count minus the vlow count, and otherwise it is the vhigh count minus the vmid count. The trim is

trim = round(CALCFG × DC_NOMINAL / dC), clamped to 1..63.

A dC below DC_NOMINAL/2 (82) or above 2 × DC_NOMINAL (328) sets cal_fail. With the example above and a tap step of 16% of the frequency, the counts are 1223, 886 and 1055, so dC = 169 and the trim is round(30 × 164 / 169) = 29.

The division is a restoring divider with eight quotient bits, unrolled into one cycle. It is the longest path of the block, from the count registers to the trim flops, and the flow has not timed it yet.

On cal_fail the state holds (SEARCH or TRIM) with pre on at vmid and trim 0, so the loop stays open until a restart.

Calibration runs once, after reset, a restart or an auto relock, and the band and trim are then held. They do not follow temperature, so a loop calibrated at one end of the temperature range and run at the other can leave the specification's 8 to 14 MHz bandwidth. Software should write restart (CTRL[6]) after a large change of temperature.

### Manual band, manual trim and close

Manual band (CTRL[4]) puts BAND on the band output in every state, so the search and the fourth count run on that band and the search result is not used. Manual trim (CTRL[5]) puts TRIM on the trim output in TRACK and LOCKED, and also in IDLE. Neither bit skips a state or the cal_fail checks.

The trim in IDLE is for bring-up, where a bench powers the analog cells itself. It can hold the logic in IDLE (enable low) with the pump DAC already at its code, wait for the pump to settle and then close the loop. In normal use the pump has no bias in IDLE, so the code on its pins draws no current.

Close (CTRL[7], written together with both manual bits and enable) takes the sequencer from any state straight to TRACK on the registered band and trim, with no calibration. It clears the lost bit, cal_done and cal_fail, and restarts the lock detector as the entry from TRIM does. Without both manual bits the close bit is ignored, and it always reads 0. The transistor lock bench closes this way, from IDLE, in one cycle.

## fb counting

The Gray counter is 12 bits wide, so a 1024-cycle count stays below 4096 for fb up to four times the reference. Only one bit of the Gray code changes per fb edge, and the synchroniser takes the whole word at one instant, so a sample is always a value the counter really held, even when fb runs faster than ref_clk. The skew between the bits into `sync_q1` must stay under one fb period, and the path into `sync_q1` is asynchronous. Both go in the timing constraints, which find the flops by these names.

`sync_q1` and `sync_q2` take the falling edge of ref_clk. In lock the loop puts the fb edges on the rising edge, so the sample sits half a reference period away from them and never races one. After the synchroniser the sample is converted to binary in a rising-edge flop. That path, from `sync_q2` through the 12-bit Gray-to-binary chain into `fb_count`, has half a period (2 ns), which the timing constraints must allow for. A count is the difference of two samples taken exactly the window apart, so it is right to within one edge.

The counter is cleared by div_rst, not by rst_n. div_rst is a ref_clk flop that is set by reset and falls on entering SEARCH, and it holds the dividers at the same time, so fb is still while the counter is released and no synchroniser is needed there.

## Lock detector

D is the fb count minus the reference count, a 10-bit signed modular number. Each cycle D gains the fb step between two samples and loses one, so D moves exactly when a sample interval holds other than one fb edge. The detector therefore works on the step alone and keeps no D register. Entering TRACK from TRIM or by a close write counts as clearing D.

- In TRACK, lock is declared once D has not moved for LOCKCFG windows of 64 cycles (0 counts as 1). Any move restarts the windows.
- In LOCKED, any move of D, of either sign, is a loss of lock. It clears lock and sets the sticky lost bit. With auto relock (CTRL[3]) calibration restarts from SEARCH, and otherwise the state goes back to TRACK, where the windows start again.

A loop in lock at any fixed fb-to-reference offset inside ±Tref/2 keeps one fb edge in every sample interval, so it never loses lock. A slip of one edge either way changes the count of one interval and is always flagged. The lock pin falls 2.5 cycles after the falling-edge sample that sees the move (second synchroniser flop, conversion, lock flop).

The resolution follows from the drift. A loop with relative frequency error e moves its fb edge by e × Tref a cycle, and D moves each time the edge passes the sample point. Starting from alignment the first move comes after about 0.5/|e| cycles, and later ones every 1/|e| cycles. So:

- With W windows, lock from alignment is declared only when |e| < 0.5/(64 W), which is 0.2% with the default four windows. A loop that keeps drifting still finds one run of 1/|e| cycles between moves, so errors between 0.2% and 0.39% can be declared locked after a while and are then lost again at the next move.
- Loss at error e comes about 0.5/|e| cycles after the error appears, plus the pipeline. That is about 53 cycles at 1% and 170 at 0.3%.

## Registers

Registers are 8 bits on a 4-bit address, written on ref_clk when reg_we is high. Reads are combinational from reg_addr. Writes to read-only addresses change nothing.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x03 | [0] enable, [2:1] ratio (0: 12, 1: 16, 2: 20), [3] auto relock, [4] manual band, [5] manual trim, [6] restart (reads 0), [7] close (reads 0) |
| 0x1 | STATUS | ro | 0x00 | [0] lock, [1] lost (sticky), [2] cal_done, [3] cal_fail, [4] ratio refused (sticky), [7:5] state |
| 0x2 | BAND | rw | 0x00 | [2:0] manual band, reads the band in use |
| 0x3 | TRIM | rw | 0x00 | [5:0] manual trim, reads the trim in use |
| 0x4 | LOCKCFG | rw | 0x04 | [3:0] windows of 64 cycles for lock, 0 counts as 1 |
| 0x5 | CALCFG | rw | 0x1E | [5:0] nominal code |
| 0x6 | COUNT | ro | 0x00 | fourth search count, saturated at 255 |
| 0x7 | ID | ro | 0xD1 | constant |
| 0x8 to 0xF | | ro | 0x00 | |

A CTRL write with ratio 3 is refused as a whole (restart and close included) and sets STATUS[4], which the next accepted CTRL write clears. A ratio change takes effect on sel at once but does not restart calibration, so software writes restart with it. Restart clears lock, lost, cal_done and cal_fail and goes to SEARCH with pre on at vmid. In IDLE, BIAS and LDO it only clears the flags, since SEARCH follows anyway. cal_done is set when TRIM succeeds and cleared whenever calibration starts again, so it never stands together with cal_fail.

## Checks

`make rtl` lints the RTL with `verilator --lint-only -Wall` and synthesises it with Yosys (`read_slang`, `synth -top pll_ctrl`) into `build/rtl/`. The reset bench (`benches/reset/`) and the directed test (`tests/rtl/pll_ctrl_tb.sv`, run by `tests/test_pll_ctrl.py`) run in Icarus 13 with `-g2012`.

| Check | Result |
|---|---|
| Verilator 5.046 lint, -Wall | no warnings |
| Yosys 0.69 generic synthesis | 1473 cells, 209 of them flops (24 on the falling edge). The one ABC warning ("network is combinational") is expected, since ABC maps the logic with the flops taken out. |
| reset bench | unknown_bits = 0, failures = 0 over 104 checks |
| directed test | 66 checks, 0 failures |
| logic bench `ctrl` around the model fitted at tt | 93 checks, 0 failures, ratios_locked = 3, cal_fail_flagged = 2 |

The reset bench holds rst_n low from time zero with every other input unknown for ten cycles. It then makes the inputs known and runs the clock, reads every output and all 16 addresses in reset, again eight cycles after release (BIAS), again after the band search has run on an fb at exactly the reference (GAIN, COUNT = 64), and once more after TRIM is written and enable is cleared with manual trim (IDLE, trim 42 on the pins). It counts unknown bits and values that differ from the expected ones, and it stops with an error when a value is wrong, since no row reads those.

The directed test drives fb from a behavioural oscillator with the band ratios of the example above. It checks the refused ratio, read-only writes, the read masks, the search result (band 3, COUNT 66) and the trim (29), lock with four windows, lock held for 3000 cycles, loss at 1% off and lock again, manual band and trim, restart, auto relock, cal_fail from a reference that every band counts too high (band 7 at 109 or 110, 64 × 1.71 = 109.4) or too low (band 0 at 46), cal_fail from a gain step of 6%, and power-down. It then checks the trim in IDLE with manual trim (and 0 without), a close from IDLE to TRACK and lock, and, with fb made from the reference, lock held at seven offsets from -0.45 to +0.45 Tref and with fb dithering ±0.05 Tref about the reference edge, and loss by the fourth rising edge after one added and one removed fb edge. The previous detector (rising-edge sampling, ±1 around an anchor) fails both slips. The new rule with rising-edge sampling fails the dither.

## Logic bench

`benches/ctrl/ctrl.py` fits the blocks at the corner into its run folder, builds `ctrl_tb.sv` with the model, the logic and the fitted `model_params.svh`, and runs it. The rows are judged at tt. Every case starts from reset with vctrl at 0 V and waits by counts of reference cycles. Every expected band, trim, reference and loss time is computed in the testbench from the fitted table, not taken from the logic.

| Case | What it checks |
|---|---|
| ratio12, ratio16, ratio20 | calibrates and locks within 12,000 cycles, STATUS reads cal_done, lock and LOCKED, the ring is within 0.1% of N fref, the band is the expected one, and the trim is within 1 of the expected one |
| split | ratio 20 with the ring at 0.92 of its speed: band 1 is expected, locks and has the expected trim (fails with the split at 64, see above) |
| curve | ratio 20, ring at 0.70 and CALCFG 63: the search ends on band 0, the most curved band, where the two tap pairs differ by about 4% in dC (2 codes), so a wrong pair choice fails the trim check |
| cal_fail_above, cal_fail_below | ratio 16 at a reference 10% above band 0's highest fitted frequency over 16, and 10% below band 7's lowest: cal_fail set, cal_done clear, no lock, and 2000 cycles later the trim still 0 and precharge still on |
| hold | in lock, then for each fb-into-logic offset of -0.45 to +0.45 Tref in nine steps, exactly on the reference edge (coincide), and alternately 0.05 Tref early and late: a close write, lock again, and 2000 cycles with lock and no lost bit |
| loss | from a cleared lost bit each time, the loop opened with the ring 1% and 0.3% fast and slow, and one fb edge added and one removed: loss within the computed cycles, lost bit set, then lock again |
| invalid | a CTRL write of ratio 3 in lock: refused bit set, ratio and sel unchanged, still locked 500 cycles later, and the bit cleared by the next valid write |
| restart | vctrl set to 0.60 V and restart written in lock: calibration runs again and locks on the same band and a trim within 1 |
| manual | BAND and TRIM written with manual band and trim and a restart: the band pin equals BAND in every cycle of SEARCH, and the loop locks on the written band and trim, which the registers read back |
| close | after reset with vctrl at vmid, enable low with manual trim holds IDLE with the trim on the pins, then a close write enters TRACK at once and locks within 200 cycles with one window |
| assertions | no model assertion failed over the whole run |

The expected band is the slowest band whose 64-cycle count at vmid, 64 × F_band(vmid) / (N fref), is above 57. A band whose count lies between 57 and 58 may read either way, and then both results pass. The expected trim comes from the three 1024-cycle counts at the fitted tap voltages on the band in use, with F_band the quadratic through the three fitted points nearest the voltage. The hold cases last 2000 cycles (8 µs), many times the loop's settling time. At ±0.45 Tref an edge sits 0.05 Tref from the sample, so a residual frequency error of 25 ppm would show. For the loss cases the testbench measures the fb edge's place at the moment the loop opens, on a falling edge. The drift to the sample point then takes 0.5 + (0.5 ± phase)(1 + e)/|e| cycles, and loss must come no earlier than that and no later than four cycles after. A slip is requested a quarter cycle after a rising edge, lands in the next low phase of fb, and must be flagged by the fifth falling edge.

The figures below come from the development run of `signoff sim signoff/dogpll.toml ctrl --corner tt` of this round, with the model fitted at tt from the schematic netlists. Every one of the 93 checks passed, and the bench took 302 CPU seconds, most of it the fit (the Verilator run took 37 s for 470 µs of simulated time).

| Case | Band (expected) | Trim (expected) | Lock after |
|---|---|---|---|
| ratio12 | 5 (5) | 26 (26.36) | 4607 cycles |
| ratio16 | 3 (3) | 26 (26.22) | 4612 cycles |
| ratio20 | 1 (1) | 22 (22.11) | 4614 cycles |
| split, ring at 0.92 | 1 (1) | 24 (24.42) | 4612 cycles |
| curve, ring at 0.70, CALCFG 63 | 0 (0) | 55 (54.99) | 4607 cycles |

Lock comes 256 cycles (four windows) after TRACK, because TRACK starts at vmid close to the lock point. The unreachable references were 704.25 MHz (1.1 × 10.244 GHz / 16) and 61.49 MHz (0.9 × 1.093 GHz / 16), and both were flagged. Lock held for 2000 cycles at all eleven hold points, each after a close write and 257 cycles.

| Loss case | Lost after (cycles) | Expected window | Lock again after |
|---|---|---|---|
| ring 1% fast | 54 | 50 to 55 | 260 |
| ring 1% slow | 53 | 50 to 55 | 260 |
| ring 0.3% fast | 170 | 167 to 172 | 260 |
| ring 0.3% slow | 170 | 166 to 171 | 260 |
| one fb edge added | 5 | 3 to 5 | 255 |
| one fb edge removed | 5 | 3 to 5 | 255 |

Copies of the logic with a known fault were run through the same bench at tt (development runs with the model fitted at tt, not kept). The planted fault fails 83 of the 93 checks. A trim_calc with the ratio inverted fails all 11 trim checks (41 for 22 at ratio 20, for example), and one with the tap pair swapped fails curve.trim alone (53 for 55), since elsewhere the two pairs differ by less than a code. The split at 64 fails 13 checks: every split check (band 0, cal_fail) and the band at ratios 12 and 16 (4 for 5 and 2 for 3). The previous detector fails the six loss checks (loss at 105 and 205 cycles at 1%, 338 at 0.3%, the added edge never flagged). The new rule with rising-edge sampling fails 36 checks, hold.plus00 and hold.dither among them, because in lock the fb edges sit on the sample and D moves by chance.

`ctrl.py` recounts the figures from the check lines and fails when they disagree with the testbench's own summary, when a line that starts with `check` does not parse, when a case printed no check, or when the testbench did not finish. `failures` counts every failed check, `ratios_locked` the ratio cases whose checks all passed, and `cal_fail_flagged` the unreachable references that were flagged. The planted fault `tests/faults/band_search_step.patch` inverts the search step in a copy of `rtl/sequencer.sv`.

Not run here: the logic inside the transistor loop (the lock bench co-simulates it), the flow, and the logic bench at any corner but tt.

## Design failures

**fb counter unknown after reset.** The first version cleared the Gray counter with rst_n on an asynchronous reset. In the directed test rst_n was low from time zero with no edge, and fb stays low while the dividers are in reset, so the counter's flops never saw a reset event. They stayed unknown, every count was unknown, and the search and trim ran on unknown values. The reset test of that version passed, because its first reset had an edge and the counter shows on no output until the search has run. The counter is now cleared by div_rst, and the reset bench holds rst_n low from time zero and runs on through the search, where the earlier version reads 14 unknown bits (band, BAND and COUNT).

**Fourth count tied to the sampling phase.** After the move to falling-edge sampling the directed test read COUNT 110 where it expected 109. The count of fb at 1.71 times the reference over 64 cycles is 109.4, and which integer a window gives depends on where the samples fall. The test now accepts 109 or 110.

**Dithered fb edges lost in the model.** The first hold.dither run failed to lock. The model delayed fb into the logic with an intra-assignment delay (`fb_delayed <= #(fb_delay) fb`), and Verilator dropped every other edge once two were in flight with delays near a full period (Icarus kept them all). Each edge now gets its own forked process, and the same small test gives the same edges in both simulators.

**Loss bound half a cycle short.** The first loss bounds took the drift from the edge before the opening, but the loop opens on a falling edge, so the first edge after it drifts for half a cycle only. At 1% slow the loss came at 54 cycles against a bound of 49 to 54. The bound now adds the half cycle.
