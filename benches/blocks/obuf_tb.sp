* dogpll obuf: duty, delay and supply current from a ring-like vreg-domain input

* corner
.param vdd=0.7 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.options method=trap
.include spice/window.inc
.include build/netlists/obuf.spice
.include build/netlists/tspc2.spice

* rail: 0 vc_lo, 1 vc_mid, 2 vc_hi, 3 vdd, 4 ring stopped
.param rail=1 per=250p
.param vrail={rail==0 ? vc_lo : (rail==1 ? vc_mid : (rail==2 ? vc_hi : (rail==3 ? vdd : 0)))}
.param edge={min(25p, per/5)}

.subckt benchinv a y vdd vss fins=3
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n nfin={fins}
.ends

* supplies
* The supply ramps from zero because the dynamic nodes of the TSPC load float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
vreg vreg 0 {vrail}
vregb vregb 0 {vrail}
vss vss 0 0
vrst rst 0 0

* ring stand-in: a vreg inverter whose load gives the slow edges of a ring node
vstim src 0 pulse(0 {vrail} 0 {edge} {edge} {per/2-edge} {per})
rstim src gate 300
xring gate n3 vregb vss benchinv fins=16
cn3 n3 0 {per/250p*(rail==0 ? 12f : 24f)}

* obuf with its loads: the link input and the first divider stage
xbuf n3 vreg clk_out clk_div vdd vss obuf
cload clk_out 0 10f
xt1 clk_div q1 rst vddb vss tspc2
xt2 q1 q2 rst vddb vss tspc2

.control
compose rails values 0 0 1 2 2 3
compose freqs values 3e9 5e9 4e9 5e9 8e9 10e9
let k = 0
foreach label lo_3g lo_5g mid_4g hi_5g hi_8g rail_10g
  let duty = -1
  let duty_div = -1
  let duty_in = -1
  let edge_in = -1
  let delay_ps = -1
  let supply_ua = -1
  let rail_ua = -1
  let power_uw = -1
  let railnow = rails[k]
  let per = 1/freqs[k]
  alterparam rail = $&railnow
  alterparam per = $&per
  reset
  let tstep = per/50
  if tstep gt 1e-12
    let tstep = 1e-12
  end

  * Let the coupling capacitor settle for 3 ns (six R1 C1 time constants) before measuring.
  let tsettle = 3e-9
  let tstop = tsettle + 8*per
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[length(v(vdd)) - 1]/2
  let vrh = v(vreg)[length(v(vreg)) - 1]/2

  * duty of clk_out, clk_div and the input
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  meas tran tr1 when v(clk_out)=$&vh rise=1 td=$&tsettle
  meas tran tf1 when v(clk_out)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk_out)=$&vh rise=2 td=$&tsettle
  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  let fout = 1/(tr2 - tr1)
  let dr1 = -1
  let df1 = -1
  let dr2 = -1
  meas tran dr1 when v(clk_div)=$&vh rise=1 td=$&tsettle
  meas tran df1 when v(clk_div)=$&vh fall=1 td=$&dr1
  meas tran dr2 when v(clk_div)=$&vh rise=2 td=$&tsettle
  let duty_div = 100*(df1 - dr1)/(dr2 - dr1)
  let nr1 = -1
  let nf1 = -1
  let nr2 = -1
  meas tran nr1 when v(n3)=$&vrh rise=1 td=$&tsettle
  meas tran nf1 when v(n3)=$&vrh fall=1 td=$&nr1
  meas tran nr2 when v(n3)=$&vrh rise=2 td=$&tsettle
  let duty_in = 100*(nf1 - nr1)/(nr2 - nr1)
  let v10 = 0.2*vrh
  let v90 = 1.8*vrh
  let e10 = -1
  let e90 = -1
  meas tran e10 when v(n3)=$&v10 rise=1 td=$&tsettle
  meas tran e90 when v(n3)=$&v90 rise=1 td=$&e10
  let edge_in = 100*(e90 - e10)/per

  * delay from n3 to clk_out, averaged over both edges
  * Each output edge is searched from half a period before its input edge, because the coupled
  * stage switches at the average of n3 and can lead the vreg/2 crossing when the edges are slow.
  let out_rise = -1
  let out_fall = -1
  let rise_from = nr1 - per/2
  let fall_from = nf1 - per/2
  meas tran out_rise when v(clk_out)=$&vh rise=1 td=$&rise_from
  meas tran out_fall when v(clk_out)=$&vh fall=1 td=$&fall_from
  let delay_ps = 1e12*((out_rise - nr1) + (out_fall - nf1))/2

  * swing of clk_out and current of the obuf supplies over whole cycles
  let tend = tr1 + 4*per
  meas tran omax max v(clk_out) from=$&tr1 to=$&tend
  meas tran omin min v(clk_out) from=$&tr1 to=$&tend
  meas tran ivdd avg i(vdd) from=$&tr1 to=$&tend
  meas tran ivreg avg i(vreg) from=$&tr1 to=$&tend
  let ok = (tr1 gt 0) * (tf1 gt 0) * (tr2 gt 0) * (nr2 gt 0) * (out_rise gt 0) * (dr2 gt 0)
  let ok = ok * (omax gt 1.8*vh) * (omin lt 0.2*vh) * (abs(fout*per - 1) lt 0.01)
  let supply_ua = -1e6*ivdd
  let rail_ua = -1e6*ivreg
  let power_uw = -1e6*(ivdd*2*vh + ivreg*2*vrh)
  echo "ok_$label = $&ok"
  echo "duty_pct_$label = $&duty"
  echo "duty_div_pct_$label = $&duty_div"
  echo "duty_in_pct_$label = $&duty_in"
  echo "edge_in_pct_$label = $&edge_in"
  echo "delay_ps_$label = $&delay_ps"
  echo "vdd_ua_$label = $&supply_ua"
  echo "vreg_ua_$label = $&rail_ua"
  echo "power_uw_$label = $&power_uw"
  let k = k + 1
end

* ring stopped: the chain rests near its trip points
alterparam rail = 4
alterparam per = 250e-12
reset
tran 1e-12 3e-9 0 1e-12
meas tran istop avg i(vdd) from=2e-9 to=3e-9
let stop_ua = -1e6*istop
echo "vdd_ua_stopped = $&stop_ua"
.endc
.end
