* clamp_off: sunlift_clamp off leakage and discharge of 200 pF
* ---------------------------------------------------------------------------
* clamp_off.sp  clamp on the decoupling, for model/fit.py
* ---------------------------------------------------------------------------
*   0-10 us   pd low, vout held at 1.2 V through a bench switch: leakage
*             over 5-10 us
*   10 us on  pd high, the hold opens: 200 pF discharges through the clamp
.include corner.spice

vpdsrc pdsrc 0 pwl(0 0 10u 0 10.005u {vdd})
rpd    pdsrc pd 1k
vsup   vsup  0 1.2
vam    vsup  vheld 0
sw1    vheld vout hold 0 swhold
vhold  hold  0 pwl(0 1 9.99u 1 10u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
cdec   vout  0 200p
xclamp vout  0 pd sunlift_clamp
.ic v(vout)=1.2

.tran 10n 40u
.control
save v(vout) i(vam)
run
set wr_singlescale
set wr_vecnames
wrdata clamp_off.dat v(vout) i(vam)
.endc
.end
