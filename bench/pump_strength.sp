* pump_strength: pump output current against vout
* ---------------------------------------------------------------------------
* pump_strength.sp  output current over 0-1.18 V and at 1.15 V
* ---------------------------------------------------------------------------

* supply and phases
vvin vin 0 {vdd}
vpa  pa_s 0 pulse(0 {vdd} 5n 5n 5n 235n 500n)
vpb  pb_s 0 pulse(0 {vdd} 255n 5n 5n 235n 500n)
rpa  pa_s pa 2k
rpb  pb_s pb 2k

* vout held by a ramped source through 10 Ohm
vset vset_n 0 pwl(0 0 2u 0 32u 1.18 32.01u 1.15 37u 1.15)
rset vout vset_n 10
cdec vout 0 200p

xdut vin vout 0 pa pb 0 sunlift_pump

.save i(vset)
.tran 1n 37u
.control
run
meas tran iout_mean avg i(vset) from=2u to=32u
meas tran iout_1v15 avg i(vset) from=34u to=37u
let iout_mean_ua = iout_mean*1e6
let iout_1v15_ua = iout_1v15*1e6
echo "iout_mean_ua = $&iout_mean_ua"
echo "iout_1v15_ua = $&iout_1v15_ua"
.endc
.end
