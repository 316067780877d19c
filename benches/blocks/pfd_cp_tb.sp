* pfd_cp_tb: pfd_tb with the bias, cp (code 30) and lpf cells as the load, from their settled state

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice
.include settled.spice

* The runner runs this deck twice. With settling=1 the bias cell, pump and filter settle for 2 us with
* the pump idle and vctrl held at vc_mid, and the state is written to settled.raw. With settling=0 every
* node starts from that state (uic) and the edges follow at once.
.param period=4n
.param edge=25p
.param first={2n + settling*10u}
.param tramp={100n*settling + 0.5n*(1 - settling)}
.param tlow={1n + settling*10u}
.param long=3n
.param tup={first + 3*period}
.param tdn={tup + long + 3n}
.param thold={tup - 1n}
.param tstop={tdn + long + 1.5n}
.param tsettle=2u
.csparam settling={settling}
.csparam vhalf={vdd/2}
.csparam tmeas={first + 2*period - 0.5n}
.csparam tend={first + 2*period + 1n}
.csparam tup={tup}
.csparam tdn={tdn}
.csparam long={long}
.csparam tstop_run={tstop}
.csparam tsettle={tsettle}
.csparam cycle={period}
.csparam loopstep={loop_step}
.csparam vcmid={vc_mid}

* supplies, ramped in the settling run only; vdd feeds the pfd alone
Vdd vdd 0 pwl(0 {vdd*(1 - settling)} {tramp} {vdd})
Vcells vdd_cells 0 pwl(0 {vdd*(1 - settling)} {tramp} {vdd})

* 250 MHz ref and fb through 200 ohm, 2 fF at the pins: three aligned pairs, then up alone and dn alone
* for 3 ns each. ref and fb rise with the supply in the settling run, so the latches reset themselves,
* and fall 1 ns into the measured run. An edge at the settling run's 0.2 ns step stopped on a NaN of
* the device model.
Vref ref_src 0 pwl(0 {vdd*(1 - settling)} {tramp} {vdd} {tlow} {vdd} {tlow+edge} 0
+ {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period} 0 {first+period+edge} {vdd} {first+1.5*period} {vdd} {first+1.5*period+edge} 0
+ {first+2*period} 0 {first+2*period+edge} {vdd} {first+2.5*period} {vdd} {first+2.5*period+edge} 0
+ {tup} 0 {tup+edge} {vdd} {tup+long+1n} {vdd} {tup+long+1n+edge} 0
+ {tdn+long} 0 {tdn+long+edge} {vdd} {tdn+long+1n} {vdd} {tdn+long+1n+edge} 0)
Vfb fb_src 0 pwl(0 {vdd*(1 - settling)} {tramp} {vdd} {tlow} {vdd} {tlow+edge} 0
+ {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period} 0 {first+period+edge} {vdd} {first+1.5*period} {vdd} {first+1.5*period+edge} 0
+ {first+2*period} 0 {first+2*period+edge} {vdd} {first+2.5*period} {vdd} {first+2.5*period+edge} 0
+ {tup+long} 0 {tup+long+edge} {vdd} {tup+long+1n} {vdd} {tup+long+1n+edge} 0
+ {tdn} 0 {tdn+edge} {vdd} {tdn+long+1n} {vdd} {tdn+long+1n+edge} 0)

Rref ref_src ref 200
Rfb fb_src fb 200
Cref ref 0 2f
Cfb fb 0 2f

Xpfd ref fb up upb dn dnb vdd 0 pfd

* bias, pump and filter as the loop has them, code 30, tap vmid, precharge off
Rtrim vdd_cells trim 200
Rtrim0 0 trim0 200
Xbias trim trim0 trim0 iunit_bias ifloor vtap vdd_cells 0 bias
Viunit iunit_bias iunit 0
Nfloor ifloor ifloor 0 0 nmos_lvt l=20n nfin=2
Xcp up upb dn dnb trim0 trim trim trim trim trim0 iunit vctrl vdd_cells 0 cp
Xlpf vctrl trim0 vtap vdd_cells 0 lpf

* vctrl held at vc_mid while settling, and again by a bench switch for the long pulses
Vhold vhold 0 {vc_mid}
Rhold vhold vctrl {1 + (1 - settling)*1e15}
Vholdon holdon 0 pwl(0 0 {thold} 0 {thold+10p} 1 {tstop} 1 {tstop+10p} 0)
Shold vhold vctrl holdon 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.options method=trap

.control
set noaskquit

* settling run: state written from the last 200 ns only, to keep the file small
if settling > 0.5
  let tlast = tsettle - 200n
  tran 0.1n $&tsettle $&tlast 0.2n uic
  let iu_start = 0
  let iu_end = 0
  let tfirst = tlast + 1n
  meas tran iu_start find i(viunit) at=$&tfirst
  meas tran iu_end find i(viunit) at=$&tsettle
  meas tran up_last find v(up) at=$&tsettle
  meas tran dn_last find v(dn) at=$&tsettle
  let drift = abs(iu_end - iu_start) / abs(iu_end)
  echo "settling: iunit $&iu_end A, drift $&drift over the last 200 ns, up $&up_last V, dn $&dn_last V"
  if (drift > 1e-3) | (abs(iu_end) < 0.5e-6) | (up_last > vhalf) | (dn_last > vhalf)
    echo "pfd_cp_tb: the bias cell and pump did not settle idle"
    quit 1
  end
  set filetype=ascii
  write settled.raw
  echo dogbench: run finished
  quit 0
end

save all @n.xcp.np18[ids] @n.xcp.n29[ids]
tran 0.5p $&tstop_run 0 0.5p uic

* third edge pair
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

let tend_run = time[length(time) - 1]
if (tend_run < tstop_run - 1p) | (t_ref < tmeas) | (t_up_rise < t_ref) | (t_dn_rise < t_ref)
  echo "pfd_cp_tb: no output pulse after the third edge, or the run was cut short"
  quit 1
end
if (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_fall < t_ref) | (t_upb_rise <= t_upb_fall) | (t_dnb_fall < t_ref) | (t_dnb_rise <= t_dnb_fall)
  echo "pfd_cp_tb: an output edge is missing or out of order"
  quit 1
end

* supply over whole cycles, output loads included
let t_cycle = tmeas - 2 * cycle
meas tran i_vdd avg i(vdd) from=$&t_cycle to=$&tmeas
let t_before = tmeas - 0.5n
meas tran iunit_now avg i(viunit) from=$&t_before to=$&tmeas
meas tran vctrl_now avg v(vctrl) from=$&t_before to=$&tmeas

* settled current of each side, vctrl held at vc_mid: the last 0.5 ns of each 3 ns pulse
let i_hold = i(vhold)
let i_hold_dn = -i(vhold)
let up_on = tup + 0.5n
let up_mid = tup + long - 1n
let up_end = tup + long - 0.1n
let dn_on = tdn + 0.5n
let dn_mid = tdn + long - 1n
let dn_end = tdn + long - 0.1n
let up_set = 0
let dn_set = 0
let up_early = 0
let dn_early = 0
meas tran up_set avg i_hold from=$&up_mid to=$&up_end
meas tran dn_set avg i_hold_dn from=$&dn_mid to=$&dn_end
meas tran up_early avg i_hold from=$&up_on to=$&up_mid
meas tran dn_early avg i_hold_dn from=$&dn_on to=$&dn_mid
if (up_set < 1e-6) | (dn_set < 1e-6)
  echo "pfd_cp_tb: a side gives no current into the held vctrl"
  quit 1
end
let up_drift_pct = 100 * (up_set - up_early) / up_set
let dn_drift_pct = 100 * (dn_set - dn_early) / dn_set

* time from the switch gate edge to the last rise through 90% of the settled current
let up_gate = -1
let dn_gate = -1
let up_90 = -1
let dn_90 = -1
let up_level = 0.9 * up_set
let dn_level = 0.9 * dn_set
meas tran up_gate when v(upb)=$&vhalf fall=1 from=$&tup
meas tran dn_gate when v(dn)=$&vhalf rise=1 from=$&tdn
meas tran up_90 when i_hold=$&up_level rise=last from=$&tup to=$&up_end
meas tran dn_90 when i_hold_dn=$&dn_level rise=last from=$&tdn to=$&dn_end
if (up_gate < tup) | (dn_gate < tdn) | (up_90 < up_gate) | (dn_90 < dn_gate)
  echo "pfd_cp_tb: a long pulse did not reach 90% of its settled current after its gate edge"
  quit 1
end
let up_rise90_ps = 1e12 * (up_90 - up_gate)
let dn_rise90_ps = 1e12 * (dn_90 - dn_gate)

* output sources of the pump in the third pulse, from the first switch opening to the last closing
let i_up = abs(@n.xcp.np18[ids])
let i_dn = abs(@n.xcp.n29[ids])
let t_open = min(t_upb_fall, t_dn_rise)
let t_close = max(t_upb_rise, t_dn_fall)
let up_peak = 0
let dn_peak = 0
let q_up = 0
let q_dn = 0
meas tran up_peak max i_up from=$&t_open to=$&t_close
meas tran dn_peak max i_dn from=$&t_open to=$&t_close
meas tran q_up integ i_up from=$&tmeas to=$&tend
meas tran q_dn integ i_dn from=$&tmeas to=$&tend
let t_prev = tmeas - cycle
let t_prev_end = tend - cycle
let up_peak_prev = 0
let dn_peak_prev = 0
meas tran up_peak_prev max i_up from=$&t_prev to=$&t_prev_end
meas tran dn_peak_prev max i_dn from=$&t_prev to=$&t_prev_end

* a crossing that never happens would stop the run, so look for it only above the peak
let t_up_full = -1
let t_up_drop = -1
let t_dn_full = -1
let t_dn_drop = -1
if up_peak > up_level
  meas tran t_up_full when i_up=$&up_level rise=1 from=$&tmeas
  meas tran t_up_drop when i_up=$&up_level fall=1 from=$&tmeas
end
if dn_peak > dn_level
  meas tran t_dn_full when i_dn=$&dn_level rise=1 from=$&tmeas
  meas tran t_dn_drop when i_dn=$&dn_level fall=1 from=$&tmeas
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
let iunit_ua = 1e6 * abs(iunit_now)
let vctrl_offset_mv = 1e3 * (vctrl_now - vcmid)
let up_settled_ua = 1e6 * up_set
let dn_settled_ua = 1e6 * dn_set
let up_peak_ua = 1e6 * up_peak
let dn_peak_ua = 1e6 * dn_peak
let up_peak_pct = 100 * up_peak / up_set
let dn_peak_pct = 100 * dn_peak / dn_set
let up_peak_prev_ua = 1e6 * up_peak_prev
let dn_peak_prev_ua = 1e6 * dn_peak_prev
let charge_diff_ps = 1e12 * (q_up - q_dn) / ((up_set + dn_set) / 2)
* time at or above 90% in the pulse, and from the gate edge to reaching it (-1 if never reached)
let up_full_ps = 0
let dn_full_ps = 0
let up_reach90_ps = -1
let dn_reach90_ps = -1
if (t_up_full > tmeas) & (t_up_drop > t_up_full)
  let up_full_ps = 1e12 * (t_up_drop - t_up_full)
  let up_reach90_ps = 1e12 * (t_up_full - t_upb_fall)
end
if (t_dn_full > tmeas) & (t_dn_drop > t_dn_full)
  let dn_full_ps = 1e12 * (t_dn_drop - t_dn_full)
  let dn_reach90_ps = 1e12 * (t_dn_full - t_dn_rise)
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
echo "iunit_ua = $&iunit_ua"
echo "vctrl_offset_mv = $&vctrl_offset_mv"
echo "up_settled_ua = $&up_settled_ua"
echo "dn_settled_ua = $&dn_settled_ua"
echo "up_drift_pct = $&up_drift_pct"
echo "dn_drift_pct = $&dn_drift_pct"
echo "up_rise90_ps = $&up_rise90_ps"
echo "dn_rise90_ps = $&dn_rise90_ps"
echo "up_peak_ua = $&up_peak_ua"
echo "dn_peak_ua = $&dn_peak_ua"
echo "up_peak_pct = $&up_peak_pct"
echo "dn_peak_pct = $&dn_peak_pct"
echo "up_peak_prev_ua = $&up_peak_prev_ua"
echo "dn_peak_prev_ua = $&dn_peak_prev_ua"
echo "charge_diff_ps = $&charge_diff_ps"
echo "up_full_ps = $&up_full_ps"
echo "dn_full_ps = $&dn_full_ps"
echo "up_reach90_ps = $&up_reach90_ps"
echo "dn_reach90_ps = $&dn_reach90_ps"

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
if (tend_coarse < tstop_run - 1p) | (t_up_rise < tmeas) | (t_dn_rise < tmeas) | (t_upb_fall < tmeas) | (t_up_fall <= t_up_rise) | (t_dn_fall <= t_dn_rise) | (t_upb_rise <= t_upb_fall)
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
