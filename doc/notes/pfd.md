# pfd notes

The PFD is two NAND-only edge flip-flops (the 7474 arrangement with D tied high) and a NAND reset. The reset runs through six inverters, so up and dn overlap long enough for both pump sides to reach full current. Each flip-flop output feeds one shared inverter, then an inverter for up (dn) and an always-on transmission gate for upb (dnb), so the true and complement edges leave together.

Figures are schematic, from `benches/blocks/pfd_tb.sp` with aligned 250 MHz inputs, the cp at code 15 and the lpf as load.

| Corner | Reset pulse (ps) | up minus dn (ps) | upb fall minus dn rise (ps) | upb low during pulse (mV) |
|---|---|---|---|---|
| tt | 76.9 | -0.42 | 0.59 | 64 |
| ss_hot | 102.9 | 1.11 | 0.25 | 53 |
| ff_cold | 59.7 | -0.88 | 1.18 | 85 |

## Design failures

- With four delay inverters the reset pulse was 51 ps at ff_cold against the 50 ps floor. Six inverters give 60 ps there and 103 ps at ss_hot.
- Sized against an estimate of the pump gate load, upb fell 24 ps after dn at ss_hot and only reached 206 mV, so the up switches never fully turned on. The pump switches scale with the bit (124 fins a side), so we sized the output inverters at 8/12 fins and the complement gate at 5/7. A later pass with an 8/12 gate made upb 8 ps early.
- up drove only the small hold gates while dn drove the switches, giving 4 ps of up/dn skew. The pump now carries ideal capacitors on up (5.7 fF) and dnb (5.9 fF) equal to the switch gate charge, which brought the skew to about 1 ps.
