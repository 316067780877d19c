* obuf_tb: duty, delay, supply current and input load from a ring-like vreg-domain input

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* rail: 0 vc_lo, 1 vc_mid, 2 vc_hi, 3 vdd, 4 ring stopped (vreg at 0)
.param rail=1 per=250p
.param vrail={rail==0 ? vc_lo : (rail==1 ? vc_mid : (rail==2 ? vc_hi : (rail==3 ? vdd : 0)))}
.param edge={per/4}

* supplies
* The supply ramps from zero because the dynamic nodes of the TSPC load float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
vreg vreg 0 {vrail}
vss vss 0 0
vrst rst 0 0

* ring stand-in: 50% trapezoid with ring-like edges behind 300 ohm, on the ring node load
vstim src 0 pulse(0 {vrail} 0 {edge} {edge} {per/2-edge} {per})
rstim src n3 300
cn3 n3 0 20f

* obuf with its loads: the link input and the first divider stage
xbuf n3 vreg clk_out clk_div vdd vss obuf
cload clk_out 0 10f
xt1 clk_div q1 rst vddb vss tspc2
xt2 q1 q2 rst vddb vss tspc2

* input load: a second cell on its own supplies, its input stepped by 0 to vc_mid in 50 ps at 1 ns
vddl vddl 0 pwl(0 0 50p {vdd})
vregl vregl 0 {vc_mid}
vinl inl 0 pwl(0 0 1n 0 1.05n {vc_mid})
xload inl vregl outl divl vddl vss obuf
cloadl outl 0 10f

.options method=trap
.tran 1p 3n

.control
set noaskquit
let failed = 0
compose rails values 0 0 1 2 2 3
compose freqs values 3e9 5e9 4e9 5e9 8e9 10e9
let k = 0
foreach label lo_3g lo_5g mid_4g hi_5g hi_8g rail_10g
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

  * delay from n3 to clk_out, averaged over both edges
  * clk_out is inverted from n3. Each output edge is searched from half a period before its
  * input edge, because the coupled stage can switch before the vreg/2 crossing of a slow edge.
  let out_fall = -1
  let out_rise = -1
  let fall_from = nr1 - per/2
  let rise_from = nf1 - per/2
  meas tran out_fall when v(clk_out)=$&vh fall=1 td=$&fall_from
  meas tran out_rise when v(clk_out)=$&vh rise=1 td=$&rise_from
  let delay_ps = 1e12*((out_fall - nr1) + (out_rise - nf1))/2

  * swing of clk_out and current of the obuf supplies over whole cycles
  let tend = tr1 + 4*per
  meas tran omax max v(clk_out) from=$&tr1 to=$&tend
  meas tran omin min v(clk_out) from=$&tr1 to=$&tend
  meas tran ivdd avg i(vdd) from=$&tr1 to=$&tend
  meas tran ivreg avg i(vreg) from=$&tr1 to=$&tend
  let ok = (tr1 gt 0) * (tf1 gt 0) * (tr2 gt 0) * (nr2 gt 0) * (out_rise gt 0) * (out_fall gt 0) * (dr2 gt 0)
  let ok = ok * (omax gt 1.8*vh) * (omin lt 0.2*vh) * (abs(fout*per - 1) lt 0.01)
  if (ok eq 0) | (duty lt 45) | (duty gt 55)
    let failed = failed + 1
  end
  let supply_ua = -1e6*ivdd
  let rail_ua = -1e6*ivreg
  let power_uw = -1e6*(ivdd*2*vh + ivreg*2*vrh)
  echo "ok_$label = $&ok"
  echo "duty_pct_$label = $&duty"
  echo "duty_div_pct_$label = $&duty_div"
  echo "duty_in_pct_$label = $&duty_in"
  echo "delay_ps_$label = $&delay_ps"
  echo "vdd_ua_$label = $&supply_ua"
  echo "vreg_ua_$label = $&rail_ua"
  echo "power_uw_$label = $&power_uw"
  let k = k + 1
end

* ring stopped, vreg at 0: the footer holds y high and the chain rests
alterparam rail = 4
alterparam per = 250e-12
reset
tran 1e-12 3e-9 0 1e-12
meas tran istop avg i(vdd) from=2e-9 to=3e-9
meas tran ystop min v(xbuf.y) from=2e-9 to=3e-9
let stop_ua = -1e6*istop
echo "vdd_ua_stopped = $&stop_ua"
echo "y_stopped = $&ystop"

* input load, from the charge of the step edge and 20 ps after it
meas tran qin integ i(vinl) from=0.99e-9 to=1.07e-9
let cin_ff = -1e15*qin/v(vregl)[0]
echo "cin_ff = $&cin_ff"

echo "failed = $&failed"
if failed gt 0
  echo "obuf_tb: a point failed its measurement or the 45 to 55% duty budget"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
