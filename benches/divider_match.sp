orange-lift divider_match: the feedback divider's ratio under mismatch, as an error on VOUT
* VOUT forced to 2.5 V; VFB read at the operating point. The loop holds VFB at VREF = 0.8 V, so
* the output it regulates to is 0.8 V x 2.5 V / VFB. vout_err_mv is that output less 2.5 V.
Vout   vout 0 2.5
Xdiv   vout vfb 0 divider
.control
set num_threads=1
op
let vout_reg = 0.8 * 2.5 / v(vfb)
let vout_err_mv = 1000 * (vout_reg - 2.5)
print vout_err_mv
.endc
.end
