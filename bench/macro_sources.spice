* ---------------------------------------------------------------------------
* macro_sources.spice  bench sources and loads around the macro
* ---------------------------------------------------------------------------
* Parameters from the deck:
*   iload      load current, on from t_load
*   duty       clk high time over its period (0.35 to 0.65)
*   clk_stop   clk held low from here ...
*   clk_start  ... to here (a pause; both beyond the run when unused)
*   pd_before  pd level before t_pulse, in units of the input supply
*   pd_pulse   pd level from t_pulse to t_enable
*   pd_after   pd level after t_enable
*   t_mark     rising edge of the event marker v(mark), read by measure.py
* Input power is taken from vvin, vclk and vvref.

* storage node
vvin     vin      0  {vdd}

* clock 2 MHz, 0..vin, 5 ns edges, 1 kOhm source; the pause gate is the bench's
vclkp    clkp     0  pulse(0 {vdd} 0 5n 5n {duty*500n-5n} 500n)
bclkg    clkg     0  v = {v(clkp) * ((time < clk_stop || time > clk_start) ? 1 : 0)}
vclk     clksrc   clkg  0
rclk     clksrc   clk  1k

* reference through its source impedance
vvref    vrefsrc  0  0.6
rvref    vrefsrc  vref  100k

* power-down pin
vpd      pdsrc    0  pwl(0 {pd_before*vdd} {t_pulse} {pd_before*vdd} {t_pulse+5n} {pd_pulse*vdd}
+                        {t_enable} {pd_pulse*vdd} {t_enable+5n} {pd_after*vdd})
rpd      pdsrc    pd  1k

* decoupling and load that folds to 0 near 0 V
cdec     vout     0  200p
vload    vout     vl  0
bload    vl       0  i = {iload * tanh(v(vl)/0.05) * (time >= t_load ? 1 : 0)}

* event marker for the measurement, not connected to the macro
vmark    mark     0  pwl(0 0 {t_mark} 0 {t_mark+1n} 1)

xdut     vin 0 vout clk vref pd  sunlift
