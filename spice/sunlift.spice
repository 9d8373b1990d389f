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
* The top plates and v1 carry their extracted wiring inside the pump cell.
cw_pa    pa    vss  1.55p
cw_pb    pb    vss  1.55p
cw_ga    ga    vss  60f
cw_gb    gb    vss  60f
cw_pdg   pdg   vss  50f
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
