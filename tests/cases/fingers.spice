* fingers.spice  extracted netlist with fingers, for merge_fingers tests
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10 as=1.5 ps=10 w=10 l=0.35
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10 as=1.5 ps=10 w=10 l=0.35
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=4 as=0.5 ps=4 w=10 l=0.35
X3 a b g vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X4 a g b a sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=4 l=0.35
X5 a g b a sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=4 l=1
X6 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a vss 1.5e-15
.ends cell
