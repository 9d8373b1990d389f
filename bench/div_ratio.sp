* div_ratio.sp  divider ratio, current, step and power-down
vout vout 0 pwl(0 1.2 20u 1.2 20.005u 1.24 40u 1.24)
vpd pd 0 pwl(0 0 40u 0 40.005u {vdd})
x1 vout 0 fb pd sunlift_div
.ic v(fb)=0.6 v(x1.top)=1.2
.tran 20n 60u
.control
run
meas tran fb_dc find v(fb) at=19u
meas tran fb_step find v(fb) at=20.1u
meas tran fb_late find v(fb) at=39u
meas tran idiv avg i(vout) from=10u to=19u
meas tran ipd avg i(vout) from=55u to=60u
let div_ratio = fb_dc/1.2
let step_ratio = (fb_step-fb_dc)/0.04
let settled_ratio = (fb_late-fb_dc)/0.04
let div_i_na = -idiv*1e9
let div_ipd_na = -ipd*1e9
print div_ratio step_ratio settled_ratio div_i_na div_ipd_na
.endc
.end
