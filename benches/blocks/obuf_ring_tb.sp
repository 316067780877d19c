* dogpll obuf on the ring and band capacitors, duty of clk_out at both ends of the window
.param vdd=0.7 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.options method=trap
.include spice/window.inc
.include build/netlists/ring.spice
.include build/netlists/bandcap.spice
.include build/netlists/obuf.spice
.include build/netlists/tspc2.spice

* rail: 0 vc_lo, 1 vc_hi; band: 0 or 7
.param rail=0 band=0
.param vrail={rail==0 ? vc_lo : vc_hi}
* The ideal vreg source stands in for the LDO.
vdd vdd 0 pwl(0 0 50p {vdd})
vreg vreg 0 pwl(0 0 50p {vrail})
vss vss 0 0
vb0 b0 0 {band==7 ? vdd : 0}
vb1 b1 0 {band==7 ? vdd : 0}
vb2 b2 0 {band==7 ? vdd : 0}
vrst rst 0 0
xr vreg n1 n2 n3 vss ring
xc n1 n2 n3 b0 b1 b2 vss bandcap
xbuf n3 vreg clk_out clk_div vdd vss obuf
cload clk_out 0 10f
xt1 clk_div q1 rst vdd vss tspc2
xt2 q1 q2 rst vdd vss tspc2
.control
compose rails values 0 0 1 1
compose bands values 0 7 0 7
let k = 0
foreach label lo_b0 lo_b7 hi_b0 hi_b7
  let railnow = rails[k]
  let bandnow = bands[k]
  alterparam rail = $&railnow
  alterparam band = $&bandnow
  reset
  tran 1p 6n 0 1p
  let vh = v(vdd)[length(v(vdd)) - 1]/2
  let vrh = v(vreg)[length(v(vreg)) - 1]/2
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let nr1 = -1
  let nf1 = -1
  let nr2 = -1
  meas tran tr1 when v(clk_out)=$&vh rise=1 td=4n
  meas tran tf1 when v(clk_out)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk_out)=$&vh rise=2 td=4n
  meas tran nr1 when v(n3)=$&vrh rise=1 td=4n
  meas tran nf1 when v(n3)=$&vrh fall=1 td=$&nr1
  meas tran nr2 when v(n3)=$&vrh rise=2 td=4n
  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  let fghz = 1e-9/(tr2 - tr1)
  let duty_in = 100*(nf1 - nr1)/(nr2 - nr1)
  echo "f_ghz_$label = $&fghz"
  echo "duty_pct_$label = $&duty"
  echo "duty_n3_pct_$label = $&duty_in"
  let k = k + 1
end
.endc
.end
