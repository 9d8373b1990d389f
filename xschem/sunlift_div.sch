v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_div.sch  compensated halving divider of vout} -200 -740 0 0 0.4 0.4 {}
T {power-down switch
std-Vt: gate sees pd = 0 while running (Vgs -1.2 V)
1/1 um: on-resistance ~20 kOhm, 0.1 % of a half} 80 -660 0 0 0.2 0.2 {}
T {n-well of the switch to substrate, 2.4 x 2.4 um
the kit's combined models have no ps2nw diode,
so the p-substrate to n-tub ps2dn stands in} 300 -560 0 0 0.2 0.2 {}
T {upper half: 4 x 400 um of 0.35 um xhigh poly
~3 MOhm each, 12 MOhm a half, 50 nA from 1.2 V
equal segments in both halves set the ratio} 120 -460 0 0 0.2 0.2 {}
T {lower half, same segments} 120 -140 0 0 0.2 0.2 {}
T {compensation: C_top = C_bot, 22 x 22 um (~1 pF)
top plates on fb, bottom plates on the driven nodes
fb sees 2 pF against the comparator's kickback} 560 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -680 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -180 -650 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -160 -620 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -180 -590 0 0 {name=p4 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -630 0 1 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 60 -570 0 1 {name=l4 sig_type=std_logic lab=top}
C {sky130_fd_pr/diode.sym} 260 -560 0 0 {name=D1
model=model__parasitic__diode_ps2dn
area=5.76
perim=9.6
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -530 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -590 0 0 {name=l6 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -420 0 0 {name=R1
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 40 -390 0 0 {name=l8 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -340 0 0 {name=R2
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -370 0 0 {name=l10 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l11 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -260 0 0 {name=R3
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -290 0 0 {name=l13 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 40 -230 0 0 {name=l14 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -180 0 0 {name=R4
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l16 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -60 0 0 {name=R5
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -90 0 0 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l20 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 20 0 0 {name=R6
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 40 50 0 0 {name=l23 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 20 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 100 0 0 {name=R7
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 40 130 0 0 {name=l26 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 180 0 0 {name=R8
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 150 0 0 {name=l28 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 40 210 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l31 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l32 sig_type=std_logic lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -60 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l33 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l34 sig_type=std_logic lab=vss}
