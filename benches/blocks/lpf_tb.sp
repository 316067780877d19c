* lpf_tb: precharge switch resistance when closed and vctrl leakage when open, over the control window

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param vset={vc_mid}
.param vtapset={vc_mid}
.param prelevel=0
.csparam vclo={vc_lo}
.csparam vchi={vc_hi}
.csparam vcmid={vc_mid}

Vdd vdd 0 {vdd}
Vpre predrive 0 {prelevel*vdd}
Rpre predrive pre 1k

* vctrl and vtap from sources, with ammeters
Vset vsource 0 {vset}
Vmeter vsource vctrl 0
Vtap vtap 0 {vtapset}

Xlpf vctrl pre vtap vdd 0 lpf

* ten more cells, open, for the leakage with threshold mismatch (mmon is raised after the nominal runs)
.subckt sample vset vtap vdd
Vmeter vset vctrl 0
Xlpf vctrl 0 vtap vdd 0 lpf
.ends
X1 vsource vtap vdd sample
X2 vsource vtap vdd sample
X3 vsource vtap vdd sample
X4 vsource vtap vdd sample
X5 vsource vtap vdd sample
X6 vsource vtap vdd sample
X7 vsource vtap vdd sample
X8 vsource vtap vdd sample
X9 vsource vtap vdd sample
X10 vsource vtap vdd sample

.options method=trap

.control
set noaskquit
let points = 8
let rmax = 0
let rmin = 1e9
let vrmax = 0
let leakmax = 0
let vleakmax = 0
let leakmc = 0
let failures = 0

* closed switch, 1 mV across it at each point of the window
alterparam prelevel = 1
let k = 0
while k lt points
  let vnow = vclo + (vchi - vclo) * k / (points - 1)
  let vplus = vnow + 1m
  alterparam vtapset = $&vnow
  alterparam vset = $&vplus
  reset
  op
  let ion = i(vmeter)
  if ion le 0
    let failures = failures + 1
  else
    let ron = 1m / ion
    echo "closed at $&vnow: $&ron ohm"
    if ron gt rmax
      let rmax = ron
      let vrmax = vnow
    end
    if ron lt rmin
      let rmin = ron
    end
  end
  let k = k + 1
end

* open switch, vtap at vc_mid as in tracking, vctrl across the window
alterparam prelevel = 0
alterparam vtapset = $&vcmid
let k = 0
while k lt points
  let vnow = vclo + (vchi - vclo) * k / (points - 1)
  alterparam vset = $&vnow
  reset
  op
  let ileak = abs(i(vmeter))
  echo "open at $&vnow: $&ileak A"
  if ileak gt leakmax
    let leakmax = ileak
    let vleakmax = vnow
  end
  let k = k + 1
end

* the same with mismatch, worst of the ten cells; the header's seed is applied again at each reset
alterparam mmon = 1
let k = 0
while k lt points
  let vnow = vclo + (vchi - vclo) * k / (points - 1)
  alterparam vset = $&vnow
  reset
  op
  foreach n 1 2 3 4 5 6 7 8 9 10
    let ileak = abs(i(v.x{$n}.vmeter))
    if ileak gt leakmc
      let leakmc = ileak
    end
  end
  let k = k + 1
end

let ron_max_ohm = rmax
let ron_min_ohm = rmin
let leak_max_na = leakmax * 1e9
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_max_at_v = $&vrmax"
echo "ron_min_ohm = $&ron_min_ohm"
echo "leak_max_na = $&leak_max_na"
echo "leak_max_at_v = $&vleakmax"
let leak_mismatch_max_na = leakmc * 1e9
echo "leak_mismatch_max_na = $&leak_mismatch_max_na"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
