* self-biased current reference
.subckt bias vdda vssa ib_opamp ib_preamp

* diode side of the beta multiplier, weak inversion at 2.5 uA
xn1 vnb vnb vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* eight units against one, so I = n*UT*ln(8)/R is PTAT over R
xn2a vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2b vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2c vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2d vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2e vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2f vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2g vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2h vpb vnb vr vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration, about 30 kOhm for 2.5 uA a branch at typical
* The generator draws no 1 um res_high_po, so R is 0.69 um wide and 59 um long,
* which keeps the 27.66 kOhm of the 1/86 resistor at tt.
xr vr vssa vssa sky130_fd_pr__res_high_po w=0.69 l=59

* pmos mirror, long channel for supply rejection
xp3 vnb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp4 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* op-amp output, 2 units for 5 uA
xpo1 ib_opamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpo2 ib_opamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* preamp output, 4 units for 10 uA
xpp1 ib_preamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp2 ib_preamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp3 ib_preamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp4 ib_preamp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up sense inverter; the pull-down is four times the diode and the pull-up
* draws about 0.1 uA, so st falls at a fraction of the core's lowest current
xsu1 stm1 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu2 stm2 vssa stm1 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 stm3 vssa stm2 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu4 st vssa stm3 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd st vnb vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* start-up kick, off once vnb rises
xsk vpb st vnb vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
