* div_tb: tspc2, tspc2 and div345 from a 25 ps clock into PFD inputs

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.options method=trap

.param per=250p code=1
.param edge={min(25p, per/5)}
.param trel={3*per}

.subckt benchinv a y vdd vss fins=3
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n nfin={fins}
.ends

.subckt nand2 a b y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=2
Np2 y b vdd vdd pmos_lvt l=20n nfin=2
Nn1 y a m vss nmos_lvt l=20n nfin=2
Nn2 m b vss vss nmos_lvt l=20n nfin=2
.ends

* supplies and controls
* The supplies ramp from zero because the dynamic nodes of the TSPC stages float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vddiv vddiv 0 pwl(0 0 50p {vdd})
vss vss 0 0
vrst rst_src 0 pulse({vdd} 0 {trel} 25p 25p 1 2)
rrst rst_src rst 300
vsel0 sel0_src 0 {code==1 ? vdd : 0}
vsel1 sel1_src 0 {code==2 ? vdd : 0}
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300

* clock: 25 ps edges behind 300 ohm and an inverter sized like obuf clk_div
vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rclk src gate 300
xdrv gate clk vdd vss benchinv fins=3

* chain on its own supply, fb loaded by the two PFD NAND inputs
xt1 clk q1 rst vddiv vss tspc2
xt2 q1 q2 rst vddiv vss tspc2
xd q2 sel0 sel1 fb rst vddiv vss div345
xn1 fb vdd up1 vdd vss nand2
xn2 fb vdd up2 vdd vss nand2

.control
set noaskquit
let failed = 0
compose codes values 0 1 2 0 1 2 0 1 2
compose freqs values 3e9 4e9 5e9 8e9 8e9 8e9 12e9 12e9 12e9
let k = 0
foreach label m3_3g m4_4g m5_5g m3_8g m4_8g m5_8g m3_12g m4_12g m5_12g
  let ratio = -1
  let duty = -1
  let delay_ps = -1
  let spread_ps = -1
  let rise_ps = -1
  let supply_ua = -1
  let codenow = codes[k]
  let modulus = 4*(codenow + 3)
  let per = 1/freqs[k]
  alterparam code = $&codenow
  alterparam per = $&per
  reset
  let tstep = per/50
  if tstep gt 1e-12
    let tstep = 1e-12
  end
  let tskip = (5 + modulus)*per
  let tstop = tskip + 5.5*modulus*per
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[length(v(vdd)) - 1]/2

  * ratio and duty of fb over four output periods
  let f1 = -1
  let f5 = -1
  let fall1 = -1
  meas tran f1 when v(fb)=$&vh rise=1 td=$&tskip
  meas tran f5 when v(fb)=$&vh rise=5 td=$&tskip
  meas tran fall1 when v(fb)=$&vh fall=1 td=$&f1
  let ratio = (f5 - f1)/(4*per)
  let duty = 100*(fall1 - f1)/((f5 - f1)/4)

  * delay from the last clk rising edge to each fb rising edge, and its spread
  let dmin = 1
  let dmax = -1
  let n = 1
  while n le 4
    let tf = -1
    let tc = -1
    meas tran tf when v(fb)=$&vh rise=$&n td=$&tskip
    let tlo = tf - per
    meas tran tc when v(clk)=$&vh rise=last from=$&tlo to=$&tf
    let d = tf - tc
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
    let n = n + 1
  end
  let delay_ps = 1e12*dmin
  let spread_ps = 1e12*(dmax - dmin)

  * fb rise time and the chain supply current over whole output periods
  let v10 = 0.2*vh
  let v90 = 1.8*vh
  let e10 = -1
  let e90 = -1
  meas tran e10 when v(fb)=$&v10 rise=1 td=$&tskip
  meas tran e90 when v(fb)=$&v90 rise=1 td=$&e10
  let rise_ps = 1e12*(e90 - e10)
  let idiv = 1
  meas tran idiv avg i(vddiv) from=$&f1 to=$&f5
  let supply_ua = -1e6*idiv
  let ok = (abs(ratio - modulus) lt 0.02) * (f5 gt 0)
  if ok eq 0
    let failed = failed + 1
  end
  echo "ok_$label = $&ok"
  echo "ratio_$label = $&ratio"
  echo "duty_pct_$label = $&duty"
  echo "delay_ps_$label = $&delay_ps"
  echo "delay_spread_ps_$label = $&spread_ps"
  echo "fb_rise_ps_$label = $&rise_ps"
  echo "vdd_ua_$label = $&supply_ua"
  let k = k + 1
end
echo "failed = $&failed"
if failed gt 0
  echo "div_tb: a code or frequency did not divide by its ratio"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
