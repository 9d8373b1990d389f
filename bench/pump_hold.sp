* pump_hold: back-current of the pump from vout while the phases are held
* ---------------------------------------------------------------------------
* pump_hold.sp  sunlift_pump alone, driven as clkgen drives it
*   0-6 us      vout held at 1.2 V, phases toggling at 2 MHz (regulation)
*   6-16 us     phases held (pa high, pb low), as when the comparator skips
* iback_na: current from vout into the pump over 12-16 us (positive = the
* pump takes charge back from vout); iin_hold_na: vin current over the same
* window. The held state with pb high is the mirror image (every A device has
* its B twin). vj_fwd_max_mv: largest forward voltage of any junction of the
* pump over the whole run; vox_max_v: largest voltage across any MOS.
* Phases: exact complements, simultaneous 5 ns edges, 0..vdd, through 1 kOhm.
* ---------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rings on the plate nodes at ss 0 C.
.option method=gear

vvin vin 0 {vdd}
vclk clk 0 pulse(0 1 0 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * (time < 6u ? v(clk) : 1)
bpb  pb_s 0 v = {vdd} - v(pa_s)
rpa  pa_s pa 1k
rpb  pb_s pb 1k

* vout held at 1.2 V; i(vam) is the pump's output current
vset vp 0 1.2
vam  vp vout 0
cdec vout 0 200p
xdut vin vout 0 pa pb 0 sunlift_pump

.save i(vam) i(vvin) v(vin) v(vout) v(pa) v(pb)
.save v(xdut.dnw1) v(xdut.dnw2) v(xdut.g1a) v(xdut.g1b) v(xdut.g2a) v(xdut.g2b) v(xdut.nw2a) v(xdut.nw2b) v(xdut.pw1a) v(xdut.pw1b) v(xdut.pw2a) v(xdut.pw2b) v(xdut.t1a) v(xdut.t1b) v(xdut.t2a) v(xdut.t2b) v(xdut.v1) v(xdut.pg2a) v(xdut.pg2b) v(xdut.pj1a) v(xdut.pj1b) v(xdut.n1a) v(xdut.n1b)
.tran 1n 16u
.control
run
* impossible starting values: a failed meas keeps them
let iback = 1
let iin = 1
meas tran iback avg i(vam) from=12u to=16u
meas tran iin avg i(vvin) from=12u to=16u
if iback ge 1 or iin ge 1
  echo "pump_hold: a measurement failed"
  quit 1
end
* vam's current is positive into vout's side when the pump draws from vout
let iback_na = iback*1e9
let iin_hold_na = -iin*1e9

* every junction: each switch's source, drain and well junctions and the
* drawn kit diodes; forward = anode - cathode
let vj = -1
let vj = max(vj, vecmax(v(xdut.pw1a) - v(xdut.t1a)))
let vj = max(vj, vecmax(v(xdut.pw1a) - v(vin)))
let vj = max(vj, vecmax(v(xdut.g1a) - v(xdut.dnw1)))
let vj = max(vj, vecmax(0 - v(xdut.pw1a)))
let vj = max(vj, vecmax(0 - v(xdut.t1a)))
let vj = max(vj, vecmax(v(xdut.t1a) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.v1) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pw1a) - v(xdut.dnw1)))
let vj = max(vj, vecmax(0 - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pw1b) - v(xdut.t1b)))
let vj = max(vj, vecmax(v(xdut.pw1b) - v(vin)))
let vj = max(vj, vecmax(v(xdut.g1b) - v(xdut.dnw1)))
let vj = max(vj, vecmax(0 - v(xdut.pw1b)))
let vj = max(vj, vecmax(0 - v(xdut.t1b)))
let vj = max(vj, vecmax(v(xdut.t1b) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.v1) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pw1b) - v(xdut.dnw1)))
let vj = max(vj, vecmax(0 - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.v1) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(vin) - v(xdut.dnw1)))
let vj = max(vj, vecmax(0 - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pw1a) - v(xdut.n1a)))
let vj = max(vj, vecmax(0 - v(xdut.n1a)))
let vj = max(vj, vecmax(v(xdut.pw1b) - v(xdut.n1b)))
let vj = max(vj, vecmax(0 - v(xdut.n1b)))
let vj = max(vj, vecmax(v(xdut.pj1a) - v(xdut.g1a)))
let vj = max(vj, vecmax(v(xdut.pj1a) - 0))
let vj = max(vj, vecmax(v(xdut.pj1a) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pj1b) - v(xdut.g1b)))
let vj = max(vj, vecmax(v(xdut.pj1b) - 0))
let vj = max(vj, vecmax(v(xdut.pj1b) - v(xdut.dnw1)))
let vj = max(vj, vecmax(v(xdut.pw2a) - v(xdut.t2a)))
let vj = max(vj, vecmax(v(xdut.pw2a) - v(xdut.v1)))
let vj = max(vj, vecmax(v(xdut.pw2a) - v(xdut.g2a)))
let vj = max(vj, vecmax(v(xdut.pg2a) - v(xdut.pw2a)))
let vj = max(vj, vecmax(v(xdut.pg2a) - v(xdut.t2a)))
let vj = max(vj, vecmax(v(xdut.pg2a) - v(xdut.g2a)))
let vj = max(vj, vecmax(v(xdut.t2a) - v(xdut.nw2a)))
let vj = max(vj, vecmax(v(vout) - v(xdut.nw2a)))
let vj = max(vj, vecmax(v(xdut.pw2a) - v(xdut.dnw2)))
let vj = max(vj, vecmax(0 - v(xdut.nw2a)))
let vj = max(vj, vecmax(v(xdut.pw2b) - v(xdut.t2b)))
let vj = max(vj, vecmax(v(xdut.pw2b) - v(xdut.v1)))
let vj = max(vj, vecmax(v(xdut.pw2b) - v(xdut.g2b)))
let vj = max(vj, vecmax(v(xdut.pg2b) - v(xdut.pw2b)))
let vj = max(vj, vecmax(v(xdut.pg2b) - v(xdut.t2b)))
let vj = max(vj, vecmax(v(xdut.pg2b) - v(xdut.g2b)))
let vj = max(vj, vecmax(v(xdut.t2b) - v(xdut.nw2b)))
let vj = max(vj, vecmax(v(vout) - v(xdut.nw2b)))
let vj = max(vj, vecmax(v(xdut.pw2b) - v(xdut.dnw2)))
let vj = max(vj, vecmax(0 - v(xdut.nw2b)))
let vj = max(vj, vecmax(v(vout) - v(xdut.dnw2)))
let vj = max(vj, vecmax(v(xdut.v1) - v(xdut.dnw2)))
let vj = max(vj, vecmax(0 - v(xdut.dnw2)))
let vj = max(vj, vecmax(v(xdut.pg2a) - 0))
let vj = max(vj, vecmax(v(xdut.pg2a) - v(xdut.dnw2)))
let vj = max(vj, vecmax(v(xdut.pg2b) - 0))
let vj = max(vj, vecmax(v(xdut.pg2b) - v(xdut.dnw2)))
let vj_fwd_max_mv = vj*1e3

* every terminal pair of every MOS in the block
let vox = 0
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.pw1a) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.pw1a) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.pw1a) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.dnw1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.g1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - 0)))
let vox = max(vox, vecmax(abs(0 - v(xdut.g1a))))
let vox = max(vox, vecmax(abs(v(xdut.pw1b) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.pw1b) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.pw1b) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.dnw1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - 0)))
let vox = max(vox, vecmax(abs(0 - v(xdut.g1b))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.v1) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.pw2a) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.pw2a) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.pw2a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.nw2a) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(xdut.nw2a))))
let vox = max(vox, vecmax(abs(v(xdut.nw2a) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.g2b))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - 0)))
let vox = max(vox, vecmax(abs(0 - v(xdut.g2a))))
let vox = max(vox, vecmax(abs(v(xdut.pw2b) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.pw2b) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.pw2b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.nw2b) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.nw2b))))
let vox = max(vox, vecmax(abs(v(xdut.nw2b) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - 0)))
let vox = max(vox, vecmax(abs(0 - v(xdut.g2b))))
let vox = max(vox, vecmax(abs(v(xdut.dnw2) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.dnw2) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.v1) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.n1a) - v(xdut.n1b))))
let vox = max(vox, vecmax(abs(v(xdut.n1a) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.n1a) - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(v(xdut.n1a) - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(v(xdut.n1a) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.n1a))))
let vox = max(vox, vecmax(abs(v(xdut.n1b) - v(xdut.n1a))))
let vox = max(vox, vecmax(abs(v(xdut.n1b) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.n1b) - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(v(xdut.n1b) - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(v(xdut.n1b) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.n1b))))
let vox = max(vox, vecmax(abs(v(xdut.pj1a) - v(xdut.g1a))))
let vox = max(vox, vecmax(abs(v(xdut.pj1a))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(xdut.dnw1))))
let vox = max(vox, vecmax(abs(v(xdut.pj1b) - v(xdut.g1b))))
let vox = max(vox, vecmax(abs(v(xdut.pj1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.dnw1))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.g2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.g2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b))))
let vox_max_v = vox

print iback_na iin_hold_na vj_fwd_max_mv vox_max_v
.endc
.end
