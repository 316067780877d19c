* bias_pin_tb: iunit and ifloor with their pins forced from 0.2 to 0.4 V

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param vpin=0.3
.csparam kr={kr}

Vdd vdd 0 pwl(0 0 20n {vdd})
Ven en 0 pwl(0 0 20n {vdd})
Vtap0 tap0 0 0
Vtap1 tap1 0 0

Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias

* both pins held by sources, vtap on the filter with the precharge open
Viunit iunit 0 {vpin}
Vifloor ifloor 0 {vpin}
Vpre pre 0 0
Xlpf vctrl pre vtap vdd 0 lpf

.options method=trap reltol=1e-5

.control
set noaskquit
let lo_u = 10
let hi_u = -10
let lo_f = 10
let hi_f = -10
let failures = 0
foreach vp 0.2 0.3 0.4
  alterparam vpin = $vp
  reset
  tran 0.1n 1.2u 0 0.5n uic
  let iu = 0
  let ifl = 0
  let vm = 0
  meas tran iu avg i(viunit) from=1.1u to=1.2u
  meas tran ifl avg i(vifloor) from=1.1u to=1.2u
  meas tran vm avg v(xbias.vmid) from=1.1u to=1.2u
  if (iu le 0) | (ifl le 0) | (vm le 0)
    let failures = failures + 1
  else
    let ru = iu * 222.5k * kr / vm
    let rf = ifl * 222.5k * kr / (2.25 * vm)
    echo "pin $vp V: iunit $&ru, ifloor $&rf of vmid/Rp"
    let lo_u = min(lo_u, ru)
    let hi_u = max(hi_u, ru)
    let lo_f = min(lo_f, rf)
    let hi_f = max(hi_f, rf)
  end
  destroy all
end

let iunit_pin_spread_pct = 100 * (hi_u - lo_u)
let ifloor_pin_spread_pct = 100 * (hi_f - lo_f)
let iunit_vs_rp_low = lo_u
let iunit_vs_rp_high = hi_u
echo "iunit_vs_rp_low = $&iunit_vs_rp_low"
echo "iunit_vs_rp_high = $&iunit_vs_rp_high"
echo "iunit_pin_spread_pct = $&iunit_pin_spread_pct"
echo "ifloor_pin_spread_pct = $&ifloor_pin_spread_pct"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
