* comp_timing: decision time and charge per decision of sunlift_comp
* ---------------------------------------------------------------------------
* vout 1.2 V; fb from the divider on a copy of vout, 10 mV over vref for
* decisions 1-4 and 10 mV under for 5-8; 4 M decisions/s, cmp high 100 ns

.param vo=1.2 od=0.02

* supplies
vvin  vin   0 {vdd}
vvo   vout  0 {vo}
vdiv  vtop  0 pwl(0 {vo+od} 1.05u {vo+od} 1.06u {vo-od})

* feedback divider and reference
xdiv  vtop 0 fb 0 sunlift_div
vref0 vrs 0 0.6
rref  vrs vref 100k

* decision request, 1 kOhm and 5 ns edges
vc    cs  0 pulse(0 {vdd} 50n 5n 5n 100n 250n)
vcb   cbs 0 pulse({vdd} 0 50n 5n 5n 100n 250n)
rc    cs  cmp  1k
rcb   cbs cmpb 1k

x1 vin vout 0 fb vref cmp cmpb hi lo sunlift_comp

* clkgen inputs
xhp hib hi vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xhn hib hi 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
xlp lob lo vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xln lob lo 0   0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42

.tran 0.1n 2.05u
.control
save v(cmp) v(hi) v(lo) v(vin) i(vvo)
run
let vh = v(vin)[0]/2
let t_hi = -1
let t_lo = -1
let r_hi = -1
let r_lo = -1
let q_hi = 1
let q_lo = 1
let x_lo = -1
let x_hi = -1
meas tran t_hi trig v(cmp) val=$&vh rise=3 targ v(hi) val=$&vh rise=3
meas tran r_hi trig v(cmp) val=$&vh fall=3 targ v(hi) val=$&vh fall=3
meas tran t_lo trig v(cmp) val=$&vh rise=7 targ v(lo) val=$&vh rise=1
meas tran r_lo trig v(cmp) val=$&vh fall=7 targ v(lo) val=$&vh fall=1
meas tran x_lo max v(lo) from=0.3u to=1.05u
meas tran x_hi max v(hi) from=1.3u to=2.05u
meas tran q_hi integ i(vvo) from=0.55u to=0.80u
meas tran q_lo integ i(vvo) from=1.55u to=1.80u
if t_hi < 0 or t_lo < 0 or r_hi < 0 or r_lo < 0 or x_lo < 0 or x_hi < 0 or q_hi > 0 or q_lo > 0
  echo "comp_timing: a measurement failed"
  quit 1
end
let tcmp_hi_ns = t_hi*1e9
let tcmp_lo_ns = t_lo*1e9
let tcmp_ns = max(tcmp_hi_ns, tcmp_lo_ns)
let treset_ns = max(r_hi, r_lo)*1e9
let qdec_hi_fc = -q_hi*1e15
let qdec_lo_fc = -q_lo*1e15
let qdec_fc = max(qdec_hi_fc, qdec_lo_fc)
let wrong_v = max(x_lo, x_hi)
print tcmp_hi_ns tcmp_lo_ns tcmp_ns treset_ns qdec_hi_fc qdec_lo_fc qdec_fc wrong_v
.endc
.end
