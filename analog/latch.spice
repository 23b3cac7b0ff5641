* StrongARM latch with set-reset output
.subckt latch inp inn clk en rst q vdda vssa

* gated clock, minimum-size nand and a buffer sized for the tail and four precharge gates
xg1p clkn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p clkn en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n clkn clk mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n mid en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p clkg clkn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n clkg clkn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p clkb clkg vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2n clkb clkg vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail switch, narrow to keep the integration near 1 ns
* It is drawn as two 1/0.15 halves mirrored about the layout's centre line; the total W and L are
* those of the single 2/0.15 device.
xm0a tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0b tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, pfet because the preamp output sits at 0.65 to 1.2 V, small to limit the kickback onto vg
* Each clock swings the tail from about 0.5 to 1.8 V and kicks the pair's gate charge into the preamp
* outputs. While the run-down holds the preamp's vg-side input in deep triode, vg takes that kick through
* its channel and it stays on the integrating capacitor, so each side has only 2 um2 of gate. Scaled by
* area, sigma(Vos) is near 7.6 mV, or 0.15 mV at the preamp input.
* Each side is two 2/0.5 units of two 1 um fingers, drain between two sources, laid out dummy A B B A dummy
* so that both sides share one centroid. The total W, L and finger count are those of a 4/0.5 nf=4 device.
xm1a xp inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm1b xp inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2a xn inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2b xn inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* input clamp, anti-parallel lvt diodes across the preamplifier outputs
* While the run-down drives the preamplifier hard, its outputs would split to the rails and leave
* the vg-side input device in deep triode, whose channel then carries every clock kick of this
* latch onto vg. The diodes take the loads' unbalanced current and hold the split to about one
* diode drop, so that device stays nearly saturated. Four 4 um fingers a side halved the kick
* at tt against one. Near the crossing they are off, and their leakage moves the gain by under 0.01 %.
* Each diode is four 4/0.15 fingers on its own side of the centre line.
xd1a inp inp inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1b inp inp inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1c inp inp inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1d inp inp inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2a inn inn inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2b inn inn inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2c inn inn inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2d inn inn inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integration capacitors
* They stretch the integration to under 1 ns at tt, which holds the latch noise near 400 uV, or 8 uV at
* the preamp input. The small pair's lower current would have taken the former 8x8 capacitors past the
* 10 ns decision time at ss_cold.
xcp xp vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn xn vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* regeneration, minimum length for speed
xm3 yp yn xp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 yn yp xn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 yp yn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 yn yp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge to ground, minimum size since 50 ns is available
xr1 xp clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 xn clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 yp clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 yn clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output sense, equal small loads on both sides
* The pull-down is weak, so the threshold sits high and the common-mode rise of both outputs early in evaluation is not taken as a decision.
xsp ap yp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn ap yp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp an yn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn an yn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup bp ap vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun bp ap vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* set = yn and not yp and not rst, pull-ups widened for the three-high stack
xs1 s1 an vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2 s2 bp s1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3 set rst s2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs4 set an vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs5 set bp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs6 set rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset-dominant hold, qi = nor(rst, qb) and qb = nor(set, qi), minimum size
xq1 q1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 qi qb q1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3 qi rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 qi qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5 q2 set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq6 qb qi q2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7 qb set vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq8 qb qi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver for the controller input and its route
xop q qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
