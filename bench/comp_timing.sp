* comp_timing: decision time, reset time and charge per decision of sunlift_comp
* ---------------------------------------------------------------------------
* comp_timing.sp  vout 1.2 V; fb from the divider on a copy of vout, 10 mV
* over vref for decisions 1-4 (cmp rising at 50, 300, 550, 800 ns) and 10 mV
* under for decisions 5-8 (1.05 ... 1.80 us): the copy steps at 1.005 us,
* after decision 4 has reset. 4 M decisions/s, cmp high 180 ns (clkgen holds
* it until a result or the next edge), 5 ns edges through 1 kOhm; vref 0.6 V through 100 kOhm. hi and lo each drive a
* clkgen input inverter (on its own supply, not counted) and the top cell's
* wire estimate.
* Figures (decisions 3 and 7, after the start-up ones):
*   tcmp_hi_ns, tcmp_lo_ns, tcmp_ns  cmp rising to hi / lo rising, at vin/2
*   treset_ns      cmp falling to the result line falling, at vin/2
*   qdec_hi_fc, qdec_lo_fc, qdec_fc  charge from vout over one decision,
*                  less the block's static current (iq_vout_na over one
*                  period: pg's detector has its own rows)
*   qdec_total_fc  the larger charge from vout over one decision period,
*                  static current included
*   iq_vout_na     current from vout with cmp low, 2.3-2.6 us
*   qvin_fc        charge from vin over one decision (the larger)
*   wrong_v        highest level of the line that must stay low (hi on
*                  the lo decisions 5-8, lo on the hi decisions 1-4)
* ---------------------------------------------------------------------------

.param vo=1.2 od=0.02

* supplies
vvin  vin   0 {vdd}
vvo   vout  0 {vo}
vdiv  vtop  0 pwl(0 {vo+od} 1.005u {vo+od} 1.015u {vo-od})

* feedback divider and reference
xdiv  vtop 0 fb 0 sunlift_div
vref0 vrs 0 0.6
rref  vrs vref 100k

* decision request, 1 kOhm and 5 ns edges
vc    cs  0 pulse(0 {vdd} 50n 5n 5n 180n 250n 8)
vcb   cbs 0 pulse({vdd} 0 50n 5n 5n 180n 250n 8)
rc    cs  cmp  1k
rcb   cbs cmpb 1k

x1 vin vout 0 fb vref cmp cmpb hi lo pg sunlift_comp
cwp   pg   0 13f

* wire loads (top cell estimates) and clkgen inputs
cwfb  fb   0 8f
cwrf  vref 0 15f
cwc   cmp  0 12f
cwcb  cmpb 0 12f
cwh   hi   0 10f
cwl   lo   0 10f
vvinl vinl 0 {vdd}
xhp hib hi vinl vinl sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhn hib hi 0    0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlp lob lo vinl vinl sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xln lob lo 0    0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42

.tran 0.1n 2.6u
.control
save v(cmp) v(hi) v(lo) v(vin) i(vvo) i(vvin)
run
let vh = v(vin)[0]/2
* impossible starting values: a failed meas keeps them
let t_hi = -1
let t_lo = -1
let r_hi = -1
let r_lo = -1
let q_hi = 1
let q_lo = 1
let p_hi = 1
let p_lo = 1
let x_lo = -1
let x_hi = -1
meas tran t_hi trig v(cmp) val=$&vh rise=1 td=0.5u targ v(hi) val=$&vh rise=1 td=0.5u
meas tran r_hi trig v(cmp) val=$&vh fall=1 td=0.65u targ v(hi) val=$&vh fall=1 td=0.65u
meas tran t_lo trig v(cmp) val=$&vh rise=1 td=1.5u targ v(lo) val=$&vh rise=1 td=1.5u
meas tran r_lo trig v(cmp) val=$&vh fall=1 td=1.65u targ v(lo) val=$&vh fall=1 td=1.65u
meas tran x_lo max v(lo) from=0.03u to=1.0u
meas tran x_hi max v(hi) from=1.05u to=2.05u
meas tran q_hi integ i(vvo) from=0.55u to=0.80u
meas tran q_lo integ i(vvo) from=1.55u to=1.80u
meas tran p_hi integ i(vvin) from=0.55u to=0.80u
meas tran p_lo integ i(vvin) from=1.55u to=1.80u
let iq = 1
meas tran iq avg i(vvo) from=2.3u to=2.6u
let tcmp_hi_ns = t_hi*1e9
let tcmp_lo_ns = t_lo*1e9
let tcmp_ns = max(tcmp_hi_ns, tcmp_lo_ns)
let treset_ns = max(r_hi, r_lo)*1e9
let iq_vout_na = -iq*1e9
let qdec_total_fc = max(-q_hi, -q_lo)*1e15
let qdec_hi_fc = (-q_hi + iq*0.25u)*1e15
let qdec_lo_fc = (-q_lo + iq*0.25u)*1e15
let qdec_fc = max(qdec_hi_fc, qdec_lo_fc)
let qvin_fc = max(-p_hi, -p_lo)*1e15
let wrong_v = max(x_lo, x_hi)
print tcmp_hi_ns tcmp_lo_ns tcmp_ns treset_ns qdec_hi_fc qdec_lo_fc qdec_fc qdec_total_fc iq_vout_na qvin_fc wrong_v
if t_hi < 0 or t_lo < 0 or r_hi < 0 or r_lo < 0 or x_lo < 0 or x_hi < 0 or q_hi > 0 or q_lo > 0 or p_hi > 0 or p_lo > 0 or iq ge 1
  echo "comp_timing: a measurement failed"
  quit 1
end
if wrong_v > vh
  echo "comp_timing: the wrong result line rose"
  quit 1
end
.endc
.end
