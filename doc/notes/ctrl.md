# Control logic (pll_ctrl)

pll_ctrl is synthesisable SystemVerilog in `rtl/`, one module a file. Every register runs on ref_clk (250 MHz) except a free-running Gray counter of fb edges. The reference domain samples that counter every cycle through a two-flop synchroniser, so every fb count we need, in calibration and in the lock detector, is the difference of two samples. After reset the block powers up the bias cell and the regulator, searches the band, measures the oscillator gain at three precharge taps, sets the pump trim from it and closes the loop.

| Module | Contents |
|---|---|
| pll_ctrl | top: reset synchroniser, fb counter and its synchroniser, Gray to binary, the blocks below |
| reset_sync | rst_n asserted at once and released on the second ref_clk edge (`rst_q1`, `rst_q2`) |
| gray_counter | 12-bit Gray counter clocked by fb, cleared by div_rst |
| gray_sync | `sync_q1`, `sync_q2`, 12 bits each |
| sequencer | states, band search, gain counts, cal_fail, registered analog controls |
| trim_calc | dC from the bracketing taps, trim division and clamp (combinational) |
| lock_detect | running count D, windows, lock and loss of lock |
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
| trim | out | 6 | pump code, 0 (pump off) until TRACK |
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

SEARCH is a binary search of the band at vmid with the pump off, MSB first from band 4. Each step waits 32 cycles for the ring and the dividers to settle, then counts fb over 64 cycles against a target of 64. A count above 64 means the band is too fast, so its bit stays set (higher codes are slower). A fourth step counts the chosen band once more. When that count is below 48 or above 80 (more than 25% off), cal_fail is set, and otherwise GAIN follows. The fourth count, saturated at 255, is kept in COUNT.

For example, with bands that give fb/fref of 1.60, 1.38, 1.19, 1.03, 0.89, 0.77, 0.66 and 0.57 at vmid, band 4 counts 57 and its bit clears, band 2 counts 76 and keeps its bit, band 3 counts 66 and keeps its bit, and the fourth count on band 3 is 66.

### Gain and trim

GAIN counts fb over 1024 cycles at vhigh, then vlow, then vmid, each after 128 cycles of precharge settling, on the chosen band. The vmid count comes last so that TRACK starts from vmid. In TRIM the pair of taps that brackets the target count 1024 gives dC. When the vmid count is above 1024 the lock point lies below vmid and dC is the vmid count minus the vlow count, and otherwise it is the vhigh count minus the vmid count. The trim is

trim = round(CALCFG × DC_NOMINAL / dC), clamped to 1..63.

A dC below DC_NOMINAL/2 (82) or above 2 × DC_NOMINAL (328) sets cal_fail. With the example above and a tap step of 16% of the frequency, the counts are 1223, 886 and 1055, so dC = 169 and the trim is round(30 × 164 / 169) = 29.

The division is a restoring divider with eight quotient bits, unrolled into one cycle. It is the longest path of the block, from the count registers to the trim flops, and the flow has not timed it yet.

On cal_fail the state holds (SEARCH or TRIM) with pre on at vmid and trim 0, so the loop stays open until a restart. Manual band (CTRL[4]) puts BAND on the band output in every state, so the search and the fourth count run on that band and the search result is not used. Manual trim (CTRL[5]) puts TRIM on the trim output in TRACK and LOCKED. Neither bit skips a state or the cal_fail checks.

## fb counting

The Gray counter is 12 bits wide, so a 1024-cycle count stays below 4096 for fb up to four times the reference. Only one bit of the Gray code changes per fb edge, and the synchroniser takes the whole word at one instant, so a sample is always a value the counter really held, even when fb runs faster than ref_clk. The skew between the bits into `sync_q1` must stay under one fb period, and the path into `sync_q1` is asynchronous. Both go in the timing constraints, which find the flops by these names. After the synchroniser the sample is converted to binary in one more flop, and a count is the difference of two samples taken exactly the window apart, so it is right to within one edge.

The counter is cleared by div_rst, not by rst_n. div_rst is a ref_clk flop that is set by reset and falls on entering SEARCH, and it holds the dividers at the same time, so fb is still while the counter is released and no synchroniser is needed there.

## Lock detector

D is fb count minus reference count as a 10-bit signed modular number. It is updated every cycle by the fb step of the last sample minus one, and cleared on entering TRACK from TRIM. In TRACK the value of D at the start of a run of windows is held as the anchor, and D is compared with it every cycle. After LOCKCFG windows of 64 cycles (0 counts as 1) with D always within ±1 of the anchor, LOCKED is entered and the anchor is captured again. A move of D outside ±1 before that restarts the windows from the current D. In LOCKED a move of 2 or more from the anchor is a loss of lock, which clears lock and sets the sticky lost bit. With auto relock (CTRL[3]) calibration restarts from SEARCH, and otherwise the state goes back to TRACK, where lock is sought again from the current D without clearing it.

At lock fb edges keep their phase to ref_clk, so D takes at most two adjacent values and the ±1 band holds. A 1% frequency error moves D by 2 in about 200 cycles.

## Registers

Registers are 8 bits on a 4-bit address, written on ref_clk when reg_we is high. Reads are combinational from reg_addr. Writes to read-only addresses change nothing.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x03 | [0] enable, [2:1] ratio (0: 12, 1: 16, 2: 20), [3] auto relock, [4] manual band, [5] manual trim, [6] restart (reads 0), [7] reserved 0 |
| 0x1 | STATUS | ro | 0x00 | [0] lock, [1] lost (sticky), [2] cal_done, [3] cal_fail, [4] ratio refused (sticky), [7:5] state |
| 0x2 | BAND | rw | 0x00 | [2:0] manual band, reads the band in use |
| 0x3 | TRIM | rw | 0x00 | [5:0] manual trim, reads the trim in use |
| 0x4 | LOCKCFG | rw | 0x04 | [3:0] windows of 64 cycles for lock, 0 counts as 1 |
| 0x5 | CALCFG | rw | 0x1E | [5:0] nominal code |
| 0x6 | COUNT | ro | 0x00 | fourth search count, saturated at 255 |
| 0x7 | ID | ro | 0xD1 | constant |
| 0x8 to 0xF | | ro | 0x00 | |

A CTRL write with ratio 3 is refused as a whole (restart included) and sets STATUS[4], which the next accepted CTRL write clears. A ratio change takes effect on sel at once but does not restart calibration, so software writes restart with it. Restart clears lock, lost, cal_done and cal_fail and goes to SEARCH with pre on at vmid. In IDLE, BIAS and LDO it only clears the flags, since SEARCH follows anyway. cal_done is set when TRIM succeeds and cleared whenever calibration starts again, so it never stands together with cal_fail.

## Checks

`make rtl` lints the RTL with `verilator --lint-only -Wall` and synthesises it with Yosys (`read_slang`, `synth -top pll_ctrl`) into `build/rtl/`. The reset bench (`benches/reset/`) and the directed test (`tests/rtl/pll_ctrl_tb.sv`, run by `tests/test_pll_ctrl.py`) run in Icarus 13 with `-g2012`.

| Check | Result |
|---|---|
| Verilator 5.046 lint, -Wall | no warnings; bit 7 of reg_wdata, reserved in every register, is waived in ctrl_regs |
| Yosys 0.69 generic synthesis | 1595 cells, 228 of them flops; the one ABC warning ("network is combinational") is expected, since ABC maps the logic with the flops taken out |
| reset bench (`signoff sim signoff/dogpll.toml reset`) | unknown_bits = 0, failures = 0 over 78 checks |
| directed test | 46 checks, 0 failures |
| logic bench `ctrl` around the model fitted at tt (`signoff sim signoff/dogpll.toml ctrl --corner tt`) | 41 checks, 0 failures, ratios_locked = 3, cal_fail_flagged = 2 |

The reset bench holds rst_n low from time zero with every other input unknown for ten cycles. It then makes the inputs known and runs the clock, reads every output and all 16 addresses in reset, again eight cycles after release (BIAS), and again after the band search has run on an fb at exactly the reference (GAIN, COUNT = 64). It counts unknown bits and values that differ from the expected ones, and it stops with an error when a value is wrong, since no row reads those.

The directed test drives fb from a behavioural oscillator with the band ratios of the example above. It checks the refused ratio, read-only writes, the read masks, the search result (band 3, COUNT 66) and the trim (29), lock with four windows, lock held for 3000 cycles, loss at 1% off and lock again, manual band and trim, restart, auto relock, cal_fail from a reference that every band counts too high (band 7 at 109) or too low (band 0 at 46), cal_fail from a gain step of 6%, and power-down. With the search step inverted (the planted fault of the logic bench) it fails on the band, the count and lock.

The logic bench runs `pll_ctrl` inside the real-number model (see the model notes for its cases). At tt ratio 12 locks on band 4 with trim 23, ratio 16 on band 2 with trim 22 and ratio 20 on band 1 with trim 22, each 4610 cycles after enable (256 cycles of TRACK, the four windows of LOCKCFG's default), because TRACK starts at vmid close to the lock point. With the loop open and the ring 1% off, lock was lost after 206 cycles (fast) and 106 cycles (slow), and the loop locked again 256 cycles after it was closed. With the band search's step inverted (the planted fault) 34 of the 41 checks fail.

The logic has not been co-simulated with the transistor loop or taken through the flow, and the logic bench has run at tt only.

## Design failures

**fb counter unknown after reset.** The first version cleared the Gray counter with rst_n on an asynchronous reset. In the directed test rst_n was low from time zero with no edge, and fb stays low while the dividers are in reset, so the counter's flops never saw a reset event. They stayed unknown, every count was unknown, and the search and trim ran on unknown values. The reset test of that version passed, because its first reset had an edge and the counter shows on no output until the search has run. The counter is now cleared by div_rst, and the reset bench holds rst_n low from time zero and runs on through the search, where the earlier version reads 14 unknown bits (band, BAND and COUNT).
