* precharge_tb: loop filter precharged to each tap through the bias buffer, from 0.60 V and from vc_lo

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param vstart=0.6 code0=0 code1=0
.param tpre=1.5u
.csparam tpre={tpre}
.csparam vclo={vc_lo}

Vdd vdd 0 pwl(0 0 20n {vdd})
Vddf vddf 0 pwl(0 0 20n {vdd})

* en rises with the supply because start-up is bias_tb's case
* tap code and pre from logic drivers behind 1 kohm
Ven endrive 0 pwl(0 0 20n {vdd})
Ren endrive en 1k
Cen en 0 2f
Vtap0 drive0 0 {code0*vdd}
Vtap1 drive1 0 {code1*vdd}
Rtap0 drive0 tap0 1k
Rtap1 drive1 tap1 1k
Vpre predrive 0 pwl(0 0 {tpre} 0 {tpre+30p} {vdd})
Rpre predrive pre 1k
Cpre pre 0 2f

Xbias en tap0 tap1 iunit ifloor vtapb vdd 0 bias

* pump input stack on iunit, regulator diode on ifloor
Viunit iunit pdiode 0
Npd1 pdiode pdiode pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 pdiode pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Cpd pdiode 0 {0.5p*kc}
Vifloor ifloor fdiode 0
Nfd fdiode fdiode 0 0 nmos_lvt l=20n nfin=2

* iunit and ifloor through 0.5 ns low-passes for the deviation figures, because the trapezoidal rule can
* leave a current circulating between the pin's capacitances that alternates sign every step
Fiu 0 iusense Viunit 1
Riu iusense 0 1
Ciu iusense 0 0.5n
Fif 0 ifsense Vifloor 1
Rif ifsense 0 1
Cif ifsense 0 0.5n

* filter preset to vstart by a bench switch that opens 100 ns before pre, buffer current read at vtap
Vbuffer vtapb vtap 0
Xlpf vctrl pre vtap vddf 0 lpf
Vinit vinit 0 {vstart}
Vhold hold 0 pwl(0 1 {tpre-100n} 1 {tpre-99n} 0)
Sinit vinit vctrl hold 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

.options method=trap

.control
set noaskquit
let worst_vctrl = 0
let worst_vz = 0
let worst_iunit = 0
let worst_ifloor = 0
let isink = 0
let isource = 0
let failures = 0
let tend = tpre + 512n

* vc_lo is 0.34 V at every corner
foreach start 0.6 0.34
  alterparam vstart = $start
  foreach code 00 01 10
    if $code eq 00
      alterparam code0 = 0
      alterparam code1 = 0
    end
    if $code eq 01
      alterparam code0 = 1
      alterparam code1 = 0
    end
    if $code eq 10
      alterparam code0 = 0
      alterparam code1 = 1
    end
    reset
    tran 0.1n 2.1u 0 0.5n uic

    * the tap as the buffer holds it just before pre, and the filter at 512 ns
    meas tran target avg v(vtap) from=1.4u to=1.49u
    meas tran iu0 avg i(viunit) from=1.4u to=1.49u
    meas tran if0 avg i(vifloor) from=1.4u to=1.49u
    meas tran iu_lo min v(iusense) from=$&tpre to=$&tend
    meas tran iu_hi max v(iusense) from=$&tpre to=$&tend
    meas tran if_lo min v(ifsense) from=$&tpre to=$&tend
    meas tran if_hi max v(ifsense) from=$&tpre to=$&tend
    meas tran ib_lo min i(vbuffer) from=$&tpre to=$&tend
    meas tran ib_hi max i(vbuffer) from=$&tpre to=$&tend
    meas tran vc_end find v(vctrl) at=$&tend
    meas tran vz_end find v(xlpf.vz) at=$&tend
    if (iu0 le 0) | (target le 0)
      let failures = failures + 1
    end

    let err_vctrl = 1e3 * abs(vc_end - target)
    let err_vz = 1e3 * abs(vz_end - target)
    let du = 100 * max(iu_hi - iu0, iu0 - iu_lo) / iu0
    let df = 100 * max(if_hi - if0, if0 - if_lo) / if0
    echo "case from $start V, code $code: tap $&target V, vctrl $&err_vctrl mV, vz $&err_vz mV, iunit $&du %, ifloor $&df %, buffer $&ib_lo to $&ib_hi A"

    if err_vctrl gt worst_vctrl
      let worst_vctrl = err_vctrl
    end
    if err_vz gt worst_vz
      let worst_vz = err_vz
    end
    if du gt worst_iunit
      let worst_iunit = du
    end
    if df gt worst_ifloor
      let worst_ifloor = df
    end
    if -ib_lo gt isink
      let isink = -ib_lo
    end
    if ib_hi gt isource
      let isource = ib_hi
    end
    destroy all
  end
end

let residual_vctrl_mv = worst_vctrl
let residual_vz_mv = worst_vz
let iunit_dev_pct = worst_iunit
let ifloor_dev_pct = worst_ifloor
let peak_sink_ua = 1e6 * isink
let peak_source_ua = 1e6 * isource
echo "residual_vctrl_mv = $&residual_vctrl_mv"
echo "residual_vz_mv = $&residual_vz_mv"
echo "iunit_dev_pct = $&iunit_dev_pct"
echo "ifloor_dev_pct = $&ifloor_dev_pct"
echo "peak_sink_ua = $&peak_sink_ua"
echo "peak_source_ua = $&peak_source_ua"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
