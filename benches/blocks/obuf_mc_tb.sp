* dogpll obuf: duty cycle with threshold mismatch, eight fixed seeds

* corner
.param vdd=0.7 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=1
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
compose rails values 0 2
compose freqs values 5e9 8e9
let dmin = 100
let dmax = 0
let failures = 0
let seed = 1
while seed le 8
  setseed $&seed
  let k = 0
  foreach label lo_5g hi_8g
    let railnow = rails[k]
    let per = 1/freqs[k]
    alterparam rail = $&railnow
    alterparam per = $&per
    reset
    let tstep = per/50
    if tstep gt 1e-12
      let tstep = 1e-12
    end
    let tsettle = 3e-9
    let tstop = tsettle + 6*per
    tran $&tstep $&tstop 0 $&tstep
    let vh = v(vdd)[length(v(vdd)) - 1]/2
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1
    meas tran tr1 when v(clk_out)=$&vh rise=1 td=$&tsettle
    meas tran tf1 when v(clk_out)=$&vh fall=1 td=$&tr1
    meas tran tr2 when v(clk_out)=$&vh rise=2 td=$&tsettle
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    if (tr1 gt 0) * (tf1 gt 0) * (tr2 gt 0)
      if duty lt dmin
        let dmin = duty
      end
      if duty gt dmax
        let dmax = duty
      end
    else
      let failures = failures + 1
    end
    echo "seed $&seed $label duty $&duty"
    let k = k + 1
  end
  let seed = seed + 1
end
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "failures = $&failures"
.endc
.end
