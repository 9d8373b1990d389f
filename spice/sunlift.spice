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
* Plate nets carry, besides about 300 um of wide metal, the M3 bottom plates
* of two 12 pF MIMs over substrate (about 12,000 um2 at 0.035 fF/um2); the kit's
* MIM model has no bottom-plate parasitic, so it is estimated here.
cw_pa    pa    vss  470f
cw_pb    pb    vss  470f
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
