* ---------------------------------------------------------------------------
* pump_precharge.spice  pump rails near their running levels at t = 0
* ---------------------------------------------------------------------------
* Included by the decks that start regulating, so their window does not wait
* for the stages to fill.
.ic v(xdut.xpump.v1)={2*vdd} v(xdut.xpump.t1a)={1.5*vdd} v(xdut.xpump.t1b)={1.5*vdd}
.ic v(xdut.xpump.t2a)={2.5*vdd} v(xdut.xpump.t2b)={2.5*vdd}
