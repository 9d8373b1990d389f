* pump_strength: pump output current against vout, step per toggle, junctions a mode
* ---------------------------------------------------------------------------
* pump_strength.sp  sunlift_pump driven by sunlift_clkgen's own drivers
*   0-1 us        pd high (pdg, plates and gate phases parked high); pd falls
*                 at 1 us and the exit sequence runs (about 7.5 us); vout
*                 held at 0 V
*   1-48.2 us     pg low: clkgen toggles the phases on every clk edge
*   12-42 us      vout ramped 0 -> 1.18 V: iout_mean_ua
*   42-46 us      vout held at 1.15 V: iout_1v15_ua (44-46 us, 4 whole periods)
*   46-48.2 us    vout held at 1.2 V: charge per toggle in and out over
*                 46.625-47.625 us (four toggles); the input is the pump's vin
*                 and all of clkgen's (its drivers and logic)
*   48.2 us       pg rises: a decision on every edge, answered hi (hold) by a
*                 stand-in comparator 30 ns after cmp; the vout hold opens at
*                 48.5 us and vout floats on 200 pF
*   49.25 us      the decision on this edge is answered lo: one toggle, then
*                 holds: step_mv is the highest vout in the 745 ns after the
*                 edge less vout just before it; step_run_mv the rise to 495
*                 ns after it (the next edge but one: at ss 0 C the toggle
*                 lands after the next edge)
* Junctions, forward (anode above cathode), over every source, drain, well and
* tub junction of the block and its drawn diodes, a mode each: vj_start_mv
* (1-42 us: the exit and from a discharged output up the ramp), vj_run_mv
* (42-48.2 us and from 49.25 us), vj_hold_mv (48.2-49.25 us).
* vox_max_v: largest voltage between two terminals of any MOS of the block.
* clk 2 MHz 0..vdd, 5 ns edges through 1 kOhm; plate and gate phases are
* clkgen's, loaded by the pump and the top's wire loads.
* ---------------------------------------------------------------------------

* Gear integration: with the trapezoidal rule the kit diodes' small series
* resistance rings at ss 0 C and the run runs away (fs steps, nodes at 5 V).
.option method=gear

* supplies (the pump's vin apart from clkgen's), clock, power-down, pg
vvin  vin    0 {vdd}
vvinc vinc   0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds    0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd   pds    pd  1k
vpg   pgs    0 pwl(0 0 48.2u 0 48.205u {vdd})
rpg   pgs    pg  1k

* comparator stand-in: while cmp is high a ramp charges and the wanted result
* rises 30 ns after cmp; want = 1 for hi, 0 for lo (the decision at 49.25 us)
vwant want   0 pwl(0 1 49.2u 1 49.201u 0 49.4u 0 49.401u 1)
bx    0 ramp i = v(cmp) > {vdd/2} ? 3.33e-6 : -v(ramp)*1e-3
cx    ramp   0 1p
bhi   his    0 v = {vdd} * (v(want) > 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
blo   los    0 v = {vdd} * (v(want) < 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
rhi   his    hi 1k
rlo   los    lo 1k
chi   hi     0 10f
clo   lo     0 10f
ccmp  cmp    0 15f
ccmpb cmpb   0 15f

* vout: 200 pF, held by a stepped source through a bench switch (10 Ohm on);
* the pump's own output current is i(vam), positive when it delivers (the
* 200 pF's ramp current does not pass through vam)
vset vset_n 0 pwl(0 0 12u 0 42u 1.18 42.01u 1.15 46u 1.15 46.01u 1.2)
vhold hold 0 pwl(0 1 48.5u 1 48.501u 0)
shold vset_n vout hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e13
cdec vout 0 200p

vam  vp vout 0
xclk vinc vout 0 clk pd hi lo pg pa pb ga gb pdg cmp cmpb sunlift_clkgen
xdut vin vp 0 pa pb ga gb pdg sunlift_pump
* the top's wire loads on the phases
cwpa pa 0 1.55p
cwpb pb 0 1.55p
cwga ga 0 60f
cwgb gb 0 60f

.tran 1n 50u
.control
run
* impossible starting values (1 A, 1 C, -1 V): a failed meas keeps them
let iout_mean = 1
let iout_1v15 = 1
let qout = 1
let qvin = 1
let qclk = 1
let vopen = -1
let vpre = -1
let vrun = -1
let vpost = -1
let vpeak = -1
let t10 = -1
let t90 = -1
meas tran iout_mean avg i(vam) from=12u to=42u
meas tran iout_1v15 avg i(vam) from=44u to=46u
meas tran qout integ i(vam) from=46.625u to=47.625u
meas tran qvin integ i(vvin) from=46.625u to=47.625u
meas tran qclk integ i(vvinc) from=46.625u to=47.625u
meas tran vopen find v(vout) at=48.505u
meas tran vpre find v(vout) at=49.245u
meas tran vrun find v(vout) at=49.745u
meas tran vpost find v(vout) at=49.995u
meas tran vpeak max v(vout) from=49.25u to=49.995u
let a90 = 0.9*v(vin)[0]
let a10 = 0.1*v(vin)[0]
meas tran t10 when v(pa)=$&a90 fall=1 td=46.5u
meas tran t90 when v(pa)=$&a10 fall=1 td=46.5u
if iout_mean ge 1 or iout_1v15 ge 1 or qout ge 1 or qvin ge 1 or qclk ge 1
  echo "pump_strength: a measurement failed"
  quit 1
end
if t10 lt 0 or t90 lt 0 or vopen lt 0 or vpre lt 0 or vrun lt 0 or vpost lt 0 or vpeak lt 0
  echo "pump_strength: a measurement failed"
  quit 1
end
let iout_mean_ua = iout_mean*1e6
let iout_1v15_ua = iout_1v15*1e6
let pa_edge_ns = (t90 - t10)*1e9
* one toggle into 200 pF from 1.2 V after a hold; drift_mv is what the pump
* still gave while held, after the vout hold opened
let step_mv = (vpeak - vpre)*1e3
let step_end_mv = (vpost - vpre)*1e3
let step_run_mv = (vrun - vpre)*1e3
let drift_mv = (vpre - vopen)*1e3
* charge per toggle at vout 1.2 V (four toggles): out, and in from the pump's
* vin and all of clkgen's supply
let qout_pc = qout/4*1e12
let qin_pc = -(qvin + qclk)/4*1e12
let qclk_pc = -qclk/4*1e12
let qin_over_qout = qin_pc/qout_pc
let qloss_pc = qin_pc - 3*qout_pc

* ---- generated by gen_pump.py: junctions and oxide ----
let vjvec = -9*(time ge 0)
let vjx = v(xdut.pw1) - v(xdut.t1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw1) - v(vin)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.t1a) - v(xdut.nw1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.v1) - v(xdut.nw1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw1) - v(xdut.g1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.g1a) - v(xdut.ng1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.vh1) - v(xdut.ng1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(vin)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.g1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.dnw1) - v(xdut.nw1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.rs1a) - v(xdut.nw1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.t1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw1) - v(xdut.t1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.t1b) - v(xdut.nw1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.v1) - v(xdut.nw1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw1) - v(xdut.g1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.g1b) - v(xdut.ng1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.g1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.dnw1) - v(xdut.nw1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.rs1b) - v(xdut.nw1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.t1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vin) - v(xdut.dnw1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.v1) - v(xdut.dnw1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.v1) - v(xdut.vh1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vp) - v(xdut.vh1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.t2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.v1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.t2a) - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vp) - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.g2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.g2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.dnw2) - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.rs2a) - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2a) - v(xdut.t2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2a) - 0
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.t2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.t2b) - v(xdut.nw2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vp) - v(xdut.nw2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.g2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.g2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.dnw2) - v(xdut.nw2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.rs2b) - v(xdut.nw2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2b) - v(xdut.t2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2b) - 0
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.v1) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vp) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgv1) - v(xdut.v1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgv1) - 0
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.pw1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pdb) - v(vin)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.pdb)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.nw1a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.nw1b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw1) - v(xdut.dnw1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.dnw1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.ng1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.vh1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2a) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgt2b) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.nw2b)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = 0 - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pgv1) - v(xdut.dnw2)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vplate = v(xdut.t1a)
let vpx = v(xdut.t1b)
let vplate = (vplate + vpx - abs(vplate - vpx))/2
let vpx = v(xdut.t2a)
let vplate = (vplate + vpx - abs(vplate - vpx))/2
let vpx = v(xdut.t2b)
let vplate = (vplate + vpx - abs(vplate - vpx))/2
let vpx = v(xdut.v1)
let vplate = (vplate + vpx - abs(vplate - vpx))/2
let vox_max_v = 0
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1b) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.nw1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.g1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.pw1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.pw1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.vh1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.ng1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.vh1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.ng1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.ng1) - v(xdut.vh1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pdb) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(vin) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pdb) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.nw1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(xdut.rs1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1a) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.rs1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1a) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(pdg))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.nw1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.nw1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(xdut.rs1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1b) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.rs1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1b) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(pdg))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.vh1) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(xdut.vh1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.nw2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.g2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.pw2))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.pw2))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.g2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1b) - v(xdut.pw2))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.nw2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.rs2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.rs2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(pdg))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.pgt2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.nw2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.g2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g1a) - v(xdut.pw2))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.nw2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.rs2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2b) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.rs2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(pdg))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.pgt2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.pgv1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.pw1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdg) - v(vin))))
* ---- end of generated lines ----
* junction maxima a mode (vjvec: the largest forward junction at each point)
let mstart = (time ge 1u) * (time lt 42u)
let mhold = (time ge 48.2u) * (time lt 49.25u)
let mrun = (time ge 42u) * (1 - mhold)
let vj_start_mv = vecmax(vjvec*mstart - 9*(1 - mstart))*1e3
let vj_run_mv = vecmax(vjvec*mrun - 9*(1 - mrun))*1e3
let vj_hold_mv = vecmax(vjvec*mhold - 9*(1 - mhold))*1e3
let v1_max_v = vecmax(v(xdut.v1))

print iout_mean_ua iout_1v15_ua step_mv step_run_mv step_end_mv drift_mv pa_edge_ns
print qout_pc qin_pc qclk_pc qin_over_qout qloss_pc
print vj_start_mv vj_run_mv vj_hold_mv vox_max_v v1_max_v
.endc
.end
