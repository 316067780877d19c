* dogpll lpf: precharge from 0 V through the bias cell, and leakage of the open precharge gate

* corner (tt here; ss, ff and the other rows of the corner table by editing these three lines)
.param vdd=0.70 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include /work/main/spice/window.inc
.include /work/main/build/netlists/lpf.spice
.include /work/main/build/netlists/bias.spice
.include /work/main/build/netlists/cp.spice
.options method=trap

vs vdd 0 pwl(0 0 10n {vdd})
ven ens 0 pwl(0 0 20n 0 45n {vdd})
ren ens en 200
vpr prs 0 pwl(0 0 300n 0 325n {vdd})
rpr prs pre 200
vlo lo 0 0

* bias feeds the pump and a floor-current stand-in for the regulator
xb en iu ifl vm vdd 0 bias
vif ifl 0 0.35
xc lo vdd lo vdd vdd vdd vdd vdd lo iu vc vdd 0 cp

* filter under test, starting empty
xf vc pre vm vdd 0 lpf

* open gate at both ends of the window, vmid from a source
vmx vmx 0 {vc_mid}
vlk1 lk1 0 {vc_lo}
vlk2 lk2 0 {vc_hi}
vak1 lk1 f1 0
vak2 lk2 f2 0
xl1 f1 lo vmx vdd 0 lpf
xl2 f2 lo vmx vdd 0 lpf

.csparam vtarget={vc_mid}
.tran 0.2n 1300n 0 0.2n uic

.control
run
let err = abs(v(vc) - v(vm))
let errz = abs(v(xf.vz) - v(vm))
meas tran vmid_end avg v(vm) from=1250n to=1300n
meas tran t_band when err=5m td=300n fall=1
meas tran t_bandz when errz=5m td=300n fall=1
meas tran leak_lo avg i(vak1) from=1200n to=1300n
meas tran leak_hi avg i(vak2) from=1200n to=1300n
if length(leak_hi) = 0
  echo lpf_tb failed
  quit 1
end
let precharge_ns = 1e9 * (t_band - 300n)
let precharge_c1_ns = 1e9 * (t_bandz - 300n)
let vmid_err_mv = 1e3 * (vmid_end - vtarget)
let leak_lo_na = 1e9 * leak_lo
let leak_hi_na = 1e9 * leak_hi
print precharge_ns precharge_c1_ns vmid_err_mv leak_lo_na leak_hi_na
.endc
.end
