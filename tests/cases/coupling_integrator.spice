* integrator, a small extracted netlist for the coupling tests
.subckt integrator vin vrefn agnd vint vamp vg phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2
+ trim_plate3 trim_plate4 trim_plate5 ib vdda vssa
X0 vg xsw_rst_ctlb vint vdda sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X1 xsw_in_ctlb phi_in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xsw_in_ctlb2 xsw_in_ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsw_ref_ctlb phi_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 xsw_ref_ctlb2 xsw_ref_ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 xsw_tap_ctlb sel64 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 xsw_tap_ctlb2 xsw_tap_ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 xsw_rst_ctlb phi_rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xsw_rst_ctlb2 xsw_rst_ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X20 xsw_az_ctlb phi_az vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 xsw_az_ctlb2 xsw_az_ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X30 xtrim_p0 trim_plate0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X31 xtrim_p1 trim_plate1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X32 xtrim_p2 trim_plate2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X33 xtrim_p3 trim_plate3 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X34 xtrim_p4 trim_plate4 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X35 xtrim_p5 trim_plate5 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 vg xsw_rst_ctlb 0.5f
C1 xsw_rst_ctlb vg 2.5e-16
C2 phi_in vg 1.2e-15
C3 vg vssa 30f
C4 nin phi_in 9f
C5 vg xtrim_p5 25f
C6 trim_plate2 vg 0.05f
.ends
