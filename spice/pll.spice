* dogpll top level

.subckt pll ref clk_out fb band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1
+ tap0 tap1 bias_en ldo_en pre div_rst vdd vss

* phase detector and pump
Xpfd ref fb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit vctrl vdd vss cp
Xlpf vctrl pre vtap vdd vss lpf
Xbias bias_en tap0 tap1 iunit ifloor vtap vdd vss bias

* regulated oscillator
Xldo vctrl vreg ldo_en ifloor vdd vss ldo
Xring vreg n1 n2 n3 vss ring
Xbandcap n1 n2 n3 band0 band1 band2 vss bandcap
Xobuf n3 vreg clk_out clk_div vdd vss obuf

* feedback divider, N = 4 x M
Xhalf1 clk_div div2 div_rst vdd vss tspc2
Xhalf2 div2 div4 div_rst vdd vss tspc2
Xdiv div4 sel0 sel1 fb div_rst vdd vss div345

.ends
