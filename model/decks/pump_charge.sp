* pump_charge: sunlift_pump charge per toggle against vout, and held
* ---------------------------------------------------------------------------
* pump_charge.sp  pump alone, phases as clkgen drives them, for model/fit.py
* ---------------------------------------------------------------------------
* vout is held by a stepped source through an ammeter. Each level lasts
* 4 us, because v1 settles over about 2 us after a step, and fit.py averages
* its last 2 us (four periods, eight toggles). Levels 0.0 0.3 0.6 0.9 1.05
* 1.15 1.2 1.25 V end at 32 us; the phases then hold (pa high) with vout at
* 1.2 V until 38 us, and fit.py averages the held back-current over the last
* 3 us. From 38 us the pump is in power-down as in the macro (pd high, both
* phases parked high, vout clamped to 0 V): input current over 40-42 us.
.include corner.spice
.option method=gear

* supply and phases, 1 kOhm as the plate drivers
vvin vin  0 {vdd}
vclk clk  0 pulse(0 1 0 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * (time < 32u ? v(clk) : 1)
bpb  pb_s 0 v = time < 38u ? {vdd} - v(pa_s) : {vdd}
vpd  pd   0 pwl(0 0 38u 0 38.005u {vdd})
rpa  pa_s pa 1k
rpb  pb_s pb 1k

* stepped output through an ammeter
vset vset_n 0 pwl(0 0 4u 0 4.01u 0.3 8u 0.3 8.01u 0.6 12u 0.6 12.01u 0.9 16u 0.9
+                 16.01u 1.05 20u 1.05 20.01u 1.15 24u 1.15 24.01u 1.2 28u 1.2
+                 28.01u 1.25 32u 1.25 32.01u 1.2 38u 1.2 38.1u 0)
vam  vset_n vp 0
xdut vin vp 0 pa pb pd sunlift_pump

.save v(vp) i(vam) i(vvin) i(bpa) i(bpb) v(pa_s) v(pb_s)
.tran 1n 42u
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump_charge.dat v(vp) i(vam) i(vvin) i(bpa) i(bpb) v(pa_s) v(pb_s)
.endc
.end
