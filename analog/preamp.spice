* comparator preamplifier
.subckt preamp inp inn outp outn ib sel64 phi_ref vdda vssa

* input pair, 960 um2 each, held in weak inversion for gm/Id
* The 1 um length halves the output conductance that the pair's own drains set at 0.5 um, which
* limited the gain at 1.62 V and 85 C to 44. The gain there is 57, so the latch's noise falls
* further below the pair's, and the band limit can be smaller for the same recovery time. The
* longer channel also couples more of the latch's clock kick to vg while the run-down holds the
* vg-side device near the edge of saturation: 0.22 count at full scale at ss_cold (kickback bench).
* Each side is sixteen 60/1 units of four fingers, interleaved with the other side in the layout.
* The total W and L are those of the 960/1 pair, and the outer strips of each unit are sources.
xm1a outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1b outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1c outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1d outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1e outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1f outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1g outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1h outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1i outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1j outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1k outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1l outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1m outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1n outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1o outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1p outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2a outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2b outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2c outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2d outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2e outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2f outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2g outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2h outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2i outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2j outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2k outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2l outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2m outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2n outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2o outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2p outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* bias diode and tail, 32 times the diode for about 320 uA
* The tail runs above the 200 uA budget, because the larger current lowers both the output pole's
* resistance and the pair's noise, so the band limit is short enough to recover from a 100 mV
* overdrive at about the noise of the smaller tail. The tail is drawn as two halves of 12 fingers
* of 5.35 um on either side of the diode.
xm6 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5a tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=64.2 l=2 nf=12 ad=9.309 as=10.8605 pd=67.68 ps=78.96
xm5b tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=64.2 l=2 nf=12 ad=9.309 as=10.8605 pd=67.68 ps=78.96

* bypass on the tail gates, about 5 pF of gate in four 20/8 fingers
* The pair's large gate capacitance ties vg to the tail node, and vg is held only loosely by the
* integrator above its loop bandwidth, so the tail's current noise reaches the output as a
* differential signal: without the cap the diode and the reference make an eighth of the output
* noise at ss and 85 C. With the diode's 1/gm of about 12 kohm the cap puts that noise below 3 MHz.
xcib vssa ib vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=8 nf=4

* loads, long and wide for a low gm next to the pair
* Each load is two 43/2 units of two fingers, interleaved with the other load in the layout. The
* width keeps the output common mode near 0.96 V at tt with the larger tail current, which holds
* the gain above 43 at ss, 1.62 V and 85 C.
xm3a outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm3b outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm4a outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm4b outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16

* common-mode sense, sets the differential gain
* The load gates hang on this tap, so the loads act as diodes for common mode only.
* The generator draws res_high_po only in fixed widths, so each resistor is four 0.69/55 segments
* in series, 105.7 kohm at tt. The length holds the gain above 41 at ss, 1.62 V and 85 C, where
* 40.47 um segments gave 39.95.
xr1a outn r1a vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr1b r1a r1b vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr1c r1b r1c vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr1d r1c cm vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr2a outp r2a vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr2b r2a r2b vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr2c r2b r2c vssa sky130_fd_pr__res_high_po w=0.69 l=55
xr2d r2c cm vssa sky130_fd_pr__res_high_po w=0.69 l=55

* band limit, two 14.5 um units a side (about 0.85 pF)
* The pole sets the noise bandwidth of the 1024-count decision. It must also bring the outputs back
* from the clamp to zero within the 100 ns that the comparator has after a 100 mV overdrive, which
* takes about three time constants; the pole is slowest at ss, 1.98 V and 85 C, where the gain is highest.
* The bottom plates sit on their own side's node, so that a switch can let them float.
xc1a outn botn sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc1b outn botn sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc2a outp botp sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc2b outp botp sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* band-limit switches, open only in the 64-count run-down
* In that mode tau moves by 17 ns over the corners, 1.3 mV at the input, which the static
* auto-zero cannot see, so only the preamplifier's own parasitic pole is left. Minimum length and
* 4 um give about 190 ohm when closed, 0.2 ns with the 0.85 pF. The standard threshold keeps a floating
* bottom plate from turning its switch back on as it follows its output below vssa.
xs1 botn band_on vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 botp band_on vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive, band_on = nand(sel64, phi_ref), minimum size for two small gates
xg1p band_on sel64 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p band_on phi_ref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n band_on sel64 mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n mid phi_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output clamp, an lvt nfet across the outputs for each polarity
* A pfet follower lifts each clamp's gate above its drain-side output, so the clamp takes the loads'
* unbalanced current with the outputs about 0.4 V apart instead of the latch diodes' 0.7 V, and the
* band-limit pole has less to bring back after an overdrive. Near balance the clamps are nearly off:
* they lower the gain by under 1 % at tt and about 4 % at ss and -40 C, where the lift is largest.
* Each follower sits in its own n-well tied to its source, because with its body on vdda the clamp
* cut the gain at ss and -40 C by nearly a third.
* The followers' bias pfets copy the loads at 1/86, about 0.9 uA.
xcb1 ga cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf1 vssa outp ga ga sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xcc1 outp ga outn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcb2 gb cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf2 vssa outn gb gb sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xcc2 outn gb outp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends
