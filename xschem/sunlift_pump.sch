v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_pump: two-stage cross-coupled charge pump, gate plates, FBB} 0 -400 0 0 0.4 0.4 {}
T {Typed out by gen_pump.py; edit the script, not this file.} 0 -350 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=pa}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=pb}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=ga}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=gb}
C {devices/ipin.sym} -200 -90 0 0 {name=p8 lab=pd}
T {Transfer PMOS gated from gate plates on ga/gb (break-before-make around every plate edge), restored to the stage input only. NMOS restores cross-coupled to the twin flying plate, each stage's p-well on the lower of its two plates. PMOS n-wells kicked down by the gate plate while on, returned to the source while off, bounded by the plate. Power-down (pd): every flying top plate and v1 grounded (stage 2's in their own p-wells), gate phases and plates high.} 0 -150 0 0 0.2 0.2 {}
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
T {restores the plate to the stage input, cross-coupled to the twin plate; L 0.35 for current at low Vgs, W 480 best at ss 0 C 1.15 V} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 120 0 0 {name=MP1A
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
C {devices/lab_pin.sym} 540 150 0 1 {name=l5 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 500 120 0 0 {name=l6 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 540 90 0 1 {name=l7 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 540 120 0 1 {name=l8 sig_type=std_logic lab=nw1a}
T {transfers the lifted plate; gate on its own gate plate: at the stage input while on, 0.93 vin above it while off (E above its source)} 590 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 120 0 0 {name=SW1A
W=4
L=0.35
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
C {devices/lab_pin.sym} 1060 90 0 1 {name=l9 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l10 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l11 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l12 sig_type=std_logic lab=pw1}
T {p-well min selector: ties the p-well to this plate while the twin is up, so the p-well is never above a plate (exit, start-up)} 1110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 120 0 0 {name=C1A model=cap_mim_m3_1 W=89.0 L=89.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l13 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l14 sig_type=std_logic lab=pa}
T {14.6 pF flying capacitor, bottom plate on the plate phase} 1630 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 120 0 0 {name=CG1A model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l15 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l16 sig_type=std_logic lab=ga}
T {gate plate on the gate phase: only restored to the stage input, never discharged into the output} 2150 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 120 0 0 {name=MR1A
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 2620 90 0 1 {name=l17 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l18 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l19 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l20 sig_type=std_logic lab=pw1}
T {restores the gate plate to the stage input while the twin gate plate is up; 0.42/1 drains a few mV in a dead time, when both are up} 2670 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MC1A
W=8
L=0.35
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l23 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {floor of the gate plate at vin less a threshold while pd is low: the first gate edge after power-down or from a discharged pump, with the stage input still low, stays above ground} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=KP1A model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l25 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 520 350 0 1 {name=l26 sig_type=std_logic lab=g1a}
T {kicks the n-well toward the gate while the switch conducts} 590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=KW1A model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l27 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l28 sig_type=std_logic lab=v1}
T {holds the n-well against its gate's kick: the forward bias stays under 0.3 V at the make} 1110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 320 0 0 {name=RP1A
W=4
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
C {devices/lab_pin.sym} 1580 350 0 1 {name=l29 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l30 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l31 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l32 sig_type=std_logic lab=nw1a}
T {returns the n-well to the switch's source while it is off: the stage tub, the higher of the stage rails (the output when running; the input after power-down and in start-up, where the plates rise to it)} 1630 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 320 0 0 {name=RQ1A
W=8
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
C {devices/lab_pin.sym} 2100 350 0 1 {name=l33 sig_type=std_logic lab=nw1a}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l34 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l35 sig_type=std_logic lab=rs1a}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l36 sig_type=std_logic lab=nw1a}
T {bounds the n-well: follows the plate while the twin plate is down, so a plate lifted above the output before its gate phase falls stays within 0.3 V of its n-well; L 1 for the held leakage} 2150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 320 0 0 {name=RS1A
W=8
L=0.35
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
C {devices/lab_pin.sym} 2620 350 0 1 {name=l37 sig_type=std_logic lab=rs1a}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l38 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l39 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l40 sig_type=std_logic lab=nw1a}
T {opens the bound in power-down, where the tub is at vin; standard Vt: an lvt one at Vgs 0 leaked tens of nA from vin at ff 70 C; while running its gate is a plate level below its source} 2670 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=GT1A
W=4
L=0.35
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {grounds the plate in power-down and through the exit ramp (about 15 uA); about 5 kOhm at ss 0 C} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 520 0 0 {name=DN1A
model=model__parasitic__diode_pd2nw
area=260
perim=76
spiceprefix=X
}
C {devices/lab_pin.sym} 520 550 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 490 0 1 {name=l46 sig_type=std_logic lab=nw1a}
T {PMOS n-well to substrate; area estimated} 590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MN1B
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
C {devices/lab_pin.sym} 1060 490 0 1 {name=l47 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l48 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l49 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l50 sig_type=std_logic lab=pw1}
T {mirror of A} 1110 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MP1B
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
C {devices/lab_pin.sym} 1580 550 0 1 {name=l51 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l52 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l53 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l54 sig_type=std_logic lab=nw1b}
T {mirror of A} 1630 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 520 0 0 {name=SW1B
W=4
L=0.35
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
C {devices/lab_pin.sym} 2100 490 0 1 {name=l55 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l56 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l57 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2100 520 0 1 {name=l58 sig_type=std_logic lab=pw1}
T {mirror of A} 2150 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 520 0 0 {name=C1B model=cap_mim_m3_1 W=89.0 L=89.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 490 0 1 {name=l59 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2600 550 0 1 {name=l60 sig_type=std_logic lab=pb}
T {mirror of A} 2670 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CG1B model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l61 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 0 750 0 1 {name=l62 sig_type=std_logic lab=gb}
T {mirror of A} 70 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MR1B
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 540 690 0 1 {name=l63 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 500 720 0 0 {name=l64 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 540 750 0 1 {name=l65 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 720 0 1 {name=l66 sig_type=std_logic lab=pw1}
T {mirror of A} 590 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 720 0 0 {name=MC1B
W=8
L=0.35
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
C {devices/lab_pin.sym} 1060 690 0 1 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l68 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l69 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l70 sig_type=std_logic lab=vss}
T {mirror of A} 1110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 0 0 {name=KP1B model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l71 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l72 sig_type=std_logic lab=g1b}
T {mirror of A} 1630 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 720 0 0 {name=KW1B model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l73 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 2080 750 0 1 {name=l74 sig_type=std_logic lab=v1}
T {mirror of A} 2150 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 720 0 0 {name=RP1B
W=4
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
C {devices/lab_pin.sym} 2620 750 0 1 {name=l75 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} 2580 720 0 0 {name=l76 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l77 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 2620 720 0 1 {name=l78 sig_type=std_logic lab=nw1b}
T {mirror of A} 2670 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=RQ1B
W=8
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
C {devices/lab_pin.sym} 20 950 0 1 {name=l79 sig_type=std_logic lab=nw1b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l80 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 20 890 0 1 {name=l81 sig_type=std_logic lab=rs1b}
C {devices/lab_pin.sym} 20 920 0 1 {name=l82 sig_type=std_logic lab=nw1b}
T {mirror of A} 70 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 920 0 0 {name=RS1B
W=8
L=0.35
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
C {devices/lab_pin.sym} 540 950 0 1 {name=l83 sig_type=std_logic lab=rs1b}
C {devices/lab_pin.sym} 500 920 0 0 {name=l84 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 890 0 1 {name=l85 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 540 920 0 1 {name=l86 sig_type=std_logic lab=nw1b}
T {mirror of A} 590 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 920 0 0 {name=GT1B
W=4
L=0.35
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
C {devices/lab_pin.sym} 1060 890 0 1 {name=l87 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l88 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l90 sig_type=std_logic lab=vss}
T {mirror of A} 1110 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 920 0 0 {name=DN1B
model=model__parasitic__diode_pd2nw
area=260
perim=76
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 950 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 890 0 1 {name=l92 sig_type=std_logic lab=nw1b}
T {mirror of A} 1630 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 920 0 0 {name=SP1A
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
C {devices/lab_pin.sym} 2100 950 0 1 {name=l93 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l94 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l95 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l96 sig_type=std_logic lab=dnw1}
T {max selector: the tub follows the higher rail} 2150 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 920 0 0 {name=SP1B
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
C {devices/lab_pin.sym} 2620 950 0 1 {name=l97 sig_type=std_logic lab=dnw1}
C {devices/lab_pin.sym} 2580 920 0 0 {name=l98 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 890 0 1 {name=l99 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 920 0 1 {name=l100 sig_type=std_logic lab=dnw1}
T {mirror of A} 2670 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1120 0 0 {name=DW1
model=model__parasitic__diode_pw2dn
area=1300
perim=150
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l101 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l102 sig_type=std_logic lab=dnw1}
T {p-well of the stage's NMOS to the tub; area estimated} 70 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 1120 0 0 {name=DD1
model=model__parasitic__diode_ps2dn
area=1900
perim=180
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l104 sig_type=std_logic lab=dnw1}
T {tub to substrate; area estimated} 590 1100 0 0 0.2 0.2 {}
T {stage 2: v1 -> vout} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MN2A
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
C {devices/lab_pin.sym} 20 1410 0 1 {name=l105 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l106 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l107 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l108 sig_type=std_logic lab=pw2}
T {restores the plate to the stage input, cross-coupled to the twin plate; L 0.35 for current at low Vgs, W 480 best at ss 0 C 1.15 V} 70 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1440 0 0 {name=MP2A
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
C {devices/lab_pin.sym} 540 1470 0 1 {name=l109 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l110 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l111 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l112 sig_type=std_logic lab=nw2a}
T {transfers the lifted plate; gate on its own gate plate: at the stage input while on, 0.93 vin above it while off (E above its source)} 590 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1440 0 0 {name=SW2A
W=4
L=0.35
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
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l113 sig_type=std_logic lab=pw2}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l114 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l115 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l116 sig_type=std_logic lab=pw2}
T {p-well min selector: ties the p-well to this plate while the twin is up, so the p-well is never above a plate (exit, start-up)} 1110 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1440 0 0 {name=C2A model=cap_mim_m3_1 W=89.0 L=89.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1410 0 1 {name=l117 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1560 1470 0 1 {name=l118 sig_type=std_logic lab=pa}
T {14.6 pF flying capacitor, bottom plate on the plate phase} 1630 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1440 0 0 {name=CG2A model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1410 0 1 {name=l119 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 2080 1470 0 1 {name=l120 sig_type=std_logic lab=ga}
T {gate plate on the gate phase: only restored to the stage input, never discharged into the output} 2150 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1440 0 0 {name=MR2A
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 2620 1410 0 1 {name=l121 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 2580 1440 0 0 {name=l122 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2620 1470 0 1 {name=l123 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 1440 0 1 {name=l124 sig_type=std_logic lab=pw2}
T {restores the gate plate to the stage input while the twin gate plate is up; 0.42/1 drains a few mV in a dead time, when both are up} 2670 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1640 0 0 {name=MC2A
W=8
L=0.35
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
C {devices/lab_pin.sym} 20 1610 0 1 {name=l125 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l126 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l127 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l128 sig_type=std_logic lab=vss}
T {floor of the gate plate at vin less a threshold while pd is low: the first gate edge after power-down or from a discharged pump, with the stage input still low, stays above ground} 70 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1640 0 0 {name=KP2A model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l129 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l130 sig_type=std_logic lab=g2a}
T {kicks the n-well toward the gate while the switch conducts} 590 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1640 0 0 {name=KW2A model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1610 0 1 {name=l131 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l132 sig_type=std_logic lab=vout}
T {holds the n-well against its gate's kick: the forward bias stays under 0.3 V at the make} 1110 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1640 0 0 {name=RP2A
W=4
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
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l133 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 1540 1640 0 0 {name=l134 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1580 1610 0 1 {name=l135 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 1580 1640 0 1 {name=l136 sig_type=std_logic lab=nw2a}
T {returns the n-well to the switch's source while it is off: the stage tub, the higher of the stage rails (the output when running; the input after power-down and in start-up, where the plates rise to it)} 1630 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1640 0 0 {name=RQ2A
W=8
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
C {devices/lab_pin.sym} 2100 1670 0 1 {name=l137 sig_type=std_logic lab=nw2a}
C {devices/lab_pin.sym} 2060 1640 0 0 {name=l138 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2100 1610 0 1 {name=l139 sig_type=std_logic lab=rs2a}
C {devices/lab_pin.sym} 2100 1640 0 1 {name=l140 sig_type=std_logic lab=nw2a}
T {bounds the n-well: follows the plate while the twin plate is down, so a plate lifted above the output before its gate phase falls stays within 0.3 V of its n-well; L 1 for the held leakage} 2150 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1640 0 0 {name=RS2A
W=8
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
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l141 sig_type=std_logic lab=rs2a}
C {devices/lab_pin.sym} 2580 1640 0 0 {name=l142 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2620 1610 0 1 {name=l143 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 2620 1640 0 1 {name=l144 sig_type=std_logic lab=nw2a}
T {opens the bound in power-down while the clamp discharges vout; lvt: the plates lift from near 0 after power-down} 2670 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1840 0 0 {name=GT2A
W=4
L=0.35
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
C {devices/lab_pin.sym} 20 1810 0 1 {name=l145 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l146 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l148 sig_type=std_logic lab=pgt2a}
T {grounds the plate in power-down and through the exit ramp; its own p-well, at the lower of plate and ground} 70 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1840 0 0 {name=HT2A
W=4
L=0.35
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
C {devices/lab_pin.sym} 540 1810 0 1 {name=l149 sig_type=std_logic lab=pgt2a}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l150 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1840 0 1 {name=l152 sig_type=std_logic lab=pgt2a}
T {ties the ground's well to ground while the node is up} 590 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1840 0 0 {name=LT2A
W=4
L=0.35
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
C {devices/lab_pin.sym} 1060 1810 0 1 {name=l153 sig_type=std_logic lab=pgt2a}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=l155 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1060 1840 0 1 {name=l156 sig_type=std_logic lab=pgt2a}
T {ties the ground's well to the node below ground} 1110 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 1840 0 0 {name=DGT2A
model=model__parasitic__diode_pw2dn
area=160
perim=52
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 1870 0 1 {name=l157 sig_type=std_logic lab=pgt2a}
C {devices/lab_pin.sym} 1560 1810 0 1 {name=l158 sig_type=std_logic lab=dnw2}
T {ground's p-well to the stage tub; area estimated} 1630 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2080 1840 0 0 {name=DN2A
model=model__parasitic__diode_pd2nw
area=260
perim=76
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 1870 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1810 0 1 {name=l160 sig_type=std_logic lab=nw2a}
T {PMOS n-well to substrate; area estimated} 2150 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1840 0 0 {name=MN2B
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
C {devices/lab_pin.sym} 2620 1810 0 1 {name=l161 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2580 1840 0 0 {name=l162 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l163 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 1840 0 1 {name=l164 sig_type=std_logic lab=pw2}
T {mirror of A} 2670 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2040 0 0 {name=MP2B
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
C {devices/lab_pin.sym} 20 2070 0 1 {name=l165 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l166 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l167 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l168 sig_type=std_logic lab=nw2b}
T {mirror of A} 70 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2040 0 0 {name=SW2B
W=4
L=0.35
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
C {devices/lab_pin.sym} 540 2010 0 1 {name=l169 sig_type=std_logic lab=pw2}
C {devices/lab_pin.sym} 500 2040 0 0 {name=l170 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l171 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 540 2040 0 1 {name=l172 sig_type=std_logic lab=pw2}
T {mirror of A} 590 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2040 0 0 {name=C2B model=cap_mim_m3_1 W=89.0 L=89.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2010 0 1 {name=l173 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1040 2070 0 1 {name=l174 sig_type=std_logic lab=pb}
T {mirror of A} 1110 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2040 0 0 {name=CG2B model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2010 0 1 {name=l175 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1560 2070 0 1 {name=l176 sig_type=std_logic lab=gb}
T {mirror of A} 1630 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2040 0 0 {name=MR2B
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 2100 2010 0 1 {name=l177 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2060 2040 0 0 {name=l178 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l179 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 2040 0 1 {name=l180 sig_type=std_logic lab=pw2}
T {mirror of A} 2150 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2040 0 0 {name=MC2B
W=8
L=0.35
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
C {devices/lab_pin.sym} 2620 2010 0 1 {name=l181 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2580 2040 0 0 {name=l182 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2620 2070 0 1 {name=l183 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2620 2040 0 1 {name=l184 sig_type=std_logic lab=vss}
T {mirror of A} 2670 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2240 0 0 {name=KP2B model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l185 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l186 sig_type=std_logic lab=g2b}
T {mirror of A} 70 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2240 0 0 {name=KW2B model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l187 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 520 2270 0 1 {name=l188 sig_type=std_logic lab=vout}
T {mirror of A} 590 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2240 0 0 {name=RP2B
W=4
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
C {devices/lab_pin.sym} 1060 2270 0 1 {name=l189 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l190 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=l191 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 1060 2240 0 1 {name=l192 sig_type=std_logic lab=nw2b}
T {mirror of A} 1110 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2240 0 0 {name=RQ2B
W=8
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
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l193 sig_type=std_logic lab=nw2b}
C {devices/lab_pin.sym} 1540 2240 0 0 {name=l194 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1580 2210 0 1 {name=l195 sig_type=std_logic lab=rs2b}
C {devices/lab_pin.sym} 1580 2240 0 1 {name=l196 sig_type=std_logic lab=nw2b}
T {mirror of A} 1630 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2240 0 0 {name=RS2B
W=8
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
C {devices/lab_pin.sym} 2100 2270 0 1 {name=l197 sig_type=std_logic lab=rs2b}
C {devices/lab_pin.sym} 2060 2240 0 0 {name=l198 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2100 2210 0 1 {name=l199 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2100 2240 0 1 {name=l200 sig_type=std_logic lab=nw2b}
T {mirror of A} 2150 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2240 0 0 {name=GT2B
W=4
L=0.35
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
C {devices/lab_pin.sym} 2620 2210 0 1 {name=l201 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2580 2240 0 0 {name=l202 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2620 2270 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 2240 0 1 {name=l204 sig_type=std_logic lab=pgt2b}
T {mirror of A} 2670 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2440 0 0 {name=HT2B
W=4
L=0.35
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
C {devices/lab_pin.sym} 20 2410 0 1 {name=l205 sig_type=std_logic lab=pgt2b}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l206 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l208 sig_type=std_logic lab=pgt2b}
T {ties the ground's well to ground while the node is up} 70 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2440 0 0 {name=LT2B
W=4
L=0.35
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
C {devices/lab_pin.sym} 540 2410 0 1 {name=l209 sig_type=std_logic lab=pgt2b}
C {devices/lab_pin.sym} 500 2440 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l211 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 540 2440 0 1 {name=l212 sig_type=std_logic lab=pgt2b}
T {ties the ground's well to the node below ground} 590 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1040 2440 0 0 {name=DGT2B
model=model__parasitic__diode_pw2dn
area=160
perim=52
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 2470 0 1 {name=l213 sig_type=std_logic lab=pgt2b}
C {devices/lab_pin.sym} 1040 2410 0 1 {name=l214 sig_type=std_logic lab=dnw2}
T {ground's p-well to the stage tub; area estimated} 1110 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 2440 0 0 {name=DN2B
model=model__parasitic__diode_pd2nw
area=260
perim=76
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 2470 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 2410 0 1 {name=l216 sig_type=std_logic lab=nw2b}
T {mirror of A} 1630 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2440 0 0 {name=SP2A
W=16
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
C {devices/lab_pin.sym} 2100 2470 0 1 {name=l217 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 2060 2440 0 0 {name=l218 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l219 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 2440 0 1 {name=l220 sig_type=std_logic lab=dnw2}
T {max selector: the tub follows the higher rail} 2150 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2440 0 0 {name=SP2B
W=16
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
C {devices/lab_pin.sym} 2620 2470 0 1 {name=l221 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 2580 2440 0 0 {name=l222 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2620 2410 0 1 {name=l223 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2620 2440 0 1 {name=l224 sig_type=std_logic lab=dnw2}
T {mirror of A} 2670 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 2640 0 0 {name=DW2
model=model__parasitic__diode_pw2dn
area=1300
perim=150
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l225 sig_type=std_logic lab=pw2}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l226 sig_type=std_logic lab=dnw2}
T {p-well of the stage's NMOS to the tub; area estimated} 70 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 2640 0 0 {name=DD2
model=model__parasitic__diode_ps2dn
area=1900
perim=180
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2610 0 1 {name=l228 sig_type=std_logic lab=dnw2}
T {tub to substrate; area estimated} 590 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2640 0 0 {name=GV1
W=4
L=0.35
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
C {devices/lab_pin.sym} 1060 2610 0 1 {name=l229 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1020 2640 0 0 {name=l230 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 2670 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2640 0 1 {name=l232 sig_type=std_logic lab=pgv1}
T {grounds v1 in power-down} 1110 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2640 0 0 {name=HV1
W=4
L=0.35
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
C {devices/lab_pin.sym} 1580 2610 0 1 {name=l233 sig_type=std_logic lab=pgv1}
C {devices/lab_pin.sym} 1540 2640 0 0 {name=l234 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 2640 0 1 {name=l236 sig_type=std_logic lab=pgv1}
T {ties the ground's well to ground while the node is up} 1630 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2640 0 0 {name=LV1
W=4
L=0.35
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
C {devices/lab_pin.sym} 2100 2610 0 1 {name=l237 sig_type=std_logic lab=pgv1}
C {devices/lab_pin.sym} 2060 2640 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 2670 0 1 {name=l239 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2100 2640 0 1 {name=l240 sig_type=std_logic lab=pgv1}
T {ties the ground's well to the node below ground} 2150 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2600 2640 0 0 {name=DGV1
model=model__parasitic__diode_pw2dn
area=160
perim=52
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 2670 0 1 {name=l241 sig_type=std_logic lab=pgv1}
C {devices/lab_pin.sym} 2600 2610 0 1 {name=l242 sig_type=std_logic lab=dnw2}
T {ground's p-well to the stage tub; area estimated} 2670 2620 0 0 0.2 0.2 {}
T {power-down} 0 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2960 0 0 {name=MWN
W=2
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
C {devices/lab_pin.sym} 20 2930 0 1 {name=l243 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} -20 2960 0 0 {name=l244 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2990 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2960 0 1 {name=l246 sig_type=std_logic lab=vss}
T {grounds the stage-1 p-well in power-down, where its plates are grounded: the stage-1 NMOS then block vin at Vbs = 0 (floating, the p-well sat 0.1 V up)} 70 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2960 0 0 {name=MIP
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
C {devices/lab_pin.sym} 540 2990 0 1 {name=l247 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 500 2960 0 0 {name=l248 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 2930 0 1 {name=l249 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 2960 0 1 {name=l250 sig_type=std_logic lab=vin}
T {pd inverter for the gate-plate floors; lvt L 1: 2.3 nA off at ff 70 C (a standard-Vt PMOS gave 10 nA at tt 0.7 V and left pdb low)} 590 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2960 0 0 {name=MIN
W=2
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
C {devices/lab_pin.sym} 1060 2930 0 1 {name=l251 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1020 2960 0 0 {name=l252 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 2990 0 1 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2960 0 1 {name=l254 sig_type=std_logic lab=vss}
T {its NMOS, standard Vt: picoamps off} 1110 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1560 2960 0 0 {name=DNI
model=model__parasitic__diode_pd2nw
area=30
perim=22
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 2990 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 2930 0 1 {name=l256 sig_type=std_logic lab=vin}
T {the inverter PMOS's n-well to substrate; area estimated} 1630 2940 0 0 0.2 0.2 {}
