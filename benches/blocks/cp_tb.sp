* cp_tb: pump current by code over the control window, up/dn mismatch, leakage and gate loads

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

* run timing, one run a code
.param t_start=500n t_segment=600n
.csparam t_start={t_start}
.csparam t_segment={t_segment}
.csparam supply={vdd}

* supplies
* Supplies, codes and iunit ramp over 100 ns, because a 10 ns ramp stopped the run on a NaN of
* the device model at ss_hot.
Vdd vdd 0 pwl(0 0 100n {vdd})
Vsupply vdd vdd_cp 0
Vhigh high 0 pwl(0 0 100n {vdd})

* bias enabled at tap 00
Ren high en 500
Rtap0 0 tap0 500
Rtap1 0 tap1 500
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Viunit iunit iunit_cp 0
Nfloor ifloor ifloor 0 0 nmos_lvt l=20n nfin=2

* trim code, set before each run
Vtrim0 trim0_drive 0 pwl(0 0 100n 0)
Vtrim1 trim1_drive 0 pwl(0 0 100n 0)
Vtrim2 trim2_drive 0 pwl(0 0 100n 0)
Vtrim3 trim3_drive 0 pwl(0 0 100n 0)
Vtrim4 trim4_drive 0 pwl(0 0 100n 0)
Vtrim5 trim5_drive 0 pwl(0 0 100n 0)
Rtrim0 trim0_drive trim0 500
Rtrim1 trim1_drive trim1 500
Rtrim2 trim2_drive trim2 500
Rtrim3 trim3_drive trim3 500
Rtrim4 trim4_drive trim4 500
Rtrim5 trim5_drive trim5 500

* up and dn drivers
* In every 600 ns segment up is on from 200 to 300 ns and dn from 400 to 500 ns, with 25 ps
* edges behind 200 ohm. upb and dnb start low so that no input rises above the ramping supply.
Vup up_drive 0 pulse(0 {vdd} 700n 25p 25p 99.975n 600n)
Vupb upb_drive 0 pulse(0 {vdd} 200n 25p 25p 499.975n 600n)
Vdn dn_drive 0 pulse(0 {vdd} 900n 25p 25p 99.975n 600n)
Vdnb dnb_drive 0 pulse(0 {vdd} 400n 25p 25p 499.975n 600n)
Rup up_drive up_pin 200
Rupb upb_drive upb_pin 200
Rdn dn_drive dn_pin 200
Rdnb dnb_drive dnb_pin 200
Vqup up_pin up 0
Vqupb upb_pin upb 0
Vqdn dn_pin dn 0
Vqdnb dnb_pin dnb 0

Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit_cp cp_out vdd_cp 0 cp

* vctrl held in turn at vc_lo, vc_mid and vc_hi
* The meter sits between the pump and the node, so the filter loads vctrl but stays out of
* the reading.
Vpump cp_out vctrl 0
Vhold vctrl 0 pwl(0 {vc_lo} 1.1u {vc_lo} 1.12u {vc_mid} 1.7u {vc_mid} 1.72u {vc_hi})
Rpre 0 pre 500
Xlpf vctrl pre vtap vdd 0 lpf

* Breakpoints every 2.5 ps from 20 ps before to 300 ps after every 100 ns mark from 700 ns on,
* which covers every edge. With coarser steps the device model returned NaN just after a dn
* edge and the run stopped with 'timestep too small'.
Vbreak0 break0 0 pulse(0 1 699.98n 2.5p 2.5p 2.5p 100n)
Vbreak1 break1 break0 pulse(0 1 699.99n 2.5p 2.5p 2.5p 100n)
Vbreak2 break2 break1 pulse(0 1 700.00n 2.5p 2.5p 2.5p 100n)
Vbreak3 break3 break2 pulse(0 1 700.01n 2.5p 2.5p 2.5p 100n)
Vbreak4 break4 break3 pulse(0 1 700.02n 2.5p 2.5p 2.5p 100n)
Vbreak5 break5 break4 pulse(0 1 700.03n 2.5p 2.5p 2.5p 100n)
Vbreak6 break6 break5 pulse(0 1 700.04n 2.5p 2.5p 2.5p 100n)
Vbreak7 break7 break6 pulse(0 1 700.05n 2.5p 2.5p 2.5p 100n)
Vbreak8 break8 break7 pulse(0 1 700.06n 2.5p 2.5p 2.5p 100n)
Vbreak9 break9 break8 pulse(0 1 700.07n 2.5p 2.5p 2.5p 100n)
Vbreak10 break10 break9 pulse(0 1 700.08n 2.5p 2.5p 2.5p 100n)
Vbreak11 break11 break10 pulse(0 1 700.09n 2.5p 2.5p 2.5p 100n)
Vbreak12 break12 break11 pulse(0 1 700.10n 2.5p 2.5p 2.5p 100n)
Vbreak13 break13 break12 pulse(0 1 700.11n 2.5p 2.5p 2.5p 100n)
Vbreak14 break14 break13 pulse(0 1 700.12n 2.5p 2.5p 2.5p 100n)
Vbreak15 break15 break14 pulse(0 1 700.13n 2.5p 2.5p 2.5p 100n)
Vbreak16 break16 break15 pulse(0 1 700.14n 2.5p 2.5p 2.5p 100n)
Vbreak17 break17 break16 pulse(0 1 700.15n 2.5p 2.5p 2.5p 100n)
Vbreak18 break18 break17 pulse(0 1 700.16n 2.5p 2.5p 2.5p 100n)
Vbreak19 break19 break18 pulse(0 1 700.17n 2.5p 2.5p 2.5p 100n)
Vbreak20 break20 break19 pulse(0 1 700.18n 2.5p 2.5p 2.5p 100n)
Vbreak21 break21 break20 pulse(0 1 700.19n 2.5p 2.5p 2.5p 100n)
Vbreak22 break22 break21 pulse(0 1 700.20n 2.5p 2.5p 2.5p 100n)
Vbreak23 break23 break22 pulse(0 1 700.21n 2.5p 2.5p 2.5p 100n)
Vbreak24 break24 break23 pulse(0 1 700.22n 2.5p 2.5p 2.5p 100n)
Vbreak25 break25 break24 pulse(0 1 700.23n 2.5p 2.5p 2.5p 100n)
Vbreak26 break26 break25 pulse(0 1 700.24n 2.5p 2.5p 2.5p 100n)
Vbreak27 break27 break26 pulse(0 1 700.25n 2.5p 2.5p 2.5p 100n)
Vbreak28 break28 break27 pulse(0 1 700.26n 2.5p 2.5p 2.5p 100n)
Vbreak29 break29 break28 pulse(0 1 700.27n 2.5p 2.5p 2.5p 100n)
Vbreak30 break30 break29 pulse(0 1 700.28n 2.5p 2.5p 2.5p 100n)
Vbreak31 break31 break30 pulse(0 1 700.29n 2.5p 2.5p 2.5p 100n)
Rbreak break31 0 1k

.options method=trap
.tran 1n 2.3u 0 1n uic

.control
compose codes values 1 2 4 8 16 32 30 63

let worst_err = 0
let worst_mismatch = 0
let worst_leak = 0
let cap_up = 0
let cap_upb = 0
let cap_dn = 0
let cap_dnb = 0
let failed = 0
let icp_30 = 0
let unit_30 = 0
let idle = 0

let block = 0
while block < 8
  let code = codes[block]
  let bit = 0
  let rest = code
  while bit < 6
    let drive = supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    if bit = 0
      alter @vtrim0[pwl] = [ 0 0 100n $&drive ]
    end
    if bit = 1
      alter @vtrim1[pwl] = [ 0 0 100n $&drive ]
    end
    if bit = 2
      alter @vtrim2[pwl] = [ 0 0 100n $&drive ]
    end
    if bit = 3
      alter @vtrim3[pwl] = [ 0 0 100n $&drive ]
    end
    if bit = 4
      alter @vtrim4[pwl] = [ 0 0 100n $&drive ]
    end
    if bit = 5
      alter @vtrim5[pwl] = [ 0 0 100n $&drive ]
    end
    let bit = bit + 1
  end
  run
  if time[length(time) - 1] < 2.299e-6
    echo "cp_tb: the run for code $&code stopped early"
    quit 1
  end

  let up_worst = 0
  let dn_worst = 0
  let level = 0
  while level < 3
    let start = t_start + level * t_segment

    * currents in the last 45 ns of each state
    let t1 = start + 250n
    let t2 = start + 295n
    let i_up = -1e30
    let unit_up = -1e30
    meas tran i_up avg i(vpump) from=$&t1 to=$&t2
    meas tran unit_up avg i(viunit) from=$&t1 to=$&t2
    let t1 = start + 350n
    let t2 = start + 395n
    let i_off = -1e30
    meas tran i_off avg i(vpump) from=$&t1 to=$&t2
    let t1 = start + 450n
    let t2 = start + 495n
    let i_dn = -1e30
    let unit_dn = -1e30
    meas tran i_dn avg i(vpump) from=$&t1 to=$&t2
    meas tran unit_dn avg i(viunit) from=$&t1 to=$&t2
    if (i_up < -1e29) | (i_off < -1e29) | (i_dn < -1e29) | (unit_up <= 0) | (unit_dn <= 0)
      let failed = 1
    end

    * gate charge over the turn-on edges
    let t1 = start + 200n - 50p
    let t2 = start + 201n
    let q_up = 1e30
    let q_upb = 1e30
    meas tran q_up integ i(vqup) from=$&t1 to=$&t2
    meas tran q_upb integ i(vqupb) from=$&t1 to=$&t2
    let t1 = start + 400n - 50p
    let t2 = start + 401n
    let q_dn = 1e30
    let q_dnb = 1e30
    meas tran q_dn integ i(vqdn) from=$&t1 to=$&t2
    meas tran q_dnb integ i(vqdnb) from=$&t1 to=$&t2
    if (abs(q_up) > 1e29) | (abs(q_upb) > 1e29) | (abs(q_dn) > 1e29) | (abs(q_dnb) > 1e29)
      let failed = 1
    end
    if abs(q_up) / supply > cap_up
      let cap_up = abs(q_up) / supply
    end
    if abs(q_upb) / supply > cap_upb
      let cap_upb = abs(q_upb) / supply
    end
    if abs(q_dn) / supply > cap_dn
      let cap_dn = abs(q_dn) / supply
    end
    if abs(q_dnb) / supply > cap_dnb
      let cap_dnb = abs(q_dnb) / supply
    end

    * dn sinks, so its current reads negative at the meter
    let up_err = 100 * (i_up / (code * unit_up) - 1)
    let dn_err = 100 * (-i_dn / (code * unit_dn) - 1)
    let mismatch = 200 * (i_up + i_dn) / (i_up - i_dn)
    if abs(up_err) > abs(up_worst)
      let up_worst = up_err
    end
    if abs(dn_err) > abs(dn_worst)
      let dn_worst = dn_err
    end
    if abs(mismatch) > abs(worst_mismatch)
      let worst_mismatch = mismatch
    end
    if abs(i_off) > abs(worst_leak)
      let worst_leak = i_off
    end
    if (code = 30) & (level = 1)
      let icp_30 = i_up
      let unit_30 = unit_up
      let t1 = start + 550n
      let t2 = start + 595n
      let idle_now = -1e30
      meas tran idle_now avg i(vsupply) from=$&t1 to=$&t2
      if idle_now < -1e29
        let failed = 1
      end
      let idle = idle_now
    end
    let level = level + 1
  end
  echo "up_err_pct_c$&code = $&up_worst"
  echo "dn_err_pct_c$&code = $&dn_worst"
  if abs(up_worst) > abs(worst_err)
    let worst_err = up_worst
  end
  if abs(dn_worst) > abs(worst_err)
    let worst_err = dn_worst
  end
  let block = block + 1
end

if failed = 1
  echo "cp_tb: a measurement failed"
  quit 1
end

let leak_na = 1e9 * worst_leak
let cap_up_ff = 1e15 * cap_up
let cap_upb_ff = 1e15 * cap_upb
let cap_dn_ff = 1e15 * cap_dn
let cap_dnb_ff = 1e15 * cap_dnb
let icp_code30_ua = 1e6 * icp_30
let iunit_ua = 1e6 * unit_30
let supply_idle_ua = 1e6 * idle
echo "current_err_pct = $&worst_err"
echo "mismatch_pct = $&worst_mismatch"
echo "leak_na = $&leak_na"
echo "cap_up_ff = $&cap_up_ff"
echo "cap_upb_ff = $&cap_upb_ff"
echo "cap_dn_ff = $&cap_dn_ff"
echo "cap_dnb_ff = $&cap_dnb_ff"
echo "icp_code30_ua = $&icp_code30_ua"
echo "iunit_ua = $&iunit_ua"
echo "supply_idle_ua = $&supply_idle_ua"

* limits
let missed = 0
if (abs(worst_err) > 5) | (abs(worst_mismatch) > 5) | (abs(leak_na) > 10)
  let missed = 1
end
if (cap_up_ff > 6) | (cap_upb_ff > 6) | (cap_dn_ff > 6) | (cap_dnb_ff > 6)
  let missed = 1
end
if missed = 1
  echo "cp_tb: a limit was missed"
  quit 1
end
echo dogbench: run finished
quit 0
.endc
.end
