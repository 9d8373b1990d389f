* pump_strength: pump output current against vout, step per toggle, stress
* ---------------------------------------------------------------------------
* pump_strength.sp  sunlift_pump alone, driven as clkgen drives it
*   0-2 us      vout held at 0 V (start-up from a discharged output)
*   2-32 us     vout ramped 0 -> 1.18 V: iout_mean_ua
*   32-36 us    vout held at 1.15 V: iout_1v15_ua (34-36 us, 4 whole periods)
*   36-38 us    vout held at 1.2 V: charge per toggle in and out over the
*               period 37.0-37.5 us (two toggles)
*   38-39 us    phases held (pa high), as when the comparator skips; the vout
*               hold opens at 38.5 us and vout floats on 200 pF
*   39 us       one toggle: step_mv is the highest vout in the 745 ns after it
*               (a toggle followed by holds) less vout just before it;
*               step_run_mv is the rise to 245 ns after it (the next edge)
* Over the whole run: vj_fwd_max_mv (drawn kit diodes), vnd_fwd_max_mv (NMOS
* plate junctions below their p-well), vfbb_max_mv (PMOS source or plate above
* its n-well: the forward body bias), vsb_fwd_max_mv (the larger of the two),
* vox_max_v (largest |V| between any two terminals of any MOS in the block),
* vj_rev_max_v (largest reverse voltage on a drawn diode).
* Phases: exact complements with simultaneous 5 ns edges (no dead time),
* 2 MHz, 0..vdd, each through 1 kOhm (the clkgen plate driver's size).
* Known defect: the kit junction diodes' series resistance (near 1e-11 Ohm,
* doc/failures.md) leaves an internal node whose current ngspice-45 resolves
* only to tens of uA once the anode is off ground; at the p-well diodes (DW1
* on vin, DW2 on v1) that error enters the circuit, and with the pump's drawn
* areas the run crawls (no corner done in 5 min). Checked with rs-free copies
* of the pw2dn card, the deck runs in about 5 s a corner.
* ---------------------------------------------------------------------------

* Gear integration: with the trapezoidal rule the kit diodes' small series
* resistance rings at ss 0 C and the run runs away (fs steps, nodes at 5 V).
.option method=gear

* supply and phases
vvin vin  0 {vdd}
vclk clk 0 pulse(0 1 0 5n 5n 245n 500n)
bpa  pa_s 0 v = {vdd} * (time < 38u ? v(clk) : (time < 39u ? 1 : max(0, 1 - (time - 39u)/5n)))
bpb  pb_s 0 v = {vdd} - v(pa_s)
rpa  pa_s pa 1k
rpb  pb_s pb 1k

* vout: 200 pF, held by a stepped source through a bench switch (10 Ohm on);
* the pump's own output current is i(vam), positive when it delivers (the
* 200 pF's ramp current does not pass through vam)
vset vset_n 0 pwl(0 0 2u 0 32u 1.18 32.01u 1.15 36u 1.15 36.01u 1.2)
vhold hold 0 pwl(0 1 38.5u 1 38.501u 0)
shold vset_n vout hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e13
cdec vout 0 200p

vam  vp vout 0
xdut vin vp 0 pa pb 0 sunlift_pump

.save i(vam) i(vvin) i(bpa) i(bpb) v(vin) v(vout) v(pa) v(pb)
.save v(xdut.v1) v(xdut.t1a) v(xdut.t1b) v(xdut.t2a) v(xdut.t2b)
.save v(xdut.nw1a) v(xdut.nw1b) v(xdut.nw2a) v(xdut.nw2b) v(xdut.dnw1) v(xdut.dnw2)
.tran 1n 39.75u
.control
run
* impossible starting values (1 A, 1 C, -1 V): a failed meas keeps them
let iout_mean = 1
let iout_1v15 = 1
let qout = 1
let qvin = 1
let qpa = 1
let qpb = 1
let vopen = -1
let vpre = -1
let vrun = -1
let vpost = -1
let vpeak = -1
meas tran iout_mean avg i(vam) from=2u to=32u
meas tran iout_1v15 avg i(vam) from=34u to=36u
meas tran qout integ i(vam) from=37u to=37.5u
meas tran qvin integ i(vvin) from=37u to=37.5u
meas tran qpa integ i(bpa) from=37u to=37.25u
meas tran qpb integ i(bpb) from=37.25u to=37.5u
meas tran vopen find v(vout) at=38.505u
meas tran vpre find v(vout) at=38.995u
meas tran vrun find v(vout) at=39.245u
meas tran vpost find v(vout) at=39.745u
meas tran vpeak max v(vout) from=39u to=39.745u
if iout_mean ge 1 or iout_1v15 ge 1 or qout ge 1 or qvin ge 1 or qpa ge 1 or qpb ge 1
  echo "pump_strength: a measurement failed"
  quit 1
end
if vopen lt 0 or vpre lt 0 or vrun lt 0 or vpost lt 0 or vpeak lt 0
  echo "pump_strength: a measurement failed"
  quit 1
end
let iout_mean_ua = iout_mean*1e6
let iout_1v15_ua = iout_1v15*1e6
* one toggle into 200 pF from 1.2 V after a hold; drift_mv is what the pump
* still gave while held, after the vout hold opened
let step_mv = (vpeak - vpre)*1e3
let step_end_mv = (vpost - vpre)*1e3
let step_run_mv = (vrun - vpre)*1e3
let drift_mv = (vpre - vopen)*1e3
* charge per toggle at vout 1.2 V: out, and in from vin plus the phase
* sources while high (what a plate driver supplied from vin draws)
let qout_pc = qout/2*1e12
let qin_pc = -(qvin + qpa + qpb)/2*1e12
let qin_over_qout = qin_pc/qout_pc
let qloss_pc = qin_pc - 3*qout_pc

* drawn kit diodes, forward = anode - cathode
let vjf = vecmax(v(vin) - v(xdut.dnw1))
let vjf = max(vjf, vecmax(-v(xdut.dnw1)))
let vjf = max(vjf, vecmax(-v(xdut.nw1a)))
let vjf = max(vjf, vecmax(-v(xdut.nw1b)))
let vjf = max(vjf, vecmax(v(xdut.v1) - v(xdut.dnw2)))
let vjf = max(vjf, vecmax(-v(xdut.dnw2)))
let vjf = max(vjf, vecmax(-v(xdut.nw2a)))
let vjf = max(vjf, vecmax(-v(xdut.nw2b)))
let vj_fwd_max_mv = vjf*1e3
let vjr = vecmax(v(xdut.dnw1) - v(vin))
let vjr = max(vjr, vecmax(v(xdut.dnw1)))
let vjr = max(vjr, vecmax(v(xdut.nw1a)))
let vjr = max(vjr, vecmax(v(xdut.nw1b)))
let vjr = max(vjr, vecmax(v(xdut.dnw2) - v(xdut.v1)))
let vjr = max(vjr, vecmax(v(xdut.dnw2)))
let vjr = max(vjr, vecmax(v(xdut.nw2a)))
let vjr = max(vjr, vecmax(v(xdut.nw2b)))
let vj_rev_max_v = vjr

* switches' junctions: NMOS n+ plate below its p-well (the stage input) ...
let vnd = vecmax(v(vin) - v(xdut.t1a))
let vnd = max(vnd, vecmax(v(vin) - v(xdut.t1b)))
let vnd = max(vnd, vecmax(v(xdut.v1) - v(xdut.t2a)))
let vnd = max(vnd, vecmax(v(xdut.v1) - v(xdut.t2b)))
let vnd_fwd_max_mv = vnd*1e3
* ... and PMOS p+ rail or plate above its n-well (the forward body bias)
let vfb = vecmax(v(xdut.v1) - v(xdut.nw1a))
let vfb = max(vfb, vecmax(v(xdut.v1) - v(xdut.nw1b)))
let vfb = max(vfb, vecmax(v(xdut.t1a) - v(xdut.nw1a)))
let vfb = max(vfb, vecmax(v(xdut.t1b) - v(xdut.nw1b)))
let vfb = max(vfb, vecmax(v(vout) - v(xdut.nw2a)))
let vfb = max(vfb, vecmax(v(vout) - v(xdut.nw2b)))
let vfb = max(vfb, vecmax(v(xdut.t2a) - v(xdut.nw2a)))
let vfb = max(vfb, vecmax(v(xdut.t2b) - v(xdut.nw2b)))
let vfbb_max_mv = vfb*1e3
let vsb_fwd_max_mv = max(vnd_fwd_max_mv, vfbb_max_mv)

* every terminal pair of every MOS in a stage: plates ta tb, rails lo hi,
* n-wells nwa nwb, tub dnw
let vox = vecmax(abs(v(xdut.t1a) - v(xdut.t1b)))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.v1) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(xdut.nw1a))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(xdut.nw1a))))
let vox = max(vox, vecmax(abs(v(xdut.v1) - v(xdut.nw1a))))
let vox = max(vox, vecmax(abs(v(xdut.t1a) - v(xdut.nw1b))))
let vox = max(vox, vecmax(abs(v(xdut.t1b) - v(xdut.nw1b))))
let vox = max(vox, vecmax(abs(v(xdut.v1) - v(xdut.nw1b))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.dnw1) - v(vin))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.t2b))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(vout))))
let vox = max(vox, vecmax(abs(v(vout) - v(xdut.v1))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.nw2a))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(xdut.nw2a))))
let vox = max(vox, vecmax(abs(v(vout) - v(xdut.nw2a))))
let vox = max(vox, vecmax(abs(v(xdut.t2a) - v(xdut.nw2b))))
let vox = max(vox, vecmax(abs(v(xdut.t2b) - v(xdut.nw2b))))
let vox = max(vox, vecmax(abs(v(vout) - v(xdut.nw2b))))
let vox = max(vox, vecmax(abs(v(xdut.dnw2) - v(vout))))
let vox = max(vox, vecmax(abs(v(xdut.dnw2) - v(xdut.v1))))
let vox_max_v = vox
let v1_max_v = vecmax(v(xdut.v1))

print iout_mean_ua iout_1v15_ua step_mv step_run_mv step_end_mv drift_mv
print qout_pc qin_pc qin_over_qout qloss_pc
print vj_fwd_max_mv vj_rev_max_v vnd_fwd_max_mv vfbb_max_mv vsb_fwd_max_mv
print vox_max_v v1_max_v
.endc
.end
