* clkgen_drivers: plate driver on and off currents, phases held
* ---------------------------------------------------------------------------
* clkgen_drivers.sp  sunlift_clkgen plate drivers forced to a rail
* ---------------------------------------------------------------------------
* The comparator stand-in of clkgen_timing.sp answers lo after 30 ns from
* 1 to 2 us (the phases toggle), then hi (the phases hold). The plates are
* then forced through bench switches, each for 1 us:
*   4-5 us    both plates to 0 V     high plate: driver PMOS on at |Vds| = vin
*                                    low plate:  driver PMOS off, vin across it
*   6-7 us    both plates to vin     low plate:  driver NMOS on at Vds = vin
*                                    high plate: driver NMOS off, vin across it
* Each current is averaged over the last 0.5 us of its step.

* supplies, clock, power-down
vvin  vin   0 {vdd}
vvinp vinp  0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk  clksrc clk 1k
vpd   pds   0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
rpd   pds   pd  1k

* next stages: each plate carries two flying MIMs, their top plates held at
* ground, as the pump's loads them at DC: the pump itself would add the
* drift of its top plates while it holds; the comparator's cmp inputs
xca1  0 pa sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xca2  0 pa sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xcb1  0 pb sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
xcb2  0 pb sky130_fd_pr__cap_mim_m3_1 W=85.2 L=85.2 MF=1
ccmp  cmp   0 15f
ccmpb cmpb  0 15f

* comparator stand-in: lo after 30 ns until 2 us, then hi after 30 ns
vwant want  0 pwl(0 0 2u 0 2.001u 1)
bx    0 ramp  i = v(cmp) > {vdd/2} ? 3.33e-6 : -v(ramp)*1e-3
cx    ramp  0  1p
bhi   his  0  v = {vdd} * (v(want) > 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
blo   los  0  v = {vdd} * (v(want) < 0.5) * 0.5 * (1 + tanh((v(ramp) - 0.1) / 0.005))
rhi   his  hi  1k
rlo   los  lo  1k
chi   hi   0  10f
clo   lo   0  10f

xdut  vin 0 clk pd hi lo pa pb cmp cmpb sunlift_clkgen

* plate forcing: 10 Ohm bench switches to a stepped source; i(vfa) and
* i(vfb) are the currents the drivers push into it
vlevel level 0 pwl(0 0 5.5u 0 5.501u {vdd})
vgate  gate  0 pwl(0 0 4u 0 4.001u 1 5u 1 5.001u 0 6u 0 6.001u 1 7u 1 7.001u 0)
vfa    level fa 0
vfb    level fb 0
sfa    fa pa gate 0 swforce
sfb    fb pb gate 0 swforce
.model swforce sw vt=0.5 vh=0 ron=10 roff=1e13

.csparam vhalf = {vdd/2}
.tran 1n 7.5u
.control
save v(pa) v(pb) i(vfa) i(vfb)
run
* impossible starting values: a failed meas keeps them
let pa_held = -1
let ia_low = 1
let ib_low = 1
let ia_high = 1
let ib_high = 1
meas tran pa_held find v(pa) at=3.9u
meas tran ia_low avg i(vfa) from=4.5u to=5u
meas tran ib_low avg i(vfb) from=4.5u to=5u
meas tran ia_high avg i(vfa) from=6.5u to=7u
meas tran ib_high avg i(vfb) from=6.5u to=7u
if pa_held lt 0 or ia_low ge 1 or ib_low ge 1 or ia_high ge 1 or ib_high ge 1
  echo "clkgen_drivers: a measurement failed"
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
