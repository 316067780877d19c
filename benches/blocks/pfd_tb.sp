* pfd_tb: reset pulse, up/dn skew and complement alignment with aligned inputs, 4.8 fF on each output

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param period=4n
.param edge=25p
.param first=3n
.param tstop=12n
.csparam vhalf={vdd/2}
.csparam tmeas={first + 2*period - 0.5n}
.csparam tend={first + 2*period + 1n}

* supply ramp, so the latches start from a real power-up
Vdd vdd 0 pwl(0 0 1n {vdd})

* 250 MHz ref and fb, aligned, through 200 ohm
Vref ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Vfb fb_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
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

* supply over whole cycles, output loads included
let t_cycle = tmeas - 8e-9
meas tran i_vdd avg i(vdd) from=$&t_cycle to=$&tmeas

let tend_run = time[length(time) - 1]
if (tend_run < 11.99e-9) | (t_ref < tmeas) | (t_up_rise < t_ref) | (t_dn_rise < t_ref)
  echo "pfd_tb: no output pulse after the third edge, or the run was cut short"
  quit 1
end
if (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_fall < t_ref) | (t_upb_rise <= t_upb_fall) | (t_dnb_fall < t_ref) | (t_dnb_rise <= t_dnb_fall)
  echo "pfd_tb: an output edge is missing or out of order"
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
let open_skew_ps = 1e12 * (t_upb_fall - t_dn_rise)
let close_skew_ps = 1e12 * (t_upb_rise - t_dn_fall)
let on_diff_ps = close_skew_ps - open_skew_ps
let upb_low_mv = 1e3 * upb_min
let dnb_low_mv = 1e3 * dnb_min
let up_high_mv = 1e3 * up_max
let dn_high_mv = 1e3 * dn_max
let supply_ua = -1e6 * i_vdd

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
echo "open_skew_ps = $&open_skew_ps"
echo "close_skew_ps = $&close_skew_ps"
echo "on_diff_ps = $&on_diff_ps"
echo "upb_low_mv = $&upb_low_mv"
echo "dnb_low_mv = $&dnb_low_mv"
echo "up_high_mv = $&up_high_mv"
echo "dn_high_mv = $&dn_high_mv"
echo "delay_ps = $&delay_ps"
echo "supply_ua = $&supply_ua"
echo dogbench: run finished
quit 0
.endc
.end
