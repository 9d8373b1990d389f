* pump_hold.sp  current the pump takes back from vout while the phases are held
* ---------------------------------------------------------------------------
* The pump runs for 6 us into vout held at 1.2 V, then the phases hold (pa
* high), as when the comparator skips; the back-current from vout and the
* input current are averaged over 12-16 us.
* ---------------------------------------------------------------------------
.option method=gear

* supply and phases, 1 kOhm as the plate drivers
vvin vin 0 {vdd}
vclk clk 0 pulse(0 1 0 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * (time < 6u ? v(clk) : 1)
bpb  pb_s 0 v = {vdd} - v(pa_s)
rpa  pa_s pa 1k
rpb  pb_s pb 1k

* vout held at 1.2 V through an ammeter
vset vp 0 1.2
vam  vp vout 0
cdec vout 0 200p
xdut vin vout 0 pa pb 0 sunlift_pump

.save i(vam) i(vvin) v(vout) v(pa) v(pb)
.tran 1n 16u
.control
run
let iback = 1
let iin = 1
meas tran iback avg i(vam) from=12u to=16u
meas tran iin avg i(vvin) from=12u to=16u
if iback ge 1 or iin ge 1
  echo "pump_hold: a measurement failed"
  quit 1
end
let iback_na = iback*1e9
let iin_hold_na = -iin*1e9
print iback_na iin_hold_na
.endc
.end
