* pump_pd: power-down entry, power-down current, and the exit of the interface
* ---------------------------------------------------------------------------
* pump_pd.sp  sunlift_pump alone, driven as the clock generator drives it
*   0-4.1 us      running (phases of pump_strength.sp), vout held at 1.2 V
*   4.1 us        entry: ga rises (side A stops; B is already off), pd (the
*                 clock generator's pdg) rises, pb rises 20 ns later: plates
*                 parked high, gate phases high, every top plate and v1
*                 grounded; vout released onto 200 pF and discharged by a
*                 bench clamp (30 uA folding near 0 V, the macro's clamp)
*   18-20 us      ipd_na: current from vin, the four phase sources and pd
*                 (the stage-1 gate plates settle to vin by about 15 us)
*   20-21 us      exit (2): the bench clamp off, both plates ramp low over
*                 1 us with pd still high, gate phases high
*   21.25 us      exit (3): pd falls
*   21.5 us       exit (4): pa lifts alone, ga follows one dead time later;
*                 then the phases run on every edge into vout on 200 pF
* Figures: vj_pd_mv (largest forward junction over entry and power-down,
* 4.1-20 us), vj_exit_mv (20-21.74 us: the exit through the first lift
* and its gate edge), vj_after_mv (21.74-23 us: running on from a
* discharged output, a start-up), vplate_min_mv (lowest flying top plate or
* v1 over 4.1-21.74 us; the row asks -100 mV or above), vgate_min_mv (the
* same for the gate plates), vtop_ramp_mv (highest flying top plate
* or v1 during the ramp, 20-21.25 us: ramp current times a ground's
* on-resistance), vox_max_v (largest voltage between two terminals of any
* MOS of the block over the run).
* ---------------------------------------------------------------------------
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
* entry at 4.1 us, power-down, exit ramp 20-21 us, pa lifts at 21.5 us
.param te0=4.1u tx=20u tl=21.45u tb=21.74u
bpa  pa_s 0 v = {vdd} * (time < te0 ? v(paw) : (time < tx ? 1 : (time < tl ? max(0, 1 - (time - tx)/1u) : v(paw))))
bpb  pb_s 0 v = {vdd} * (time < te0+20n ? v(pbw) : (time < tx ? min(1, (time - te0 - 20n)/(v(slow) > 0.5 ? 48n : 12n)) : (time < tb ? max(0, 1 - (time - tx)/1u) : v(pbw))))
bga  ga_s 0 v = {vdd} * (time < te0 ? v(gaw) : (time < tl ? min(1, (time - te0)/te) : v(gaw)))
bgb  gb_s 0 v = {vdd} * (time < te0 ? v(gbw) : (time < tb ? 1 : v(gbw)))
rpa  pa_s pa 150
rpb  pb_s pb 150
rga  ga_s ga 1k
rgb  gb_s gb 1k
* pd (pdg): high from 4.1 to 21.25 us, through 1 kOhm
vpd  pd_s 0 pwl(0 0 4.1u 0 4.104u {vdd} 21.25u {vdd} 21.254u 0)
rpd  pd_s pdp 1k

* vout: held at 1.2 V until the entry, then 200 pF, discharged by the bench
* clamp in power-down, free from the exit on
vset vset_n 0 1.2
vhold hold 0 pwl(0 1 4.1u 1 4.101u 0)
shold vset_n vout hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e13
bcl  vout 0 i = 30u * (time > 4.1u && time < 20u ? 1 : 0) * tanh(max(v(vout), 0)/0.05)
cdec vout 0 200p
xdut vin vout 0 pa pb ga gb pdp sunlift_pump

.tran 1n 23u
.control
run
* impossible starting values: a failed meas keeps them
let iv = 1
let ia = 1
let ib = 1
let ig = 1
let ih = 1
let ip = 1
meas tran iv avg i(vvin) from=18u to=20u
meas tran ia avg i(bpa) from=18u to=20u
meas tran ib avg i(bpb) from=18u to=20u
meas tran ig avg i(bga) from=18u to=20u
meas tran ih avg i(bgb) from=18u to=20u
meas tran ip avg i(vpd) from=18u to=20u
if iv ge 1 or ia ge 1 or ib ge 1 or ig ge 1 or ih ge 1 or ip ge 1
  echo "pump_pd: a measurement failed"
  quit 1
end
let ipd_na = -(iv + ia + ib + ig + ih + ip)*1e9
let vout_pd_mv = v(vout)[length(time) - 1]*1e3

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
let vjx = v(vout) - v(xdut.vh1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.t2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.pw2) - v(xdut.v1)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(xdut.t2a) - v(xdut.nw2a)
let vjvec = (vjvec + vjx + abs(vjvec - vjx))/2
let vjx = v(vout) - v(xdut.nw2a)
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
let vjx = v(vout) - v(xdut.nw2b)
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
let vjx = v(vout) - v(xdut.dnw2)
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
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.rs1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1a) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.t1a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1a) - v(pdp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - 0)))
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
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.rs1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs1b) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.t1b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw1b) - v(pdp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t1b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vin))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.vh1) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(xdut.vh1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw2) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2a) - v(xdut.nw2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(vout))))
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
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.rs2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2a) - v(pdp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - v(xdut.t2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.pgt2a))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2a) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.g2b) - v(xdut.nw2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(vout))))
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
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.rs2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.rs2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.nw2b) - v(pdp))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.t2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - v(xdut.t2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.pgt2b))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgt2b) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(vout))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.dnw2) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.v1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - v(xdut.v1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.pgv1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pgv1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.pw1))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(xdut.pw1) - 0)))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(xdut.pdb))))
let vox_max_v = max(vox_max_v, vecmax(abs(v(pdp) - v(vin))))
* ---- end of generated lines ----
let mpd = (time ge 4.1u) * (time lt 20u)
let mexit = (time ge 20u) * (time lt 21.74u)
let mall = (time ge 4.1u) * (time lt 21.74u)
let mramp = (time ge 20u) * (time lt 21.25u)
let vj_pd_mv = vecmax(vjvec*mpd - 9*(1 - mpd))*1e3
let vj_exit_mv = vecmax(vjvec*mexit - 9*(1 - mexit))*1e3
let vj_after_mv = vecmax(vjvec*(time ge 21.74u) - 9*(time lt 21.74u))*1e3
* lowest flying top plate or v1, entry to the first lift's gate edge; and
* the lowest gate plate
let vpl = 9
let vpl = min(vpl, vecmin(v(xdut.t1a) + 9*(1 - mall)))
let vpl = min(vpl, vecmin(v(xdut.t1b) + 9*(1 - mall)))
let vpl = min(vpl, vecmin(v(xdut.t2a) + 9*(1 - mall)))
let vpl = min(vpl, vecmin(v(xdut.t2b) + 9*(1 - mall)))
let vpl = min(vpl, vecmin(v(xdut.v1) + 9*(1 - mall)))
let vplate_min_mv = vpl*1e3
let vgp = 9
let vgp = min(vgp, vecmin(v(xdut.g1a) + 9*(1 - mall)))
let vgp = min(vgp, vecmin(v(xdut.g1b) + 9*(1 - mall)))
let vgp = min(vgp, vecmin(v(xdut.g2a) + 9*(1 - mall)))
let vgp = min(vgp, vecmin(v(xdut.g2b) + 9*(1 - mall)))
let vgate_min_mv = vgp*1e3
* highest flying top plate or v1 while the plates ramp low under the grounds
let vtr = -9
let vtr = max(vtr, vecmax(v(xdut.t1a)*mramp - 9*(1 - mramp)))
let vtr = max(vtr, vecmax(v(xdut.t1b)*mramp - 9*(1 - mramp)))
let vtr = max(vtr, vecmax(v(xdut.t2a)*mramp - 9*(1 - mramp)))
let vtr = max(vtr, vecmax(v(xdut.t2b)*mramp - 9*(1 - mramp)))
let vtr = max(vtr, vecmax(v(xdut.v1)*mramp - 9*(1 - mramp)))
let vtop_ramp_mv = vtr*1e3
print ipd_na vj_pd_mv vj_exit_mv vj_after_mv vplate_min_mv vgate_min_mv vtop_ramp_mv vox_max_v
.endc
.end
