v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_comp.sch  StrongARM comparator with vin/vout level shifters} -200 -1000 0 0 0.4 0.4 {}
T {cmp up-shifter: lvt pull-downs at Vgs = vin
W/L 2/0.15 beats the 0.42/1 PMOS at 0.6 V, ss 0 C, 1.275 V
cross-coupled, no static path} -200 -920 0 0 0.2 0.2 {}
T {clk buffer, drives tail and four precharges} 360 -920 0 0 0.2 0.2 {}
T {StrongARM from vout, outputs precharged high in reset
input pair 2/1 um: W*L = 2 um^2, sigma(Vos) ~3.4 mV
std-Vt pair at 0.6 V common mode: weak inversion, Avt 3.4 mV*um (lvt 5.5)} 660 -960 0 0 0.2 0.2 {}
T {result drivers, equal gate loads on of and or
hvt PMOS on the hi side: gh cannot rise while vout
is below its |Vt|, so hi cannot assert at low vout} 1560 -960 0 0 0.2 0.2 {}
T {down-shifters in the vin domain, lvt for 0.6 V at ss 0 C
precharged to vin ("no result") while cmp is low
footer on cmp: no fight on reset, hi and lo drop with cmp
keeper off once the line has risen: no static path} 2060 -960 0 0 0.2 0.2 {}
T {vref reservoir, 32 x 32 um (~2 pF)
holds the kickback under 1 mV through 100 kOhm} 1060 -130 0 0 0.2 0.2 {}
T {n-well of the vout-domain PMOS, ~12 x 5 um
ps2dn stands in: the combined models have no ps2nw} 1640 -330 0 0 0.2 0.2 {}
T {n-well of the vin-domain PMOS, ~8 x 4 um} 2140 -230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -880 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -180 -860 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -180 -840 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -180 -820 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -180 -800 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -180 -780 0 0 {name=p6 lab=cmp}
C {devices/ipin.sym} -180 -760 0 0 {name=p7 lab=cmpb}
C {devices/opin.sym} -160 -740 0 0 {name=p8 lab=hi}
C {devices/opin.sym} -160 -720 0 0 {name=p9 lab=lo}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MU3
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
model=pfet_01v8
spiceprefix=X
}
T {weak load, long L} 40 -640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MU4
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
model=pfet_01v8
spiceprefix=X
}
T {weak load, long L} 240 -640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l7 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=MU1
W=2
L=0.15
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
T {5x the load} 40 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l10 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 0 0 {name=MU2
W=2
L=0.15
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
T {5x the load} 240 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l14 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MB1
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
T {fast clk rise} 440 -640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l20 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MB2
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
T {reset edge, not timed} 440 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MR1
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
T {precharge, minimum} 740 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l25 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l27 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l28 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MP1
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
T {latch, L 0.3 for matching} 940 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l29 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l30 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l31 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l32 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MP2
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
T {latch, L 0.3 for matching} 1140 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l33 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l34 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l35 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l36 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MR2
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
T {precharge, minimum} 1340 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l37 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l40 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 900 -650 0 0 {name=MN1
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
T {latch, L 0.3 for matching} 940 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l41 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l42 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l43 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -650 0 0 {name=MN2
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
T {latch, L 0.3 for matching} 1140 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l45 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l46 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l47 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -550 0 0 {name=MR3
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
T {clears di memory} 740 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l49 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l52 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -550 0 0 {name=MR4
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
T {clears di memory} 1340 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l53 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1280 -550 0 0 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l55 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l56 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MI1
W=2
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
T {input, 2 um^2 for offset} 940 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l57 sig_type=std_logic lab=df}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l58 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=MI2
W=2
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
T {input, 2 um^2 for offset} 1140 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l61 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l62 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MT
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
T {tail, on hard at Vgs = vout} 1040 -340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l66 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -800 0 0 {name=MO1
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
model=pfet_01v8_hvt
spiceprefix=X
}
T {hvt sets the hi supply floor} 1640 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l69 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l70 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l71 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l72 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -650 0 0 {name=MO2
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
T {minimum} 1640 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l73 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l74 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MO3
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
T {same gate area as MO1} 1840 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l77 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l78 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l79 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l80 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MO4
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
T {minimum} 1840 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l81 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l82 sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -800 0 0 {name=MQ1
W=0.42
L=0.35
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
T {precharge} 2140 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l85 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l86 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l87 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l88 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -800 0 0 {name=MK1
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {keeper, weak} 2340 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 -770 0 1 {name=l89 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l90 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2320 -830 0 1 {name=l91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2320 -800 0 1 {name=l92 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -550 0 0 {name=MD1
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
T {pull-down, gate at vout} 2140 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -580 0 1 {name=l93 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l94 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l95 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -400 0 0 {name=MF1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {footer} 2140 -440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l97 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l98 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -800 0 0 {name=MH1
W=0.84
L=0.35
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
T {hi driver} 2540 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l101 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l102 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l103 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l104 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -650 0 0 {name=MH2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {hi driver} 2540 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l105 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l106 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -800 0 0 {name=MQ2
W=0.42
L=0.35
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
T {precharge} 2940 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 -770 0 1 {name=l109 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l110 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2920 -830 0 1 {name=l111 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2920 -800 0 1 {name=l112 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -800 0 0 {name=MK2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {keeper, weak} 3140 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3120 -770 0 1 {name=l113 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l114 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 3120 -830 0 1 {name=l115 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l116 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -550 0 0 {name=MD2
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
T {pull-down, gate at vout} 2940 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l117 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=l118 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 2920 -520 0 1 {name=l119 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -400 0 0 {name=MF2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {footer} 2940 -440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l121 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l122 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -800 0 0 {name=ML1
W=0.84
L=0.35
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
T {lo driver} 3340 -840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=l125 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l126 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 3320 -830 0 1 {name=l127 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=l128 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -650 0 0 {name=ML2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lo driver} 3340 -690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3320 -680 0 1 {name=l129 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 3280 -650 0 0 {name=l130 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 3320 -620 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C1
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l133 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 1600 -300 0 0 {name=D1
model=model__parasitic__diode_ps2dn
area=60
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l136 sig_type=std_logic lab=vout}
C {sky130_fd_pr/diode.sym} 2100 -200 0 0 {name=D2
model=model__parasitic__diode_ps2dn
area=32
perim=24
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l138 sig_type=std_logic lab=vin}
