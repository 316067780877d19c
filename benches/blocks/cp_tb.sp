* dogpll cp: up and dn current, mismatch and leakage over the control window at code 15

* corner (tt here; ss, ff and the other rows of the corner table by editing these three lines)
.param vdd=0.70 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include /work/main/spice/window.inc
.include /work/main/build/netlists/cp.spice
.include /work/main/build/netlists/lpf.spice
.options method=trap

* three pumps at one vctrl: up on, dn on, both off
* supplies ramp from zero and vctrl steps through the window in a slow transient, since the .dc
* operating point of this cell does not converge
vsu vddu 0 pwl(0 0 10n {vdd})
vsd vddd 0 pwl(0 0 10n {vdd})
vso vddo 0 pwl(0 0 10n {vdd})
iuu vddu iuu pwl(0 0 10n 0 20n 4u)
iud vddd iud pwl(0 0 10n 0 20n 4u)
iuo vddo iuo pwl(0 0 10n 0 20n 4u)

* code 15
vhi hi 0 pwl(0 0 10n {vdd})
rt0 hi t0 200
rt1 hi t1 200
rt2 hi t2 200
rt3 hi t3 200
rt4 0 t4 200
rhi hi on 200
rlo 0 off 200

xu on off off on t0 t1 t2 t3 t4 iuu cu vddu 0 cp
xd off on on off t0 t1 t2 t3 t4 iud cd vddd 0 cp
xo off on off on t0 t1 t2 t3 t4 iuo co vddo 0 cp
vau cu vc 0
vad cd vc 0
vao co vc 0

* loop filter on the same node, precharge off
vmid vm 0 {vc_mid}
xf vc off vm hi 0 lpf
vc vc 0 pwl(0 {vc_lo} 400n {vc_lo} 900n {vc_mid} 1200n {vc_mid} 1700n {vc_hi} 2000n {vc_hi})

bmis mis 0 v={(i(vau) + i(vad)) / (-i(vad) + 1e-9)}

.tran 1n 2000n uic

.control
run
let iup = i(vau)
let idn = -i(vad)
let leak = i(vao)
let isup = -i(vso)
meas tran iup_lo find iup at=390n
meas tran iup_mid find iup at=1190n
meas tran iup_hi find iup at=1990n
meas tran idn_lo find idn at=390n
meas tran idn_mid find idn at=1190n
meas tran idn_hi find idn at=1990n
meas tran mis_max max v(mis) from=300n to=2000n
meas tran mis_min min v(mis) from=300n to=2000n
meas tran leak_max max leak from=300n to=2000n
meas tran leak_min min leak from=300n to=2000n
meas tran isup_idle avg isup from=1100n to=1190n
if length(isup_idle) = 0
  echo cp_tb failed
  quit 1
end
let mis_hi = abs(mis_max)
let mis_lo = abs(mis_min)
let mismatch_pct = 100 * mis_hi
if mis_lo > mis_hi
  let mismatch_pct = 100 * mis_lo
end
let leak_hi = abs(leak_max)
let leak_lo = abs(leak_min)
let leak_na = 1e9 * leak_hi
if leak_lo > leak_hi
  let leak_na = 1e9 * leak_lo
end
let iup_lo_ua = 1e6 * iup_lo
let iup_mid_ua = 1e6 * iup_mid
let iup_hi_ua = 1e6 * iup_hi
let idn_lo_ua = 1e6 * idn_lo
let idn_mid_ua = 1e6 * idn_mid
let idn_hi_ua = 1e6 * idn_hi
let supply_idle_ua = 1e6 * isup_idle
print iup_lo_ua iup_mid_ua iup_hi_ua idn_lo_ua idn_mid_ua idn_hi_ua
print mismatch_pct leak_na supply_idle_ua
.endc
.end
