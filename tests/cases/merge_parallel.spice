* three fingers of one pair side, one of them drawn mirrored, a wider finger and a capacitor
.subckt pair inp dn tail vssa
X0 dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=1
X1 tail inp dn vssa sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=1
X2 dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=1
X3 dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=4.35 ps=30.58 w=30 l=1
C0 dn vssa 1.5f
.ends pair
* the same finger in another subcircuit is not merged with the first
.subckt load dn vdda
X0 dn dn vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=2
.ends load
