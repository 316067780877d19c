* obuf_ring_tb: obuf on the ring and band bank, duty of clk_out at both ends of the window

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* rail: 0 vc_lo, 1 vc_hi; band: 0 or 7
.param rail=0 band=0
.param vrail={rail==0 ? vc_lo : vc_hi}

* An ideal vreg source stands in for the LDO.
vdd vdd 0 pwl(0 0 50p {vdd})
vreg vreg 0 {vrail}
vss vss 0 0
vrst rst 0 0

* band code behind 500 ohm
vb0 d0 0 {band==7 ? vdd : 0}
vb1 d1 0 {band==7 ? vdd : 0}
vb2 d2 0 {band==7 ? vdd : 0}
rb0 d0 b0 500
rb1 d1 b1 500
rb2 d2 b2 500

xr vreg n1 n2 n3 vss ring
xc n1 n2 n3 b0 b1 b2 vss bandcap
xbuf n3 vreg clk_out clk_div vdd vss obuf
cload clk_out 0 10f
xt1 clk_div q1 rst vdd vss tspc2
xt2 q1 q2 rst vdd vss tspc2

* kick start
.ic v(n1)=0 v(n2)={vrail} v(n3)=0

.options method=trap
.tran 1p 6n uic

.control
set noaskquit
let failed = 0
compose rails values 0 0 1 1
compose bands values 0 7 0 7
* band 7 runs longer, since it is near 0.7 GHz at ss_cold and vc_lo
compose stops values 6e-9 9e-9 6e-9 9e-9
let k = 0
foreach label lo_b0 lo_b7 hi_b0 hi_b7
  let railnow = rails[k]
  let bandnow = bands[k]
  alterparam rail = $&railnow
  alterparam band = $&bandnow
  reset
  let tstop = stops[k]
  let tskip = tstop - 2e-9 - 2e-9*(bandnow gt 0)
  tran 1p $&tstop 0 1p uic
  let vh = v(vdd)[length(v(vdd)) - 1]/2
  let vrh = v(vreg)[length(v(vreg)) - 1]/2
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let nr1 = -1
  let nf1 = -1
  let nr2 = -1
  meas tran tr1 when v(clk_out)=$&vh rise=1 td=$&tskip
  meas tran tf1 when v(clk_out)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk_out)=$&vh rise=2 td=$&tskip
  meas tran nr1 when v(n3)=$&vrh rise=1 td=$&tskip
  meas tran nf1 when v(n3)=$&vrh fall=1 td=$&nr1
  meas tran nr2 when v(n3)=$&vrh rise=2 td=$&tskip
  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  let fghz = 1e-9/(tr2 - tr1)
  let duty_in = 100*(nf1 - nr1)/(nr2 - nr1)
  let ok = (tr1 gt tskip) * (tf1 gt tr1) * (tr2 gt tf1) * (nr1 gt tskip) * (nf1 gt nr1) * (nr2 gt nf1)
  if (ok eq 0) | (duty lt 45) | (duty gt 55)
    let failed = failed + 1
  end
  echo "ok_$label = $&ok"
  echo "f_ghz_$label = $&fghz"
  echo "duty_pct_$label = $&duty"
  echo "duty_n3_pct_$label = $&duty_in"
  let k = k + 1
end
echo "failed = $&failed"
if failed gt 0
  echo "obuf_ring_tb: a point failed its measurement or the 45 to 55% duty budget"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
