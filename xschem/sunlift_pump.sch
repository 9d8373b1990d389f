v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_pump: two-stage cross-coupled charge pump, forward body bias} 0 -400 0 0 0.4 0.4 {}
T {Typed out by gen_pump.py; edit the script, not this file.} 0 -350 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=pa}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=pb}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=pd}
T {NMOS p-wells sit at their stage input (stage 1's through MWP, so that power-down can ground it): a floating p-well on the kit's pw2dn junction makes the simulation singular. The PMOS wells return through their own return devices.} 0 -150 0 0 0.2 0.2 {}
T {stage 1: vin -> v1} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1A
W=480
L=0.35
nf=24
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=pw1}
T {restores the plate to the stage input; L 0.35 for current at low Vgs, W 480 best at ss 0 C 1.15 V} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 120 0 0 {name=MN1B
W=480
L=0.35
nf=24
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
C {devices/lab_pin.sym} 540 90 0 1 {name=l5 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 500 120 0 0 {name=l6 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 540 150 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 120 0 1 {name=l8 sig_type=std_logic lab=pw1}
T {mirror of A} 590 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 120 0 0 {name=MP1A
W=144
L=0.35
nf=24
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
C {devices/lab_pin.sym} 1060 150 0 1 {name=l9 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l10 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l11 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l12 sig_type=std_logic lab=nw1a}
T {transfers the lifted plate; L 0.35 is the lvt minimum; not the limit at ss} 1110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 120 0 0 {name=MP1B
W=144
L=0.35
nf=24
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
C {devices/lab_pin.sym} 1580 150 0 1 {name=l13 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l14 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l15 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l16 sig_type=std_logic lab=nw1b}
T {mirror of A} 1630 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 120 0 0 {name=C1A model=cap_mim_m3_1 W=85.2 L=85.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l17 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l18 sig_type=std_logic lab=pa}
T {14.6 pF, bottom plate on the phase driver; least for 10 uA at 1.15 V, ss 0 C} 2150 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 120 0 0 {name=C1B model=cap_mim_m3_1 W=85.2 L=85.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 90 0 1 {name=l19 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2600 150 0 1 {name=l20 sig_type=std_logic lab=pb}
T {mirror of A} 2670 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CP1A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l21 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 0 350 0 1 {name=l22 sig_type=std_logic lab=t1b}
T {kicks the n-well down with the gate: about 0.1 V of forward bias at ss} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 320 0 0 {name=RP1A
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
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 500 320 0 0 {name=l24 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 540 290 0 1 {name=l25 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 540 320 0 1 {name=l26 sig_type=std_logic lab=nw1a}
T {returns the well to the source while the switch is off} 590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=CP1B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l27 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l28 sig_type=std_logic lab=t1a}
T {mirror of A} 1110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 320 0 0 {name=RP1B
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
C {devices/lab_pin.sym} 1580 350 0 1 {name=l29 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l30 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l31 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l32 sig_type=std_logic lab=nw1b}
T {mirror of A} 1630 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 320 0 0 {name=SP1A
W=1
L=1.0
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
C {devices/lab_pin.sym} 2100 350 0 1 {name=l33 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l34 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l35 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l36 sig_type=std_logic lab=dnw1}
T {max selector: the tub follows the higher rail} 2150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 320 0 0 {name=SP1B
W=1
L=1.0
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
C {devices/lab_pin.sym} 2620 350 0 1 {name=l37 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l38 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l39 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l40 sig_type=std_logic lab=dnw1}
T {mirror of A} 2670 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MWP
W=4
L=1.0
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vin}
T {holds the stage-1 p-well at vin while running; L 1 leaks 0.4 nA/um when off} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MWN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 490 0 1 {name=l45 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {grounds the stage-1 p-well in power-down} 590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MGA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {grounds plate t1a in power-down; standard Vt, so off while t1a swings to 2 vin} 1110 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MGB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l53 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {mirror of MGA} 1630 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2080 520 0 0 {name=DW1
model=model__parasitic__diode_pw2dn
area=1250
perim=148
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 550 0 1 {name=l57 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 2080 490 0 1 {name=l58 sig_type=std_logic lab=dnw1}
T {p-well of both NMOS (tied to the stage input) to the tub; area estimated} 2150 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2600 520 0 0 {name=DD1
model=model__parasitic__diode_ps2dn
area=1730
perim=172
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 490 0 1 {name=l60 sig_type=std_logic lab=dnw1}
T {tub to substrate; area estimated} 2670 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 720 0 0 {name=DN1A
model=model__parasitic__diode_pd2nw
area=252
perim=74
spiceprefix=X
}
C {devices/lab_pin.sym} 0 750 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 690 0 1 {name=l62 sig_type=std_logic lab=nw1a}
T {PMOS n-well to substrate; area estimated} 70 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 720 0 0 {name=DN1B
model=model__parasitic__diode_pd2nw
area=252
perim=74
spiceprefix=X
}
C {devices/lab_pin.sym} 520 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 690 0 1 {name=l64 sig_type=std_logic lab=nw1b}
T {mirror of A} 590 700 0 0 0.2 0.2 {}
T {stage 2: v1 -> vout} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MN2A
W=480
L=0.35
nf=24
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l67 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 sig_type=std_logic lab=v1}
T {restores the plate to the stage input; L 0.35 for current at low Vgs, W 480 best at ss 0 C 1.15 V} 70 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MN2B
W=480
L=0.35
nf=24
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l69 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l70 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l71 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l72 sig_type=std_logic lab=v1}
T {mirror of A} 590 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1040 0 0 {name=MP2A
W=144
L=0.35
nf=24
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
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l73 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l74 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l75 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l76 sig_type=std_logic lab=nw2a}
T {transfers the lifted plate; L 0.35 is the lvt minimum; not the limit at ss} 1110 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=MP2B
W=144
L=0.35
nf=24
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
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l77 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l78 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l79 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l80 sig_type=std_logic lab=nw2b}
T {mirror of A} 1630 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1040 0 0 {name=C2A model=cap_mim_m3_1 W=85.2 L=85.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1010 0 1 {name=l81 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 2080 1070 0 1 {name=l82 sig_type=std_logic lab=pa}
T {14.6 pF, bottom plate on the phase driver; least for 10 uA at 1.15 V, ss 0 C} 2150 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1040 0 0 {name=C2B model=cap_mim_m3_1 W=85.2 L=85.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1010 0 1 {name=l83 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2600 1070 0 1 {name=l84 sig_type=std_logic lab=pb}
T {mirror of A} 2670 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1240 0 0 {name=CP2A model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l85 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l86 sig_type=std_logic lab=t2b}
T {kicks the n-well down with the gate: about 0.1 V of forward bias at ss} 70 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1240 0 0 {name=RP2A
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
C {devices/lab_pin.sym} 540 1270 0 1 {name=l87 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l88 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l89 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l90 sig_type=std_logic lab=nw2a}
T {returns the well to the source while the switch is off} 590 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1240 0 0 {name=CP2B model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1210 0 1 {name=l91 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l92 sig_type=std_logic lab=t2a}
T {mirror of A} 1110 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1240 0 0 {name=RP2B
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
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l93 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1540 1240 0 0 {name=l94 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l95 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1580 1240 0 1 {name=l96 sig_type=std_logic lab=nw2b}
T {mirror of A} 1630 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1240 0 0 {name=SP2A
W=1
L=1.0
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
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l97 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 2060 1240 0 0 {name=l98 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 1210 0 1 {name=l99 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 1240 0 1 {name=l100 sig_type=std_logic lab=dnw2}
T {max selector: the tub follows the higher rail} 2150 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1240 0 0 {name=SP2B
W=1
L=1.0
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
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l101 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 2580 1240 0 0 {name=l102 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 1210 0 1 {name=l103 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2620 1240 0 1 {name=l104 sig_type=std_logic lab=dnw2}
T {mirror of A} 2670 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1440 0 0 {name=DW2
model=model__parasitic__diode_pw2dn
area=1250
perim=148
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l105 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l106 sig_type=std_logic lab=dnw2}
T {p-well of both NMOS (tied to the stage input) to the tub; area estimated} 70 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 1440 0 0 {name=DD2
model=model__parasitic__diode_ps2dn
area=1730
perim=172
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l108 sig_type=std_logic lab=dnw2}
T {tub to substrate; area estimated} 590 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 1440 0 0 {name=DN2A
model=model__parasitic__diode_pd2nw
area=252
perim=74
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1470 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1410 0 1 {name=l110 sig_type=std_logic lab=nw2a}
T {PMOS n-well to substrate; area estimated} 1110 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 1440 0 0 {name=DN2B
model=model__parasitic__diode_pd2nw
area=252
perim=74
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 1470 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 1410 0 1 {name=l112 sig_type=std_logic lab=nw2b}
T {mirror of A} 1630 1420 0 0 0.2 0.2 {}
