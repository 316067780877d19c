* bias_start_mc_tb: iunit start-up after the supply ramp with threshold mismatch, sixteen sampled cells

.include corner.spice
.param mmon=1
.include spice/window.inc
.include cells.spice

* One deck, so the sixteen cells are sixteen draws under the header's seed, not sixteen seeds.
* Every cell has its own supply, enable and loads, so no cell's start can help another's.
.subckt sample vdd
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Cen en 0 2f
Rtap0 tap0 0 1k
Ctap0 tap0 0 2f
Rtap1 tap1 0 1k
Ctap1 tap1 0 2f
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias

* pump input: switch copy, 128-fin diode over 60 kohm, 0.5 pF, and the gates of the legs and replicas
Viunit iunit pin 0
Nsw pin vdd unit 0 nmos_lvt l=20n nfin=2
Ndiode unit pin unit_src 0 nmos_lvt l=20n nfin=128
Rdiode unit_src 0 {60k*kr}
Cpin pin 0 {0.5p*kc}
Nleg0 vdd pin leg0_src 0 nmos_lvt l=20n nfin=64
Rleg0 leg0_src 0 {120k*kr}
Nleg1 vdd pin leg1_src 0 nmos_lvt l=20n nfin=128
Rleg1 leg1_src 0 {60k*kr}
Nleg2 vdd pin leg2_src 0 nmos_lvt l=20n nfin=256
Rleg2 leg2_src 0 {30k*kr}
Nleg3 vdd pin leg3_src 0 nmos_lvt l=20n nfin=512
Rleg3 leg3_src 0 {15k*kr}
Nleg4 vdd pin leg4_src 0 nmos_lvt l=20n nfin=1024
Rleg4 leg4_src 0 {7.5k*kr}
Nleg5 vdd pin leg5_src 0 nmos_lvt l=20n nfin=2048
Rleg5 leg5_src 0 {3.75k*kr}
Namp vdd pin amp_src 0 nmos_lvt l=20n nfin=128
Ramp amp_src 0 {60k*kr}
Ntail vdd pin 0 0 nmos_lvt l=20n nfin=2
Nfloor vdd pin floor_src 0 nmos_lvt l=20n nfin=1
Rfloor floor_src 0 {100k*kr}

* regulator floor input: 2-fin diode, 30-fin tail gate and the off pull-down
Vifloor ifloor fpin 0
Nfdiode fpin fpin 0 0 nmos_lvt l=20n nfin=2
Nftail vdd fpin 0 0 nmos_lvt l=20n nfin=30
Nfoff fpin 0 0 0 nmos_lvt l=20n nfin=4

* loop filter on vtap, precharge open and vctrl held at the window centre
Vhold vctrl 0 {vc_mid}
Xlpf vctrl 0 vtap vdd 0 lpf

* iunit through a 0.5 ns low-pass, as in bias_tb
Fiu 0 iusense Viunit 1
Riu iusense 0 1
Ciu iusense 0 0.5n
.ends

* supply ramps as in the lock bench's settling run
Vdd1 vdd1 0 pwl(0 0 100n {vdd})
Vdd2 vdd2 0 pwl(0 0 100n {vdd})
Vdd3 vdd3 0 pwl(0 0 100n {vdd})
Vdd4 vdd4 0 pwl(0 0 100n {vdd})
Vdd5 vdd5 0 pwl(0 0 100n {vdd})
Vdd6 vdd6 0 pwl(0 0 100n {vdd})
Vdd7 vdd7 0 pwl(0 0 100n {vdd})
Vdd8 vdd8 0 pwl(0 0 100n {vdd})
Vdd9 vdd9 0 pwl(0 0 100n {vdd})
Vdd10 vdd10 0 pwl(0 0 100n {vdd})
Vdd11 vdd11 0 pwl(0 0 100n {vdd})
Vdd12 vdd12 0 pwl(0 0 100n {vdd})
Vdd13 vdd13 0 pwl(0 0 100n {vdd})
Vdd14 vdd14 0 pwl(0 0 100n {vdd})
Vdd15 vdd15 0 pwl(0 0 100n {vdd})
Vdd16 vdd16 0 pwl(0 0 100n {vdd})

X1 vdd1 sample
X2 vdd2 sample
X3 vdd3 sample
X4 vdd4 sample
X5 vdd5 sample
X6 vdd6 sample
X7 vdd7 sample
X8 vdd8 sample
X9 vdd9 sample
X10 vdd10 sample
X11 vdd11 sample
X12 vdd12 sample
X13 vdd13 sample
X14 vdd14 sample
X15 vdd15 sample
X16 vdd16 sample

.csparam kr={kr}
.options method=trap reltol=1e-5

.control
set noaskquit
tran 0.1n 3.0u 0 0.5n uic

* start-up limit: iunit within 1% by the end of the sequencer's BIAS state (256 reference cycles)
let limit = 1.024u
let times = vector(16) * 0
let settles = vector(16) * 0
let late = 0
let failures = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let k = $n - 1

  * a failed meas keeps the last cell's value
  let iu = 0
  let iu_before = 0
  let smid = 0
  let t90 = -1
  let t1pct = -1
  meas tran iu avg v(x{$n}.iusense) from=2.8u to=3.0u
  meas tran iu_before avg v(x{$n}.iusense) from=2.6u to=2.8u
  meas tran smid avg v(x{$n}.xbias.vmid) from=2.8u to=3.0u
  if (iu le 0) | (smid le 0)
    echo "cell $n: no iunit at the end of the run"
    let failures = failures + 1
    let times[k] = 3u
    let settles[k] = 3u
  else
    let ratio = iu * 222.5k * kr / smid
    let drift_pct = 100 * (iu / iu_before - 1)
    let above = v(x{$n}.iusense) / iu - 0.9
    let deviation = abs(v(x{$n}.iusense) / iu - 1)
    meas tran t90 when above=0 rise=last
    meas tran t1pct when deviation=0.01 fall=last
    let t90_ns = 1e9 * t90
    let t1pct_ns = 1e9 * t1pct
    echo "cell $n: iunit at 90% at $&t90_ns ns, within 1% from $&t1pct_ns ns, iunit x Rp/vmid $&ratio, drift over the last 200 ns $&drift_pct %"

    * a cell still moving at the end, or far off vmid/Rp, has not reached its final value
    if (t90 le 0) | (t1pct le 0) | (abs(ratio - 1) gt 0.1) | (abs(drift_pct) gt 0.1)
      echo "cell $n: iunit did not settle"
      let failures = failures + 1
      let times[k] = 3u
      let settles[k] = 3u
    else
      let times[k] = t90
      let settles[k] = t1pct
    end
  end
  if settles[k] gt limit
    let late = late + 1
  end
end

let order = sortorder(times)
let worst_cell = order[15] + 1
let startup_worst_ns = 1e9 * times[order[15]]
let startup_median_ns = 1e9 * (times[order[7]] + times[order[8]]) / 2
let settle_worst_ns = 1e9 * maximum(settles)
echo "startup_worst_ns = $&startup_worst_ns"
echo "startup_median_ns = $&startup_median_ns"
echo "startup_worst_cell = $&worst_cell"
echo "settle_1pct_worst_ns = $&settle_worst_ns"
echo "late_cells = $&late"
echo "failures = $&failures"
if (late gt 0) | (failures gt 0)
  echo "bias_start_mc_tb: $&late cells came within 1% of iunit after 1.024 us, $&failures did not settle"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
