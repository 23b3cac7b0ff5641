waveform: one 64-count conversion at +250 mV, written out for the datasheet
.include analog/dsadc_routed.spice
.include rtl/dsadc_ctrl.cir

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* analog pins
vvin vin_src 0 1.15
rvin vin_src vin 100
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* clock, reset, start, mode and auto-zero
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vddd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 1.03u 0 1.031u {vddd} 1.33u {vddd} 1.331u 0)
rstart start_src start 50
vmode mode 0 {vddd}
vaz az 0 0

* macro and controller
xdut vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2 trim_plate3
+ trim_plate4 trim_plate5 cmp_en cmp vdda 0 dsadc
xctrl clk rst_n start mode cmp phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc az phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vddd dsadc_ctrl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(phi_rst) v(phi_in) v(phi_ref) v(cmp) v(eoc) v(busy) v(start) v(xdut.vint) v(xdut.vg) v(xdut.outp) v(xdut.outn)
tran 5n 14u

* waveforms for the plot script
wrdata waveform.dat v(start) v(busy) v(eoc) v(phi_rst) v(phi_in) v(phi_ref) v(cmp) v(xdut.vint) v(xdut.vg) v(xdut.outp) v(xdut.outn)

* end of conversion, so that a broken run shows
let half = v(vddd)[0] / 2
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc > 0
  let eoc_us = teoc * 1e6
  echo "eoc_us = $&eoc_us"
else
  echo "the conversion gave no EOC"
end
.endc
.end
