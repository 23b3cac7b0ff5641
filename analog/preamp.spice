* comparator preamplifier
.subckt preamp inp inn outp outn ib sel64 phi_ref vdda vssa

* input pair, 960 um2 each, held in weak inversion for gm/Id
* The 1 um length keeps the pair's flicker noise and offset low. Each side is sixteen 60/1 units
* of four fingers, interleaved with the other side in the layout. The drains go to the cascodes,
* so the pair's gate-to-drain capacitance is not multiplied by the gain.
xm1a dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1b dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1c dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1d dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1e dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1f dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1g dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1h dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1i dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1j dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1k dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1l dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1m dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1n dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1o dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm1p dn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2a dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2b dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2c dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2d dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2e dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2f dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2g dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2h dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2i dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2j dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2k dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2l dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2m dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2n dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2o dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2p dp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* cascodes on the pair, two 60/0.5 units a side
* At the decision the pair's input capacitance lies across the integrating capacitor and slows the
* run-down ramp that a noise voltage shifts. Without cascodes the Miller charge of the pair's
* gate-to-drain capacitance at the full gain made most of it, about 7 of 9 pF at ss and 85 C;
* with them the pair's drains move by about their own input and the preamplifier adds about 3 pF.
* The cascodes also lift the output resistance, so the gain rises to 140 to 190 over the corners,
* and the same recovery time leaves a smaller band limit and a narrower noise bandwidth. They keep
* the latch's clock kick off the pair's gates. The 0.5 um length keeps the pole at the pair's
* drains far above the band limit; a unit of the pair's 1 um length made the 64-count pole slower.
xk1a outn vcas dn vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xk1b outn vcas dn vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xk2a outp vcas dp vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xk2b outp vcas dp vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* cascode bias, a long lvt diode on the tail fed from a copy of the reference current
* The diode sits on the tail, so vcas tracks the pair's source through temperature and process.
* It runs at about eleven times the cascodes' current density, which puts the pair's drains 0.10
* to 0.20 V above the tail over the corners, with the cascodes 0.2 V or more under the outputs at
* 1.62 V. Its current comes from the reference and not from the loads, so there is no state in
* which the loads, the cascodes and their bias all rest without current after a supply ramp.
* The nfet copies the bias diode at 3/16 (3/8 against 4/2), about 1.9 uA at tt, and the lvt pfet
* diode mirrors it 1:1 into vcas; that current flows on into the tail. The copy is long and wide
* because the noise of vcas reaches vg through the pair's gate-to-drain capacitance: at 24 um2
* its flicker noise leaves the noise estimate at ss and 85 C where a feed from the loads left it.
xkn pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb vcas pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd vcas vcas tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass on vcas, about 1.4 pF of gate in two 10/8 fingers
* The latch's clock kick reaches vcas through the cascodes' gate-to-drain capacitance, moves both
* pair drains together, and the pair's gate-to-drain capacitance carries it to vg: without the cap
* the kick on the integrating capacitor was 0.18 count at full scale at ss_cold (kickback bench,
* schematic).
xcvb vssa vcas vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2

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
* width keeps the output common mode near 0.95 V at tt with the larger tail current, and at 0.66 V
* at ss, 1.62 V and -40 C, where the cascodes still have 0.2 V.
xm3a outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm3b outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm4a outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16
xm4b outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16

* common-mode sense, sets the differential gain
* The load gates hang on this tap, so the loads act as diodes for common mode only.
* The generator draws res_high_po only in fixed widths, so each resistor is four 0.69/41.25
* segments in series. With the cascodes the resistors set most of the output resistance: the gain
* is 141 at ss, 1.62 V and -40 C and 184 at tt. Longer resistors give more gain but a slower pole
* in the 64-count run-down, whose lag the controller trims as one constant over the corners.
xr1a outn r1a vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr1b r1a r1b vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr1c r1b r1c vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr1d r1c cm vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr2a outp r2a vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr2b r2a r2b vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr2c r2b r2c vssa sky130_fd_pr__res_high_po w=0.69 l=41.25
xr2d r2c cm vssa sky130_fd_pr__res_high_po w=0.69 l=41.25

* band limit, two 11.5 um units a side (about 0.55 pF)
* The pole sets the noise bandwidth of the 1024-count decision. It must also bring the outputs back
* from the clamp to zero within the 100 ns that the comparator has after a 100 mV overdrive. With
* the gain of the cascodes the outputs leave the clamp at about gm/C, so the smaller capacitor
* recovers sooner than the 0.85 pF of the lower gain did, while the pole, at 25 to 42 ns over the
* corners, is slower and the noise bandwidth narrower. The recovery is slowest at ss, 1.98 V and 85 C.
* The bottom plates sit on their own side's node, so that a switch can let them float.
xc1a outn botn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xc1b outn botn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xc2a outp botp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xc2b outp botp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* band-limit switches, open only in the 64-count run-down
* In that mode tau moves by 17 ns over the corners, 1.3 mV at the input, which the static
* auto-zero cannot see, so only the preamplifier's own parasitic pole is left. Minimum length and
* 4 um give about 190 ohm when closed, 0.1 ns with the 0.55 pF. The standard threshold keeps a floating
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
* they lower the gain by 2 % at tt and 18 % at ss, 1.62 V and -40 C, where the lift is largest.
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
