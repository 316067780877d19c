* dogpll bias: start-up, iunit into the pump, ifloor into a regulator diode, vmid, precharge of the loop filter, supply current

* corner (tt here; ss, ff and the other rows of the corner table by editing these three lines)
.param vdd=0.70 kr=1 kc=1 cwire=0.15f sigvt=0.025 mmon=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include /work/main/spice/window.inc
.include /work/main/build/netlists/bias.spice
.include /work/main/build/netlists/cp.spice
.include /work/main/build/netlists/lpf.spice
.options method=trap

* supplies; only vs feeds the cell
vs vdd 0 pwl(0 0 20n {vdd})
vsx vddx 0 pwl(0 0 20n {vdd})
vlo lo 0 0

* enable from a driver behind 1 kohm, 2 fF at the pin
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
cen en 0 2f

xb en iu ifl vm vdd 0 bias

* pump diode, idle at code 15; ammeter on iunit
viu iu iuc 0
xc lo vddx lo vddx vddx vddx vddx vddx lo iuc vc vddx 0 cp

* regulator floor diode, 2 fins
vif ifl ifd 0
nfl ifd ifd 0 0 nmos_lvt l=20n nfin=2

* loop filter from empty, precharge at 500 ns
vpr prs 0 pwl(0 0 500n 0 501n {vdd})
rpr prs pre 1k
xf vc pre vm vddx 0 lpf

.csparam vtarget={vc_mid}
.csparam vstart={vc_mid - 0.005}
.tran 0.1n 1500n 0 0.02n uic

.control
run
let isup = -i(vs)
meas tran i_unit avg i(viu) from=1400n to=1500n
meas tran i_floor avg i(vif) from=1400n to=1500n
meas tran v_mid avg v(vm) from=1400n to=1500n
meas tran i_on avg isup from=1400n to=1500n
meas tran i_off avg isup from=60n to=95n
meas tran t_on when v(vm)=$&vstart rise=1
let vcerr = abs(v(vc) - v(vm))
meas tran t_pre when vcerr=0.005 fall=last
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
let precharge_ns = 1e9 * (t_pre - 500n)
print iunit_ua ifloor_ua v_mid vmid_err_mv supply_ua disabled_na startup_ns precharge_ns
.endc
.end
