* clkgen_timing: edge to phase edge with the result early, late, absent
* ---------------------------------------------------------------------------
* clkgen_timing.sp  sunlift_clkgen driving the pump, results from a stand-in
* ---------------------------------------------------------------------------
* The comparator is replaced by a timed stand-in: while cmp is high a ramp
* charges at a programmed rate and the chosen result line rises when it
* crosses 0.1 V, so the decision takes 0.1 V / rate after cmp rises; cmp low
* resets it in about 1 ns. After a 1 us pd pulse, 3 us segments:
*   1-4 us    lo after 30 ns             every edge toggles
*   4-7 us    hi after 30 ns             no edge toggles
*   7-10 us   no result                  every edge toggles at the edge
*   10-13 us  lo after 260 ns            every edge toggles once
*   13-16 us  lo after 200 to 300 ns     swept across the edge, once per edge

* supplies, clock, power-down
vvin  vin   0 {vdd}
vvinp vinp  0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds   0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd   pds   pd  1k

* next stages: the pump into a held output, the comparator's cmp inputs
xpump vinp vout 0 pa pb pd sunlift_pump
vout  vout  0 1.2
ccmp  cmp   0 15f
ccmpb cmpb  0 15f

* comparator stand-in: rate in V/us, want = 1 for hi, 0 for lo
vrate rate  0 pwl(0 3.33 7u 3.33 7.001u 0 10u 0 10.001u 0.385 13u 0.385 13.001u 0.5
+                 16u 0.333)
vwant want  0 pwl(0 0 4u 0 4.001u 1 7u 1 7.001u 0)
bx    0 ramp  i = v(cmp) > {vdd/2} ? v(rate)*1e-12/1e-6 : -v(ramp)*1e-3
cx    ramp  0  1p
bhi   his  0  v = {vdd} * (v(want) > 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
blo   los  0  v = {vdd} * (v(want) < 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
rhi   his  hi  1k
rlo   los  lo  1k
chi   hi   0  10f
clo   lo   0  10f

xdut  vin 0 clk pd hi lo pa pb cmp cmpb sunlift_clkgen

.tran 1n 16u
.control
save v(vin) i(vvin) v(clksrc) v(pa) v(pb) v(cmp)
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_timing.dat v(vin) i(vvin) v(clksrc) v(pa) v(pb) v(cmp)
.endc
.end
