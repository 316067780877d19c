* pfd_phase_tb: up switch (upb low) minus dn switch (dn high) width against input phase, 4.8 fF on each output

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param period=4n
.param edge=25p
.param first=3n
.param tstop=58n

* supply ramp, so the latches start from a real power-up
Vdd vdd 0 pwl(0 0 1n {vdd})

* 250 MHz ref, and fb moved by 0, +5, -5, +20, -20, +100 and -100 ps for two cycles each
* (positive means fb late, so up is the wider pulse)
Vref ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Vfb fb_src 0 pwl(0p 0 3000p 0 3025p {vdd} 5000p {vdd} 5025p 0 7000p 0 7025p {vdd} 9000p {vdd} 9025p 0
+ 11005p 0 11030p {vdd} 13005p {vdd} 13030p 0 15005p 0 15030p {vdd} 17005p {vdd} 17030p 0
+ 18995p 0 19020p {vdd} 20995p {vdd} 21020p 0 22995p 0 23020p {vdd} 24995p {vdd} 25020p 0
+ 27020p 0 27045p {vdd} 29020p {vdd} 29045p 0 31020p 0 31045p {vdd} 33020p {vdd} 33045p 0
+ 34980p 0 35005p {vdd} 36980p {vdd} 37005p 0 38980p 0 39005p {vdd} 40980p {vdd} 41005p 0
+ 43100p 0 43125p {vdd} 45100p {vdd} 45125p 0 47100p 0 47125p {vdd} 49100p {vdd} 49125p 0
+ 50900p 0 50925p {vdd} 52900p {vdd} 52925p 0 54900p 0 54925p {vdd} 56900p {vdd} 56925p 0)
Rref ref_src ref 200
Rfb fb_src fb 200

Xpfd ref fb up upb dn dnb vdd 0 pfd

* pump switch and dummy gates
Cup up 0 4.8f
Cupb upb 0 4.8f
Cdn dn 0 4.8f
Cdnb dnb 0 4.8f

.options method=trap
.tran 0.5p {tstop} 0 0.5p uic

.control
set noaskquit
run

let tend_run = time[length(time) - 1]
if tend_run < 57.99e-9
  echo "pfd_phase_tb: the run was cut short"
  quit 1
end

* second cycle of each phase, from 0.5 ns before the ref edge to 1.5 ns after it
let phases = vector(7)
let phases[0] = 0
let phases[1] = 5
let phases[2] = -5
let phases[3] = 20
let phases[4] = -20
let phases[5] = 100
let phases[6] = -100
let vsupply = v(vdd)[length(time) - 1]
let worst_error_ps = 0
let k = 0
while k < 7
  let t_from = 3e-9 + (2 * k + 1) * 4e-9 - 0.5e-9
  let t_to = t_from + 2e-9
  let area_upb = -1
  let area_dn = -1
  let dip = 1
  meas tran area_upb integ v(upb) from=$&t_from to=$&t_to
  meas tran area_dn integ v(dn) from=$&t_from to=$&t_to
  meas tran dip min v(upb) from=$&t_from to=$&t_to
  let area_up = vsupply * (t_to - t_from) - area_upb
  if (area_upb <= 0) | (area_up <= 0) | (area_dn <= 0) | (dip > vsupply / 2)
    echo "pfd_phase_tb: no up and dn pulses at phase index $&k"
    quit 1
  end
  let net_ps = 1e12 * (area_up - area_dn) / vsupply
  if k = 0
    let offset_ps = net_ps
  end
  let error_ps = net_ps - offset_ps - phases[k]
  if abs(error_ps) > abs(worst_error_ps)
    let worst_error_ps = error_ps
  end
  let tag = phases[k]
  if tag < 0
    let tag = -tag
    echo "net_ps_m$&tag = $&net_ps"
  else
    echo "net_ps_p$&tag = $&net_ps"
  end
  let k = k + 1
end

echo "offset_ps = $&offset_ps"
echo "worst_error_ps = $&worst_error_ps"
echo dogbench: run finished
quit 0
.endc
.end
