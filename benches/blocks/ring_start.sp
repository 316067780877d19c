* ring_start: ring and band bank started by a rail ramp, with no initial condition

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* operating point
.param band=3
.param vrail={vc_mid}
.param tstop=40n
.param tramp=1n
.csparam band={band}
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam vrail={vrail}

* rail ramp, as when the regulator is enabled
Vreg vreg 0 pwl(0 0 {tramp} {vrail})
Vbuf vreg_buf 0 pwl(0 0 {tramp} {vrail})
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

* A noiseless transient starts the ring only from rounding error, so a 0.1 fC
* seed (about the kT/C noise of a 1 pF node) is put on n1 as the ramp ends.
Iseed 0 n1 pulse(0 10u {tramp} 1p 1p 9p 1)

* next stage, with the link input on clk_out and about a divider input on clk_div
Xbuf n3 vreg_buf clk_out clk_div vdd 0 obuf
Cout clk_out 0 10f
Cdiv clk_div 0 1f

.options method=trap
.tran 1p {tstop}

.control
set noaskquit
run

let tend = time[length(time) - 1]
let half = vrail / 2
let high = vrail * 0.9
let t_late = tstop * 0.75

* Near the trip point the nodes wander across half the rail before the swing
* grows, so the start is the first crossing of 90% of the rail.
let t_full = -1
let t_c = -1
let t_d = -1
meas tran t_full when v(n1)=$&high rise=1 from=$&tramp
meas tran t_c when v(n1)=$&half rise=1 from=$&t_late
meas tran t_d when v(n1)=$&half rise=2 from=$&t_late
if (tend < tstop * 0.999) | (t_full < tramp) | (t_c < t_full) | (t_d <= t_c)
  echo "ring_start: no full swing after the ramp, or the run was cut short"
  quit 1
end

let v_low = 0
let v_high = 0
meas tran v_low min v(n1) from=$&t_c to=$&t_d
meas tran v_high max v(n1) from=$&t_c to=$&t_d
let start_ns = (t_full - tramp) * 1e9
let f_ghz = 1 / (t_d - t_c) / 1e9
let swing = (v_high - v_low) / vrail

echo "band = $&band"
echo "vreg = $&vrail"
echo "start_ns = $&start_ns"
echo "f_ghz = $&f_ghz"
echo "swing_fraction = $&swing"
echo dogbench: run finished
quit 0
.endc
.end
