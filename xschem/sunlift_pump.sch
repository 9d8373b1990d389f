v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_pump: two-stage cross-coupled charge pump, forward body bias} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=pa}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=pb}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=pd}
T {stage 1: vin -> v1} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1A
W=48
L=0.15
nf=8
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=pw1a}
T {lvt, Vgs only a stage gain at regulation;
W for R*C_fly < T/8 at ss 0 C} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1B
W=48
L=0.15
nf=8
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=pw1b}
T {mirror of A} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1A
W=96
L=0.35
nf=16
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=nw1a}
T {lvt L 0.35 minimum; 2x NMOS W for hole mobility} 570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MP1B
W=96
L=0.35
nf=16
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l13 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 520 230 0 1 {name=l14 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 480 200 0 0 {name=l15 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 sig_type=std_logic lab=nw1b}
T {mirror of A} 570 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C1A model=cap_mim_m3_1 W=77.5 L=77.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l17 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 0 480 0 1 {name=l18 sig_type=std_logic lab=pa}
T {12 pF: pump strength at ss 0 C, MIM low} 70 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=C1B model=cap_mim_m3_1 W=77.5 L=77.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 1 {name=l19 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 500 480 0 1 {name=l20 sig_type=std_logic lab=pb}
T {bottom plate on the driven phase} 570 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=CN1A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 1 {name=l21 sig_type=std_logic lab=pw1a}
C {devices/lab_pin.sym} 0 680 0 1 {name=l22 sig_type=std_logic lab=t1b}
T {well rises about 0.27 vin with the gate;
ratio to C_well bounds the forward bias} 70 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=RN1A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 820 0 1 {name=l23 sig_type=std_logic lab=pw1a}
C {devices/lab_pin.sym} 20 880 0 1 {name=l24 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 850 0 0 {name=l25 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 20 850 0 1 {name=l26 sig_type=std_logic lab=pw1a}
T {returns the well to its source while the switch is off} 70 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 650 0 0 {name=CN1B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 620 0 1 {name=l27 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 500 680 0 1 {name=l28 sig_type=std_logic lab=t1a}
T {mirror of A} 570 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 850 0 0 {name=RN1B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 820 0 1 {name=l29 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 520 880 0 1 {name=l30 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 480 850 0 0 {name=l31 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 520 850 0 1 {name=l32 sig_type=std_logic lab=pw1b}
T {mirror of A} 570 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=CP1A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1020 0 1 {name=l33 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 0 1080 0 1 {name=l34 sig_type=std_logic lab=t1b}
T {well falls about 0.27 vin with the gate} 70 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=RP1A
W=1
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
C {devices/lab_pin.sym} 20 1220 0 1 {name=l35 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l37 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l38 sig_type=std_logic lab=nw1a}
T {returns the well to its source while the switch is off} 70 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1050 0 0 {name=CP1B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1020 0 1 {name=l39 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 500 1080 0 1 {name=l40 sig_type=std_logic lab=t1a}
T {mirror of A} 570 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1250 0 0 {name=RP1B
W=1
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
C {devices/lab_pin.sym} 520 1220 0 1 {name=l41 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l42 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l43 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l44 sig_type=std_logic lab=nw1b}
T {mirror of A} 570 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1450 0 0 {name=SP1A
W=1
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
C {devices/lab_pin.sym} 20 1420 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l46 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l47 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l48 sig_type=std_logic lab=dnw1}
T {DNW tub to max(vin, v1)} 70 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1450 0 0 {name=SP1B
W=1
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
C {devices/lab_pin.sym} 520 1420 0 1 {name=l49 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 520 1480 0 1 {name=l50 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l51 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 520 1450 0 1 {name=l52 sig_type=std_logic lab=dnw1}
T {mirror of A} 570 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1650 0 0 {name=DW1A
model=model__parasitic__diode_pw2dn
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1680 0 1 {name=l53 sig_type=std_logic lab=pw1a}
C {devices/lab_pin.sym} 0 1620 0 1 {name=l54 sig_type=std_logic lab=dnw1}
T {p-well to DNW, drawn area um2} 70 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 1650 0 0 {name=DW1B
model=model__parasitic__diode_pw2dn
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1680 0 1 {name=l55 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 500 1620 0 1 {name=l56 sig_type=std_logic lab=dnw1}
T {p-well to DNW} 570 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1850 0 0 {name=DD1
model=model__parasitic__diode_ps2dn
area=300
perim=72
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1880 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l58 sig_type=std_logic lab=dnw1}
T {DNW tub to substrate} 70 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 2050 0 0 {name=DN1A
model=model__parasitic__diode_pd2nw
area=130
perim=48
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2080 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 2020 0 1 {name=l60 sig_type=std_logic lab=nw1a}
T {PMOS n-well to substrate} 70 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 2050 0 0 {name=DN1B
model=model__parasitic__diode_pd2nw
area=130
perim=48
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2080 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2020 0 1 {name=l62 sig_type=std_logic lab=nw1b}
T {PMOS n-well to substrate} 570 2030 0 0 0.2 0.2 {}
T {stage 2: v1 -> vout} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN2A
W=48
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l63 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l64 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l66 sig_type=std_logic lab=pw2a}
T {lvt, Vgs only a stage gain at regulation;
W for R*C_fly < T/8 at ss 0 C} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN2B
W=48
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l67 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l68 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l69 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l70 sig_type=std_logic lab=pw2b}
T {mirror of A} 1270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP2A
W=96
L=0.35
nf=16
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l71 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l72 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l73 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l74 sig_type=std_logic lab=nw2a}
T {lvt L 0.35 minimum; 2x NMOS W for hole mobility} 1770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MP2B
W=96
L=0.35
nf=16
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l75 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l76 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l77 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l78 sig_type=std_logic lab=nw2b}
T {mirror of A} 1770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=C2A model=cap_mim_m3_1 W=77.5 L=77.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l79 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l80 sig_type=std_logic lab=pa}
T {12 pF: pump strength at ss 0 C, MIM low} 1270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 450 0 0 {name=C2B model=cap_mim_m3_1 W=77.5 L=77.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l81 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l82 sig_type=std_logic lab=pb}
T {bottom plate on the driven phase} 1770 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=CN2A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l83 sig_type=std_logic lab=pw2a}
C {devices/lab_pin.sym} 1200 680 0 1 {name=l84 sig_type=std_logic lab=t2b}
T {well rises about 0.27 vin with the gate;
ratio to C_well bounds the forward bias} 1270 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 850 0 0 {name=RN2A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l85 sig_type=std_logic lab=pw2a}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l86 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l87 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l88 sig_type=std_logic lab=pw2a}
T {returns the well to its source while the switch is off} 1270 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 650 0 0 {name=CN2B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l89 sig_type=std_logic lab=pw2b}
C {devices/lab_pin.sym} 1700 680 0 1 {name=l90 sig_type=std_logic lab=t2a}
T {mirror of A} 1770 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 850 0 0 {name=RN2B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l91 sig_type=std_logic lab=pw2b}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l92 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l93 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l94 sig_type=std_logic lab=pw2b}
T {mirror of A} 1770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1050 0 0 {name=CP2A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1020 0 1 {name=l95 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 1200 1080 0 1 {name=l96 sig_type=std_logic lab=t2b}
T {well falls about 0.27 vin with the gate} 1270 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=RP2A
W=1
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
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l97 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l98 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l99 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l100 sig_type=std_logic lab=nw2a}
T {returns the well to its source while the switch is off} 1270 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1050 0 0 {name=CP2B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1020 0 1 {name=l101 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1700 1080 0 1 {name=l102 sig_type=std_logic lab=t2a}
T {mirror of A} 1770 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1250 0 0 {name=RP2B
W=1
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
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l103 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l104 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l105 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l106 sig_type=std_logic lab=nw2b}
T {mirror of A} 1770 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1450 0 0 {name=SP2A
W=1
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
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l107 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l108 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l109 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l110 sig_type=std_logic lab=dnw2}
T {DNW tub to max(v1, vout)} 1270 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1450 0 0 {name=SP2B
W=1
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
C {devices/lab_pin.sym} 1720 1420 0 1 {name=l111 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1720 1480 0 1 {name=l112 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l113 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1720 1450 0 1 {name=l114 sig_type=std_logic lab=dnw2}
T {mirror of A} 1770 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 1650 0 0 {name=DW2A
model=model__parasitic__diode_pw2dn
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1680 0 1 {name=l115 sig_type=std_logic lab=pw2a}
C {devices/lab_pin.sym} 1200 1620 0 1 {name=l116 sig_type=std_logic lab=dnw2}
T {p-well to DNW, drawn area um2} 1270 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1700 1650 0 0 {name=DW2B
model=model__parasitic__diode_pw2dn
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l117 sig_type=std_logic lab=pw2b}
C {devices/lab_pin.sym} 1700 1620 0 1 {name=l118 sig_type=std_logic lab=dnw2}
T {p-well to DNW} 1770 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 1850 0 0 {name=DD2
model=model__parasitic__diode_ps2dn
area=300
perim=72
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1880 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1820 0 1 {name=l120 sig_type=std_logic lab=dnw2}
T {DNW tub to substrate} 1270 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 2050 0 0 {name=DN2A
model=model__parasitic__diode_pd2nw
area=130
perim=48
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2080 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 2020 0 1 {name=l122 sig_type=std_logic lab=nw2a}
T {PMOS n-well to substrate} 1270 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1700 2050 0 0 {name=DN2B
model=model__parasitic__diode_pd2nw
area=130
perim=48
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 2080 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2020 0 1 {name=l124 sig_type=std_logic lab=nw2b}
T {PMOS n-well to substrate} 1770 2030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l125 sig_type=std_logic lab=pd}
T {pd: no device; every well returns through its own reset switch} -60 -130 0 0 0.2 0.2 {}
