* resistor string
.subckt rstring nin tap vg vssa

* end dummy, shorted to the substrate
xdummy0 vssa vssa vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72

* 64-count segment; w stays at 0.69 so the run-down delay R*Cpar/6 stays near 25 ns
* l=50.72 gives 160 kOhm with both heads at 2000 ohm/sq
xseg1 nin tap vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72

* remaining fifteen segments
xseg2 tap n2 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg3 n2 n3 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg4 n3 n4 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg5 n4 n5 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg6 n5 n6 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg7 n6 n7 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg8 n7 n8 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg9 n8 n9 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg10 n9 n10 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg11 n10 n11 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg12 n11 n12 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg13 n12 n13 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg14 n13 n14 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg15 n14 n15 vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
xseg16 n15 vg vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72

* end dummy
xdummy17 vssa vssa vssa sky130_fd_pr__res_xhigh_po w=0.69 l=50.72
.ends
