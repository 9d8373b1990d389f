* pump_powerdown: power-down current and the power-down exit of the pump
* ---------------------------------------------------------------------------
* pump_powerdown.sp  sunlift_pump alone, driven as the clkgen interface says
*   0-10 us     power-down: pd high, both phases parked high through the
*               1 kOhm drivers, vout clamped to 0 (10 Ohm bench switch);
*               ipd_na is the current from vin, the phase drivers (fed from
*               vin) and the pd source over 6-10 us
*   10 us       macro pd falls: drivers released, vout clamp opens (200 pF),
*               weak pull-downs (25 uA each) ramp both phases low with the
*               pump's grounds still on
*   13 us       the pump's pd (pdg) falls; vphase_exit_mv is the higher phase
*               then (the interface asks below 50 mV)
*   13.5 us     drivers resume: pa rises alone (one plate lifts), then 2 MHz
* vplate_exit_min_mv, vj_exit_mv: lowest top plate (flying and gate plates)
* and largest forward voltage of any junction of the pump through power-down,
* the exit and the first lift (to 13.75 us); vplate_min_mv, vj_fwd_max_mv: the
* same to the end of the run, which adds the start-up into the discharged
* output; ipull_max_ua: largest pull-down current of one phase.
* ---------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rings on the plate nodes at ss 0 C.
.option method=gear

vvin vin 0 {vdd}
* phase drivers: 1 kOhm from vin-level sources, released 10-13.5 us; the
* ideal release switches stand for clkgen's plate drivers turned off
vclk clk 0 pulse(0 1 13.5u 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * (time < 13.5u ? 1 : v(clk))
bpb  pb_s 0 v = {vdd} * (time < 12u ? 1 : (time < 13.5u ? 0 : 1 - v(clk)))
vdrv drv 0 pwl(0 1 10u 1 10.005u 0 13.5u 0 13.505u 1)
sda  pa_s pa_d drv 0 swdrv
sdb  pb_s pb_d drv 0 swdrv
rpa  pa_d pa 1k
rpb  pb_d pb 1k
.model swdrv sw vt=0.5 vh=0 ron=1 roff=1e13
* weak pull-downs, on 10-13.5 us: the interface's exit ramp, 25 uA a phase.
* Ideal in this block bench only: they stand for clkgen's weak pull-downs,
* which clkgen builds.
* (30 pF from 0.6 V in about 0.7 us at ss 0 C, within the 40 uA allowed at
* ff 70 C), folding to 0 near 0 V; i(vma), i(vmb) are their currents
vpul pul 0 pwl(0 0 10u 0 10.005u 1 13.5u 1 13.505u 0)
vma pa pam 0
vmb pb pbm 0
bpda pam 0 i = 25u * v(pul) * tanh(max(v(pam), 0)/0.05)
bpdb pbm 0 i = 25u * v(pul) * tanh(max(v(pbm), 0)/0.05)
* phase wiring beyond the pump
cwa pa 0 1p
cwb pb 0 1p
* the pump's pd (pdg): high until 13 us, through 1 kOhm
vpd pd_s 0 pwl(0 {vdd} 13u {vdd} 13.005u 0)
rpd pd_s pdp 1k
* vout: clamped to 0 until 10 us, then free on 200 pF
vcl clamp 0 pwl(0 1 10u 1 10.005u 0)
scl vout 0 clamp 0 swdrv
cdec vout 0 200p
xdut vin vout 0 pa pb pdp sunlift_pump

.save i(vvin) i(bpa) i(bpb) i(vpd) i(vma) i(vmb) v(vin) v(vout) v(pa) v(pb) v(pdp)
.save v(xdut.dnw1) v(xdut.dnw2) v(xdut.g1a) v(xdut.g1b) v(xdut.g2a) v(xdut.g2b) v(xdut.nw2a) v(xdut.nw2b) v(xdut.pw1a) v(xdut.pw1b) v(xdut.pw2a) v(xdut.pw2b) v(xdut.t1a) v(xdut.t1b) v(xdut.t2a) v(xdut.t2b) v(xdut.v1) v(xdut.pg2a) v(xdut.pg2b) v(xdut.pj1a) v(xdut.pj1b) v(xdut.n1a) v(xdut.n1b)
.tran 1n 16u
.control
run
* impossible starting values: a failed meas keeps them
let iv = 1
let ia = 1
let ib = 1
let ip = 1
let vpa = -1
let vpb = -1
meas tran iv avg i(vvin) from=6u to=10u
meas tran ia avg i(bpa) from=6u to=10u
meas tran ib avg i(bpb) from=6u to=10u
meas tran ip avg i(vpd) from=6u to=10u
meas tran vpa find v(pa) at=13u
meas tran vpb find v(pb) at=13u
if iv ge 1 or ia ge 1 or ib ge 1 or ip ge 1 or vpa lt 0 or vpb lt 0
  echo "pump_powerdown: a measurement failed"
  quit 1
end
let ipd_na = -(iv + ia + ib + ip)*1e9
let vphase_exit_mv = max(vpa, vpb)*1e3
let ipull_max_ua = max(vecmax(i(vma)), vecmax(i(vmb)))*1e6

* lowest top plate through the exit (10-16 us)
let tsel = time ge 10u
let vpl = 1
let vpl = min(vpl, vecmin(v(xdut.t1a) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.t1b) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.t2a) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.t2b) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.g1a) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.g1b) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.g2a) + 9*(1 - tsel)))
let vpl = min(vpl, vecmin(v(xdut.g2b) + 9*(1 - tsel)))
let vplate_min_mv = vpl*1e3
* the same over the exit and the first lift alone (10-13.75 us)
let wexit = time le 13.75u
let vpe = 1
let vpe = min(vpe, vecmin(v(xdut.t1a) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.t1b) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.t2a) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.t2b) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.g1a) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.g1b) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.g2a) + 9*(1 - tsel*wexit)))
let vpe = min(vpe, vecmin(v(xdut.g2b) + 9*(1 - tsel*wexit)))
let vplate_exit_min_mv = vpe*1e3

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
* the same up to 13.75 us: power-down, the exit and the first lift
let vje = -1
let vje = max(vje, vecmax(v(xdut.pw1a) - v(xdut.t1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1a) - v(vin) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.g1a) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.pw1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.t1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.t1a) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.v1) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1a) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1b) - v(xdut.t1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1b) - v(vin) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.g1b) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.pw1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.t1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.t1b) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.v1) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1b) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.v1) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(vin) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1a) - v(xdut.n1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.n1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw1b) - v(xdut.n1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.n1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1a) - v(xdut.g1a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1a) - 0 - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1a) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1b) - v(xdut.g1b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1b) - 0 - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pj1b) - v(xdut.dnw1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2a) - v(xdut.t2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2a) - v(xdut.v1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2a) - v(xdut.g2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2a) - v(xdut.pw2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2a) - v(xdut.t2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2a) - v(xdut.g2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.t2a) - v(xdut.nw2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(vout) - v(xdut.nw2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2a) - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.nw2a) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2b) - v(xdut.t2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2b) - v(xdut.v1) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2b) - v(xdut.g2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2b) - v(xdut.pw2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2b) - v(xdut.t2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2b) - v(xdut.g2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.t2b) - v(xdut.nw2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(vout) - v(xdut.nw2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pw2b) - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.nw2b) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(vout) - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.v1) - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(0 - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2a) - 0 - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2a) - v(xdut.dnw2) - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2b) - 0 - 9*(1 - wexit)))
let vje = max(vje, vecmax(v(xdut.pg2b) - v(xdut.dnw2) - 9*(1 - wexit)))
let vj_exit_mv = vje*1e3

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
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1a))))
let vox = max(vox, vecmax(abs(0 - v(pdp))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1a))))
let vox = max(vox, vecmax(abs(v(xdut.g1a) - v(pdp))))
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
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw1b))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(pdp))))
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
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.g2a) - v(pdp))))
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
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(0 - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.g2b) - v(pdp))))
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
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pj1a))))
let vox = max(vox, vecmax(abs(v(xdut.pj1b) - v(xdut.g1b))))
let vox = max(vox, vecmax(abs(v(xdut.pj1b))))
let vox = max(vox, vecmax(abs(v(xdut.g1b) - v(xdut.dnw1))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pj1b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.t2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.g2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a) - v(xdut.pw2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2a))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pg2a))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.g2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b) - v(xdut.pw2b))))
let vox = max(vox, vecmax(abs(v(xdut.pg2b))))
let vox = max(vox, vecmax(abs(v(pdp) - v(xdut.pg2b))))
let vox_max_v = vox

print ipd_na ipull_max_ua vphase_exit_mv vplate_exit_min_mv vj_exit_mv
print vplate_min_mv vj_fwd_max_mv vox_max_v
.endc
.end
