* bias_tb: iunit and ifloor into their loads, tap voltages, supply and disabled current, start-up after en

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.csparam vcmid={vc_mid}
.csparam kr={kr}

Vdd vdd 0 pwl(0 0 20n {vdd})

* en and the tap code from logic drivers behind 1 kohm, 2 fF at each pin
Ven endrive 0 pwl(0 0 100n 0 100.03n {vdd})
Ren endrive en 1k
Cen en 0 2f
* codes 00, 01, 10, 11 for 1.2 us each
Vtap0 drive0 0 pwl(0 0 1.2u 0 1.20003u {vdd} 2.4u {vdd} 2.40003u 0 3.6u 0 3.60003u {vdd})
Vtap1 drive1 0 pwl(0 0 2.4u 0 2.40003u {vdd})
Rtap0 drive0 tap0 1k
Rtap1 drive1 tap1 1k
Ctap0 tap0 0 2f
Ctap1 tap1 0 2f

Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias

* iunit into a copy of the pump's input stack (two 2-fin diodes, two on switches)
Viunit iunit pdiode 0
Npd1 pdiode pdiode pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 pdiode pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Cpd pdiode 0 {0.5p*kc}

* ifloor into the regulator's 2-fin diode
Vifloor ifloor fdiode 0
Nfd fdiode fdiode 0 0 nmos_lvt l=20n nfin=2

* iunit through a 0.5 ns low-pass for the glitch and start-up figures. The trapezoidal rule can leave a
* current circulating between Cpd and the drain capacitance at the pin, alternating sign every step at
* a constant pin voltage. It carries no charge but reads as a glitch of several percent in i(viunit).
Fiu 0 iusense Viunit 1
Riu iusense 0 1
Ciu iusense 0 0.5n

* loop filter on vtap with the precharge open, on its own supply
Vddf vddf 0 pwl(0 0 20n {vdd})
Vpre pre 0 0
Xlpf vctrl pre vtap vddf 0 lpf

.options method=trap reltol=1e-5

.control
set noaskquit
tran 0.1n 4.8u 0 0.2n uic

let isupply = -i(vdd)
meas tran i_off avg isupply from=60n to=95n
meas tran i_on avg isupply from=1.1u to=1.2u
meas tran iu avg i(viunit) from=1.1u to=1.2u
meas tran ifl avg i(vifloor) from=1.1u to=1.2u
meas tran vmid avg v(vtap) from=1.1u to=1.2u
meas tran vlow avg v(vtap) from=2.3u to=2.4u
meas tran vhigh avg v(vtap) from=3.5u to=3.6u
meas tran vmid11 avg v(vtap) from=4.7u to=4.8u
meas tran vstring avg v(xbias.vmid) from=1.1u to=1.2u
meas tran vsu avg v(xbias.su) from=1.1u to=1.2u
meas tran vsf avg v(xbias.sf) from=1.1u to=1.2u
meas tran vhi avg v(xbias.vhigh) from=1.1u to=1.2u
meas tran vpin avg v(iunit) from=1.1u to=1.2u
meas tran vfpin avg v(ifloor) from=1.1u to=1.2u
meas tran iu01 avg i(viunit) from=2.3u to=2.4u
meas tran iu10 avg i(viunit) from=3.5u to=3.6u
meas tran iu11 avg i(viunit) from=4.7u to=4.8u
meas tran iu_glitch_min min v(iusense) from=1.1u to=4.8u
meas tran iu_glitch_max max v(iusense) from=1.1u to=4.8u
if (iu le 0) | (vmid le 0) | (vmid11 le 0)
  echo "bias_tb: the cell did not start"
  quit 1
end

* start-up: iunit within 1% and vtap within 1 mV of their settled values
let iu_dev = abs(v(iusense) / iu - 1)
let vt_dev = abs(v(vtap) - vmid)
meas tran t_iu when iu_dev=0.01 fall=last from=100n to=1.1u
meas tran t_vt when vt_dev=1m fall=last from=100n to=1.1u

let iunit_ua = 1e6 * iu
let ifloor_ua = 1e6 * ifl
let iunit_vs_rp = iu / (vstring / (222.5k * kr))
let ifloor_vs_rp = ifl / (2.25 * vstring / (222.5k * kr))
let iu_codes = vector(4)
let iu_codes[0] = iu
let iu_codes[1] = iu01
let iu_codes[2] = iu10
let iu_codes[3] = iu11
let iunit_code_spread_pct = 100 * (maximum(iu_codes) - minimum(iu_codes)) / iu
let iunit_glitch_pct = 100 * max(iu_glitch_max - iu, iu - iu_glitch_min) / iu
let su_err_mv = 1e3 * (vsu - vhi)
let sf_err_mv = 1e3 * (vsf - vhi)
let npu_vsd_mv = 1e3 * (vsu - vpin)
let npf_vsd_mv = 1e3 * (vsf - vfpin)
let vmid_err_mv = 1e3 * (vmid - vcmid)
let vmid11_err_mv = 1e3 * (vmid11 - vcmid)
let string_err_mv = 1e3 * (vstring - vcmid)
let buffer_offset_mv = 1e3 * (vmid - vstring)
let step_high_mv = 1e3 * (vhigh - vmid)
let step_low_mv = 1e3 * (vmid - vlow)
let supply_ua = 1e6 * i_on
let disabled_na = 1e9 * i_off
let startup_iunit_ns = 1e9 * (t_iu - 100n)
let startup_vtap_ns = 1e9 * (t_vt - 100n)

echo "iunit_ua = $&iunit_ua"
echo "ifloor_ua = $&ifloor_ua"
echo "iunit_vs_rp = $&iunit_vs_rp"
echo "iunit_code_spread_pct = $&iunit_code_spread_pct"
echo "iunit_glitch_pct = $&iunit_glitch_pct"
echo "ifloor_vs_rp = $&ifloor_vs_rp"
echo "su_err_mv = $&su_err_mv"
echo "sf_err_mv = $&sf_err_mv"
echo "npu_vsd_mv = $&npu_vsd_mv"
echo "npf_vsd_mv = $&npf_vsd_mv"
echo "vmid_v = $&vmid"
echo "vmid_err_mv = $&vmid_err_mv"
echo "vmid11_err_mv = $&vmid11_err_mv"
echo "string_err_mv = $&string_err_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "vlow_v = $&vlow"
echo "vhigh_v = $&vhigh"
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"
echo "supply_ua = $&supply_ua"
echo "disabled_na = $&disabled_na"
echo "startup_iunit_ns = $&startup_iunit_ns"
echo "startup_vtap_ns = $&startup_vtap_ns"
echo dogbench: run finished
quit 0
.endc
.end
