* idle.sp  enabled at no load from a precharged output
.include spice/sunlift.spice
.param iload=0 duty=0.5 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=1.19
* pump rails near their running levels, so the window starts after the stages fill
.ic v(xdut.xpump.v1)={2*vdd} v(xdut.xpump.t1a)={1.5*vdd} v(xdut.xpump.t1b)={1.5*vdd}
.ic v(xdut.xpump.t2a)={2.5*vdd} v(xdut.xpump.t2b)={2.5*vdd}
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.tran 20n 100u
.control
run
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.endc
.end
