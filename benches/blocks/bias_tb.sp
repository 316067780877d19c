* dogpll bias: start-up, iunit into the pump, ifloor into a regulator stand-in, vmid, supply current

* corner (tt here; ss, ff and the other rows of the corner table by editing these three lines)
.param vdd=0.70 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include /work/main/spice/window.inc
.include /work/main/build/netlists/bias.spice
.include /work/main/build/netlists/cp.spice
.options method=trap

vs vdd 0 pwl(0 0 20n {vdd})
vsc vddc 0 pwl(0 0 20n {vdd})
ven ens 0 pwl(0 0 100n 0 125n {vdd})
ren ens en 200
vlo lo 0 0

xb en iu ifl vm vdd 0 bias

* pump input, idle at code 15; ammeter on iunit
viu iu iuc 0
xc lo vddc lo vddc vddc vddc vddc vddc lo iuc vc vddc 0 cp
vc vc 0 {vc_mid}

* regulator floor input: 4 uA sink stand-in at its diode voltage
vif ifl 0 0.35

.csparam vtarget={vc_mid}
.csparam vstart={0.99*vc_mid}
.tran 0.1n 1000n 0 0.1n uic

.control
run
let isup = -i(vs)
meas tran i_unit avg i(viu) from=900n to=1000n
meas tran i_floor avg i(vif) from=900n to=1000n
meas tran v_mid avg v(vm) from=900n to=1000n
meas tran i_on avg isup from=900n to=1000n
meas tran i_off avg isup from=60n to=95n
meas tran t_on when v(vm)=$&vstart rise=1
if length(i_on) = 0
  echo bias_tb failed
  quit 1
end
let iunit_ua = 1e6 * i_unit
let ifloor_ua = 1e6 * i_floor
let vmid_err_mv = 1e3 * (v_mid - vtarget)
let supply_ua = 1e6 * i_on
let disabled_na = 1e9 * i_off
let startup_ns = 1e9 * (t_on - 100n)
print iunit_ua ifloor_ua v_mid vmid_err_mv supply_ua disabled_na startup_ns
.endc
.end
