* wake.sp  from power-down to enabled at 5 uA
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=1 pd_pulse=1 pd_after=0 t_pulse=2.5u t_enable=5u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=0
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(pd)
.tran 20n 75u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa) v(pd)
.endc
.end
