* comp_supply: working supply of sunlift_comp and its quiescent current
* ---------------------------------------------------------------------------
* comp_supply.sp  two comparators on one slowly ramped vout, decisions at
* 4 M/s (cmp high 190 ns of each 250 ns, 5 ns edges through 1 kOhm):
*   xa  as in the macro: fb from the divider on vout + 40 mV (fb = vout/2 +
*       20 mV), vref 0.6 V through 100 kOhm. On the ramp fb lags by about
*       12 mV (the divider's RC), so xa's errors are read from fb - vref
*       itself: a working comparator says lo below vref and hi above.
*   xb, xc, xd  stress: vref = vout/2 through 100 kOhm (a reference not yet
*       up) and fb = vout/2 + 20 mV, so a working comparator says hi at every
*       vout; only the block's supply floor keeps hi down. Three instances
*       draw three mismatch samples of the floor a run.
*   0-50 us      vout 0 -> 1.3 V (26 mV/us, 6.5 mV a decision), 200 decisions
*   50-52 us     vout 1.3 -> 1.2 V, decisions go on
*   52-55 us     cmp held low (reset)            iq over 54-55 us
*   55-58 us     cmp held high, xa and xb say hi iq over 57-58 us
*   58-59 us     cmp low, vout 1.2 -> 1.1 V
*   59-62 us     cmp held high, xa says lo       iq over 61-62 us
* Figures:
*   hi_min_vout_v   lowest vout at which hi rises in any comparator
*   hi_floor_max_v  highest of the stress instances' floors: the floor must
*                   lie below the output band's bottom, 1.125 V
*   lo_wrong_count  xa: lo with fb at least 15 mV over vref (3 sigma of a
*                   5 mV offset) as the decision ends
*   hi_miss_count   xb, xc, xd: a decision at vout >= 1.10 V without hi
*   both_count      decisions in which hi and lo both rose, any comparator
*   run_miss_count  xa: a decision at 0.8 <= vout <= 1.1 V without lo
*                   (counts as "run" in clkgen; reported, not a fault)
*   lo_miss_count   xa: a decision at vout >= 0.9 V with fb at least 15 mV
*                   under vref (3 sigma of a 5 mV offset) without lo: from
*                   0.9 V every decision must be answered
*   pg_low_max_v    highest level of any pg while vout < 0.8 V
*                   (pg's thresholds are comp_pg's, on slow ramps)
*   iq_vout_na, iq_vin_na  largest mean current of xa over the three holds
* Wire loads as the top cell estimates them; hi and lo drive a clkgen-sized
* inverter each.
* ---------------------------------------------------------------------------

* supplies: vin ideal; vout of each comparator from its own source
vvin  vin  0 {vdd}
vvina vina 0 {vdd}
vvinb vinb 0 {vdd}
vramp vr    0 pwl(0 0 50u 1.3 52u 1.2 58u 1.2 59u 1.1 62u 1.1)
vvoa  vouta 0 pwl(0 0 50u 1.3 52u 1.2 58u 1.2 59u 1.1 62u 1.1)
vvob  voutb 0 pwl(0 0 50u 1.3 52u 1.2 58u 1.2 59u 1.1 62u 1.1)

* decision requests: a 4 M/s train until 52 us, then the holds
vtrn  trn  0 pulse(0 1 50n 5n 5n 190n 250n)
vgat  gat  0 pwl(0 1 52u 1 52.001u 0)
vhld  hld  0 pwl(0 0 55u 0 55.005u 1 58u 1 58.005u 0 59u 0 59.005u 1)
bc    cs   0 v = {vdd}*(v(trn)*v(gat) + v(hld))
bcb   cbs  0 v = {vdd}*(1 - v(trn)*v(gat) - v(hld))
rc    cs   cmp  1k
rcb   cbs  cmpb 1k
cwc   cmp  0 12f
cwcb  cmpb 0 12f

* xa: divider on vout + 40 mV, reference 0.6 V through 100 kOhm
etopa topa 0 vr 0 1
vofa  vtopa topa 0.04
xdiv  vtopa 0 fba 0 sunlift_div
vrefa vrsa 0 0.6
rrefa vrsa vrefa 100k
cwfa  fba   0 8f
cwra  vrefa 0 15f
xa vina vouta 0 fba vrefa cmp cmpb hia loa pga sunlift_comp

* xb: fb = vout/2 + 20 mV, vref = vout/2 through 100 kOhm
efbb  fbb  0 vr 0 0.5
vofb  fbb2 fbb 0.02
erfb  vrsb 0 vr 0 0.5
rrefb vrsb vrefb 100k
cwrb  vrefb 0 15f
xb vinb voutb 0 fbb2 vrefb cmp cmpb hib lob pgb sunlift_comp
rrefc vrsb vrefc 100k
cwrc  vrefc 0 15f
xc vinb voutb 0 fbb2 vrefc cmp cmpb hic loc pgc sunlift_comp
rrefd vrsb vrefd 100k
cwrd  vrefd 0 15f
xd vinb voutb 0 fbb2 vrefd cmp cmpb hid lod pgd sunlift_comp

* clkgen inputs and wires
cwha hia 0 10f
cwla loa 0 10f
cwhb hib 0 10f
cwlb lob 0 10f
xhpa hiab hia vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhna hiab hia 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlpa loab loa vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xlna loab loa 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
cwhc hic 0 10f
cwlc loc 0 10f
cwhd hid 0 10f
cwld lod 0 10f
cwpa pga 0 13f
cwpb pgb 0 13f
cwpc pgc 0 13f
cwpd pgd 0 13f
xhpc hicb hic vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhnc hicb hic 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlpc locb loc vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xlnc locb loc 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xhpd hidb hid vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhnd hidb hid 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlpd lodb lod vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xlnd lodb lod 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xhpb hibb hib vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhnb hibb hib 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlpb lobb lob vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xlnb lobb lob 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42

.tran 4n 62u
.control
save time v(cmp) v(vr) v(fba) v(vrefa) v(hia) v(loa) v(hib) v(lob) v(hic) v(loc) v(hid) v(lod) i(vvina) i(vvoa) v(vin) v(pga) v(pgb) v(pgc) v(pgd)
run
let vh = v(vin)[0]/2
let n = length(time)
let t1 = time[1,n-1]
let vo = v(vr)[1,n-1]
* each decision is read where cmp falls through vin/2: the result lines are
* latched until then, so a line high at that sample rose in that decision
let cr = v(cmp) gt vh
let ha = (v(hia) gt vh)[1,n-1]
let la = (v(loa) gt vh)[1,n-1]
let hb = (v(hib) gt vh)[1,n-1]
let lb = (v(lob) gt vh)[1,n-1]
let hc = (v(hic) gt vh)[1,n-1]
let lc = (v(loc) gt vh)[1,n-1]
let hd = (v(hid) gt vh)[1,n-1]
let ld = (v(lod) gt vh)[1,n-1]
let dn = (cr[0,n-2] - cr[1,n-1]) gt 0.5
let ramp = t1 lt 52u
let cnt = n - 1
let decisions = mean(dn * ramp) * cnt
let ov = (v(fba) - v(vrefa))[1,n-1]
let lo_wrong_count = mean(dn * ramp * (ov ge 0.015) * la) * cnt
let hi_miss_count = mean(dn * ramp * (vo ge 1.10) * (3 - hb - hc - hd)) * cnt
let both_count = mean(dn * ramp * (ha * la + hb * lb + hc * lc + hd * ld)) * cnt
let run_miss_count = mean(dn * ramp * (vo ge 0.8) * (vo le 1.1) * (1 - la)) * cnt
let lo_miss_count = mean(dn * ramp * (vo ge 0.9) * (ov le -0.015) * (1 - la)) * cnt
let low = (v(vr) lt 0.8)
let pg_low_max_v = max(max(vecmax(v(pga)*low), vecmax(v(pgb)*low)), max(vecmax(v(pgc)*low), vecmax(v(pgd)*low)))

* first hi of each comparator
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(hia)=$&vh rise=1
meas tran tb when v(hib)=$&vh rise=1
meas tran tc when v(hic)=$&vh rise=1
meas tran td when v(hid)=$&vh rise=1
let va = 9
let vb = 9
let vc = 9
let vd = 9
if ta > 0
  meas tran va find v(vr) at=$&ta
end
if tb > 0
  meas tran vb find v(vr) at=$&tb
end
if tc > 0
  meas tran vc find v(vr) at=$&tc
end
if td > 0
  meas tran vd find v(vr) at=$&td
end
let hi_a_min_vout_v = va
let hi_b_min_vout_v = vb
let hi_c_min_vout_v = vc
let hi_d_min_vout_v = vd
let hi_min_vout_v = min(min(va, vb), min(vc, vd))
let hi_floor_max_v = max(vb, max(vc, vd))
* quiescent currents of xa (sources deliver negative current)
let i1 = 1
let i2 = 1
let i3 = 1
let j1 = 1
let j2 = 1
let j3 = 1
meas tran i1 avg i(vvoa) from=54u to=55u
meas tran i2 avg i(vvoa) from=57u to=58u
meas tran i3 avg i(vvoa) from=61u to=62u
meas tran j1 avg i(vvina) from=54u to=55u
meas tran j2 avg i(vvina) from=57u to=58u
meas tran j3 avg i(vvina) from=61u to=62u
let h2 = 0
let l3 = 0
meas tran h2 find v(hia) at=58u
meas tran l3 find v(loa) at=62u
let iq_vout_reset_na = -i1*1e9
let iq_vout_hi_na = -i2*1e9
let iq_vout_lo_na = -i3*1e9
let iq_vin_reset_na = -j1*1e9
let iq_vin_hi_na = -j2*1e9
let iq_vin_lo_na = -j3*1e9
let iq_vout_na = max(iq_vout_reset_na, max(iq_vout_hi_na, iq_vout_lo_na))
let iq_vin_na = max(iq_vin_reset_na, max(iq_vin_hi_na, iq_vin_lo_na))
print decisions hi_a_min_vout_v hi_b_min_vout_v hi_c_min_vout_v hi_d_min_vout_v hi_min_vout_v hi_floor_max_v lo_wrong_count hi_miss_count both_count run_miss_count lo_miss_count pg_low_max_v
print iq_vout_reset_na iq_vout_hi_na iq_vout_lo_na iq_vin_reset_na iq_vin_hi_na iq_vin_lo_na iq_vout_na iq_vin_na
if ta < 0 or tb < 0 or tc < 0 or td < 0 or i1 ge 1 or i2 ge 1 or i3 ge 1 or j1 ge 1 or j2 ge 1 or j3 ge 1
  echo "comp_supply: a measurement failed (hi never rose, or a current was not found)"
  quit 1
end
if h2 < vh or l3 < vh
  echo "comp_supply: the held decisions did not give hi and lo"
  quit 1
end
.endc
.end
