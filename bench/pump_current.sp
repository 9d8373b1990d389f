* pump_current: output current of the pump core at vout 1.15 V
* ---------------------------------------------------------------------------
* pump_current.sp  sunlift_pump alone, its drawn well junctions tied on
*   0-1 us      vout held at 0
*   1-7 us      vout ramped 0 -> 1.15 V
*   7-11 us     vout held at 1.15 V: iout_1v15_ua over 9-11 us (4 periods)
* Phases: exact complements, simultaneous 5 ns edges, 2 MHz, 0..vdd, each
* through 1 kOhm (the clkgen plate driver's size). Magic extracts no well
* junction: the drawn ones (build/layout/sunlift_pump.junctions.spice,
* written with the layout) are tied to the cell's inner nets by name.
* ---------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rings on the kit diodes at ss 0 C
.option method=gear
.include $ROOT/build/layout/sunlift_pump.junctions.spice

* supply and phases
vvin vin 0 {vdd}
vclk clk 0 pulse(0 1 0 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * v(clk)
bpb  pb_s 0 v = {vdd} - v(pa_s)
rpa  pa_s pa 1k
rpb  pb_s pb 1k

* vout held by a source; i(vam) is the pump's output current, positive out
vout vout 0 pwl(0 0 1u 0 7u 1.15)
vam  vp vout 0
xdut vin vp 0 pa pb 0 sunlift_pump
xjunctions 0 xdut.pw1 xdut.v1 xdut.nw1a xdut.nw1b xdut.nw2a xdut.nw2b
+ xdut.dnw1 xdut.dnw2 sunlift_pump_junctions

.save i(vam) v(vin) v(vout) v(pa) v(pb) v(xdut.v1)
.tran 1n 11u
.control
run
* impossible starting value (1 A): a failed meas keeps it
let iout_1v15 = 1
let v1_mean = -1
meas tran iout_1v15 avg i(vam) from=9u to=11u
meas tran v1_mean avg v(xdut.v1) from=9u to=11u
if iout_1v15 ge 1 or v1_mean lt 0
  echo "pump_current: a measurement failed"
  quit 1
end
let iout_1v15_ua = iout_1v15*1e6
print iout_1v15_ua v1_mean
.endc
.end
