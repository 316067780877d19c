* ldo_tb: regulator start-up on en and the regulated rail under the ring

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* operating point
.param band=3
.param vset={vc_mid}
.param tstop=14n
.param ten=0.2n
.param toff=11n
.csparam vset={vset}
.csparam vsupply={vdd}
.csparam tstop={tstop}
.csparam ten={ten}
.csparam toff={toff}

* supply
Vdd vdd 0 {vdd}

* vctrl as the loop filter holds it: R1-C1 shunted by C2, fed through a weak source
Vset vsource 0 {vset}
Rset vsource vref 20k
C2 vref 0 {2.7p*kc}
R1 vref f1 {1.25k*kr}
C1 f1 0 {53p*kc}

* floor current from the bias cell, enabled from the start
* The bias cell has its own supply source so that i(vdd) still reads the regulator and ring alone.
Vddbias vdd_bias 0 {vdd}
Rbiasen vdd_bias bias_en 1k
Rtap0 tap0 0 500
Rtap1 tap1 0 500
Xbias bias_en tap0 tap1 iunit ifloor_bias vtap vdd_bias 0 bias
Vfloor ifloor_bias ifloor 0

* A start value on the floor diode keeps the operating point out of a NaN at ss_cold, vc_hi, band 0.
.nodeset v(ifloor)=0.3

* iunit into a copy of the pump's input diode
Niunit1 iunit iunit iunit_mid 0 nmos_lvt l=20n nfin=2
Niunit2 iunit_mid iunit 0 0 nmos_lvt l=20n nfin=2

* en: 25 ps edge behind 300 ohm, low again at toff
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+25p} {vdd} {toff} {vdd} {toff+25p} 0)
Ren en_drive en 300

Xldo vref vreg en ifloor vdd 0 ldo

* ring, band bank and obuf; Vring and Vbufrail read the rail loads, and obuf has its own VDD
Vring vreg vreg_ring 0
Xring vreg_ring n1 n2 n3 0 ring
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
Vband0 drive0 0 {bit0*vdd}
Vband1 drive1 0 {bit1*vdd}
Vband2 drive2 0 {bit2*vdd}
Rband0 drive0 band0 500
Rband1 drive1 band1 500
Rband2 drive2 band2 500
Xbank n1 n2 n3 band0 band1 band2 0 bandcap
Vbufrail vreg vreg_buf 0
Xbuf n3 vreg_buf clk_out clk_div vdd_buf 0 obuf
Vddbuf vdd_buf 0 {vdd}
Cout clk_out 0 10f
Cdiv clk_div 0 1f

* The ring has no noise to start from, so a short charge kick on n1 starts it once
* vreg has settled. A kick on a rising rail leaves the slow band at ss_cold metastable for 5 ns.
Ikick 0 n1 pwl(0 0 {ten+1.8n} 0 {ten+1.81n} 1m {ten+1.91n} 1m {ten+1.92n} 0)

.options method=trap
.tran 1p {tstop}

.control
set noaskquit
run

let tend = time[length(time) - 1]
if tend < tstop * 0.999
  echo "ldo_tb: run cut short at $&tend"
  quit 1
end

* regulation window, before en falls
let t_a = toff - 6n
let t_b = toff - 0.1n
let half = vsupply / 2
let v_reg = -1
let v_ref = -1
let i_dd = 1
let i_ring = 1
let i_buf = 1
let i_floor = -1
let v_pp = -1
let t_en = -1
let t_up = -1
let t_r1 = -1
let t_r2 = -1
let v_off = -1
meas tran v_reg avg v(vreg) from=$&t_a to=$&t_b
meas tran v_ref avg v(vref) from=$&t_a to=$&t_b
meas tran i_dd avg i(vdd) from=$&t_a to=$&t_b
meas tran i_ring avg i(vring) from=$&t_a to=$&t_b
meas tran i_buf avg i(vbufrail) from=$&t_a to=$&t_b
meas tran i_floor avg i(vfloor) from=$&t_a to=$&t_b
meas tran v_pp pp v(vreg) from=$&t_a to=$&t_b
meas tran t_en when v(en)=$&half rise=1
let v_95 = 0.95 * vset
meas tran t_up when v(vreg)=$&v_95 rise=1
let v_h = v_reg / 2
meas tran t_r1 when v(n1)=$&v_h rise=1 from=$&t_a
meas tran t_r2 when v(n1)=$&v_h rise=4 from=$&t_a
let t_late = tstop - 0.1n
meas tran v_off find v(vreg) at=$&t_late

let ok = 1
if (v_reg < 0) | (v_ref < 0) | (i_dd > 0) | (i_ring < 0) | (i_buf < 0) | (i_floor <= 0) | (v_pp < 0) | (v_off < 0)
  let ok = 0
end
if (t_en < 0) | (t_up < t_en) | (t_r1 < 0) | (t_r2 <= t_r1)
  let ok = 0
end
if ok = 0
  echo "ldo_tb: a measurement failed (no start-up, or the ring did not oscillate)"
  quit 1
end

let vreg_err_mv = (v_reg - v_ref) * 1e3
let supply_ma = -i_dd * 1e3
let ring_ma = i_ring * 1e3
let ldo_ua = (-i_dd - i_ring - i_buf) * 1e6
let ripple_mv = v_pp * 1e3
let startup_ns = (t_up - t_en) * 1e9
let ring_ghz = 3 / (t_r2 - t_r1) / 1e9
let off_mv = v_off * 1e3
let ifloor_ua = i_floor * 1e6

echo "vref = $&v_ref"
echo "vreg = $&v_reg"
echo "vreg_err_mv = $&vreg_err_mv"
echo "supply_ma = $&supply_ma"
echo "ring_ma = $&ring_ma"
echo "ldo_ua = $&ldo_ua"
echo "ripple_mv = $&ripple_mv"
echo "ring_ghz = $&ring_ghz"
echo "startup_ns = $&startup_ns"
echo "off_mv = $&off_mv"
echo "ifloor_ua = $&ifloor_ua"
echo dogbench: run finished
quit 0
.endc
.end
