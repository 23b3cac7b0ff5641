* integrating capacitor
.subckt cint vint vg

* 32 units of 28.35 um square, 1.625 pF each, 52.0 pF at typical
* The first terminal is the capm top plate (met4) and the second the met3 bottom plate, so vg
* takes the top plate and the bottom plate's substrate capacitance loads vint, the driven node.
xunit1 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit2 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit3 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit4 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit5 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit6 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit7 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit8 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit9 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit10 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit11 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit12 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit13 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit14 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit15 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit16 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit17 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit18 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit19 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit20 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit21 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit22 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit23 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit24 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit25 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit26 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit27 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit28 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit29 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit30 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit31 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit32 vg vint sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
.ends
