* wake_charged.sp  enable with the output still charged to 1.0 V
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=1 pd_pulse=1 pd_after=0 t_pulse=0.25u t_enable=0.5u clk_stop=1 clk_start=1 t_load=0 t_mark=0.5u
.include bench/macro_sources.spice
.ic v(vout)=1.0
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.tran 20n 45u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake_charged.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(mark)
.endc
.end
