* comp_alternate: fresh results when every decision reverses the last
* ---------------------------------------------------------------------------
* comp_alternate.sp  vout 1.2 V; fb from the divider on a copy of vout that
* steps 40 mV each half period as cmp falls, as a toggle moves it (fb 10 mV
* over vref for the odd decisions, 10 mV under for the even ones; fb settles
* through the divider's switch and MIM in about 20 ns at ss 0 C), vref 0.6 V
* through 100 kOhm. 16 decisions at 4 M/s, cmp high 180 ns, 5 ns edges through
* 1 kOhm. A result left over from the last decision, or one passed before
* the StrongARM regenerates, shows as the wrong line rising.
* Figures:
*   alt_errors   decisions where the wrong line crossed vin/2 or the right
*                one never did
*   alt_wrong_v  highest level of the wrong line over all decisions
*   alt_t_ns     slowest cmp rising to the right line rising, at vin/2
* ---------------------------------------------------------------------------

.param vo=1.2 od=0.02 nd=16

vvin  vin  0 {vdd}
vvo   vout 0 {vo}
vdiv  vtop 0 pulse({vo+od} {vo-od} 240n 1n 1n 249n 500n)
xdiv  vtop 0 fb 0 sunlift_div
vref0 vrs 0 0.6
rref  vrs vref 100k

vc    cs  0 pulse(0 {vdd} 50n 5n 5n 180n 250n)
vcb   cbs 0 pulse({vdd} 0 50n 5n 5n 180n 250n)
rc    cs  cmp  1k
rcb   cbs cmpb 1k

x1 vin vout 0 fb vref cmp cmpb hi lo pg sunlift_comp
cwp   pg   0 13f

* wire loads and clkgen inputs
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

.tran 0.2n 4.1u
.control
save v(cmp) v(hi) v(lo) v(vin)
run
let vh = v(vin)[0]/2
let alt_errors = 0
let alt_wrong_v = 0
let alt_t_ns = 0
let bad = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let t0 = 50n + ($k - 1)*250n
  let t1 = t0 + 245n
  let mh = -1
  let ml = -1
  let td = -1
  meas tran mh max v(hi) from=$&t0 to=$&t1
  meas tran ml max v(lo) from=$&t0 to=$&t1
  if mh < 0 or ml < 0
    let bad = 1
  end
  let odd = $k % 2
  let right = odd*mh + (1 - odd)*ml
  let wrong = odd*ml + (1 - odd)*mh
  if right < vh or wrong > vh
    let alt_errors = alt_errors + 1
  end
  let alt_wrong_v = max(alt_wrong_v, wrong)
  if right > vh
    let tc = t0 - 2n
    if odd > 0
      meas tran td trig v(cmp) val=$&vh rise=1 td=$&tc targ v(hi) val=$&vh rise=1 td=$&tc
    else
      meas tran td trig v(cmp) val=$&vh rise=1 td=$&tc targ v(lo) val=$&vh rise=1 td=$&tc
    end
    if td < 0
      let bad = 1
    end
    let alt_t_ns = max(alt_t_ns, td*1e9)
  end
end
print alt_errors alt_wrong_v alt_t_ns
if bad > 0
  echo "comp_alternate: a measurement failed"
  quit 1
end
.endc
.end
