* integrating capacitor
.subckt cint vint vg

* 32 units of 28.35 um square, 1.625 pF each, 52.0 pF at typical
* c0 is the met3 bottom plate, so its substrate parasitic loads the driven node vint
xunit1 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit2 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit3 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit4 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit5 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit6 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit7 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit8 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit9 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit10 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit11 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit12 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit13 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit14 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit15 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit16 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit17 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit18 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit19 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit20 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit21 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit22 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit23 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit24 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit25 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit26 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit27 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit28 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit29 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit30 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit31 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xunit32 vint vg sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
.ends
