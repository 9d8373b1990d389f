* pump_strength: pump output current against vout, step per toggle, junctions a mode
* ---------------------------------------------------------------------------
* pump_strength.sp  sunlift_pump alone, driven as the clock generator drives it
*   0-2 us        vout held at 0 V (start-up from a discharged output)
*   2-32 us       vout ramped 0 -> 1.18 V: iout_mean_ua
*   32-36 us      vout held at 1.15 V: iout_1v15_ua (34-36 us, 4 whole periods)
*   36-38.2 us    vout held at 1.2 V: charge per toggle in and out over
*                 36.625-37.625 us (four toggles, two of each skew sign)
*   38.2-39.2 us  phases held (side A transferred last: pa high, ga low, pb
*                 low, gb high), as when the comparator holds; the vout hold
*                 opens at 38.5 us and vout floats on 200 pF
*   39.25 us      one toggle to side B, then held again: step_mv is the highest
*                 vout in the 745 ns after it less vout just before it;
*                 step_run_mv the rise to 245 ns after it (the next edge)
* Junctions, forward (anode above cathode), over every source, drain, well and
* tub junction of the block and its drawn diodes, a mode each: vj_start_mv
* (0-32 us: from a discharged output up the ramp), vj_run_mv (32-38.2 us and
* from 39.2 us: running near 1.2 V), vj_hold_mv (38.2-39.2 us).
* vox_max_v: largest voltage between two terminals of any MOS of the block.
* Phases as the clock generator makes them (interface of revision 3): pa/pb
* 0..vdd, 2 MHz, a linear 48 ns ramp at 0 C (12 ns above) through 150 Ohm
* into the plates, so that the 10-90 % plate edge is about 40 / 15 ns
* (printed: pa_edge_ns, the falling edge after the hold); pa-pb skew 10 ns, its sign swapped every 1 us, so
* both signs fall in every window; ga/gb 0..vdd, 4 ns ramps through 1 kOhm,
* break before make: the gate phase of the side that stops rises 5 ns before
* the first plate edge starts, the other falls one plate edge later (a dead
* time equal to the plate edge, the interface's least).
* ---------------------------------------------------------------------------

* Gear integration: with the trapezoidal rule the kit diodes' small series
* resistance rings at ss 0 C and the run runs away (fs steps, nodes at 5 V).
.option method=gear

.param th=250n tp=500n sk=10n te=4n
* plate ramp (48 / 12 ns through 150 Ohm into 31 pF: a 10-90 % edge of about
* 40 / 15 ns) and dead time (40 / 15 ns): the first at 0 C (ss corner), the
* second at 25 and 70 C
.param trs=48n trf=12n dts=40n dtf=15n

* supply
vvin vin  0 {vdd}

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
* run, hold with side A on (38.2-39.2 us), one toggle at 39.25 us, hold on B
bpa  pa_s 0 v = {vdd} * (time < 38.2u ? v(paw) : (time < 39.2u ? 1 : (time < 39.45u ? v(paw) : 0)))
bpb  pb_s 0 v = {vdd} * (time < 38.2u ? v(pbw) : (time < 39.2u ? 0 : (time < 39.45u ? v(pbw) : 1)))
bga  ga_s 0 v = {vdd} * (time < 38.2u ? v(gaw) : (time < 39.2u ? 0 : (time < 39.45u ? v(gaw) : 1)))
bgb  gb_s 0 v = {vdd} * (time < 38.2u ? v(gbw) : (time < 39.2u ? 1 : (time < 39.45u ? v(gbw) : 0)))
rpa  pa_s pa 150
rpb  pb_s pb 150
rga  ga_s ga 1k
rgb  gb_s gb 1k

* vout: 200 pF, held by a stepped source through a bench switch (10 Ohm on);
* the pump's own output current is i(vam), positive when it delivers (the
* 200 pF's ramp current does not pass through vam)
vset vset_n 0 pwl(0 0 2u 0 32u 1.18 32.01u 1.15 36u 1.15 36.01u 1.2)
vhold hold 0 pwl(0 1 38.5u 1 38.501u 0)
shold vset_n vout hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e13
cdec vout 0 200p

vam  vp vout 0
xdut vin vp 0 pa pb ga gb 0 sunlift_pump

.tran 1n 40u
.control
run
* impossible starting values (1 A, 1 C, -1 V): a failed meas keeps them
let iout_mean = 1
let iout_1v15 = 1
let qout = 1
let qvin = 1
let qpa = 1
let qpb = 1
let qga = 1
let qgb = 1
let vopen = -1
let vpre = -1
let vrun = -1
let vpost = -1
let vpeak = -1
let t10 = -1
let t90 = -1
meas tran iout_mean avg i(vam) from=2u to=32u
meas tran iout_1v15 avg i(vam) from=34u to=36u
meas tran qout integ i(vam) from=36.625u to=37.625u
meas tran qvin integ i(vvin) from=36.625u to=37.625u
* a driver draws from vin while it pulls its phase up: the phase source's
* current while its wave rises or is high (the pull-down's current goes to
* ground)
let upa = (v(pa_s) gt 0.001) * (deriv(v(pa_s)) ge 0)
let upb = (v(pb_s) gt 0.001) * (deriv(v(pb_s)) ge 0)
let uga = (v(ga_s) gt 0.001) * (deriv(v(ga_s)) ge 0)
let ugb = (v(gb_s) gt 0.001) * (deriv(v(gb_s)) ge 0)
let ipa_up = i(bpa) * upa
let ipb_up = i(bpb) * upb
let iga_up = i(bga) * uga
let igb_up = i(bgb) * ugb
meas tran qpa integ ipa_up from=36.625u to=37.625u
meas tran qpb integ ipb_up from=36.625u to=37.625u
meas tran qga integ iga_up from=36.625u to=37.625u
meas tran qgb integ igb_up from=36.625u to=37.625u
meas tran vopen find v(vout) at=38.505u
meas tran vpre find v(vout) at=39.245u
meas tran vrun find v(vout) at=39.495u
meas tran vpost find v(vout) at=39.995u
meas tran vpeak max v(vout) from=39.25u to=39.995u
let a90 = 0.9*v(vin)[0]
let a10 = 0.1*v(vin)[0]
meas tran t10 when v(pa)=$&a90 fall=1 td=39.2u
meas tran t90 when v(pa)=$&a10 fall=1 td=39.2u
if iout_mean ge 1 or iout_1v15 ge 1 or qout ge 1 or qvin ge 1 or qpa ge 1 or qpb ge 1
  echo "pump_strength: a measurement failed"
  quit 1
end
if qga ge 1 or qgb ge 1 or t10 lt 0 or t90 lt 0
  echo "pump_strength: a measurement failed"
  quit 1
end
if vopen lt 0 or vpre lt 0 or vrun lt 0 or vpost lt 0 or vpeak lt 0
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
* charge per toggle at vout 1.2 V (four toggles): out, and in from vin plus
* the plate and gate phase drivers while they pull up
let qout_pc = qout/4*1e12
let qin_pc = -(qvin + qpa + qpb + qga + qgb)/4*1e12
let qgate_pc = -(qga + qgb)/4*1e12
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
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.rs1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1a) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - 0)))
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
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.rs1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1b) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vin))))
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
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.nw2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.rs2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.rs2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.pgt2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.nw2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.nw2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.rs2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2b) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.rs2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.pgt2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vp))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.pgv1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.pw1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(0 - v(vin))))
* ---- end of generated lines ----
* junction maxima a mode (vjvec: the largest forward junction at each point)
let mstart = time lt 32u
let mhold = (time ge 38.2u) * (time lt 39.2u)
let mrun = (1 - mstart) * (1 - mhold)
let vj_start_mv = vecmax(vjvec*mstart - 9*(1 - mstart))*1e3
let vj_run_mv = vecmax(vjvec*mrun - 9*(1 - mrun))*1e3
let vj_hold_mv = vecmax(vjvec*mhold - 9*(1 - mhold))*1e3
let v1_max_v = vecmax(v(xdut.v1))

print iout_mean_ua iout_1v15_ua step_mv step_run_mv step_end_mv drift_mv pa_edge_ns
print qout_pc qin_pc qgate_pc qin_over_qout qloss_pc
print vj_start_mv vj_run_mv vj_hold_mv vox_max_v v1_max_v
.endc
.end
