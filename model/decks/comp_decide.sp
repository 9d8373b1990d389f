* comp_decide: sunlift_comp decision time, charge, offset and supply floor
* ---------------------------------------------------------------------------
* comp_decide.sp  three comparators on one cmp drive, for model/fit.py
* ---------------------------------------------------------------------------
* Decisions at 4 M/s (cmp high 180 ns of 250 ns, 5 ns edges through 1 kOhm).
*   xt  timing: vout 1.2 V, fb from the divider on vout + 20 mV (10 mV over
*       vref 0.6 V through 100 kOhm); charge a decision from vout and vin
*       over 1.05-2.05 us (four decisions), cmp to hi at the eighth
*   xo  offset: vout 1.2 V, fb ramped from vref - 10 mV to vref + 10 mV over
*       10 us (0.5 mV a decision); the first hi marks the trip point
*   xf  supply floor: vref 0.6 V, fb = vref + 20 mV, vout ramped from 0.9 to
*       1.2 V over 12 us (6.25 mV a decision); the first hi marks the floor
*   xp  power-good: vout ramped down from 1.25 to 0.85 V over 12 us; pg
*       falls at the lower threshold (xf's pg rises at the upper one)
*   0-0.5 us  vout of xt at 0 and cmp low: its input current with no supply
.include corner.spice

* supplies: each comparator's vout from its own source
vvin  vin   0 {vdd}
vvot  voutt 0 pwl(0 0 0.5u 0 0.6u 1.2)
vvoo  vouto 0 1.2
vvof  voutf 0 pwl(0 0.9 12.05u 1.2)
vvop  voutp 0 pwl(0 1.25 0.5u 1.25 12.5u 0.85)

* timing: divider on a copy of vout, reference through its source impedance
vdiv  vtop  0 1.22
xdiv  vtop 0 fb 0 sunlift_div
vref0 vrs   0 0.6
rref  vrs vref 100k
cwfb  fb    0 8f
cwrf  vref  0 15f
.ic v(fb)=0.61 v(xdiv.top)=1.22 v(vref)=0.6

* offset and floor: ideal inputs
vrfo  vrefo 0 0.6
vfbo  fbo   0 pwl(0 0.59 0.05u 0.59 10.05u 0.61)
vfbf  fbf   0 0.62

* decision request, from 1.05 us
vc    cs  0 pulse(0 {vdd} 1.05u 5n 5n 180n 250n)
vcb   cbs 0 pulse({vdd} 0 1.05u 5n 5n 180n 250n)
rc    cs  cmp  1k
rcb   cbs cmpb 1k
cwc   cmp  0 12f
cwcb  cmpb 0 12f

xt vin voutt 0 fb  vref  cmp cmpb hit lot pgt sunlift_comp
cgt pgt 0 10f
xo vin vouto 0 fbo vrefo cmp cmpb hio loo pgo sunlift_comp
cgo pgo 0 10f
xf vin voutf 0 fbf vrefo cmp cmpb hif lof pgf sunlift_comp
xp vin voutp 0 fbf vrefo cmp cmpb hip lop pgp sunlift_comp
chp hip 0 13f
clp lop 0 13f
cgf pgf 0 10f
cgp pgp 0 10f
cht hit 0 13f
clt lot 0 13f
cho hio 0 13f
clo loo 0 13f
chf hif 0 13f
clf lof 0 13f

.tran 0.5n 13u
.control
save v(vin) i(vvin) i(vvot) v(voutf) v(voutp) v(cmp) v(hit) v(lot) v(hio) v(loo) v(hif) v(lof) v(fbo) v(pgf) v(pgp)
run
set wr_singlescale
set wr_vecnames
wrdata comp_decide.dat v(vin) i(vvin) i(vvot) v(voutf) v(voutp) v(cmp) v(hit) v(lot) v(hio) v(loo) v(hif) v(lof) v(fbo) v(pgf) v(pgp)
.endc
.end
