* regulation_duty65.sp  regulation with a 65 % clk duty
.include spice/sunlift.spice
.param iload=5u duty=0.65 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=0
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
.tran 20n 100u
.control
* The run ends 40 us after vout first reaches 1.15 V, so the 20 us window
* starts about 20 us into regulation; a later start runs on to 100 us.
stop when v(vout) > 1.15
run
let t_band = time[length(time)-1]
delete all
if t_band < 60e-6
  let t_end = t_band + 40e-6
  stop when time > $&t_end
end
if t_band < 99e-6
  resume
end
set wr_singlescale
set wr_vecnames
wrdata regulation_duty65.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
.endc
.end
