conv1024: one 1024-count conversion near three quarters of full scale
.include analog/dsadc_routed.spice
.include rtl/dsadc_ctrl.cir

.param vin_mv=375 az=0
.csparam vin_mv={vin_mv}
.csparam az={az}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* analog pins
vvin vin_src 0 {0.9+vin_mv*1e-3}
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
vmode mode 0 0
vaz az 0 {az*vddd}

* macro and controller
xdut vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2 trim_plate3
+ trim_plate4 trim_plate5 cmp_en cmp vdda 0 dsadc
xctrl clk rst_n start mode cmp phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc az phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vddd dsadc_ctrl

* At the default reltol the run-down slope is off by 0.4 %, almost a count at this length.
.options reltol=1e-4

.control
set num_threads=1
save v(vddd) v(eoc) v(phi_in) v(phi_ref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xdut.vint) v(xdut.vg)
+ v(clk) v(cmp) v(xdut.outp) v(xdut.outn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
let vin_v = vin_mv * 1e-3
* With az = 1 the conversion follows its calibration, 602 clocks.
let tstop = 3e-6 + (1024 + 1024 * vin_v / 0.5 + 40 + 602 * az) * 100e-9
tran 5n $&tstop

* run-up end voltage across the capacitor
let half = v(vddd)[0] / 2
let trunup = -1
meas tran trunup when v(phi_in)=$&half fall=1
if trunup > 0
  let vcap = 0
  let vdiff = v(xdut.vint) - v(xdut.vg)
  meas tran vcap find vdiff at=$&trunup
  let runup_end_mv = vcap * 1e3
  echo "runup_end_mv = $&runup_end_mv"
end

* run-down length in counts from the analog crossing of the reset level, finer than the code
let trunin = -1
let trundown = -1
meas tran trunin when v(phi_in)=$&half rise=1
meas tran trundown when v(phi_ref)=$&half rise=1
if trunin > 0
  let runup_start_us = trunin * 1e6
  echo "runup_start_us = $&runup_start_us"
end
if trunin > 0 and trundown > trunin
  * Read the reset level inside reset, because the trim plates move as the hold clock starts.
  let vreset = 0
  let vtrack = v(xdut.vint) - v(xdut.vg)
  let treset = trunin - 150e-9
  meas tran vreset find vtrack at=$&treset
  let tzero = -1
  meas tran tzero when vtrack=$&vreset rise=1 from=$&trundown
  if tzero > trundown
    let rundown_counts = (tzero - trundown) / 100e-9
    let analog_error_counts = rundown_counts - 1024 * vin_v / 0.5
    echo "rundown_counts = $&rundown_counts"
    echo "analog_error_counts = $&analog_error_counts"
  end
end

* code at EOC against 1024 * (VIN - AGND) / 0.5 V
let code = -1
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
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
  if code >= 0
    let code_error_counts = code - 1024 * vin_v / 0.5
    echo "code_error_counts = $&code_error_counts"
  end

  * held trim word, sign and magnitude
  let magnitude = 0
  let weight = 1
  let valid = 1
  foreach bit 0 1 2 3 4 5 6
    let level = -1
    meas tran level find v(trim$bit) at=$&tread
    if level < 0
      let valid = 0
    end
    if level > half
      let magnitude = magnitude + weight
    end
    let weight = weight * 2
  end
  if valid = 1
    let word = magnitude
    if magnitude >= 64
      let word = 64 - magnitude
    end
    echo "word = $&word"
  end
else
  echo "the conversion gave no EOC"
end

* continuous count from the preamplifier's zero crossing
* The controller stores one count less than the number of the deciding edge in run-down, the last
* clock edge before cmp rises. With the lead of the preamplifier's crossing ahead of that edge,
* code + 0.5 - lead is the count of a converter whose lag is exactly half a clock, and it rounds
* to the code.
let tcmp = -1
let tedge = -1
let tpre = -1
if trundown > 0
  meas tran tcmp when v(cmp)=$&half rise=1 from=$&trundown
end
if tcmp > trundown
  let tfrom = tcmp - 100e-9
  meas tran tedge when v(clk)=$&half rise=last from=$&tfrom to=$&tcmp
end
if tedge > trundown
  * Search two clocks back, because a latch that misses a small overdrive decides one edge later.
  let vpre = v(xdut.outp) - v(xdut.outn)
  let tfrom = tedge - 200e-9
  meas tran tpre when vpre=0 rise=last from=$&tfrom to=$&tedge
end
let edge = floor((tedge - trundown) / 100e-9 + 0.5)
if tpre > trundown and code >= 0 and edge = code + 1
  let crossing_lead_clocks = (tedge - tpre) / 100e-9
  let continuous_counts = code + 0.5 - crossing_lead_clocks
  echo "crossing_lead_clocks = $&crossing_lead_clocks"
  echo "continuous_counts = $&continuous_counts"
else
  echo "no preamplifier crossing ahead of a deciding edge that matches the code"
end
.endc
.end
