* dogpll pfd: reset pulse width and up/dn skew with aligned inputs, driving cp and lpf

* corner (tt here; ss, ff and the other rows of the corner table by editing these three lines)
.param vdd=0.70 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include /work/main/spice/window.inc
.include /work/main/build/netlists/pfd.spice
.include /work/main/build/netlists/cp.spice
.include /work/main/build/netlists/lpf.spice
.options method=trap

vs vdd 0 pwl(0 0 10n {vdd})
vsp vddp 0 pwl(0 0 10n {vdd})
vhi hi 0 pwl(0 0 10n {vdd})
iu vdd iu pwl(0 0 10n 0 20n 4u)

* 250 MHz reference and feedback, aligned, 25 ps edges behind 200 ohm
vr rs 0 pulse(0 {vdd} 41n 25p 25p 1.975n 4n)
vf fs 0 pulse(0 {vdd} 41n 25p 25p 1.975n 4n)
rr rs ref 200
rf fs fb 200

xp ref fb up upb dn dnb vddp 0 pfd

* code 15 pump into the loop filter, precharged to vc_mid before the first edge
rt hi t 200
rz 0 z 200
xc up upb dn dnb t t t t z iu vc vdd 0 cp
vmid vm 0 {vc_mid}
vpre pre 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xf vc pre vm hi 0 lpf

.csparam vhalf={vdd/2}
.tran 0.5p 62n uic

.control
run
meas tran t_up trig v(ref) val=$&vhalf td=56.5n rise=1 targ v(up) val=$&vhalf td=56.5n rise=1
meas tran t_dn trig v(ref) val=$&vhalf td=56.5n rise=1 targ v(dn) val=$&vhalf td=56.5n rise=1
meas tran t_upb trig v(ref) val=$&vhalf td=56.5n rise=1 targ v(upb) val=$&vhalf td=56.5n fall=1
meas tran w_up trig v(up) val=$&vhalf td=56.5n rise=1 targ v(up) val=$&vhalf td=56.5n fall=1
meas tran w_dn trig v(dn) val=$&vhalf td=56.5n rise=1 targ v(dn) val=$&vhalf td=56.5n fall=1
meas tran upb_min min v(upb) from=57n to=57.5n
meas tran dn_max max v(dn) from=57n to=57.5n
meas tran i_pfd avg i(vsp) from=45n to=61n
if length(i_pfd) = 0
  echo pfd_tb failed
  quit 1
end
let reset_ps = 1e12 * w_up
let skew_ps = 1e12 * (t_up - t_dn)
let switch_skew_ps = 1e12 * (t_upb - t_dn)
let delay_ps = 1e12 * t_dn
let upb_low_mv = 1e3 * upb_min
let dn_high_mv = 1e3 * dn_max
let supply_ua = -1e6 * i_pfd
print reset_ps skew_ps switch_skew_ps delay_ps upb_low_mv dn_high_mv supply_ua
.endc
.end
