* comp_kickback: kickback of sunlift_comp on vref and fb, referred to fb
* ---------------------------------------------------------------------------
* comp_kickback.sp  vref 0.6 V through 100 kOhm (the 2 pF MIM is inside the
* comparator); fb from the divider on an ideal copy of vout, 10 mV over vref
* for decisions 1-8 and 10 mV under for decisions 9-16. Each half starts
* from a quiet input (no decisions for 1 us), where the undisturbed fb and
* vref are sampled.
*   0-1 us        quiet, vtop = 1.22 V           sample at 0.95 us
*   1.05-2.80 us  decisions 1-8 (hi), 4 M/s, self-timed request (below)
*   3.00 us       vtop steps to 1.18 V
*   3-4 us        quiet                          sample at 3.95 us
*   4.05-5.80 us  decisions 9-16 (lo)
* The error a decision sees is (vref - vref_quiet) - (fb - fb_quiet):
*   kick_res_mv  largest |error| at the start of a decision (cmp rising
*                through vin/2), decisions 5-8 and 13-16 (settled): what
*                the previous decisions leave behind, a systematic offset
*   kick_pk_mv   largest |error| within the first 60 ns of those decisions,
*                while the StrongARM integrates and regenerates
*   t_req_ns     how long cmp stays high in decision 6 (self-timed)
* ---------------------------------------------------------------------------

.param vo=1.2 od=0.02

vvin  vin  0 {vdd}
vvo   vout 0 {vo}
vdiv  vtop 0 pwl(0 {vo+od} 3u {vo+od} 3.01u {vo-od})
xdiv  vtop 0 fb 0 sunlift_div
vref0 vrs 0 0.6
rref  vrs vref 100k

* decisions 1-8 from 1.05 us and 9-16 from 4.05 us, self-timed as clkgen
* runs them: cmp rises on the edge and falls about 15 ns (clkgen's latency,
* an estimate; an RC here) after hi or lo rises, or 180 ns after the edge
vc1   c1  0 pulse(0 1 1.05u 5n 5n 180n 250n 8)
vc2   c2  0 pulse(0 1 4.05u 5n 5n 180n 250n 8)
bres  res 0 v = (v(c1) + v(c2) > 0.5) * (v(hi) + v(lo) > {vdd/2} || v(done) > 0.5)
rres  res done 1k
cres  done 0 10f
rlat  done doned 1k
clat  doned 0 21.6p
bc    cs  0 v = {vdd}*(v(c1) + v(c2))*(v(doned) < 0.5)
bcb   cbs 0 v = {vdd} - v(cs)
rc    cs  cmp  1k
rcb   cbs cmpb 1k

x1 vin vout 0 fb vref cmp cmpb hi lo pg sunlift_comp
cwp   pg   0 13f

cwfb  fb   0 8f
cwrf  vref 0 15f
cwc   cmp  0 12f
cwcb  cmpb 0 12f
cwh   hi   0 13f
cwl   lo   0 13f

.tran 0.2n 6u
.control
save v(cmp) v(vin) v(fb) v(vref) v(hi) v(lo)
run
let vh = v(vin)[0]/2
let fq1 = -1
let rq1 = -1
let fq2 = -1
let rq2 = -1
meas tran fq1 find v(fb) at=0.95u
meas tran rq1 find v(vref) at=0.95u
meas tran fq2 find v(fb) at=3.95u
meas tran rq2 find v(vref) at=3.95u
let first = time lt 3u
let err = ((v(vref) - rq1) - (v(fb) - fq1))*first + ((v(vref) - rq2) - (v(fb) - fq2))*(1 - first)
let kick_res_mv = 0
let kick_pk_mv = 0
let bad = 0
foreach k 5 6 7 8 13 14 15 16
  let t_dec_$k = -1
  meas tran t_dec_$k when v(cmp)=$&vh rise=$k
  let tk = t_dec_$k
  if tk < 0
    let bad = 1
  end
  let e_start_$k = 0
  let e_max_$k = 0
  let e_min_$k = 0
  meas tran e_start_$k find err at=$&tk
  meas tran e_max_$k max err from=$&tk to=$&tk+60n
  meas tran e_min_$k min err from=$&tk to=$&tk+60n
  let kick_res_mv = max(kick_res_mv, abs(e_start_$k)*1e3)
  let kick_pk_mv = max(kick_pk_mv, max(abs(e_max_$k), abs(e_min_$k))*1e3)
end
* the decisions themselves: hi on 1-8, lo on 9-16
let hi_last = 0
let lo_last = 0
meas tran hi_last max v(hi) from=2.55u to=2.8u
meas tran lo_last max v(lo) from=5.55u to=5.8u
let t_req = -1
meas tran t_req trig v(cmp) val=$&vh rise=6 targ v(cmp) val=$&vh fall=6
let t_req_ns = t_req*1e9
print kick_res_mv kick_pk_mv t_req_ns
if fq1 < 0 or rq1 < 0 or fq2 < 0 or rq2 < 0 or bad > 0 or t_req < 0
  echo "comp_kickback: a measurement failed"
  quit 1
end
if hi_last < vh or lo_last < vh
  echo "comp_kickback: the decisions did not come out hi, then lo"
  quit 1
end
.endc
.end
