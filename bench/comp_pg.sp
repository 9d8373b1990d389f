* comp_pg: power-good pg of sunlift_comp against its hi floor, slow ramps
* ---------------------------------------------------------------------------
* comp_pg.sp  four comparators on one slowly ramped vout, each drawing its
* own mismatch sample. Inputs as comp_supply's stress instances: fb = vout/2
* + 20 mV and vref = vout/2 through 100 kOhm, so a working comparator says
* hi on every decision and only the supply floor keeps hi down. Decisions at
* 0.5 M/s (cmp high 190 ns, 5 ns edges through 1 kOhm; 1 mV of vout a
* decision) on the slow rising ramp
* only; pg is continuous and needs no cmp.
*   0-20 us        vout 0 -> 0.9 V (45 mV/us), cmp low, vin present from t = 0
*   20-520 us      vout 0.9 -> 1.15 V (0.5 mV/us), decisions at 0.5 M/s
*   520-565 us     vout 1.15 -> 1.3 -> 1.2 V, held at 1.2 V, cmp low
*                  (quiescent current of x1 over 550-560 us)
*   565-1070 us    vout 1.2 -> 1.15 -> 0.9 V (0.5 mV/us), cmp low
*   1070-1090 us   vout 0.9 -> 0 V
* Figures (each taken per instance, then the worst over the four):
*   pg_rise_v, pg_rise_max_v  lowest / highest vout at which pg rises (vin/2)
*   pg_fall_v, pg_fall_max_v  lowest / highest vout at which pg falls
*   pg_hyst_mv, pg_hyst_max_mv  smallest / largest rise minus fall
*   hi_floor_v       highest vout at which an instance's first hi rises
*   pg_margin_v      smallest over the instances of its own pg rising
*                    minus its own hi floor (hi can assert wherever pg is high)
*   pg_margin_all_v  lowest pg rising minus highest hi floor over all four
*   pg_low_max_v     highest level of any pg while vout < 0.8 V (both ramps)
*   pg_extra_edges   pg edges beyond one rise and one fall per instance
*   iq_vout_na, iq_vin_na  x1's current from vout and from vin at 1.2 V,
*                    cmp low, pg high (the whole comparator at rest)
* A ramp of 0.5 mV/us lags the nA detector by about 10 mV (scratch runs at
* 0.1 mV/us): the thresholds here are quasi-static.
* ---------------------------------------------------------------------------

* supplies: x1 has its own, to read its current
vvin  vin  0 {vdd}
vvin1 vin1 0 {vdd}
vramp vr   0 pwl(0 0 20u 0.9 520u 1.15 530u 1.3 540u 1.3 545u 1.2 560u 1.2 570u 1.15 1070u 0.9 1090u 0)
vvo1  vout1 0 pwl(0 0 20u 0.9 520u 1.15 530u 1.3 540u 1.3 545u 1.2 560u 1.2 570u 1.15 1070u 0.9 1090u 0)
evo   vout 0 vr 0 1

* decisions at 1 M/s during the slow rising ramp
vtrn  trn 0 pulse(0 1 20u 5n 5n 190n 2000n)
vgat  gat 0 pwl(0 0 19.9u 0 19.901u 1 519.9u 1 519.901u 0)
bc    cs  0 v = {vdd}*v(trn)*v(gat)
bcb   cbs 0 v = {vdd}*(1 - v(trn)*v(gat))
rc    cs  cmp  1k
rcb   cbs cmpb 1k
cwc   cmp  0 12f
cwcb  cmpb 0 12f

* stress inputs: fb = vout/2 + 20 mV, vref = vout/2 through 100 kOhm
efb   fbh 0 vr 0 0.5
vofb  fb fbh 0.02
erf   vrs 0 vr 0 0.5
rrf1  vrs vref1 100k
rrf2  vrs vref2 100k
rrf3  vrs vref3 100k
rrf4  vrs vref4 100k
cwr1  vref1 0 15f
cwr2  vref2 0 15f
cwr3  vref3 0 15f
cwr4  vref4 0 15f

x1 vin1 vout1 0 fb vref1 cmp cmpb hi1 lo1 pg1 sunlift_comp
x2 vin  vout  0 fb vref2 cmp cmpb hi2 lo2 pg2 sunlift_comp
x3 vin  vout  0 fb vref3 cmp cmpb hi3 lo3 pg3 sunlift_comp
x4 vin  vout  0 fb vref4 cmp cmpb hi4 lo4 pg4 sunlift_comp

* clkgen inputs: wire and an input inverter's gate on each line
ch1 hi1 0 13f
ch2 hi2 0 13f
ch3 hi3 0 13f
ch4 hi4 0 13f
cl1 lo1 0 13f
cl2 lo2 0 13f
cl3 lo3 0 13f
cl4 lo4 0 13f
cp1 pg1 0 13f
cp2 pg2 0 13f
cp3 pg3 0 13f
cp4 pg4 0 13f

.tran 50n 1090u
.control
save time v(vr) v(vin) v(hi1) v(hi2) v(hi3) v(hi4) v(pg1) v(pg2) v(pg3) v(pg4) i(vvo1) i(vvin1)
run
let vh = v(vin)[0]/2
let bad = 0
let pg_rise_v = 9
let pg_rise_max_v = -9
let pg_fall_v = 9
let pg_fall_max_v = -9
let pg_hyst_mv = 9999
let pg_hyst_max_mv = -9999
let hi_floor_v = -9
let pg_margin_v = 9
let hmin = 9
let pg_extra_edges = 0
let pg_low_max_v = 0
let n = length(time)
let below = v(vr) lt 0.8
foreach k 1 2 3 4
  let tr = -1
  let tf = -1
  let th = -1
  meas tran tr when v(pg$k)=$&vh rise=1
  meas tran tf when v(pg$k)=$&vh fall=1
  meas tran th when v(hi$k)=$&vh rise=1
  if tr < 0 or tf < 0 or th < 0
    echo "comp_pg: instance $k: pg never rose or fell, or hi never rose"
    let bad = 1
  else
    let vr_ = -1
    let vf_ = -1
    let vhf = -1
    meas tran vr_ find v(vr) at=$&tr
    meas tran vf_ find v(vr) at=$&tf
    meas tran vhf find v(vr) at=$&th
    if vr_ < 0 or vf_ < 0 or vhf < 0
      let bad = 1
    end
    let pg_rise_v = min(pg_rise_v, vr_)
    let pg_rise_max_v = max(pg_rise_max_v, vr_)
    let pg_fall_v = min(pg_fall_v, vf_)
    let pg_fall_max_v = max(pg_fall_max_v, vf_)
    let pg_hyst_mv = min(pg_hyst_mv, (vr_ - vf_)*1e3)
    let pg_hyst_max_mv = max(pg_hyst_max_mv, (vr_ - vf_)*1e3)
    let hi_floor_v = max(hi_floor_v, vhf)
    let hmin = min(hmin, vr_)
    let pg_margin_v = min(pg_margin_v, vr_ - vhf)
    print vr_ vf_ vhf
  end
  * pg edges: a clean instance has exactly one rise and one fall
  let e = v(pg$k) gt vh
  let edges = mean(abs(e[1,n-1] - e[0,n-2]))*(n - 1)
  let pg_extra_edges = pg_extra_edges + abs(edges - 2)
  let pg_low_max_v = max(pg_low_max_v, vecmax(v(pg$k)*below))
end
let pg_margin_all_v = hmin - hi_floor_v
* quiescent current of x1 at 1.2 V, cmp low, pg high
let i1 = 1
let j1 = 1
let p1 = 0
meas tran i1 avg i(vvo1) from=550u to=560u
meas tran j1 avg i(vvin1) from=550u to=560u
meas tran p1 find v(pg1) at=555u
let iq_vout_na = -i1*1e9
let iq_vin_na = -j1*1e9
print pg_rise_v pg_rise_max_v pg_fall_v pg_fall_max_v pg_hyst_mv pg_hyst_max_mv hi_floor_v pg_margin_v pg_margin_all_v pg_low_max_v pg_extra_edges iq_vout_na iq_vin_na
if bad > 0 or i1 ge 1 or j1 ge 1
  echo "comp_pg: a measurement failed"
  quit 1
end
if p1 < vh
  echo "comp_pg: pg was not high at 1.2 V"
  quit 1
end
.endc
.end
