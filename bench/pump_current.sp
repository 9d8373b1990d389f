* pump_current: output current of the pump core at vout 1.15 V
* ---------------------------------------------------------------------------
* pump_current.sp  sunlift_pump alone, its drawn well junctions tied on
*   0-1 us      vout held at 0
*   1-7 us      vout ramped 0 -> 1.15 V
*   7-11 us     vout held at 1.15 V: iout_1v15_ua over 9-11 us (4 periods)
* Phases as pump_strength.sp makes them (the clock generator's interface):
* plate edges about 40 ns at 0 C and 15 ns above through 150 Ohm, 10 ns of
* pa-pb skew of both signs, ga/gb break before make with a dead time of one
* plate edge, through 1 kOhm. Magic extracts no well
* junction: the drawn ones (build/layout/sunlift_pump.junctions.spice,
* written with the layout) are tied to the cell's inner nets by name.
* ---------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rings on the kit diodes at ss 0 C
.option method=gear
.include $ROOT/build/layout/sunlift_pump.junctions.spice

* supply and phases
vvin vin 0 {vdd}
.param th=250n tp=500n sk=10n te=4n
* plate ramp (48 / 12 ns through 150 Ohm into 31 pF: a 10-90 % edge of about
* 40 / 15 ns) and dead time (40 / 15 ns): the first at 0 C (ss corner), the
* second at 25 and 70 C
.param trs=48n trf=12n dts=40n dtf=15n

* plate waves (1 = high), side A active first; an early and a late (skewed)
* copy at each edge rate; gate waves (1 = high = that side's PMOS off)
vpaes pae_s 0 pulse(1 0 {th} {trs} {trs} {th-trs} {tp})
vpals pal_s 0 pulse(1 0 {th+sk} {trs} {trs} {th-trs} {tp})
vpbes pbe_s 0 pulse(0 1 {th} {trs} {trs} {th-trs} {tp})
vpbls pbl_s 0 pulse(0 1 {th+sk} {trs} {trs} {th-trs} {tp})
vgas  gaw_s 0 pulse(0 1 {th-5n-te/2} {te} {te} {th+dts-te} {tp})
vgbs  gbw_s 0 pulse(1 0 {th-5n-te/2+dts} {te} {te} {th-dts-te} {tp})
vpaef pae_f 0 pulse(1 0 {th} {trf} {trf} {th-trf} {tp})
vpalf pal_f 0 pulse(1 0 {th+sk} {trf} {trf} {th-trf} {tp})
vpbef pbe_f 0 pulse(0 1 {th} {trf} {trf} {th-trf} {tp})
vpblf pbl_f 0 pulse(0 1 {th+sk} {trf} {trf} {th-trf} {tp})
vgaf  gaw_f 0 pulse(0 1 {th-5n-te/2} {te} {te} {th+dtf-te} {tp})
vgbf  gbw_f 0 pulse(1 0 {th-5n-te/2+dtf} {te} {te} {th-dtf-te} {tp})
* edge rate by temperature; skew sign: pb late in even microseconds
* (from 125 ns), pa late in odd ones
bslow slow 0 v = temper < 10 ? 1 : 0
bsg   sg   0 v = (floor((time - 125n)/1u) - 2*floor((time - 125n)/2u)) < 0.5 ? 1 : 0
bpaw  paw 0 v = v(slow) * (v(sg) > 0.5 ? v(pae_s) : v(pal_s)) + (1 - v(slow)) * (v(sg) > 0.5 ? v(pae_f) : v(pal_f))
bpbw  pbw 0 v = v(slow) * (v(sg) > 0.5 ? v(pbl_s) : v(pbe_s)) + (1 - v(slow)) * (v(sg) > 0.5 ? v(pbl_f) : v(pbe_f))
bgaw  gaw 0 v = v(slow) * v(gaw_s) + (1 - v(slow)) * v(gaw_f)
bgbw  gbw 0 v = v(slow) * v(gbw_s) + (1 - v(slow)) * v(gbw_f)
bpa  pa_s 0 v = {vdd} * v(paw)
bpb  pb_s 0 v = {vdd} * v(pbw)
bga  ga_s 0 v = {vdd} * v(gaw)
bgb  gb_s 0 v = {vdd} * v(gbw)
rpa  pa_s pa 150
rpb  pb_s pb 150
rga  ga_s ga 1k
rgb  gb_s gb 1k

* vout held by a source; i(vam) is the pump's output current, positive out
vout vout 0 pwl(0 0 1u 0 7u 1.15)
vam  vp vout 0
xdut vin vp 0 pa pb ga gb 0 sunlift_pump
* the drawn junctions' subcircuit (written with the layout) lists its nets;
* this line must name them in its order
xjunctions 0 vin xdut.pw1 xdut.pw2 xdut.nw1a xdut.nw1b xdut.nw2a xdut.nw2b
+ xdut.dnw1 xdut.dnw2 xdut.pgt2a xdut.pgt2b xdut.pgv1 sunlift_pump_junctions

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
