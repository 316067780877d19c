* ring_tb: ring and band bank on an ideal rail, frequency and rail current

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* operating point
.param band=3
.param vrail={vc_mid}
.param tstop=5n
.csparam band={band}
.csparam tstop={tstop}

* rail, with a copy for obuf so the ring current reads alone
Vreg vreg 0 {vrail}
Vbuf vreg_buf 0 {vrail}
Vdd vdd 0 {vdd}

* band code from VDD-level drivers
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
Vband0 drive0 0 {bit0*vdd}
Vband1 drive1 0 {bit1*vdd}
Vband2 drive2 0 {bit2*vdd}
Rband0 drive0 band0 500
Rband1 drive1 band1 500
Rband2 drive2 band2 500

Xring vreg n1 n2 n3 0 ring
Xbank n1 n2 n3 band0 band1 band2 0 bandcap

* next stage, with the link input on clk_out and about a divider input on clk_div
Xbuf n3 vreg_buf clk_out clk_div vdd 0 obuf
Cout clk_out 0 10f
Cdiv clk_div 0 1f

* kick start
.ic v(n1)=0 v(n2)={vrail} v(n3)=0

.options method=trap
.tran 1p {tstop} uic

.control
set noaskquit
run

let tend = time[length(time) - 1]
let rail = v(vreg)[0]
let half = rail / 2

* Count whole cycles from the first rising edge after a fifth of the run to the
* last one. The period is taken in the second half, because a cycle count from
* an early period drops a cycle while the ring is still starting.
let t_start = tstop / 5
let t_late = tstop / 2
let t_a = -1
let t_c = -1
let t_d = -1
let t_z = -1
meas tran t_a when v(n1)=$&half rise=1 from=$&t_start
meas tran t_c when v(n1)=$&half rise=1 from=$&t_late
meas tran t_d when v(n1)=$&half rise=2 from=$&t_late
meas tran t_z when v(n1)=$&half rise=last

let ok = 0
if (tend >= tstop * 0.999) & (t_a > 0) & (t_c >= t_a) & (t_d > t_c) & (t_z >= t_d)
  let ok = 1
end
if ok = 0
  echo "ring_tb: fewer than two cycles in the second half, or the run was cut short"
  quit 1
end

let cycles = floor((t_z - t_a) / (t_d - t_c) + 0.5)
let f_ghz = cycles / (t_z - t_a) / 1e9

let t_f = -1
let i_ring = 0
let i_buf = 0
let v_low = 1
let v_high = -1
meas tran t_f when v(n1)=$&half fall=1 from=$&t_c
meas tran i_ring avg i(vreg) from=$&t_a to=$&t_z
meas tran i_buf avg i(vbuf) from=$&t_a to=$&t_z
let t_m = (t_a + t_z) / 2
meas tran v_low min v(n1) from=$&t_m to=$&t_z
meas tran v_high max v(n1) from=$&t_m to=$&t_z
if (t_f <= t_c) | (t_f >= t_d) | (i_ring >= 0) | (v_high <= v_low)
  echo "ring_tb: a measurement failed"
  quit 1
end

let duty = (t_f - t_c) / (t_d - t_c)
let i_ma = -i_ring * 1e3
let p_mw = i_ma * rail
let buf_i_ma = -i_buf * 1e3

echo "band = $&band"
echo "vreg = $&rail"
echo "cycles = $&cycles"
echo "f_ghz = $&f_ghz"
echo "i_ma = $&i_ma"
echo "p_mw = $&p_mw"
echo "obuf_i_ma = $&buf_i_ma"
echo "duty = $&duty"
echo "swing_low = $&v_low"
echo "swing_high = $&v_high"
echo dogbench: run finished
quit 0
.endc
.end
