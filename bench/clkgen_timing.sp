* clkgen_timing: decisions on every edge, toggles, holds, gate phases, current
* ---------------------------------------------------------------------------
* clkgen_timing.sp  sunlift_clkgen loaded as in the macro, answers from a
* behavioural comparator
* ---------------------------------------------------------------------------
* Loads: pa and pb each two 85.2 um MIMs (the pump's flying capacitors'
* bottom plates) to ground plus 0.47 pF of wiring; ga and gb each a 4 pF MIM
* (the pump's gate and kick MIMs); cmp and cmpb 15 fF (the comparator's
* up-shifter); pdg 100 fF (the pump's ground switches).
*
* Comparator stand-in: a timer starts when cmp rises; the answer line chosen by
* `want` (1 hi, 0 lo, 0.5 none) rises when the timer passes `tdly` (volts read
* as microseconds, 70 ns unless swept); both lines are low while cmp is low.
*
* Script, after a 0.5 us pd pulse and the exit sequence (ready at 8 to 10 us):
*   to 14 us  lo after 70 ns          every edge toggles (counted from 11 us)
*   14-17 us  hi after 70 ns          no toggle; i_hold from 14.5 to 16.5 us
*   17-20 us  lo, 150 to 300 ns       answers swept across the next edge
*   20-23 us  no answer               no toggle
*   23-25 us  pg low                  every edge toggles, cmp stays low
*   25-33 us  hi                      16 holds, then a decision on every 4th edge
*   33-36 us  lo                      first decided edge toggles, then every edge

vvin  vin   0 {vdd}
vvout vout  0 1.2
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds   0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
rpd   pds   pd  1k
vpg   pgs   0 pwl(0 {vdd} 23u {vdd} 23.005u 0 25u 0 25.005u {vdd})
rpg   pgs   pg  1k

* loads
xca1  pa 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xca2  pa 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
cpaw  pa 0 0.47p
xcb1  pb 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xcb2  pb 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
cpbw  pb 0 0.47p
xcga  ga 0 sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xcgb  gb 0 sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
ccmp  cmp  0 15f
ccmpb cmpb 0 15f
cpdg  pdg  0 100f

* comparator stand-in
vwant want 0 pwl(0 0 14u 0 14.001u 1 17u 1 17.001u 0 20u 0 20.001u 0.5 23u 0.5 23.001u 0
+                25u 0 25.001u 1 33u 1 33.001u 0)
vtd   tdly 0 pwl(0 0.07 17u 0.07 17.001u 0.15 20u 0.30 20.001u 0.07)
bx    0 ramp i = v(cmp) > {vdd/2} ? 1e-6 : -v(ramp)*1e-3
cx    ramp 0 1p
bhi   his 0 v = {vdd} * (v(want) > 0.75) * 0.5 * (1 + tanh((v(ramp) - v(tdly)) / 0.002))
blo   los 0 v = {vdd} * (v(want) < 0.25) * 0.5 * (1 + tanh((v(ramp) - v(tdly)) / 0.002))
rhi   his hi 1k
rlo   los lo 1k
chi   hi 0 10f
clo   lo 0 10f

xdut  vin vout 0 clk pd hi lo pg pa pb ga gb pdg cmp cmpb sunlift_clkgen

.tran 1n 36u
.control
save v(vin) i(vvin) i(vvout) v(clksrc) v(pa) v(pb) v(ga) v(gb) v(cmp) v(hi) v(lo) v(pg) v(pdg)
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_timing.dat v(vin) i(vvin) i(vvout) v(clksrc) v(pa) v(pb) v(ga) v(gb) v(cmp) v(hi) v(lo) v(pg) v(pdg)
.endc
.end
