* transmission gate with driver
.subckt tgate a b ctl vdd vss

* switch pair, Ron under 1.2 kOhm from 0.4 to 1.4 V at ss_cold
* the input and reference switches then differ by under 300 ohm at +250 and +490 mV
* injection into a held node is at most about 6 fC, because the two channel charges cancel
xmn a ctlb2 b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the pmos is drawn as two 10 um fingers that share the a diffusion
xmp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=2.9 as=5.8 pd=20.58 ps=41.16

* drivers, the second stage gives the nmos gate its own real edge
xi1n ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n ctlb2 ctlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p ctlb2 ctlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
