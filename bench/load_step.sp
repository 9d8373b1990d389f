* load_step.sp  load step from 0 to 5 uA out of the idle rate
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=14u t_mark=14u
.include bench/macro_sources.spice
.ic v(vout)=1.2
.include bench/pump_precharge.spice
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.tran 20n 30u
.control
run
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.endc
.end
