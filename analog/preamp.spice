* comparator preamplifier
.subckt preamp inp inn outp outn ib vdda vssa

* input pair, 480 um2 each for sigma(Vos) near 0.25 mV, held in weak inversion for gm/Id
xm1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 nf=8 ad=139.2 as=174 pd=962.32 ps=1202.9
xm2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 nf=8 ad=139.2 as=174 pd=962.32 ps=1202.9

* bias diode and tail, 24 unit fingers for about 240 uA
* The tail runs above the 200 uA budget because the pair needs that current for 4 nV/rtHz.
xm6 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=96 l=2 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

* loads, long and wide for a low gm next to the pair
xm3 outn cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xm4 outp cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* common-mode sense, sets the differential gain
* The load gates hang on this tap, so the loads act as diodes for common mode only.
xr1 outn cm vssa sky130_fd_pr__res_high_po w=1 l=240
xr2 outp cm vssa sky130_fd_pr__res_high_po w=1 l=240

* band limit
xc1 outn vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc2 outp vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
