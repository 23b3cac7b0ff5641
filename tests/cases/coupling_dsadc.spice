* dsadc macro, a small flat netlist for the coupling tests
.subckt dsadc vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1
+ trim_plate2 trim_plate3 trim_plate4 trim_plate5 cmp_en cmp vdda vssa
X0 phi_in vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xint_xsw_in_ctlb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xint_xsw_in_ctlb2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 phi_ref vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 xint_xsw_ref_ctlb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 xint_xsw_ref_ctlb2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 sel64 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 xint_xsw_tap_ctlb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xint_xsw_tap_ctlb2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 phi_rst vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 xint_xsw_rst_ctlb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 xint_xsw_rst_ctlb2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 clk vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 cmp_en vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 cmp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X15 xlat_clkn vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X16 xlat_mid vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X17 xlat_clkg vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 xlat_clkb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X19 xlat_tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X20 xlat_xp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 xlat_xn vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X22 xlat_yp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X23 xlat_yn vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X24 xlat_ap vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X25 xlat_an vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X26 xlat_bp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X27 xlat_s1 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X28 xlat_s2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X29 xlat_set vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X30 xlat_q1 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X31 xlat_qi vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X32 xlat_q2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X33 xlat_qb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X40 phi_az vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X41 xint_xsw_az_ctlb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X42 xint_xsw_az_ctlb2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X50 xint_xtrim_p0 trim_plate0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X51 xint_xtrim_p1 trim_plate1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X52 xint_xtrim_p2 trim_plate2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X53 xint_xtrim_p3 trim_plate3 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X54 xint_xtrim_p4 trim_plate4 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X55 xint_xtrim_p5 trim_plate5 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X60 xpre_band_on vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X61 xpre_mid vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X99 vg vint vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
C0 vg xlat_clkb 0.3f
C1 xlat_clkb vg 1.1e-15
C2 clk vg 0.4f
C3 vg xint_xsw_rst_ctlb 0.25f
C4 vg vssa 40f
C5 xlat_xp xlat_xn 2f
.ends
