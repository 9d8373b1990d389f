* wake_pd_pulse.sp  a 5 us power-down pulse while regulating at 5 uA
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=0 pd_pulse=1 pd_after=0 t_pulse=3u t_enable=8u clk_stop=1 clk_start=1 t_load=0 t_mark=8u
.include bench/macro_sources.spice
.ic v(vout)=1.2
.include bench/pump_precharge.spice
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.tran 20n 65u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake_pd_pulse.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.endc
.end
