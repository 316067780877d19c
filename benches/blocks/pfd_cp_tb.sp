* pfd_cp_tb: pfd_tb with the cp (code 30) and lpf cells as the load in place of fixed capacitors

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param period=4n
.param edge=25p
.param first=33n
.param tstop=42n
.csparam vhalf={vdd/2}
.csparam tmeas={first + 2*period - 0.5n}
.csparam tend={first + 2*period + 1n}
.csparam tstop_run={tstop}
.csparam cycle={period}
.csparam loopstep={loop_step}

* supply ramp, so the latches start from a real power-up; the pump has its own supply
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpump vdd_pump 0 pwl(0 0 10n {vdd})
Vhigh high 0 pwl(0 0 10n {vdd})

* 250 MHz ref and fb, aligned, through 200 ohm
Vref ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Vfb fb_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Rref ref_src ref 200
Rfb fb_src fb 200

Xpfd ref fb up upb dn dnb vdd 0 pfd

* code 30 pump at a 2 uA unit, into the loop filter precharged to vc_mid
Iunit vdd_pump iunit pwl(0 0 10n 0 20n 2u)
Rtrim high trim 200
Rtrim0 0 trim0 200
Xcp up upb dn dnb trim0 trim trim trim trim trim0 iunit vctrl vdd_pump 0 cp
Vmid mid 0 {vc_mid}
Vpre pre 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Xlpf vctrl pre mid high 0 lpf

.options method=trap
.tran 0.5p {tstop} 0 0.5p uic

.control
set noaskquit
save all @n.xcp.np18[ids] @n.xcp.n29[ids]
run

* third edge pair, after the power-up state has been cleared
let t_ref = -1
let t_up_rise = -1
let t_up_fall = -1
let t_dn_rise = -1
let t_dn_fall = -1
let t_upb_fall = -1
let t_upb_rise = -1
let t_dnb_fall = -1
let t_dnb_rise = -1
let upb_min = 1
let dnb_min = 1
let up_max = -1
let dn_max = -1
let i_vdd = 1
meas tran t_ref when v(ref)=$&vhalf rise=1 from=$&tmeas
meas tran t_up_rise when v(up)=$&vhalf rise=1 from=$&tmeas
meas tran t_up_fall when v(up)=$&vhalf fall=1 from=$&tmeas
meas tran t_dn_rise when v(dn)=$&vhalf rise=1 from=$&tmeas
meas tran t_dn_fall when v(dn)=$&vhalf fall=1 from=$&tmeas
meas tran t_upb_fall when v(upb)=$&vhalf fall=1 from=$&tmeas
meas tran t_upb_rise when v(upb)=$&vhalf rise=1 from=$&tmeas
meas tran t_dnb_fall when v(dnb)=$&vhalf fall=1 from=$&tmeas
meas tran t_dnb_rise when v(dnb)=$&vhalf rise=1 from=$&tmeas
meas tran upb_min min v(upb) from=$&tmeas to=$&tend
meas tran dnb_min min v(dnb) from=$&tmeas to=$&tend
meas tran up_max max v(up) from=$&tmeas to=$&tend
meas tran dn_max max v(dn) from=$&tmeas to=$&tend

* output sources of the pump during the pulse, against 90% of code x iunit
let i_up = abs(@n.xcp.np18[ids])
let i_dn = abs(@n.xcp.n29[ids])
let i_full = 0.9 * 30 * 2e-6
let up_peak = 0
let dn_peak = 0
let q_up = 0
let q_dn = 0
let t_up_full = -1
let t_up_drop = -1
let t_dn_full = -1
let t_dn_drop = -1
meas tran up_peak max i_up from=$&tmeas to=$&tend
meas tran dn_peak max i_dn from=$&tmeas to=$&tend
meas tran q_up integ i_up from=$&tmeas to=$&tend
meas tran q_dn integ i_dn from=$&tmeas to=$&tend
let t_prev = tmeas - cycle
let t_prev_end = tend - cycle
let up_peak_prev = 0
let dn_peak_prev = 0
meas tran up_peak_prev max i_up from=$&t_prev to=$&t_prev_end
meas tran dn_peak_prev max i_dn from=$&t_prev to=$&t_prev_end

* a crossing that never happens would stop the run, so look for it only above the peak
if up_peak > i_full
  meas tran t_up_full when i_up=$&i_full rise=1 from=$&tmeas
  meas tran t_up_drop when i_up=$&i_full fall=1 from=$&tmeas
end
if dn_peak > i_full
  meas tran t_dn_full when i_dn=$&i_full rise=1 from=$&tmeas
  meas tran t_dn_drop when i_dn=$&i_full fall=1 from=$&tmeas
end

* supply over whole cycles, output loads included
let t_cycle = tmeas - 8e-9
meas tran i_vdd avg i(vdd) from=$&t_cycle to=$&tmeas

let tend_run = time[length(time) - 1]
if (tend_run < 41.99e-9) | (t_ref < tmeas) | (t_up_rise < t_ref) | (t_dn_rise < t_ref)
  echo "pfd_cp_tb: no output pulse after the third edge, or the run was cut short"
  quit 1
end
if (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_fall < t_ref) | (t_upb_rise <= t_upb_fall) | (t_dnb_fall < t_ref) | (t_dnb_rise <= t_dnb_fall)
  echo "pfd_cp_tb: an output edge is missing or out of order"
  quit 1
end

let up_width_ps = 1e12 * (t_up_fall - t_up_rise)
let dn_width_ps = 1e12 * (t_dn_fall - t_dn_rise)
let reset_ps = min(up_width_ps, dn_width_ps)
let skew_rise_ps = 1e12 * (t_up_rise - t_dn_rise)
let skew_fall_ps = 1e12 * (t_up_fall - t_dn_fall)
let delay_ps = 1e12 * (t_up_rise - t_ref)
let upb_on_ps = 1e12 * (t_upb_fall - t_up_rise)
let upb_off_ps = 1e12 * (t_upb_rise - t_up_fall)
let dnb_on_ps = 1e12 * (t_dnb_fall - t_dn_rise)
let dnb_off_ps = 1e12 * (t_dnb_rise - t_dn_fall)
let align_ps = max(max(abs(upb_on_ps), abs(upb_off_ps)), max(abs(dnb_on_ps), abs(dnb_off_ps)))
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let up_on_ps = 1e12 * (t_upb_rise - t_upb_fall)
let dn_on_ps = dn_width_ps
let on_diff_ps = up_on_ps - dn_on_ps
let open_skew_ps = 1e12 * (t_upb_fall - t_dn_rise)
let close_skew_ps = 1e12 * (t_upb_rise - t_dn_fall)
let upb_low_mv = 1e3 * upb_min
let dnb_low_mv = 1e3 * dnb_min
let up_high_mv = 1e3 * up_max
let dn_high_mv = 1e3 * dn_max
let supply_ua = -1e6 * i_vdd
let up_peak_ua = 1e6 * up_peak
let dn_peak_ua = 1e6 * dn_peak
let up_peak_prev_ua = 1e6 * up_peak_prev
let dn_peak_prev_ua = 1e6 * dn_peak_prev
let charge_diff_ps = 1e12 * (q_up - q_dn) / (30 * 2e-6)
let up_full_ps = 0
let dn_full_ps = 0
if (t_up_full > tmeas) & (t_up_drop > t_up_full)
  let up_full_ps = 1e12 * (t_up_drop - t_up_full)
end
if (t_dn_full > tmeas) & (t_dn_drop > t_dn_full)
  let dn_full_ps = 1e12 * (t_dn_drop - t_dn_full)
end

echo "reset_ps = $&reset_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "align_ps = $&align_ps"
echo "upb_on_ps = $&upb_on_ps"
echo "upb_off_ps = $&upb_off_ps"
echo "dnb_on_ps = $&dnb_on_ps"
echo "dnb_off_ps = $&dnb_off_ps"
echo "up_on_ps = $&up_on_ps"
echo "dn_on_ps = $&dn_on_ps"
echo "on_diff_ps = $&on_diff_ps"
echo "open_skew_ps = $&open_skew_ps"
echo "close_skew_ps = $&close_skew_ps"
echo "upb_low_mv = $&upb_low_mv"
echo "dnb_low_mv = $&dnb_low_mv"
echo "up_high_mv = $&up_high_mv"
echo "dn_high_mv = $&dn_high_mv"
echo "delay_ps = $&delay_ps"
echo "supply_ua = $&supply_ua"
echo "up_peak_ua = $&up_peak_ua"
echo "dn_peak_ua = $&dn_peak_ua"
echo "up_peak_prev_ua = $&up_peak_prev_ua"
echo "dn_peak_prev_ua = $&dn_peak_prev_ua"
echo "charge_diff_ps = $&charge_diff_ps"
echo "up_full_ps = $&up_full_ps"
echo "dn_full_ps = $&dn_full_ps"

* same edges again at the loop run's maximum step and integration (2.5 ps, 1.5 ps at ff_cold, gear),
* which must run through
let t_up_rise = -1
let t_up_fall = -1
let t_dn_rise = -1
let t_dn_fall = -1
let t_upb_fall = -1
let t_upb_rise = -1
option method=gear
tran 0.5p $&tstop_run 0 $&loopstep uic
meas tran t_up_rise when v(up)=$&vhalf rise=1 from=$&tmeas
meas tran t_up_fall when v(up)=$&vhalf fall=1 from=$&tmeas
meas tran t_dn_rise when v(dn)=$&vhalf rise=1 from=$&tmeas
meas tran t_dn_fall when v(dn)=$&vhalf fall=1 from=$&tmeas
meas tran t_upb_fall when v(upb)=$&vhalf fall=1 from=$&tmeas
meas tran t_upb_rise when v(upb)=$&vhalf rise=1 from=$&tmeas
let tend_coarse = time[length(time) - 1]
if (tend_coarse < 41.99e-9) | (t_up_rise < tmeas) | (t_dn_rise < tmeas) | (t_upb_fall < tmeas) | (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_rise <= t_upb_fall)
  echo "pfd_cp_tb: the run at the loop step was cut short or lost an edge"
  quit 1
end
let reset_coarse_ps = 1e12 * min(t_up_fall - t_up_rise, t_dn_fall - t_dn_rise)
let on_diff_coarse_ps = 1e12 * ((t_upb_rise - t_upb_fall) - (t_dn_fall - t_dn_rise))
let open_skew_coarse_ps = 1e12 * (t_upb_fall - t_dn_rise)
let close_skew_coarse_ps = 1e12 * (t_upb_rise - t_dn_fall)
echo "reset_coarse_ps = $&reset_coarse_ps"
echo "on_diff_coarse_ps = $&on_diff_coarse_ps"
echo "open_skew_coarse_ps = $&open_skew_coarse_ps"
echo "close_skew_coarse_ps = $&close_skew_coarse_ps"
echo dogbench: run finished
quit 0
.endc
.end
