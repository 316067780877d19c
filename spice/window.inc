* Control window of vctrl, read by every bench
.param vc_lo = 0.34
.param vc_hi = {vdd - 0.15}
.param vc_mid = {(vc_lo + vc_hi) / 2}
