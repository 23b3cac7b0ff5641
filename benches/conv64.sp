conv64: four back-to-back 64-count conversions
.include analog/dsadc_routed.spice
.include rtl/dsadc_ctrl.cir

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input steps while idle, 1 us ahead of each START
vvin vin_src 0 pwl(0 0.91 21u 0.91 21.1u 1.15 43u 1.15 43.1u 1.39 65u 1.39 65.1u 1.40)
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
vstart start_src 0 pwl(0 0 2.03u 0 2.031u {vddd} 2.33u {vddd} 2.331u 0
+ 24.03u 0 24.031u {vddd} 24.33u {vddd} 24.331u 0
+ 46.03u 0 46.031u {vddd} 46.33u {vddd} 46.331u 0
+ 68.03u 0 68.031u {vddd} 68.33u {vddd} 68.331u 0)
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
save v(vdda) v(vddd) v(eoc) v(start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xdut.vint) v(xdut.vg) i(vdda)
tran 5n 90u

* codes at each rising EOC
let half = v(vddd)[0] / 2
let targets = vector(3)
let targets[0] = 64 * 0.01 / 0.5
let targets[1] = 64 * 0.25 / 0.5
let targets[2] = 64 * 0.49 / 0.5
let conversion = 0
foreach edge 1 2 3 4
  let teoc = -1
  meas tran teoc when v(eoc)=$&half rise=$edge
  if teoc > 0
    * read CODE 50 ns late, because it changes on the same edge as EOC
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
    if conversion < 3
      if code >= 0
        let error = abs(code - targets[conversion])
        echo "code_error_counts = $&error"
      end
    end
  else
    echo "conversion $edge gave no EOC"
  end
  let conversion = conversion + 1
end

* swing after the first START
let vint_min_v = -1
let vint_max_v = -1
meas tran vint_min_v min v(xdut.vint) from=2u to=90u
meas tran vint_max_v max v(xdut.vint) from=2u to=90u
if vint_min_v > 0
  echo "vint_min_v = $&vint_min_v"
  echo "vint_max_v = $&vint_max_v"
end

* analog power over the second conversion
let iavg = 1
meas tran iavg avg i(vdda) from=24u to=46u
if iavg < 0
  let power_mw = -iavg * v(vdda)[0] * 1e3
  echo "power_mw = $&power_mw"
end
.endc
.end
