# Supply pushing

The push bench (`benches/push/push.py`) puts a sine of 1% of VDD (peak) at 10 MHz on the supply of the whole regulated oscillator and reads how far the ring's frequency follows it. The deck is the oscillator bench's (bias, ldo, ring, bandcap and obuf, from the operating point with the 10 Gohm shunt), with a 1 fF load on clk_div in place of the divider, since the push bench has no tspc2 cell. The regulator, the bias cell, obuf, both enables and the bank's three code drivers all sit on the rippled VDD, and the drivers' high level is VDD, as in the loop. vctrl comes from an ideal source. The figure is

ratio = |Δf/f| / |ΔVDD/VDD| at 10 MHz,

and the row asks for at most 0.1 at every corner, worst over the 24 points: every band at vmid and one band step either side.

## Band step

A band step is the vctrl change that moves a band by the frequency spacing to its neighbour at vmid, at the band's own gain there. The step up uses the spacing to the next faster band and the step down the spacing to the next slower band, and the two end bands use their one neighbour's spacing on both sides. Points that would leave the control window are clamped to vc_lo or vc_hi, which no point needed at any corner in the runs below (they lie between 377 and 539 mV). The frequencies and gains come from a survey at the start of the bench, one run without ripple that visits every band at vmid - 20 mV and vmid + 20 mV (0.8 ns to settle and 2 ns of record a visit, 3 ns for the first). The band's vmid frequency is the mean of the two and its gain their slope. The gain is taken as constant over the step, so a point lands within the curvature of the tuning curve of a band step away, which is all the row needs.

## Measurement

Holding each point for half a ripple period would cost 24 x 50 ns of simulation at a step of at most 2.5 ps, about 500,000 time points or 800 CPU s a corner. Instead, one rippled run visits all 24 points in turn, and repeats that round five times. The bands follow a Gray code (0, 1, 3, 2, 6, 7, 5, 4), and each band's three points go from lo to hi. Every visit has 0.5 ns to settle and at least 1 ns or three cycles of the expected frequency (taken 20% low) of record. The round is lengthened, where needed, so that it moves the ripple by 0.18 to 0.46 or 0.54 to 0.82 of a period, and the five visits of a point then spread over the period. A lead-in of 3 ns at the round's last point comes first, so every visit of a point follows the same point and starts from the same state. Whatever a visit has not settled repeats from round to round and goes into the point's mean, not into its tone.

A band change that opens a switch of the bank needs more care. The released plate floats with the charge it held at the moment its switch opened, which depends on where the ring was in its cycle, and that charge leaks away over tens of nanoseconds. With fast code edges it moved the frequency of the next visits by up to 200 ppm from visit to visit, which is as large as the ripple's own effect (Design notes). The code bits therefore fall in 1 ns, so that a switch opens over several ring cycles, and a visit after a release waits that 1 ns as well. Rising code edges take 5 ps. The Gray order keeps the releases to four a round. The survey, which only needs its frequencies to a few hundred ppm, uses fast edges throughout.

| Setting | Value |
|---|---|
| Maximum step | the loop run's step, 2.5 ps (2.0 ps at ff_cold), and 0.6 times that after a NaN stop |
| Settling a visit | 0.5 ns, 1.5 ns after a band change that opens a switch |
| Code edges | 5 ps rising, 1 ns falling |
| Record a visit | 1 ns, or 3 cycles at 80% of the expected frequency if longer |
| Rounds | 5, after a 3 ns lead-in |
| Phase advance a round | 0.18 to 0.46 or 0.54 to 0.82 of the ripple period |

The frequency is read from the ring itself. Every rising and every falling crossing of n1, n2 and n3 at vctrl/2 gives its own train of periods, and each period gives one frequency sample at its midpoint. Six trains average out most of the interpolation error of a crossing at the 2.5 ps step (one train of n1 scatters by 50 to 80 ppm from cycle to cycle at tt, and the rising edge of clk_out at VDD/2 by 230 ppm). vreg and VDD are averaged over each cycle of n1, which removes the 25 to 50 mV of ripple that the ring puts on vreg at its own frequency. A fit sampled on a grid coarser than the ring's cycle, as `pllmeas.tone` interpolates, aliases that ripple into the tone.

The samples of a point's five visits have gaps between them, so they are fitted by least squares as they are (`pllmeas.pushing.gapped_tone`), with a constant, a straight line and the 10 MHz cosine and sine. The fit refuses samples that span less than 0.75 of a period or whose tone cannot be told from the line (condition number over 50). The ratio is the tone of the frequency over its mean, divided by the tone of VDD over its mean, both fitted on the same cycles, and `psrr_db` is the tone of vreg over that of VDD. The bench prints both for every point (`b3_mid_ratio`, `b3_mid_psrr_db`), the vctrl and frequency of every point, the survey's vmid frequencies and gains, the worst ratio as `ratio` with its band (`worst_band`) and side (`worst_step`, -1, 0 or 1), the worst rejection as `psrr_db`, and its time points and ngspice CPU seconds (`points`, `cpu_s`).

### Checks of the method

The visits were checked against points held for a whole ripple period and read with `pllmeas.tone`, from 8 to 108 ns (development runs, schematic, at the bench's step). Each of the six edge trains was fitted on its own, and all six together with `gapped_tone`. The worst point of every corner, held, agrees with the bench within 3.3%. At ff_cold the step was 2.0 ps, as in the bench, and the rail there carries only about 6 uV of ripple, so its rejection figures agree to 1.8 dB only.

| Corner | Point | Held: six trains | Held: together | Bench | Held psrr_db | Bench psrr_db |
|---|---|---|---|---|---|---|
| tt | b1_hi, 501.27 mV | 0.0302 to 0.0304 | 0.0303 | 0.0295 | -54.54 | -54.39 |
| tt | b0_lo, 399.53 mV | 0.0152 to 0.0154 | 0.0153 | 0.0177 | -50.46 | -51.15 |
| ss_cold | b0_lo, 394.30 mV | 0.0168 to 0.0171 | 0.0169 | 0.0173 | -52.44 | -52.48 |
| ss_hot | b1_hi, 489.72 mV | 0.0433 to 0.0437 | 0.0435 | 0.0439 | -45.67 | -45.77 |
| ff_hot | b2_hi, 527.43 mV | 0.0489 to 0.0495 | 0.0494 | 0.0497 | -47.26 | -47.30 |
| ff_cold | b1_hi, 518.84 mV | 0.0212 to 0.0222 | 0.0218 | 0.0211 | -60.65 | -62.44 |

The b0_lo point at tt is the least certain of the bench (Results). The held b1_hi point at tt at a 1.25 ps step read 0.0301 (-0.5%) and -54.64 dB, so 2.5 ps is short enough for the frequency.

The whole bench at tt was also run at a 1.25 ps step (development run, 222,330 points, 346 CPU s). The worst point read 0.0296 against 0.0295 at 2.5 ps (+0.4%), and the hi points of bands 1 to 4 agreed within 2.5%. The low-ratio points moved by 0.0004 in the median and by at most 0.0026 (b0_lo, 0.0151 against 0.0177, with 0.0153 held whole), and the rejection figures by at most 0.7 dB. That spread is the measurement's own noise at those points rather than an effect of the step, since it has no sign. The bench therefore keeps the loop run's step. A longer one is not open to it, because of the device model's NaN at obuf's edges (oscillator notes), so the bands below 8 GHz run at more than 50 steps a cycle, and band 0's hi point at ff_hot (10.3 GHz) at 39.

The tests (`tests/test_pushing.py`, `tests/test_push_bench.py`) read back known ratios from synthetic edge trains frequency-modulated at 10 MHz, through five short visits and through the bench's own schedule with six phased ring nodes, within 3 to 5%. They check that a doubled depth reads double, that a modulation against the supply and one a quarter period late read with the right phase, that a straight drift is not taken for the tone, that the worst point is picked in either order, and that short, garbled or single-phase input and a stopped ring fail.

## Results

All figures are schematic, from `signoff sim signoff/dogpll.toml push --corner C --out DIR` at each corner, run this round on a machine shared with other simulations (cpu_s is ngspice's transient time, survey included). No run stopped on a NaN.

| Corner | ratio | Worst point | psrr_db | Step (ps) | Rippled run (ns) | Time points | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0.0295 | b1_hi | -51.15 | 2.5 | 229.8 | 111,636 | 184.8 |
| ss_cold | 0.0173 | b0_lo | -52.48 | 2.5 | 273.0 | 128,886 | 248.6 |
| ss_hot | 0.0439 | b1_hi | -45.77 | 2.5 | 273.0 | 128,895 | 199.6 |
| ff_cold | 0.0211 | b1_hi | -51.76 | 2.0 | 213.9 | 131,514 | 223.6 |
| ff_hot | 0.0497 | b2_hi | -43.80 | 2.5 | 211.5 | 104,298 | 202.2 |

The row (at most 0.1) is met at every corner, and the worst figure, 0.0497 at ff_hot, is half the limit. Every corner cost under 250 CPU s, ss_cold the most (248.6 s), because its slow bands need the longest records. The psrr_db column is the least negative of the 24 points. The rejection ranges over -51.2 to -57.2 dB at tt, -52.5 to -57.9 dB at ss_cold, -45.8 to -52.4 dB at ss_hot, -51.8 to -62.4 dB at ff_cold and -43.8 to -54.8 dB at ff_hot, so the regulator keeps at least 7.8 dB better than the plan's -36 dB everywhere the loop can lock.

The ratio of every point:

| Point | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| b0_lo | 0.0177 | 0.0173 | 0.0177 | 0.0135 | 0.0145 |
| b0_mid | 0.0091 | 0.0114 | 0.0095 | 0.0088 | 0.0067 |
| b0_hi | 0.0047 | 0.0065 | 0.0077 | 0.0035 | 0.0098 |
| b1_lo | 0.0082 | 0.0112 | 0.0086 | 0.0076 | 0.0056 |
| b1_mid | 0.0092 | 0.0056 | 0.0126 | 0.0052 | 0.0141 |
| b1_hi | 0.0295 | 0.0170 | 0.0439 | 0.0211 | 0.0475 |
| b2_lo | 0.0073 | 0.0109 | 0.0093 | 0.0070 | 0.0084 |
| b2_mid | 0.0113 | 0.0077 | 0.0184 | 0.0071 | 0.0193 |
| b2_hi | 0.0280 | 0.0143 | 0.0433 | 0.0175 | 0.0497 |
| b3_lo | 0.0080 | 0.0118 | 0.0100 | 0.0070 | 0.0088 |
| b3_mid | 0.0113 | 0.0071 | 0.0172 | 0.0056 | 0.0197 |
| b3_hi | 0.0227 | 0.0093 | 0.0371 | 0.0132 | 0.0430 |
| b4_lo | 0.0080 | 0.0132 | 0.0128 | 0.0090 | 0.0087 |
| b4_mid | 0.0091 | 0.0093 | 0.0163 | 0.0057 | 0.0170 |
| b4_hi | 0.0159 | 0.0069 | 0.0306 | 0.0080 | 0.0358 |
| b5_lo | 0.0088 | 0.0129 | 0.0089 | 0.0096 | 0.0065 |
| b5_mid | 0.0071 | 0.0105 | 0.0134 | 0.0061 | 0.0139 |
| b5_hi | 0.0115 | 0.0074 | 0.0245 | 0.0050 | 0.0289 |
| b6_lo | 0.0092 | 0.0144 | 0.0091 | 0.0107 | 0.0075 |
| b6_mid | 0.0069 | 0.0118 | 0.0115 | 0.0073 | 0.0121 |
| b6_hi | 0.0086 | 0.0085 | 0.0193 | 0.0047 | 0.0228 |
| b7_lo | 0.0103 | 0.0158 | 0.0095 | 0.0121 | 0.0064 |
| b7_mid | 0.0075 | 0.0126 | 0.0099 | 0.0084 | 0.0098 |
| b7_hi | 0.0063 | 0.0090 | 0.0150 | 0.0060 | 0.0183 |

The hi points of bands 1 to 4 carry the pushing at tt and at the hot corners, where the ratio grows with the band's vctrl. At ss_cold every point is below 0.018, and the worst is b0_lo, the point whose reading is least certain (next paragraph).

The points after a band change that opens a switch keep some scatter from visit to visit (up to 25 ppm at b0_lo at tt, against under 10 ppm elsewhere). At tt b0_lo read 0.0177 here, 0.0151 at 1.25 ps, 0.0160 in a development run whose rounds were about 10 ns longer, and 0.0153 held for a whole period, so we take the low-ratio points to be good to about 0.003. That is small beside the row's limit and beside the worst points, which the checks above read to within 3.3%.

## Where the pushing comes from

The plan's estimate is pushing = S x (VDD/vreg) x PSRR, the ring's supply sensitivity times the regulator's leak. The worst points are the hi points of bands 1 and 2, and the regulator leaks least there, so something else pushes the ring. We held the worst point at tt (band 1, 501.27 mV) for a whole period and moved parts of the cell, one at a time, to a quiet copy of VDD (development runs at tt, schematic, 2.5 ps).

| On the quiet supply | ratio | Phase of Δf against ΔVDD | psrr_db |
|---|---|---|---|
| nothing | 0.0303 | 170 deg | -54.54 |
| obuf | 0.0303 | 170 deg | -54.53 |
| the bank's code drivers | 0.0068 | 135 deg | -54.51 |
| the code drivers, obuf and the bias cell | 0.0102 | 163 deg | -50.32 |

The regulator path alone, with S = 1.94 at 501 mV (from the 26.6 GHz/V between the bench's vmid and hi points), VDD/vreg = 1.39 and -54.5 dB, is 0.0051, most of the 0.0068 left with the drivers quiet. The rest, 0.025 in antiphase, comes through the gates of the bank's switches. Their drivers put VDD on the gates of the switches that are on, and a higher VDD lowers a switch's resistance, so more of its capacitor's charge moves each cycle and the ring slows. At the hi points the ring runs fastest and swings highest for its band, so the switch carries the most current and its resistance matters most, and band 0, with every switch off, reads the least at its hi point (0.0047 at tt). obuf adds nothing measurable. The bias cell's floor is itself pushed by VDD, and at this point its ripple partly cancels the regulator's own leak (-54.5 dB against -50.3 dB with the bias cell quiet).

The worst point of all, band 2 at 527.4 mV at ff_hot, read 0.0494 held whole (0.0497 in the bench) and 0.0098 with the code drivers quiet, with -47.3 and -47.1 dB of rejection. There S = 1.45 (18.8 GHz/V between vmid and the hi point), VDD/vreg = 1.39 and -47.1 dB give 0.0089 for the regulator path, and the switch gates add 0.040, again in antiphase.

The worst ratio is half the limit, so nothing in the cells was changed. A fix, should one be needed, would take the bank's gate level off VDD: a code driver supplied from a quiet or regulated level, or switches large enough that their resistance no longer matters at the ring's frequency (at the cost of more capacitance left on the ring when they are off).

## Regulator PSRR with the bias cell's floor

The plan's -36 dB budget for the regulator's rejection at 10 MHz had been checked with an ideal 4 uA floor only (ldo notes). We reran it with the floor from the bias cell on a copy of `benches/blocks/ldo_tb.sp` kept in the run folder, since the committed deck has no ripple source. The copy puts a 7 mV sine at 10 MHz on the regulator's VDD and on the bias cell's own supply, leaves obuf's supply quiet as the deck has it, and holds en high to the end (112.5 ns at the deck's 1 ps step). The rejection is the 10 MHz tone of vreg, averaged over each cycle of n3, over that of VDD, both fitted with `pllmeas.tone` over one period (12 to 112 ns) with a constant and a line. The copy with the ideal 4 uA source put back gave -34.69 dB at ff_hot, vc_hi, band 0, against -34.4 dB in the ldo notes, and -38.31 dB at tt against -38.0 dB, so it measures what the earlier runs measured. A fit of the same cycle means by `pllmeas.pushing.gapped_tone` agreed with `pllmeas.tone` within 0.01 dB at every run. All runs are schematic, development runs of this round through the dogbench runner at the corner's header.

| Corner | ifloor (uA) | PSRR at vc_hi, band 0, bias cell's floor (dB) | Same, ideal 4 uA floor, ldo notes (dB) |
|---|---|---|---|
| tt | 4.48 | -39.03 | -38.0 (-38.31 in the copy) |
| ss_cold | 3.69 | -44.23 | -41.2 |
| ss_hot | 3.71 | -38.32 | -34.8 |
| ff_cold | 5.53 | -37.39 | -38.1 |
| ff_hot | 5.56 | -32.76 | -34.4 (-34.69 in the copy) |

At tt, vc_mid, band 3 the copy read -53.13 dB with the bias cell's floor, against -53.1 dB with the ideal floor. The floor from the bias cell improves the weakest point by 0.7 to 3.5 dB at tt and the ss corners, and worsens it by 0.7 dB at ff_cold and 1.6 dB at ff_hot (1.9 dB against the copy's own run with the ideal floor), where vc_hi, band 0 now misses the budget by 3.2 dB. ifloor is the mean over the fitted period.

This weakest point lies outside what the push bench visits, because the highest push point is a band step above vmid (at most 539 mV, against a vc_hi of 515 to 585 mV). The push bench's own psrr_db figures are the regulator's rejection with the whole cell on the rippled supply at the points the loop can lock at. They run from -43.8 to -62.4 dB, and they are what the row depends on.

## Design notes

**Released plates gave each visit its own offset.** The first schedule took the bands in order 0 to 7 with 5 ps code edges. At tt the whole bench at a 1.25 ps step agreed with the 2.5 ps run within 0.0008 at 18 of 24 points, but band 0 at its low point read 0.0234 against 0.0106, and b0_mid, b4_lo, b6_lo, b7_lo and b7_hi differed by 0.0008 to 0.0016 as well. These are the visits after a band change that opens a switch (7 to 0, 3 to 4, 1 to 2, 5 to 6), and the bands visited while those plates float. Within such a visit the frequency fell by about 900 ppm from the first half of its record to the second at b0_lo, and the visits' means scattered by up to 190 ppm about the fitted tone, against under 10 ppm after a change that only closes switches (b1_lo, b3_lo, b5_lo, b7_lo). A plate starts to float at 0 V, so its charge is set by the ring node's voltage at the instant its switch opens, which differs from visit to visit, and it leaks away over tens of nanoseconds. The point held for a whole period read 0.0153 at b0_lo. The fix is the Gray order and the 1 ns falling code edge above, which leave the scatter at b0_lo within 25 ppm. b0_lo then read 0.0160 and 0.0177 in runs with rounds of 55 and 45 ns (0.0161 with a 2 ns edge). In the loop the band is fixed long before lock, so no plate is released while the pushing matters.

**Survey record too short at ss_cold.** With 1.2 ns of record a survey visit, band 6 at vmid - 20 mV (1.6 GHz at ss_cold) caught only one falling edge of n1 and the bench stopped. The survey record is now 2 ns, which holds at least two cycles of the slowest survey point.

**Operating point of the rippled regulator deck.** The copy of ldo_tb with the ripple found no operating point at ss_cold and ff_cold (vc_hi, band 0) and at tt (vc_mid, band 3): gmin and source stepping gave up with every node at NaN. The 10 Gohm shunt of the oscillator bench (`.options rshunt=1e10`) fixed all three. The tt, ss_hot and ff_hot runs at vc_hi had gone through without it, and repeated with it they moved by 0.01 dB at most. The figures above are those with the shunt, except the ideal-floor run at ff_hot, which has none.

**PSRR at vc_hi, band 0, at ff_hot.** With the bias cell's floor the regulator reads -32.8 dB there, 3.2 dB short of the plan's -36 dB budget (it read -34.4 dB with the ideal floor). The cause is the one the ldo notes give, the pass device with 150 mV across it, and the bias cell's floor costs another 1.9 dB there. It does not reach the push row, whose highest point is a band step above vmid (the push bench's worst rejection at ff_hot is -43.8 dB), but a fix would need more loop gain at vc_hi, for example the larger pass device the ldo notes leave open. Nothing was changed here.
