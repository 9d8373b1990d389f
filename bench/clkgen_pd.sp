* clkgen_pd: power-down entry from running, current in power-down, exit sequence
* ---------------------------------------------------------------------------
* clkgen_pd.sp  sunlift_clkgen loaded as in the macro, pd pulsed while running
* ---------------------------------------------------------------------------
* Loads as in clkgen_timing.sp; each plate's current is read through a 0 V
* source between the clock generator and its load. Script:
*   0-0.5 us   pd high (a defined start), then the exit sequence
*   to 12 us   lo after 70 ns: the phases toggle on every edge
*   12-30 us   pd high, clk running: every phase, gate phase and pdg parked
*              high; vout clamped to 0 V from 12.5 us (so the driver wells'
*              rail max(vin, vout) is vin); input current averaged over 26-30 us
*   30 us      pd falls: the exit sequence (ramp, pdg falls, ready, first lift)
*   to 43 us   lo after 70 ns: the phases toggle again
* The exit is measured on the second one, from a power-down entered while running.

vvin  vin   0 {vdd}
* vout as in the macro: 1.2 V while running, clamped to 0 V from just after pd
* rises (the clamp discharges it), and still at 0 V through the exit
vvout vout  0 pwl(0 1.2 12.2u 1.2 12.5u 0)
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds   0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 12u 0 12.005u {vdd} 30u {vdd} 30.005u 0)
rpd   pds   pd  1k
vpg   pg    0 {vdd}

* loads, each plate through an ammeter
vmpa  pa  pal 0
vmpb  pb  pbl 0
xca1  pal 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xca2  pal 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
cpaw  pal 0 0.47p
xcb1  pbl 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xcb2  pbl 0 sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
cpbw  pbl 0 0.47p
xcga  ga 0 sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xcgb  gb 0 sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
ccmp  cmp  0 15f
ccmpb cmpb 0 15f
cpdg  pdg  0 100f

* comparator stand-in: lo after 70 ns on every decision
bx    0 ramp i = v(cmp) > {vdd/2} ? 1e-6 : -v(ramp)*1e-3
cx    ramp 0 1p
blo   los 0 v = {vdd} * 0.5 * (1 + tanh((v(ramp) - 0.07) / 0.002))
rlo   los lo 1k
clo   lo 0 10f
vhi   hi 0 0

xdut  vin vout 0 clk pd hi lo pg pa pb ga gb pdg cmp cmpb sunlift_clkgen

.tran 1n 43u
.control
save v(vin) i(vvin) i(vvout) v(pd) v(pa) v(pb) v(ga) v(gb) v(pdg) i(vmpa) i(vmpb)
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_pd.dat v(vin) i(vvin) i(vvout) v(pd) v(pa) v(pb) v(ga) v(gb) v(pdg) i(vmpa) i(vmpb)
.endc
.end
