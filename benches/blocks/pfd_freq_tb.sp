* pfd_freq_tb: mean output with fb 10% slow and 10% fast, 4.8 fF on each output

.include corner.spice
.param mmon=0
.include spice/window.inc
.include cells.spice

.param period=4n
.param edge=25p
.param first=3n
.param tstop=47n

* supply ramp, so the latches start from a real power-up
Vdd vdd 0 pwl(0 0 1n {vdd})

* 250 MHz ref to both copies, fb at 227 MHz to the first and 278 MHz to the second
Vref ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
Vslow slow_src 0 pulse(0 {vdd} {first} {edge} {edge} {1.1*period/2 - edge} {1.1*period})
Vfast fast_src 0 pulse(0 {vdd} {first} {edge} {edge} {0.9*period/2 - edge} {0.9*period})
Rref1 ref_src ref1 200
Rref2 ref_src ref2 200
Rslow slow_src fb1 200
Rfast fast_src fb2 200

Xslow ref1 fb1 up1 upb1 dn1 dnb1 vdd 0 pfd
Xfast ref2 fb2 up2 upb2 dn2 dnb2 vdd 0 pfd

* pump switch and dummy gates
Cup1 up1 0 4.8f
Cupb1 upb1 0 4.8f
Cdn1 dn1 0 4.8f
Cdnb1 dnb1 0 4.8f
Cup2 up2 0 4.8f
Cupb2 upb2 0 4.8f
Cdn2 dn2 0 4.8f
Cdnb2 dnb2 0 4.8f

.options method=trap
.tran 0.5p {tstop} 0 0.5p uic

.control
set noaskquit
run

let tend_run = time[length(time) - 1]
if tend_run < 46.99e-9
  echo "pfd_freq_tb: the run was cut short"
  quit 1
end

* ten reference cycles from the first edge, one full slip of fb against ref
let vsupply = v(vdd)[length(time) - 1]
let up_slow = -1
let dn_slow = -1
let up_fast = -1
let dn_fast = -1
meas tran up_slow avg v(up1) from=3n to=43n
meas tran dn_slow avg v(dn1) from=3n to=43n
meas tran up_fast avg v(up2) from=3n to=43n
meas tran dn_fast avg v(dn2) from=3n to=43n
if (up_slow < 0) | (dn_slow < 0) | (up_fast < 0) | (dn_fast < 0)
  echo "pfd_freq_tb: a measurement failed"
  quit 1
end

let slow_net = (up_slow - dn_slow) / vsupply
let fast_net = (up_fast - dn_fast) / vsupply
echo "slow_fb_net = $&slow_net"
echo "fast_fb_net = $&fast_net"
echo dogbench: run finished
quit 0
.endc
.end
