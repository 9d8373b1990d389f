* regulation_duty65.sp  regulation with a 65 % clk duty
.include spice/sunlift.spice
.param iload=5u duty=0.65 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=0
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
.tran 20n 76u
.control
run
set wr_singlescale
set wr_vecnames
wrdata regulation_duty65.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) i(vload)
.endc
.end
