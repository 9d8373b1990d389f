* burst_start: the first 50 us of the burst load on the whole macro
* ---------------------------------------------------------------------------
* burst_start.sp  from a charged output, 5 uA on, for model/burst.py
* ---------------------------------------------------------------------------
.include corner.spice
.include spice/sunlift.spice
.param iload=5u duty=0.5 pd_before=0 pd_pulse=0 pd_after=0 t_pulse=0.5u t_enable=1u clk_stop=1 clk_start=1 t_load=0 t_mark=1
.include bench/macro_sources.spice
.ic v(vout)=1.2
.include bench/pump_precharge.spice
.save v(vout)
.tran 20n 50u
.control
run
set wr_singlescale
set wr_vecnames
wrdata burst_start.dat v(vout)
.endc
.end
