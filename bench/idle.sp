* idle.sp  enabled at no load from a precharged output
.include spice/sunlift.spice
.param iload=0 pd_before=0 pd_after=0 t_enable=1u duty=0.5
.include bench/macro_sources.spice
.ic v(vout)=1.2
.save v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.tran 20n 80u
.control
run
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(vout) v(vin) i(vvin) v(clksrc) i(vclk) v(vrefsrc) i(vvref) v(xdut.pa)
.endc
.end
