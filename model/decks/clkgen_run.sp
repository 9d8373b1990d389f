* clkgen_run: sunlift_clkgen currents and delays in each mode
* ---------------------------------------------------------------------------
* clkgen_run.sp  clkgen driving the pump, results from a stand-in
* ---------------------------------------------------------------------------
* The comparator is a timed stand-in, as in bench/clkgen_timing.sp: while
* cmp is high a ramp charges and the chosen result line rises 30 ns after
* cmp; cmp low resets it. pg comes from the bench. The pump has its own
* input source (vvinp) and its grounds on clkgen's pdg.
*   0-2 us      pd high, clock running: clkgen's power-down current
*   2 us        pd falls: the exit sequence, then ready
*   2-7 us      pg low: a toggle on every edge, no decision
*   7-10 us     pg high, lo after 30 ns: a toggle on every edge
*   10-19 us    hi after 30 ns: held, a decision on every edge, then the
*               idle rate after 16 holds in a row
*   19-21 us    no result: each decision closes as a hold at the next edge
.include corner.spice

* supplies, clock, power-down
vvin  vin    0 {vdd}
vvinp vinp   0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds    0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd   pds    pd  1k
vpg   pgs    0 pwl(0 0 7u 0 7.005u {vdd})
rpg   pgs    pg  1k

* next stages: the pump into a held output, the comparator's cmp inputs
xpump vinp vout 0 pa pb ga gb pdg sunlift_pump
vout  vout   0 1.2
ccmp  cmp    0 15f
ccmpb cmpb   0 15f

* comparator stand-in: rate in V/us, want = 1 for hi, 0 for lo
vrate rate   0 pwl(0 3.33 19u 3.33 19.001u 0)
vwant want   0 pwl(0 0 10u 0 10.001u 1 19u 1 19.001u 0)
bx    0 ramp i = v(cmp) > {vdd/2} ? v(rate)*1e-12/1e-6 : -v(ramp)*1e-3
cx    ramp   0 1p
bhi   his    0 v = {vdd} * (v(want) > 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
blo   los    0 v = {vdd} * (v(want) < 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
rhi   his    hi 1k
rlo   los    lo 1k
chi   hi     0 10f
clo   lo     0 10f

xdut  vin vout 0 clk pd hi lo pg pa pb ga gb pdg cmp cmpb sunlift_clkgen

.tran 1n 21u
.control
save v(vin) i(vvin) v(clksrc) v(pa) v(pb) v(cmp) v(pd)
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_run.dat v(vin) i(vvin) v(clksrc) v(pa) v(pb) v(cmp) v(pd)
.endc
.end
