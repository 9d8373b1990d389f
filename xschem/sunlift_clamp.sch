v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sunlift_clamp.sch  power-down discharge of vout} 0 -300 0 0 0.4 0.4 {}
T {lvt: the gate sees only pd = vin, 0.6 V at ss 0 C
16/0.5 um takes 200 pF below 50 mV in 20 us there
L 0.5 keeps Ioff under 1 nA at ff 70 C} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M1
W=16
L=0.5
nf=4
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
C {devices/iopin.sym} -100 -260 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -100 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -200 0 0 {name=p3 lab=pd}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
