* ---------------------------------------------------------------------------
* sunlift.spice  Sunlift top cell with estimated wire loads
* ---------------------------------------------------------------------------
* Hand-written. Ports: vin vss vout clk vref pd.

.subckt sunlift vin vss vout clk vref pd

* blocks
xclkgen vin vss clk pd hi lo pa pb cmp cmpb            sunlift_clkgen
xpump   vin vout vss pa pb pd                       sunlift_pump
xdiv    vout vss fb pd                              sunlift_div
xcomp   vin vout vss fb vref cmp cmpb hi lo         sunlift_comp
xclamp  vout vss pd                                 sunlift_clamp

* estimated wire loads
* The pump is simulated from its extraction, which holds its own plate and
* MIM bottom-plate capacitance; pa and pb keep only the route from clkgen to
* the pump, about 300 um of wide metal.
cw_pa    pa    vss  50f
cw_pb    pb    vss  50f
cw_vout  vout  vss  120f
cw_fb    fb    vss  8f
cw_vref  vref  vss  15f
cw_cmp   cmp   vss  12f
cw_cmpb  cmpb  vss  12f
cw_hi    hi    vss  10f
cw_lo    lo    vss  10f
cw_clk   clk   vss  15f
cw_pd    pd    vss  40f

.ends sunlift
