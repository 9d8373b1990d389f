* regulation_load.sp  steady regulation at a set load from a precharged output
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=1.2
.include bench/pump_precharge.spice
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
* 25 us to settle at the set load, then the 20 us window
.tran 20n 45u
.control
run
set wr_singlescale
set wr_vecnames
wrdata regulation_load.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
.endc
.end
