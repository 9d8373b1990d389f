* comp_offset: input offset of sunlift_comp over eight instances
* ---------------------------------------------------------------------------
* comp_offset.sp  eight comparators on one bench: each instance draws its
* own mismatch when the kit's mismatch switch is on (MC_MM_SWITCH=1 and a
* seed from outside; this deck sets neither). With the switch off all eight
* print the systematic offset.
* vout 1.2 V; vref 0.6 V and fb ideal (kickback is comp_kickback's);
* fb ramps from vref - 20 mV to vref + 20 mV over 20 us while decisions run
* at 4 M/s (cmp high 180 ns): 0.5 mV of fb a decision. An instance's trip
* point is the midpoint between its last lo and first hi decision:
*   offset_mv = fb - vref at the trip point (positive: fb must be higher)
* Figures: offset_mv_1 ... offset_mv_8, offset_mean_mv, offset_sigma_mv
* (n - 1), offset_absmax_mv.
* ---------------------------------------------------------------------------

.param ramp_t=20u span=0.04

vvin vin  0 {vdd}
vvo  vout 0 1.2
vrf  vref 0 0.6
vfb  fb   0 pwl(0 {0.6-span/2} 0.05u {0.6-span/2} {0.05u+ramp_t} {0.6+span/2})

vc   cs  0 pulse(0 {vdd} 50n 5n 5n 180n 250n)
vcb  cbs 0 pulse({vdd} 0 50n 5n 5n 180n 250n)
rc   cs  cmp  1k
rcb  cbs cmpb 1k

x1 vin vout 0 fb vref cmp cmpb h1 l1 p1 sunlift_comp
x2 vin vout 0 fb vref cmp cmpb h2 l2 p2 sunlift_comp
x3 vin vout 0 fb vref cmp cmpb h3 l3 p3 sunlift_comp
x4 vin vout 0 fb vref cmp cmpb h4 l4 p4 sunlift_comp
x5 vin vout 0 fb vref cmp cmpb h5 l5 p5 sunlift_comp
x6 vin vout 0 fb vref cmp cmpb h6 l6 p6 sunlift_comp
x7 vin vout 0 fb vref cmp cmpb h7 l7 p7 sunlift_comp
x8 vin vout 0 fb vref cmp cmpb h8 l8 p8 sunlift_comp
ch1 h1 0 13f
ch2 h2 0 13f
ch3 h3 0 13f
ch4 h4 0 13f
ch5 h5 0 13f
ch6 h6 0 13f
ch7 h7 0 13f
ch8 h8 0 13f
cl1 l1 0 13f
cl2 l2 0 13f
cl3 l3 0 13f
cl4 l4 0 13f
cl5 l5 0 13f
cl6 l6 0 13f
cl7 l7 0 13f
cl8 l8 0 13f
cp1 p1 0 13f
cp2 p2 0 13f
cp3 p3 0 13f
cp4 p4 0 13f
cp5 p5 0 13f
cp6 p6 0 13f
cp7 p7 0 13f
cp8 p8 0 13f

.tran 4n 20.1u
.control
save v(vin) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7) v(h8)
run
let vh = v(vin)[0]/2
let bad = 0
let s1 = 0
let s2 = 0
let amax = 0
foreach k 1 2 3 4 5 6 7 8
  let t_first_hi_$k = -1
  meas tran t_first_hi_$k when v(h$k)=$&vh rise=1
  let th = t_first_hi_$k
  * the first hi decision: its fb, less half a step, is the trip point
  let nd = floor((th - 50n)/250n)
  if th < 0 or nd < 1
    let bad = 1
  end
  let td = 50n + nd*250n + 2.5n
  let offset_mv_$k = ((td - 0.05u)/20u*0.04 - 0.02 - 0.5e-3/2)*1e3
  let s1 = s1 + offset_mv_$k
  let s2 = s2 + offset_mv_$k^2
  let amax = max(amax, abs(offset_mv_$k))
  print offset_mv_$k
end
let offset_mean_mv = s1/8
let offset_sigma_mv = sqrt((s2 - 8*offset_mean_mv^2)/7)
let offset_absmax_mv = amax
print offset_mean_mv offset_sigma_mv offset_absmax_mv
if bad > 0
  echo "comp_offset: an instance never said hi (offset beyond 20 mV?)"
  quit 1
end
.endc
.end
