* precharge_path_tb: resistance from vctrl to the tap through the closed precharge switch and the bias buffer

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param code0=0 code1=0
.param force=0 vforce=0.4
.param tstep=1.5u
.param istep=10u
.csparam tstep={tstep}
.csparam istep={istep}
.csparam vclo={vc_lo}
.csparam vcmid={vc_mid}
.csparam vchi={vc_hi}

Vdd vdd 0 pwl(0 0 20n {vdd})
Vddf vddf 0 pwl(0 0 20n {vdd})

* en and pre rise with the supply, tap code from logic drivers behind 1 kohm
Ven endrive 0 pwl(0 0 20n {vdd})
Ren endrive en 1k
Cen en 0 2f
Vpre predrive 0 pwl(0 0 20n {vdd})
Rpre predrive pre 1k
Cpre pre 0 2f
Vtap0 drive0 0 {code0*vdd}
Vtap1 drive1 0 {code1*vdd}
Rtap0 drive0 tap0 1k
Rtap1 drive1 tap1 1k

Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias

* The window ends lie outside the taps, so for them the buffer input (sel) is forced by a bench source
* through 1 ohm, against the tap select's 2-fin pass devices. The deck checks that vtap follows.
Vforce vforceset 0 {vforce}
Rforce vforceset xbias.sel {1 + (1 - force)*1e15}

* pump input stack on iunit, regulator diode on ifloor, as in precharge_tb
Npd1 iunit iunit pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 iunit pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Cpd iunit 0 {0.5p*kc}
Nfd ifloor ifloor 0 0 nmos_lvt l=20n nfin=2

* filter on the closed switch, current into vctrl: none, then +istep, then -istep
Xlpf vctrl pre vtap vddf 0 lpf
Istep 0 vctrl pwl(0 0 {tstep} 0 {tstep+10n} {istep} {2*tstep} {istep} {2*tstep+10n} {-istep})

.options method=trap

.control
set noaskquit
let worst = 0
let worst_v = 0
let worst_taps = 0
let failures = 0
let t0 = tstep - 50n
let t1 = 2 * tstep - 50n
let t2 = 3 * tstep - 50n
let tlate = 3 * tstep - 200n
let tstop = 3 * tstep

* cases 1 to 3: vlow, vmid and vhigh as selected; 4 to 6: vc_lo, vc_mid and vc_hi with the buffer input forced
foreach case 1 2 3 4 5 6
  alterparam force = 0
  let forced = 0
  if $case eq 1
    set point = vlow
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $case eq 2
    set point = vmid
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $case eq 3
    set point = vhigh
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $case eq 4
    set point = vc_lo
    alterparam code0 = 1
    alterparam code1 = 0
    alterparam force = 1
    alterparam vforce = $&vclo
    let forced = 1
    let target = vclo
  end
  if $case eq 5
    set point = vc_mid
    alterparam code0 = 0
    alterparam code1 = 0
    alterparam force = 1
    alterparam vforce = $&vcmid
    let forced = 1
    let target = vcmid
  end
  if $case eq 6
    set point = vc_hi
    alterparam code0 = 0
    alterparam code1 = 1
    alterparam force = 1
    alterparam vforce = $&vchi
    let forced = 1
    let target = vchi
  end
  reset
  tran 1n $&tstop 0 1n uic

  let v0 = 0
  let vsink = 0
  let vsource = 0
  let vlate = 0
  let tap = 0
  meas tran tap avg v(vtap) from=$&t0 to=$&tstep
  meas tran v0 avg v(vctrl) from=$&t0 to=$&tstep
  meas tran vsink find v(vctrl) at=$&t1
  meas tran vsource find v(vctrl) at=$&t2
  meas tran vlate find v(vctrl) at=$&tlate
  let tend_run = time[length(time) - 1]
  let rsink = (vsink - v0) / istep
  let rsource = (v0 - vsource) / istep
  let settle_uv = 1e6 * abs(vsource - vlate)

  * a forced case whose vtap does not follow would measure nothing of the path
  if forced eq 0
    let target = tap
  end
  let tap_error_mv = 1e3 * abs(tap - target)
  if (tend_run < tstop - 1n) | (rsink le 0) | (rsource le 0) | (tap_error_mv gt 5) | (settle_uv gt 20)
    echo "$point: vtap $&tap V against $&target V, run to $&tend_run s, settling $&settle_uv uV"
    let failures = failures + 1
  end
  let r = max(rsink, rsource)
  echo "$point: vctrl $&v0 V, vtap $&tap V, $&rsink ohm sinking, $&rsource ohm sourcing"
  if r gt worst
    let worst = r
    let worst_v = v0
  end
  if (forced eq 0) & (r gt worst_taps)
    let worst_taps = r
  end
  destroy all
end

let path_r_max_ohm = worst
let path_r_max_at_v = worst_v
let path_r_taps_max_ohm = worst_taps
let path_r_budget_ohm = 500
echo "path_r_max_ohm = $&path_r_max_ohm"
echo "path_r_max_at_v = $&path_r_max_at_v"
echo "path_r_taps_max_ohm = $&path_r_taps_max_ohm"
echo "path_r_budget_ohm = $&path_r_budget_ohm"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
