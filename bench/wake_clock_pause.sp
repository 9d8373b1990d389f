* wake_clock_pause.sp  a 20 us clock pause while regulating at 5 uA
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=3u clk_start=23u t_load=0 t_mark=23u
.include bench/macro_sources.spice
.ic v(vout)=1.2
.include bench/pump_precharge.spice
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.tran 20n 60u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake_clock_pause.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.endc
.end
