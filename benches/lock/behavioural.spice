* Bench-side behavioural stand-ins for the leaf cells, port for port
* These close the loop before the transistor cells exist and are never part of the IP.
* The ring law is f = 4 GHz x (vreg / 0.445 V)^1.8 for every band; beh_m is the divide-by-3/4/5 ratio.

.param beh_m = 4

.model beh_adc adc_bridge(in_low = {vdd/2 - 0.01} in_high = {vdd/2 + 0.01} rise_delay = 1e-13 fall_delay = 1e-13)
.model beh_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 20p t_fall = 20p)
.model beh_one d_pullup
.model beh_zero d_pulldown

* NAND tristate detector with a 60 ps reset path
.subckt pfd ref fb up upb dn dnb vdd vss
a_in [ref fb] [dref dfb] beh_adc
a_one one beh_one
a_zero zero beh_zero
a_up one dref zero rst dup dupb beh_flop
a_dn one dfb zero rst ddn ddnb beh_flop
a_and [dup ddn] both beh_and
a_delay both rst beh_delay
a_out [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.model beh_flop d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model beh_and d_and(rise_delay = 10p fall_delay = 10p)
.model beh_delay d_buffer(rise_delay = 40p fall_delay = 40p)
.ends

* Pump of code x 2 uA, switched by up and dn
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit vctrl vdd vss
Rterm iunit vss 60k
Bcode code 0 V = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / vdd
Bsrc vdd vctrl I = 2u * v(code) * (v(up) / vdd)
Bsnk vctrl vss I = 2u * v(code) * (v(dn) / vdd)
.ends

* Regulator as an ideal follower behind 1 ohm, zero when disabled
.subckt ldo vref vreg en ifloor vdd vss
Rterm ifloor vss 60k
Bfollow out vss V = v(en) > vdd/2 ? v(vref) : 0
Rout out vreg 1
.ends

* Loop filter with an ideal precharge switch
.subckt lpf vctrl pre vtap vdd vss
R1 vctrl zero {1.25k*kr}
C1 zero vss {53p*kc}
C2 vctrl vss {2.65p*kc}
Spre vctrl vtap pre vss beh_switch
.model beh_switch sw(vt = {vdd/2} vh = 0.01 ron = 100 roff = 1e12)
.ends

* Oscillator law on the rail; n3 swings 0 to vdd
.subckt ring vreg n1 n2 n3 vss
a_osc vreg clock beh_vco
a_out [clock] [n3] beh_dac
Rn1 n1 vss 1meg
Rn2 n2 vss 1meg
.model beh_vco d_osc(cntl_array = [0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525
+ 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800]
+ freq_array = [1.417e9 1.682e9 1.967e9 2.272e9 2.596e9 2.939e9 3.302e9 3.682e9 4.081e9 4.498e9 4.934e9 5.386e9
+ 5.857e9 6.345e9 6.85e9 7.372e9 7.911e9 8.468e9 9.04e9 9.63e9 1.024e10 1.086e10 1.15e10]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-13 fall_delay = 1e-13)
.ends

.subckt bandcap n1 n2 n3 band0 band1 band2 vss
R0 band0 vss 1meg
R1 band1 vss 1meg
R2 band2 vss 1meg
.ends

.subckt obuf in vreg clk_out clk_div vdd vss
a_in [in] [din] beh_adc
a_out [din din] [clk_out clk_div] beh_dac
.ends

.subckt tspc2 clk q rst vdd vss
a_in [clk rst] [dclk drst] beh_adc
a_div dclk dq beh_half
a_out [dq] [q] beh_dac
.model beh_half d_fdiv(div_factor = 2 high_cycles = 1 i_count = 0 rise_delay = 1e-13 fall_delay = 1e-13)
.ends

.subckt div345 clk sel0 sel1 fb rst vdd vss
a_in [clk] [dclk] beh_adc
a_div dclk dfb beh_ratio
a_out [dfb] [fb] beh_dac
R0 sel0 vss 1meg
R1 sel1 vss 1meg
.model beh_ratio d_fdiv(div_factor = {beh_m} high_cycles = 1 i_count = 0 rise_delay = 1e-13 fall_delay = 1e-13)
.ends

* Ideal currents and window centre
.subckt bias en tap0 tap1 iunit ifloor vtap vdd vss
Iunit vdd iunit 2u
Ifloor vdd ifloor 4.5u
Rtap0 tap0 vss 1meg
Rtap1 tap1 vss 1meg
Bhigh high 0 V = (v(tap1) > vdd/2 ? 1 : 0) * (v(tap0) > vdd/2 ? 0 : 1)
Blow low 0 V = (v(tap0) > vdd/2 ? 1 : 0) * (v(tap1) > vdd/2 ? 0 : 1)
Btap vtap vss V = (v(vdd) + 0.19) / 2 * (1 + 0.09 * (v(high) - v(low)))
.ends
