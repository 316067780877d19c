* ring_load: small-signal admittance that the oscillating ring presents to its rail

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* operating point
.param band=3
.param vrail={vc_mid}
.param tstop=22n
.param fmod=1g amod=5m tmod0=2n tmod=20n
.csparam band={band}
.csparam tstop={tstop}
.csparam fmod={fmod}
.csparam amod={amod}
.csparam tmod0={tmod0}
.csparam tmod={tmod}
.csparam vrail={vrail}

* rail with a small sine from tmod0 on, and a copy for obuf
Vreg vreg 0 dc {vrail} sin({vrail} {amod} {fmod} {tmod0})
Vbuf vreg_buf 0 dc {vrail} sin({vrail} {amod} {fmod} {tmod0})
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
let t_end = tmod0 + tmod
if tend < t_end * 0.999
  echo "ring_load: run cut short"
  quit 1
end

* Demodulate the rail current against the sine under a Hann window, so the
* ring's own current at f and 3f leaks far less into the two products.
let phase = 2 * pi * fmod * (time - tmod0)
let hann = 0.5 - 0.5 * cos(2 * pi * (time - tmod0) / tmod)
let i_in = -i(vreg)
let p_sin = i_in * sin(phase) * hann
let p_cos = i_in * cos(phase) * hann
let w_sin = sin(phase) * sin(phase) * hann
let w_cos = cos(phase) * cos(phase) * hann
let q_sin = 0
let q_cos = 0
let n_sin = 0
let n_cos = 0
meas tran q_sin integ p_sin from=$&tmod0 to=$&t_end
meas tran q_cos integ p_cos from=$&tmod0 to=$&t_end
meas tran n_sin integ w_sin from=$&tmod0 to=$&t_end
meas tran n_cos integ w_cos from=$&tmod0 to=$&t_end
if (n_sin <= 0) | (n_cos <= 0)
  echo "ring_load: demodulation window empty"
  quit 1
end

let i_avg = 0
meas tran i_avg avg i(vreg) from=$&tmod0 to=$&t_end
if i_avg >= 0
  echo "ring_load: rail current missing"
  quit 1
end
let i_ma = -i_avg * 1e3
let g_ms = q_sin / n_sin / amod * 1e3
let c_pf = q_cos / n_cos / amod / (2 * pi * fmod) * 1e12
let f_mod_ghz = fmod / 1e9

echo "band = $&band"
echo "vreg = $&vrail"
echo "fmod_ghz = $&f_mod_ghz"
echo "i_ma = $&i_ma"
echo "g_ms = $&g_ms"
echo "c_pf = $&c_pf"
echo dogbench: run finished
quit 0
.endc
.end
