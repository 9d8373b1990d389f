* clamp discharge test
.include build/xschem/sunlift_clamp.spice
vpd pd 0 {vdd}
c1 vout 0 200p ic=1.2
x1 vout 0 pd sunlift_clamp
.tran 0.1u 20u uic
.control
run
meas tran v20 find v(vout) at=20u
.endc
.end
