* obuf_mc_tb: duty of clk_out with threshold mismatch, eight cells in one deck

.include corner.spice
.param mmon=1
.include spice/window.inc
.include cells.spice

* rail: 0 vc_lo, 2 vc_hi
.param rail=0 per=200p
.param vrail={rail==0 ? vc_lo : vc_hi}
.param edge={per/4}

* The corner header fixes the seed, and every reset draws the same numbers again, so the
* eight mismatch samples are eight copies of the cell in one circuit, each with its own draws.
.subckt sample src vreg vdd vddb vss
rstim src n3 300
cn3 n3 0 20f
xbuf n3 vreg clk_out clk_div vdd vss obuf
cload clk_out 0 10f
xt1 clk_div q1 vss vddb vss tspc2
xt2 q1 q2 vss vddb vss tspc2
.ends

* supplies
* The supplies ramp from zero because the dynamic nodes of the TSPC loads float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vddb vddb 0 pwl(0 0 50p {vdd})
vreg vreg 0 {vrail}
vss vss 0 0

* ring stand-in, as in obuf_tb, one source for every sample
vstim src 0 pulse(0 {vrail} 0 {edge} {edge} {per/2-edge} {per})

x1 src vreg vdd vddb vss sample
x2 src vreg vdd vddb vss sample
x3 src vreg vdd vddb vss sample
x4 src vreg vdd vddb vss sample
x5 src vreg vdd vddb vss sample
x6 src vreg vdd vddb vss sample
x7 src vreg vdd vddb vss sample
x8 src vreg vdd vddb vss sample

.options method=trap
.tran 1p 3n

.control
set noaskquit
compose rails values 0 2
compose freqs values 5e9 8e9
let dmin = 100
let dmax = 0
let failures = 0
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
  foreach node x1.clk_out x2.clk_out x3.clk_out x4.clk_out x5.clk_out x6.clk_out x7.clk_out x8.clk_out
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1
    meas tran tr1 when v($node)=$&vh rise=1 td=$&tsettle
    meas tran tf1 when v($node)=$&vh fall=1 td=$&tr1
    meas tran tr2 when v($node)=$&vh rise=2 td=$&tsettle
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    if (tr1 gt 0) * (tf1 gt tr1) * (tr2 gt tf1)
      if duty lt dmin
        let dmin = duty
      end
      if duty gt dmax
        let dmax = duty
      end
    else
      let failures = failures + 1
    end
    echo "sample $node $label duty $&duty"
  end
  let k = k + 1
end
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "failures = $&failures"
if (failures gt 0) | (dmin lt 45) | (dmax gt 55)
  echo "obuf_mc_tb: a sample failed its measurement or the 45 to 55% duty budget"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
