* ---------------------------------------------------------------------------
* sunlift.spice  Sunlift top cell with estimated wire loads
* ---------------------------------------------------------------------------
* Hand-written. Ports: vin vss vout clk vref pd.
* clkgen's pdg holds the pump's grounds through power-down and the exit ramp;
* the divider and the clamp take the macro's pd directly.

.subckt sunlift vin vss vout clk vref pd

* blocks
xclkgen vin vout vss clk pd hi lo pg pa pb ga gb pdg cmp cmpb  sunlift_clkgen
xpump   vin vout vss pa pb ga gb pdg                           sunlift_pump
xdiv    vout vss fb pd                                         sunlift_div
xcomp   vin vout vss fb vref cmp cmpb hi lo pg                 sunlift_comp
xclamp  vout vss pd                                            sunlift_clamp

* estimated wire loads
* Plate nets: about 0.22 pF in the drawn pump (its bottom plates' wiring) and
* about 300 um of wide metal to the drivers. Top plates, v1 and gate plates,
* inside the pump: the drawn pump's extraction less Magic's metal4-to-metal3
* overlap under each plate's own MIM (in parallel with the MIM, which the
* kit's model already counts), taken to ground.
cw_pa    pa    vss  470f
cw_pb    pb    vss  470f
cw_ga    ga    vss  60f
cw_gb    gb    vss  60f
cw_pdg   pdg   vss  50f
cw_t1a   xpump.t1a vss 257f
cw_t1b   xpump.t1b vss 257f
cw_t2a   xpump.t2a vss 229f
cw_t2b   xpump.t2b vss 230f
cw_v1    xpump.v1  vss 418f
cw_g1a   xpump.g1a vss 106f
cw_g1b   xpump.g1b vss 107f
cw_g2a   xpump.g2a vss 54f
cw_g2b   xpump.g2b vss 54f
cw_vout  vout  vss  120f
cw_fb    fb    vss  8f
cw_vref  vref  vss  15f
cw_cmp   cmp   vss  12f
cw_cmpb  cmpb  vss  12f
cw_hi    hi    vss  10f
cw_lo    lo    vss  10f
cw_pg    pg    vss  10f
cw_clk   clk   vss  15f
cw_pd    pd    vss  40f

.ends sunlift
