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
* Plate nets: the drawn pump's extraction gives 1.45 pF on each of pa and pb
* (its M3 bottom plates and their wiring; the kit's MIM model has no
* bottom-plate parasitic), plus about 100 um of wide metal to the drivers.
* Top plates and v1, inside the pump: the drawn pump's extraction gives
* 0.84 to 0.85 pF on each flying top plate and 0.42 pF on v1 (total to every
* other net, taken to ground here); the gate plates are estimated at 0.1 pF.
cw_pa    pa    vss  1.55p
cw_pb    pb    vss  1.55p
cw_ga    ga    vss  60f
cw_gb    gb    vss  60f
cw_pdg   pdg   vss  50f
cw_t1a   xpump.t1a vss 850f
cw_t1b   xpump.t1b vss 850f
cw_t2a   xpump.t2a vss 840f
cw_t2b   xpump.t2b vss 840f
cw_v1    xpump.v1  vss 420f
cw_g1a   xpump.g1a vss 100f
cw_g1b   xpump.g1b vss 100f
cw_g2a   xpump.g2a vss 100f
cw_g2b   xpump.g2b vss 100f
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
