* bias_mc_tb: iunit, ifloor and the tap differences at vtap with threshold mismatch, sixteen sampled cells

.include corner.spice
.param mmon=1
.include spice/window.inc
.include cells.spice

* The header's .option seed=1 is applied again at every reset, which pins a setseed loop to one draw.
* We place sixteen cells instead, each drawing its own thresholds from that seed.
.subckt sample en tap0 tap1 vdd vddf
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Viunit iunit pdiode 0
Npd1 pdiode pdiode pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 pdiode pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Cpd pdiode 0 {0.5p*kc}
Vifloor ifloor fdiode 0
Nfd fdiode fdiode 0 0 nmos_lvt l=20n nfin=2
Xlpf vctrl 0 vtap vddf 0 lpf
.ends

Vdd vdd 0 pwl(0 0 20n {vdd})
Vddf vddf 0 pwl(0 0 20n {vdd})

* en with the supply, codes 00, 01, 10 from logic drivers
Ven en 0 pwl(0 0 20n {vdd})
Vtap0 drive0 0 pwl(0 0 1.2u 0 1.20003u {vdd} 2.1u {vdd} 2.10003u 0)
Vtap1 drive1 0 pwl(0 0 2.1u 0 2.10003u {vdd})
Rtap0 drive0 tap0 100
Rtap1 drive1 tap1 100

X1 en tap0 tap1 vdd vddf sample
X2 en tap0 tap1 vdd vddf sample
X3 en tap0 tap1 vdd vddf sample
X4 en tap0 tap1 vdd vddf sample
X5 en tap0 tap1 vdd vddf sample
X6 en tap0 tap1 vdd vddf sample
X7 en tap0 tap1 vdd vddf sample
X8 en tap0 tap1 vdd vddf sample
X9 en tap0 tap1 vdd vddf sample
X10 en tap0 tap1 vdd vddf sample
X11 en tap0 tap1 vdd vddf sample
X12 en tap0 tap1 vdd vddf sample
X13 en tap0 tap1 vdd vddf sample
X14 en tap0 tap1 vdd vddf sample
X15 en tap0 tap1 vdd vddf sample
X16 en tap0 tap1 vdd vddf sample

.csparam kr={kr}
.options method=trap reltol=1e-5

.control
set noaskquit
tran 0.1n 3.0u 0 1n uic

let worst_step_mv = 0
let worst_step_pct = 0
let worst_offset_mv = 0
let worst_iunit_pct = 0
let worst_ifloor_pct = 0
let sum_iunit = 0
let sum_ifloor = 0
let cells = 0
let failures = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  * a failed meas keeps the last cell's value
  let vmid = 0
  let iu = 0
  let ifl = 0
  meas tran vmid avg v(x{$n}.vtap) from=1.1u to=1.2u
  meas tran vlow avg v(x{$n}.vtap) from=2.0u to=2.1u
  meas tran vhigh avg v(x{$n}.vtap) from=2.9u to=3.0u
  meas tran smid avg v(x{$n}.xbias.vmid) from=1.1u to=1.2u
  meas tran slow avg v(x{$n}.xbias.vlow) from=1.1u to=1.2u
  meas tran shigh avg v(x{$n}.xbias.vhigh) from=1.1u to=1.2u
  meas tran iu avg i(v.x{$n}.viunit) from=1.1u to=1.2u
  meas tran ifl avg i(v.x{$n}.vifloor) from=1.1u to=1.2u
  if (vmid le 0) | (iu le 0) | (ifl le 0)
    let failures = failures + 1
  else
    let up_err = 1e3 * ((vhigh - vmid) - (shigh - smid))
    let down_err = 1e3 * ((vmid - vlow) - (smid - slow))
    let up_pct = 100 * up_err / (1e3 * (shigh - smid))
    let down_pct = 100 * down_err / (1e3 * (smid - slow))
    let offset = 1e3 * (vmid - smid)
    let iu_pct = 100 * (iu * 222.5k * kr / smid - 1)
    let ifl_pct = 100 * (ifl * 222.5k * kr / (2.25 * smid) - 1)
    let sum_iunit = sum_iunit + iu_pct * iu_pct
    let sum_ifloor = sum_ifloor + ifl_pct * ifl_pct
    let cells = cells + 1
    echo "cell $n: vhigh-vmid $&up_err mV, vmid-vlow $&down_err mV off the string, buffer offset $&offset mV, iunit $&iu_pct %, ifloor $&ifl_pct % off vmid/Rp"
    if abs(up_err) gt worst_step_mv
      let worst_step_mv = abs(up_err)
    end
    if abs(down_err) gt worst_step_mv
      let worst_step_mv = abs(down_err)
    end
    if abs(up_pct) gt worst_step_pct
      let worst_step_pct = abs(up_pct)
    end
    if abs(down_pct) gt worst_step_pct
      let worst_step_pct = abs(down_pct)
    end
    if abs(offset) gt worst_offset_mv
      let worst_offset_mv = abs(offset)
    end
    if abs(iu_pct) gt worst_iunit_pct
      let worst_iunit_pct = abs(iu_pct)
    end
    if abs(ifl_pct) gt worst_ifloor_pct
      let worst_ifloor_pct = abs(ifl_pct)
    end
  end
end

echo "step_err_worst_mv = $&worst_step_mv"
echo "step_err_worst_pct = $&worst_step_pct"
echo "buffer_offset_worst_mv = $&worst_offset_mv"
if cells gt 0
  let rms_iunit_pct = sqrt(sum_iunit / cells)
  let rms_ifloor_pct = sqrt(sum_ifloor / cells)
else
  let rms_iunit_pct = 0
  let rms_ifloor_pct = 0
end
echo "iunit_err_rms_pct = $&rms_iunit_pct"
echo "iunit_err_worst_pct = $&worst_iunit_pct"
echo "ifloor_err_rms_pct = $&rms_ifloor_pct"
echo "ifloor_err_worst_pct = $&worst_ifloor_pct"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
