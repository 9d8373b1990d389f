* clkgen_drivers: plate driver on and off currents, phases held
* ---------------------------------------------------------------------------
* clkgen_drivers.sp  sunlift_clkgen plate drivers forced to a rail
* ---------------------------------------------------------------------------
* After a 0.5 us pd pulse and the exit sequence (ready at 8 to 10 us) the
* comparator stand-in of clkgen_timing.sp answers lo after 70 ns until 11 us
* (the phases toggle), then hi (the phases hold, the off driver's n-well at
* max(vin, vout) = vout). The plates are then forced through bench switches,
* each for 1 us:
*   12-13 us  both plates to 0 V     high plate: driver PMOS on at |Vds| = vin
*                                    low plate:  driver PMOS off, vin across it
*   14-15 us  both plates to vin     low plate:  driver NMOS on at Vds = vin
*                                    high plate: driver NMOS off, vin across it
* Each current is averaged over the last 0.5 us of its step; it is every
* device on the plate (driver, park and ramp devices), as the pump sees it.

vvin  vin   0 {vdd}
vvout vout  0 1.2
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds   0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
rpd   pds   pd  1k
vpg   pg    0 {vdd}

* loads as in clkgen_timing.sp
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

* comparator stand-in: lo after 70 ns until 11 us, then hi after 70 ns
vwant want 0 pwl(0 0 11u 0 11.001u 1)
bx    0 ramp i = v(cmp) > {vdd/2} ? 1e-6 : -v(ramp)*1e-3
cx    ramp 0 1p
bhi   his 0 v = {vdd} * (v(want) > 0.75) * 0.5 * (1 + tanh((v(ramp) - 0.07) / 0.002))
blo   los 0 v = {vdd} * (v(want) < 0.25) * 0.5 * (1 + tanh((v(ramp) - 0.07) / 0.002))
rhi   his hi 1k
rlo   los lo 1k
chi   hi 0 10f
clo   lo 0 10f

xdut  vin vout 0 clk pd hi lo pg pa pb ga gb pdg cmp cmpb sunlift_clkgen

* plate forcing: 10 Ohm bench switches to a stepped source; i(vfa) and
* i(vfb) are the currents the drivers push into it
vlevel level 0 pwl(0 0 13.5u 0 13.501u {vdd})
vgate  gate  0 pwl(0 0 12u 0 12.001u 1 13u 1 13.001u 0 14u 0 14.001u 1 15u 1 15.001u 0)
vfa    level fa 0
vfb    level fb 0
sfa    fa pa gate 0 swforce
sfb    fb pb gate 0 swforce
.model swforce sw vt=0.5 vh=0 ron=10 roff=1e13

.csparam vhalf = {vdd/2}
.tran 1n 15.5u
.control
save v(pa) v(pb) i(vfa) i(vfb)
run
* impossible starting values: a failed meas keeps them
let pa_held = -1
let pb_held = -1
let ia_low = 1
let ib_low = 1
let ia_high = 1
let ib_high = 1
meas tran pa_held find v(pa) at=11.9u
meas tran pb_held find v(pb) at=11.9u
meas tran ia_low avg i(vfa) from=12.5u to=13u
meas tran ib_low avg i(vfb) from=12.5u to=13u
meas tran ia_high avg i(vfa) from=14.5u to=15u
meas tran ib_high avg i(vfb) from=14.5u to=15u
if pa_held lt 0 or pb_held lt 0 or ia_low ge 1 or ib_low ge 1 or ia_high ge 1 or ib_high ge 1
  echo "clkgen_drivers: a measurement failed"
  quit 1
end
* the phases must be held complementary when the forcing starts
if abs(pa_held - pb_held) lt 0.8*vhalf*2
  echo "clkgen_drivers: the phases are not held at complementary rails"
  quit 1
end
* i(vf) is negative when a driver PMOS sources current into the forcing
* source and positive when a driver NMOS sinks it
if pa_held gt vhalf
  let ion_p = -ia_low
  let ioff_p = -ib_low
  let ion_n = ib_high
  let ioff_n = ia_high
else
  let ion_p = -ib_low
  let ioff_p = -ia_low
  let ion_n = ia_high
  let ioff_n = ib_high
end
let ion_p_ua = ion_p*1e6
let ion_n_ua = ion_n*1e6
let ioff_p_na = ioff_p*1e9
let ioff_n_na = ioff_n*1e9
print pa_held ion_p_ua ion_n_ua ioff_p_na ioff_n_na
.endc
.end
