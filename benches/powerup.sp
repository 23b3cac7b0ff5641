powerup: a 64-count conversion 10 us after the supplies rise from zero
.include analog/dsadc_routed.spice
.include rtl/dsadc_ctrl.cir

* Both supplies ramp from 0 V in 1 us, from 1 us, and the run starts from zero with no operating
* point, so the reference, the op-amp and the preamplifier must start by themselves.
vdda vdda 0 pwl(0 0 1u 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* AGND+250 mV at the input; AGND and VREFN from 50 ohm with 1 nF at the pin
vvin vin_src 0 1.15
rvin vin_src vin 150
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* The clock runs from the start. RST_N is released 0.22 us before START, and START comes 10.4 us
* after the ramp ends, which keeps the datasheet's wait before the first START.
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 12.18u 0 12.181u {vddd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 12.4u 0 12.401u {vddd} 12.7u {vddd} 12.701u 0)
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
save v(vddd) v(eoc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xdut.vint)
* 130 clocks after START, where a conversion at AGND+250 mV takes 118
tran 5n 25.4u uic

* the code at the rising EOC; no EOC prints no code and fails the row
let half = v(vddd)[length(time) - 1] / 2
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc > 12.4e-6
  let tread = teoc + 50e-9
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(code$bit) at=$&tread
    if level < 0
      let code = -1e6
    end
    if level > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "code = $&code"
  let conversion_us = (teoc - 12.4e-6) * 1e6
  echo "conversion_us = $&conversion_us"
  if code >= 0
    let error = abs(code - 64 * 0.25 / 0.5)
    echo "code_error_counts = $&error"
  end
else
  echo "the conversion gave no EOC"
end

* swing from START to the end of the run
let vint_min_v = -1
let vint_max_v = -1
meas tran vint_min_v min v(xdut.vint) from=12.4u to=25.4u
meas tran vint_max_v max v(xdut.vint) from=12.4u to=25.4u
if vint_min_v > 0
  echo "vint_min_v = $&vint_min_v"
  echo "vint_max_v = $&vint_max_v"
end
.endc
.end
