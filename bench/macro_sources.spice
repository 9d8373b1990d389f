* ---------------------------------------------------------------------------
* macro_sources.spice  bench sources and loads around the macro
* ---------------------------------------------------------------------------
* Parameters from the deck: iload, pd_before, pd_after, t_enable (pd levels in
* units of the input supply) and duty (clk high time over its period, 0.35 to
* 0.65). Input power is taken from vvin, vclk and vvref.

* storage node
vvin     vin      0  {vdd}

* clock 2 MHz, 0..vin, 5 ns edges, 1 kOhm source
vclk     clksrc   0  pulse(0 {vdd} 0 5n 5n {duty*500n-5n} 500n)
rclk     clksrc   clk  1k

* reference through its source impedance
vvref    vrefsrc  0  0.6
rvref    vrefsrc  vref  100k

* power-down pin
vpd      pdsrc    0  pwl(0 {pd_before*vdd} {t_enable} {pd_before*vdd} {t_enable+5n} {pd_after*vdd})
rpd      pdsrc    pd  1k

* decoupling and load that folds to 0 near 0 V
cdec     vout     0  200p
vload    vout     vl  0
bload    vl       0  i={iload*tanh(v(vl)/0.05)}

xdut     vin 0 vout clk vref pd  sunlift
