* powerdown.sp  power-down with the clock running
.include spice/sunlift.spice
.param iload=0 duty=0.5 pd_before=1 pd_pulse=1 pd_after=1 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=0
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.tran 20n 30u
.control
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.endc
.end
