* div_div345_fmax_tb: highest input frequency that div345 divides correctly by 3, 4 and 5

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.options method=trap

.param per=250p code=0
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
* The supply ramps from zero because the dynamic nodes of the TSPC stages float at a DC point.
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vrst rst_src 0 pulse({vdd} 0 {trel} 25p 25p 1 2)
rrst rst_src rst 300
vsel0 sel0_src 0 {code==1 ? vdd : 0}
vsel1 sel1_src 0 {code==2 ? vdd : 0}
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300

* div345 under test, clocked like a tspc2 output and loaded by two NAND inputs
vclk2 src2 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rclk2 src2 in2 300
xdrv2 in2 clk2 vdd vss benchinv fins=4
xd clk2 sel0 sel1 fb rst vdd vss div345
xn1 fb vdd up1 vdd vss nand2
xn2 fb vdd up2 vdd vss nand2

.control
set noaskquit
let failed = 0
* Search upwards in coarse steps, then again from the last pass in fine steps.
let fine = 1.02
let coarse = 1.25

let selcode = 0
foreach label m3 m4 m5
  let modulus = selcode + 3
  let f = 4e9
  let fpass = 0
  let going = 1
  let fstep = coarse
  while going gt 0
    let per = 1/f
    alterparam per = $&per
    alterparam code = $&selcode
    reset
    let tstep = per/50
    if tstep gt 1e-12
      let tstep = 1e-12
    end
    let tstop = (4 + 12*modulus)*per
    tran $&tstep $&tstop 0 $&tstep
    let vh = v(vdd)[length(v(vdd)) - 1]/2
    let tskip = (3 + modulus)*per
    let t1 = -1
    let t2 = -1
    let t3 = -1
    * Count the rising edges first, because a failed meas prints an error that stops the runner.
    let npts = length(time)
    let last = npts - 1
    let before = npts - 2
    let late = time gt tskip
    let above = v(fb) gt vh
    let rises = mean(late[1,$&last] * above[1,$&last] * (1 - above[0,$&before])) * last
    let ok = (rises gt 8.5)
    if ok gt 0
      meas tran t1 when v(fb)=$&vh rise=1 td=$&tskip
      meas tran t2 when v(fb)=$&vh rise=5 td=$&tskip
      meas tran t3 when v(fb)=$&vh rise=9 td=$&tskip
      meas tran qmax max v(fb) from=$&t1 to=$&t3
      meas tran qmin min v(fb) from=$&t1 to=$&t3
      let r1 = (t2 - t1)/(4*modulus*per)
      let r2 = (t3 - t2)/(4*modulus*per)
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
    if f gt 40e9
      let going = 0
    end
  end
  let fmax_ghz = fpass/1e9
  if fpass eq 0
    let failed = failed + 1
  end
  echo "div345_fmax_ghz_$label = $&fmax_ghz"
  let selcode = selcode + 1
end
if failed gt 0
  echo "div_div345_fmax_tb: a ratio did not divide at the first frequency"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
