* comparator preamplifier
.subckt preamp inp inn outp outn ib sel64 phi_ref vdda vssa

* input pair, 480 um2 each for sigma(Vos) near 0.25 mV, held in weak inversion for gm/Id
* Each side is sixteen 60/0.5 units of four fingers, interleaved with the other side in the layout.
* The total W and L are those of the 960/0.5 pair, and the outer strips of each unit are sources.
xm1a outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1b outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1c outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1d outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1e outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1f outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1g outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1h outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1i outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1j outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1k outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1l outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1m outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1n outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1o outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1p outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2a outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2b outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2c outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2d outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2e outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2f outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2g outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2h outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2i outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2j outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2k outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2l outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2m outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2n outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2o outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2p outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* bias diode and tail, 24 unit fingers for about 240 uA
* The tail runs above the 200 uA budget because the pair needs that current for 4 nV/rtHz.
* The tail is drawn as two halves of 12 fingers on either side of the diode.
xm6 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5a tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xm5b tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* loads, long and wide for a low gm next to the pair
* Each load is two 32/2 units of two fingers, interleaved with the other load in the layout.
xm3a outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm3b outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm4a outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm4b outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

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

* band limit
* The output pole lags the run-down ramp by its time constant, and the latch samples on the next
* rising edge, so a lag near half a clock makes the count round to the nearest code. Two 22.25 um
* units a side (about 2.0 pF) give about 45 ns at tt with the extracted wiring. 3.2 pF gave 72 ns,
* which read every code a quarter count high in both modes.
* The bottom plates sit on their own side's node, so that a switch can let them float.
xc1a outn botn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xc1b outn botn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xc2a outp botp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xc2b outp botp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* band-limit switches, open only in the 64-count run-down
* In that mode tau moves by 17 ns over the corners, 1.3 mV at the input, which the static
* auto-zero cannot see, so only the preamplifier's own parasitic pole is left. Minimum length and
* 4 um give about 190 ohm when closed, 0.4 ns with 2 pF. The standard threshold keeps a floating
* bottom plate from turning its switch back on as it follows its output below vssa.
xs1 botn band_on vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 botp band_on vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive, band_on = nand(sel64, phi_ref), minimum size for two small gates
xg1p band_on sel64 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p band_on phi_ref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n band_on sel64 mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n mid phi_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
