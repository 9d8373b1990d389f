v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_comp: StrongARM regulation comparator with vin/vout level shifters} 0 -400 0 0 0.4 0.4 {}
T {Typed out by gen_comp.py; edit the script, not this file.} 0 -350 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=cmp}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=cmpb}
C {devices/opin.sym} -200 -90 0 0 {name=p8 lab=hi}
C {devices/opin.sym} -200 -60 0 0 {name=p9 lab=lo}
T {cmp up-shifter and clock buffer (vout): cross-coupled, no static path} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MU1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt L 0.5 pull-down at Vgs = vin; the starved load cannot fight it} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 120 0 0 {name=MU2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 90 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 120 0 0 {name=l6 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 540 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {mirror of MU1} 590 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 120 0 0 {name=MU3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l11 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l12 sig_type=std_logic lab=vout}
T {cross-coupled load} 1110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 0 {name=MU4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l16 sig_type=std_logic lab=vout}
T {mirror of MU3} 1630 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 120 0 0 {name=MU5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l17 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l18 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l20 sig_type=std_logic lab=vout}
T {gate on cmp: |Vgs| drops to vout - vin as cmp rises, so MU1 needs no ratio} 2150 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 120 0 0 {name=MU6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l22 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 2620 90 0 1 {name=l23 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l24 sig_type=std_logic lab=vout}
T {mirror of MU5} 2670 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MB1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vout}
T {clk = cmp at vout level; drives the tail and four precharges} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MB2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 500 320 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 540 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {reset edge, not timed} 590 300 0 0 0.2 0.2 {}
T {StrongARM (vout): of falls first when fb is above vref} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MR1
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vout}
T {precharge; its Vt mismatch reaches the input at under 0.5 %} 70 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MR2
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 670 0 1 {name=l37 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 500 640 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 610 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 540 640 0 1 {name=l40 sig_type=std_logic lab=vout}
T {precharge; its Vt mismatch reaches the input at under 0.5 %} 590 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MR3
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l41 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l43 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l44 sig_type=std_logic lab=vout}
T {precharges df: clears the memory of the last decision} 1110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=MR4
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l45 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l48 sig_type=std_logic lab=vout}
T {mirror of MR3} 1630 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=MP1
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l49 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l50 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l52 sig_type=std_logic lab=vout}
T {latch, L 0.3 for matching} 2150 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 640 0 0 {name=MP2
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l53 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l54 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l55 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l56 sig_type=std_logic lab=vout}
T {mirror of MP1} 2670 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN1
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} -20 840 0 0 {name=l58 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 20 870 0 1 {name=l59 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 20 840 0 1 {name=l60 sig_type=std_logic lab=vss}
T {latch, L 0.3 for matching} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MN2
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 810 0 1 {name=l61 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 500 840 0 0 {name=l62 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 540 870 0 1 {name=l63 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 840 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirror of MN1} 590 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MI1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l65 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l66 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l68 sig_type=std_logic lab=vss}
T {input, W*L 4 um^2: sigma(dVt) 2.6 mV (Avt 3.4 mV*um, std-Vt; lvt is 5.5)} 1110 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MI2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l69 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l70 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l72 sig_type=std_logic lab=vss}
T {mirror of MI1} 1630 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=MT
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l74 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l76 sig_type=std_logic lab=vss}
T {tail, on hard at Vgs = vout} 2150 820 0 0 0.2 0.2 {}
T {SR latch (vout): cleared by the precharge, set only after regeneration} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MSF1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l77 sig_type=std_logic lab=ofb}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l78 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l79 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l80 sig_type=std_logic lab=vout}
T {weak pull-up: threshold 0.47-0.48 V at vout 1.2 V (tt, ss 0 C)} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1160 0 0 {name=MSF2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l81 sig_type=std_logic lab=ofb}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l82 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 540 1190 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1160 0 1 {name=l84 sig_type=std_logic lab=vss}
T {the output that stays high dips to 0.92 V at most before they part (vout 1.2 V)} 590 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1160 0 0 {name=MSR1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l85 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l86 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l87 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l88 sig_type=std_logic lab=vout}
T {same as on of} 1110 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1160 0 0 {name=MSR2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l89 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l90 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1580 1190 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l92 sig_type=std_logic lab=vss}
T {same as on of} 1630 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1160 0 0 {name=MLH1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1190 0 1 {name=l93 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2060 1160 0 0 {name=l94 sig_type=std_logic lab=ofb}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l95 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 1160 0 1 {name=l96 sig_type=std_logic lab=vout}
T {NAND: clear while the set input is low} 2150 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1160 0 0 {name=MLH2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1190 0 1 {name=l97 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2580 1160 0 0 {name=l98 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l99 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2620 1160 0 1 {name=l100 sig_type=std_logic lab=vout}
T {cross-coupled: the first side set holds the other off} 2670 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MLH3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l101 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l102 sig_type=std_logic lab=ofb}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l103 sig_type=std_logic lab=mnh}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l104 sig_type=std_logic lab=vss}
T {series pull-down} 70 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MLH4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l105 sig_type=std_logic lab=mnh}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l106 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l108 sig_type=std_logic lab=vss}
T {low only with the other side still clear: exactly one result a decision} 590 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1360 0 0 {name=MLL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1390 0 1 {name=l109 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l110 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l111 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l112 sig_type=std_logic lab=vout}
T {NAND: clear while the set input is low} 1110 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1360 0 0 {name=MLL2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1390 0 1 {name=l113 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 1540 1360 0 0 {name=l114 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l115 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1580 1360 0 1 {name=l116 sig_type=std_logic lab=vout}
T {cross-coupled: the first side set holds the other off} 1630 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1360 0 0 {name=MLL3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l117 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 2060 1360 0 0 {name=l118 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 2100 1390 0 1 {name=l119 sig_type=std_logic lab=mnl}
C {devices/lab_pin.sym} 2100 1360 0 1 {name=l120 sig_type=std_logic lab=vss}
T {series pull-down} 2150 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1360 0 0 {name=MLL4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l121 sig_type=std_logic lab=mnl}
C {devices/lab_pin.sym} 2580 1360 0 0 {name=l122 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2620 1390 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1360 0 1 {name=l124 sig_type=std_logic lab=vss}
T {low only with the other side still clear: exactly one result a decision} 2670 1340 0 0 0.2 0.2 {}
T {result gates (vout): gh needs the hvt floor, gl does not} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1680 0 0 {name=MO1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l125 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l126 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l127 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l128 sig_type=std_logic lab=vout}
T {hvt at L 1: |Vt| 0.91 (ff 70 C) to 1.08 V (ss 0 C); gh stays low below it} 70 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1680 0 0 {name=MO2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l129 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l130 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l132 sig_type=std_logic lab=vss}
T {reset pull-down} 590 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1680 0 0 {name=MG
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l133 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l134 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l135 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1060 1680 0 1 {name=l136 sig_type=std_logic lab=vss}
T {diode: gh carries MO1's current to the hi pull-down, a mirror of ratio MDH/MG} 1110 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1680 0 0 {name=MGX
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l137 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l138 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l140 sig_type=std_logic lab=vss}
T {opens once xh has fallen: no current after a hi, gh snaps to vout (same as the footer)} 1630 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1680 0 0 {name=MO3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1710 0 1 {name=l141 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 2060 1680 0 0 {name=l142 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 2100 1650 0 1 {name=l143 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 1680 0 1 {name=l144 sig_type=std_logic lab=vout}
T {std-Vt, short: lo works from about 0.8 V} 2150 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1680 0 0 {name=MO4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1650 0 1 {name=l145 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 2580 1680 0 0 {name=l146 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 2620 1710 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1680 0 1 {name=l148 sig_type=std_logic lab=vss}
T {reset pull-down} 2670 1660 0 0 0.2 0.2 {}
T {hi down-shifter (vin): precharged to vin while cmp is low} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MQH
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l149 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l150 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l151 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l152 sig_type=std_logic lab=vin}
T {precharge: xh back at vin within about 10 ns at ss 0 C, 0.6 V} 70 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2000 0 0 {name=MKH
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l153 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l154 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l155 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l156 sig_type=std_logic lab=vin}
T {keeper, off once hi has risen: no static path; the floor's reference} 590 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=MDH
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l157 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l158 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l159 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {mirror of MG: sinks 2x MO1's current; xh falls only if that beats the keeper} 1110 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2000 0 0 {name=MFH
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l161 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l162 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1580 2030 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {footer: no fight with the precharge in reset} 1630 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2000 0 0 {name=MH1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l165 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2060 2000 0 0 {name=l166 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l167 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2100 2000 0 1 {name=l168 sig_type=std_logic lab=vin}
T {driver, L 1: 2 nA/um off at ff 70 C (136 at L 0.35)} 2150 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2000 0 0 {name=MH2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1970 0 1 {name=l169 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l170 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2620 2030 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 2000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {driver} 2670 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MHR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l173 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l174 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {pulls hi low as soon as cmpb rises: reset does not wait for xh} 70 2180 0 0 0.2 0.2 {}
T {lo down-shifter (vin): precharged to vin while cmp is low} 0 2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2520 0 0 {name=MQL
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l177 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l178 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l179 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l180 sig_type=std_logic lab=vin}
T {precharge: xl back at vin within about 10 ns at ss 0 C, 0.6 V} 70 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2520 0 0 {name=MKL
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2550 0 1 {name=l181 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l182 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 540 2490 0 1 {name=l183 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 2520 0 1 {name=l184 sig_type=std_logic lab=vin}
T {keeper, off once lo has risen: no static path} 590 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2520 0 0 {name=MDL
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2490 0 1 {name=l185 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1020 2520 0 0 {name=l186 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1060 2550 0 1 {name=l187 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1060 2520 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pull-down, gate at vout level, short: lo from low vout} 1110 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2520 0 0 {name=MFL
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2490 0 1 {name=l189 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1540 2520 0 0 {name=l190 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1580 2550 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 2520 0 1 {name=l192 sig_type=std_logic lab=vss}
T {footer: no fight with the precharge in reset} 1630 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2520 0 0 {name=ML1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2550 0 1 {name=l193 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 2060 2520 0 0 {name=l194 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2100 2490 0 1 {name=l195 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2100 2520 0 1 {name=l196 sig_type=std_logic lab=vin}
T {driver, L 1: 2 nA/um off at ff 70 C (136 at L 0.35)} 2150 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2520 0 0 {name=ML2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 2490 0 1 {name=l197 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 2580 2520 0 0 {name=l198 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2620 2550 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 2520 0 1 {name=l200 sig_type=std_logic lab=vss}
T {driver} 2670 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2720 0 0 {name=MLR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l201 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l202 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l204 sig_type=std_logic lab=vss}
T {pulls lo low as soon as cmpb rises: reset does not wait for xl} 70 2700 0 0 0.2 0.2 {}
T {reference reservoir and wells} 0 2940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3040 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3010 0 1 {name=l205 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l206 sig_type=std_logic lab=vss}
T {about 2 pF: holds the kickback on vref under 1 mV through 100 kOhm} 70 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 3040 0 0 {name=D1
model=model__parasitic__diode_ps2dn
area=90
perim=42
spiceprefix=X
}
C {devices/lab_pin.sym} 520 3070 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 3010 0 1 {name=l208 sig_type=std_logic lab=vout}
T {n-well of the vout-domain PMOS, about 15 x 6 um (ps2dn stands in: no ps2nw model)} 590 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 3040 0 0 {name=D2
model=model__parasitic__diode_ps2dn
area=40
perim=28
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 3070 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 3010 0 1 {name=l210 sig_type=std_logic lab=vin}
T {n-well of the vin-domain PMOS, about 10 x 4 um} 1110 3020 0 0 0.2 0.2 {}
