* bias_drive_tb: vtap buffer drive with vtap held at each end of the control window, every tap

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param vforce=0.34 code0=0 code1=0 rforce=1m iload=0
.csparam vclo={vc_lo}
.csparam vchi={vc_hi}

Vdd vdd 0 pwl(0 0 20n {vdd})
Ven en 0 pwl(0 0 20n {vdd})
Vtap0 drive0 0 {code0*vdd}
Vtap1 drive1 0 {code1*vdd}
Rtap0 drive0 tap0 1k
Rtap1 drive1 tap1 1k

Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias

Viunit iunit pdiode 0
Npd1 pdiode pdiode pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 pdiode pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Vifloor ifloor fdiode 0
Nfd fdiode fdiode 0 0 nmos_lvt l=20n nfin=2

* vtap held through an ammeter (positive when the buffer sources), or loaded by a small current instead
Vforce vforced 0 {vforce}
Rforce vforced vheld {rforce}
Vmeter vtap vheld 0
Iload vtap 0 {iload}

.options method=trap

.control
set noaskquit
let source_min = 1
let sink_min = 1
let iunit_lo = 1
let iunit_hi = 0
foreach code 00 01 10
  if $code eq 00
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $code eq 01
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $code eq 10
    alterparam code0 = 0
    alterparam code1 = 1
  end
  * 0 holds vtap at vc_lo, 1 at vc_hi
  foreach edge 0 1
    if $edge eq 0
      alterparam vforce = $&vclo
    else
      alterparam vforce = $&vchi
    end
    reset
    tran 0.1n 1.2u 0 0.5n uic
    meas tran ibuf avg i(vmeter) from=1.1u to=1.2u
    meas tran iu avg i(viunit) from=1.1u to=1.2u
    echo "code $code, vtap at window end $edge: $&ibuf A, iunit $&iu A"
    if $edge eq 0
      if ibuf lt source_min
        let source_min = ibuf
      end
    else
      if -ibuf lt sink_min
        let sink_min = -ibuf
      end
    end
    if iu lt iunit_lo
      let iunit_lo = iu
    end
    if iu gt iunit_hi
      let iunit_hi = iu
    end
    destroy all
  end
end
* closed-loop output resistance at each tap from a 10 uA load step, with the drive disconnected
alterparam rforce = 1e12
let rout_max = 0
foreach code 00 01 10
  if $code eq 00
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $code eq 01
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $code eq 10
    alterparam code0 = 0
    alterparam code1 = 1
  end
  alterparam iload = 0
  reset
  tran 0.1n 1.2u 0 0.5n uic
  meas tran vt_open avg v(vtap) from=1.1u to=1.2u
  set vt_open = "$&vt_open"
  destroy all
  alterparam iload = 10u
  reset
  tran 0.1n 1.2u 0 0.5n uic
  meas tran vt_loaded avg v(vtap) from=1.1u to=1.2u
  let rout = ($vt_open - vt_loaded) / 10u
  echo "code $code: output resistance $&rout ohm"
  if rout gt rout_max
    let rout_max = rout
  end
  destroy all
end

let source_ua = 1e6 * source_min
let sink_ua = 1e6 * sink_min
let iunit_spread_pct = 100 * (iunit_hi - iunit_lo) / iunit_lo
echo "source_min_ua = $&source_ua"
echo "sink_min_ua = $&sink_ua"
echo "iunit_spread_pct = $&iunit_spread_pct"
echo "rout_max_ohm = $&rout_max"
echo dogbench: run finished
quit 0
.endc
.end
