* div_tspc2_fmax_tb: highest input frequency that tspc2 divides by 2 correctly

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.options method=trap

.param per=250p
.param edge={min(25p, per/5)}
.param trel={3*per}

.subckt benchinv a y vdd vss fins=3
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n nfin={fins}
.ends

* supplies and controls
* The supply ramps from zero because the dynamic nodes of the TSPC stages float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vrst rst_src 0 pulse({vdd} 0 {trel} 25p 25p 1 2)
rrst rst_src rst 300

* tspc2 under test, clocked like obuf clk_div and loaded by the second stage
vclk1 src1 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rclk1 src1 in1 300
xdrv1 in1 clk1 vdd vss benchinv fins=3
xt1 clk1 q1 rst vdd vss tspc2
xt2 q1 q2 rst vdd vss tspc2
cq2 q2 0 1f

.control
set noaskquit
* Search upwards in coarse steps, then again from the last pass in fine steps.
let fine = 1.02
let coarse = 1.15

let f = 4e9
let fpass = 0
let going = 1
let fstep = coarse
while going gt 0
  let per = 1/f
  alterparam per = $&per
  reset
  let tstep = per/50
  if tstep gt 1e-12
    let tstep = 1e-12
  end
  let tstop = 26*per
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[length(v(vdd)) - 1]/2
  let tskip = 5*per
  let t1 = -1
  let t2 = -1
  let t3 = -1
  * Count the rising edges first, because a failed meas prints an error that stops the runner.
  let npts = length(time)
  let last = npts - 1
  let before = npts - 2
  let late = time gt tskip
  let above = v(q1) gt vh
  let rises = mean(late[1,$&last] * above[1,$&last] * (1 - above[0,$&before])) * last
  let ok = (rises gt 8.5)
  if ok gt 0
    meas tran t1 when v(q1)=$&vh rise=1 td=$&tskip
    meas tran t2 when v(q1)=$&vh rise=5 td=$&tskip
    meas tran t3 when v(q1)=$&vh rise=9 td=$&tskip
    meas tran qmax max v(q1) from=$&t1 to=$&t3
    meas tran qmin min v(q1) from=$&t1 to=$&t3
    let r1 = (t2 - t1)/(4*2*per)
    let r2 = (t3 - t2)/(4*2*per)
    let ok = (abs(r1 - 1) lt 0.02) * (abs(r2 - 1) lt 0.02) * (qmax gt 1.8*vh) * (qmin lt 0.2*vh)
  end
  if ok gt 0
    let fpass = f
    let f = f*fstep
  else
    if (fstep gt fine) * (fpass gt 0)
      let fstep = fine
      let f = fpass*fstep
    else
      let going = 0
    end
  end
  if f gt 80e9
    let going = 0
  end
end
let tspc2_fmax_ghz = fpass/1e9
echo "tspc2_fmax_ghz = $&tspc2_fmax_ghz"
if fpass eq 0
  echo "div_tspc2_fmax_tb: tspc2 did not divide at the first frequency"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
