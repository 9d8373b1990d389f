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
* Top plates and v1, inside the pump: the drawn pump's extraction gives each
* flying top plate about 0.85 pF, of which 0.62 pF is Magic's metal4-to-metal3
* overlap under the plate's own MIM (in parallel with the MIM, which the kit's
* model already counts); the rest, 0.22 to 0.23 pF, and v1's 0.42 pF go to
* other nets and are taken to ground here.
cw_t1a   xpump.t1a vss 232f
cw_t1b   xpump.t1b vss 232f
cw_t2a   xpump.t2a vss 220f
cw_t2b   xpump.t2b vss 220f
cw_v1    xpump.v1  vss 421f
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
