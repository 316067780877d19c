* pfd_mc_tb: pfd_tb on eight copies of the cell, each with its own threshold mismatch, 4.8 fF loads

.include corner.spice
.param mmon=1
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

* 250 MHz ref and fb, aligned, through 200 ohm to each copy
Vref ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Vfb fb_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Rref1 ref_src ref1 200
Rfb1 fb_src fb1 200
Xpfd1 ref1 fb1 up1 upb1 dn1 dnb1 vdd 0 pfd
Cup1 up1 0 4.8f
Cupb1 upb1 0 4.8f
Cdn1 dn1 0 4.8f
Cdnb1 dnb1 0 4.8f

Rref2 ref_src ref2 200
Rfb2 fb_src fb2 200
Xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 vdd 0 pfd
Cup2 up2 0 4.8f
Cupb2 upb2 0 4.8f
Cdn2 dn2 0 4.8f
Cdnb2 dnb2 0 4.8f

Rref3 ref_src ref3 200
Rfb3 fb_src fb3 200
Xpfd3 ref3 fb3 up3 upb3 dn3 dnb3 vdd 0 pfd
Cup3 up3 0 4.8f
Cupb3 upb3 0 4.8f
Cdn3 dn3 0 4.8f
Cdnb3 dnb3 0 4.8f

Rref4 ref_src ref4 200
Rfb4 fb_src fb4 200
Xpfd4 ref4 fb4 up4 upb4 dn4 dnb4 vdd 0 pfd
Cup4 up4 0 4.8f
Cupb4 upb4 0 4.8f
Cdn4 dn4 0 4.8f
Cdnb4 dnb4 0 4.8f

Rref5 ref_src ref5 200
Rfb5 fb_src fb5 200
Xpfd5 ref5 fb5 up5 upb5 dn5 dnb5 vdd 0 pfd
Cup5 up5 0 4.8f
Cupb5 upb5 0 4.8f
Cdn5 dn5 0 4.8f
Cdnb5 dnb5 0 4.8f

Rref6 ref_src ref6 200
Rfb6 fb_src fb6 200
Xpfd6 ref6 fb6 up6 upb6 dn6 dnb6 vdd 0 pfd
Cup6 up6 0 4.8f
Cupb6 upb6 0 4.8f
Cdn6 dn6 0 4.8f
Cdnb6 dnb6 0 4.8f

Rref7 ref_src ref7 200
Rfb7 fb_src fb7 200
Xpfd7 ref7 fb7 up7 upb7 dn7 dnb7 vdd 0 pfd
Cup7 up7 0 4.8f
Cupb7 upb7 0 4.8f
Cdn7 dn7 0 4.8f
Cdnb7 dnb7 0 4.8f

Rref8 ref_src ref8 200
Rfb8 fb_src fb8 200
Xpfd8 ref8 fb8 up8 upb8 dn8 dnb8 vdd 0 pfd
Cup8 up8 0 4.8f
Cupb8 upb8 0 4.8f
Cdn8 dn8 0 4.8f
Cdnb8 dnb8 0 4.8f

.options method=trap
.tran 0.5p {tstop} 0 0.5p uic

.control
set noaskquit
run

let tend_run = time[length(time) - 1]
if tend_run < 11.99e-9
  echo "pfd_mc_tb: the run was cut short"
  quit 1
end

* third edge pair of every copy, as in pfd_tb
let worst_skew_ps = 0
let worst_align_ps = 0
let least_reset_ps = 1e6
let worst_open_ps = 0
let worst_close_ps = 0
let worst_on_diff_ps = 0
let sum_open = 0
let sum_close = 0
let sum_diff = 0
let square_open = 0
let square_close = 0
let square_diff = 0
let k = 1
while k <= 8
  let t_up_rise = -1
  let t_up_fall = -1
  let t_dn_rise = -1
  let t_dn_fall = -1
  let t_upb_fall = -1
  let t_upb_rise = -1
  let t_dnb_fall = -1
  let t_dnb_rise = -1
  meas tran t_up_rise when v(up$&k)=$&vhalf rise=1 from=$&tmeas
  meas tran t_up_fall when v(up$&k)=$&vhalf fall=1 from=$&tmeas
  meas tran t_dn_rise when v(dn$&k)=$&vhalf rise=1 from=$&tmeas
  meas tran t_dn_fall when v(dn$&k)=$&vhalf fall=1 from=$&tmeas
  meas tran t_upb_fall when v(upb$&k)=$&vhalf fall=1 from=$&tmeas
  meas tran t_upb_rise when v(upb$&k)=$&vhalf rise=1 from=$&tmeas
  meas tran t_dnb_fall when v(dnb$&k)=$&vhalf fall=1 from=$&tmeas
  meas tran t_dnb_rise when v(dnb$&k)=$&vhalf rise=1 from=$&tmeas
  if (t_up_rise < tmeas) | (t_dn_rise < tmeas) | (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_fall < tmeas) | (t_upb_rise <= t_upb_fall) | (t_dnb_fall < tmeas) | (t_dnb_rise <= t_dnb_fall)
    echo "pfd_mc_tb: an output edge of copy $&k is missing or out of order"
    quit 1
  end
  let skew_rise_ps = 1e12 * (t_up_rise - t_dn_rise)
  let skew_fall_ps = 1e12 * (t_up_fall - t_dn_fall)
  let reset_ps = 1e12 * min(t_up_fall - t_up_rise, t_dn_fall - t_dn_rise)
  let align_ps = 1e12 * max(max(abs(t_upb_fall - t_up_rise), abs(t_upb_rise - t_up_fall)), max(abs(t_dnb_fall - t_dn_rise), abs(t_dnb_rise - t_dn_fall)))
  echo "skew_rise_ps_$&k = $&skew_rise_ps"
  echo "skew_fall_ps_$&k = $&skew_fall_ps"

  * pump switch gates, upb against dn
  let open_ps = 1e12 * (t_upb_fall - t_dn_rise)
  let close_ps = 1e12 * (t_upb_rise - t_dn_fall)
  let on_diff_ps = close_ps - open_ps
  echo "open_skew_ps_$&k = $&open_ps"
  echo "close_skew_ps_$&k = $&close_ps"
  let sum_open = sum_open + open_ps
  let sum_close = sum_close + close_ps
  let sum_diff = sum_diff + on_diff_ps
  let square_open = square_open + open_ps * open_ps
  let square_close = square_close + close_ps * close_ps
  let square_diff = square_diff + on_diff_ps * on_diff_ps
  if abs(open_ps) > abs(worst_open_ps)
    let worst_open_ps = open_ps
  end
  if abs(close_ps) > abs(worst_close_ps)
    let worst_close_ps = close_ps
  end
  if abs(on_diff_ps) > abs(worst_on_diff_ps)
    let worst_on_diff_ps = on_diff_ps
  end
  if abs(skew_rise_ps) > abs(worst_skew_ps)
    let worst_skew_ps = skew_rise_ps
  end
  if abs(skew_fall_ps) > abs(worst_skew_ps)
    let worst_skew_ps = skew_fall_ps
  end
  if align_ps > worst_align_ps
    let worst_align_ps = align_ps
  end
  if reset_ps < least_reset_ps
    let least_reset_ps = reset_ps
  end
  let k = k + 1
end

echo "worst_skew_ps = $&worst_skew_ps"
echo "worst_align_ps = $&worst_align_ps"
echo "least_reset_ps = $&least_reset_ps"
echo "worst_open_skew_ps = $&worst_open_ps"
echo "worst_close_skew_ps = $&worst_close_ps"
echo "worst_on_diff_ps = $&worst_on_diff_ps"

* spread about the mean of the copies, since 4.8 fF does not load the drivers as the pump does
let mean_open = sum_open / 8
let mean_close = sum_close / 8
let mean_diff = sum_diff / 8
let rms_open_ps = sqrt(max(square_open / 8 - mean_open * mean_open, 0))
let rms_close_ps = sqrt(max(square_close / 8 - mean_close * mean_close, 0))
let rms_on_diff_ps = sqrt(max(square_diff / 8 - mean_diff * mean_diff, 0))
echo "mean_open_skew_ps = $&mean_open"
echo "mean_close_skew_ps = $&mean_close"
echo "mean_on_diff_ps = $&mean_diff"
echo "rms_open_skew_ps = $&rms_open_ps"
echo "rms_close_skew_ps = $&rms_close_ps"
echo "rms_on_diff_ps = $&rms_on_diff_ps"
echo dogbench: run finished
quit 0
.endc
.end
