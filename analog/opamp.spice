* two-stage miller op-amp
.subckt opamp inp inn out ib vdda vssa

* bias diode for the 5 uA reference
* Wide units keep the output sink out of triode down to 0.22 V at ff_hot.
xbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* tail, two units for 10 uA
xtail1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtail2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input pair, four units a side, 384 um2 for sigma(Vos) of 0.4 mV with the loads
* W/L of 6 holds the pair in weak inversion, where gm is near Id/(n*UT).
xina1 d1 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xina2 d1 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xina3 d1 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xina4 d1 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinb1 d2 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinb2 d2 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinb3 d2 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinb4 d2 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror load, two units a side, 288 um2
* W/L of 1 gives gm_p/gm_n below 0.3 and still leaves the pair 0.2 V above VDSAT at ss_cold.
xlda1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlda2 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xldb1 d2 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xldb2 d2 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output device, near the load's gate voltage at 45 uA so the systematic offset stays under 0.1 mV
xout out d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* output sink, nine units for 45 uA
xsink1 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink2 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink3 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink4 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink5 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink6 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink7 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink8 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink9 out ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* miller compensation, 5.9 pF for a 3 MHz crossover
* The 15 kOhm nulling resistor sits above 1/gm of the output device, so its zero
* lands near the output pole and gives the phase back.
* The generator draws no 1 um res_high_po, so Rz is 0.69 um wide and 30.73 um long,
* which keeps its 15.0 kOhm at tt.
xrz d2 cz vssa sky130_fd_pr__res_high_po w=0.69 l=30.73
* The generator stops at 30 um, so Cc is four 27 um squares in parallel. Their extra
* edge adds 0.55% (33 fF). The met3 bottom plate stays on out, which drives its
* substrate capacitance.
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends
