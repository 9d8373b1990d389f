* div_split: sunlift_div ratio and current, enabled and in power-down
* ---------------------------------------------------------------------------
* div_split.sp  divider from a 1.2 V source, for model/fit.py
* ---------------------------------------------------------------------------
*   0-20 us   enabled: ratio and current over 10-20 us
*   20-30 us  pd high: current over 25-30 us
.include corner.spice

vout  vout 0 1.2
vpd   pd   0 pwl(0 0 20u 0 20.005u {vdd})
xdiv  vout 0 fb pd sunlift_div
cwfb  fb   0 8f
.ic v(fb)=0.6 v(xdiv.top)=1.2

.tran 20n 30u
.control
save v(vout) v(fb) i(vout)
run
set wr_singlescale
set wr_vecnames
wrdata div_split.dat v(vout) v(fb) i(vout)
.endc
.end
