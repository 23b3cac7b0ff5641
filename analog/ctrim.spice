* trim capacitors and plate drivers
.subckt ctrim vg vrefn agnd trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5 vssa

* The kit gives 2.0 fF/um2 and 0.19 fF/um of perimeter at tt, so a 1.84 um square unit is 7.97 fF
* and one LSB is 3.98 fC over 0.5 V. The generator's own 2 um unit is 9.30 fF, 16 % high.
* The first terminal is the top plate on vg, so the bottom plate's substrate load sits on the driven node.

* bit 0, one unit
xc0u1 vg p0 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* bit 1, two units
xc1u1 vg p1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc1u2 vg p1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* bit 2, 4 units
xc2u1 vg p2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc2u2 vg p2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc2u3 vg p2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc2u4 vg p2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* bit 3, 8 units
xc3u1 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u2 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u3 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u4 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u5 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u6 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u7 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc3u8 vg p3 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* bit 4, 16 units
xc4u1 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u2 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u3 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u4 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u5 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u6 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u7 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u8 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u9 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u10 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u11 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u12 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u13 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u14 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u15 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc4u16 vg p4 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* bit 5, 32 units
xc5u1 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u2 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u3 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u4 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u5 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u6 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u7 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u8 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u9 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u10 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u11 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u12 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u13 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u14 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u15 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u16 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u17 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u18 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u19 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u20 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u21 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u22 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u23 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u24 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u25 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u26 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u27 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u28 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u29 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u30 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u31 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84
xc5u32 vg p5 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

* plate drivers, the pfet to AGND and the nfet to VREFN
* The pfet's well sits on AGND, so its threshold has no body effect at 0.9 V of gate drive.
* The plates are static through a cycle, so minimum devices settle 0.3 pF well inside one clock.
xp0 p0 trim_plate0 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0 p0 trim_plate0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 p1 trim_plate1 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 p1 trim_plate1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 p2 trim_plate2 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 p2 trim_plate2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 p3 trim_plate3 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 p3 trim_plate3 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 p4 trim_plate4 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 p4 trim_plate4 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 p5 trim_plate5 agnd agnd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 p5 trim_plate5 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
