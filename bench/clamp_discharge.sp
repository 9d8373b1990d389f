* clamp_discharge.sp  200 pF discharge in power-down, off leakage
vpdsrc pdsrc 0 pwl(0 0 20u 0 20.005u {vdd})
rpd pdsrc pd 1k
vout vsup 0 1.2
sw1 vsup vout hold 0 swmod
vhold hold 0 pwl(0 1 19.99u 1 20u 0)
.model swmod sw vt=0.5 vh=0.1 ron=10 roff=1e12
cdec vout 0 200p
x1 vout 0 pd sunlift_clamp
.ic v(vout)=1.2
.tran 20n 60u
.control
run
meas tran ileak avg i(vout) from=10u to=19u
meas tran t50 when v(vout)=0.05 cross=1
let t_discharge_us = (t50-20.005e-6)*1e6
let clamp_ioff_na = -ileak*1e9
print t_discharge_us clamp_ioff_na
.endc
.end
