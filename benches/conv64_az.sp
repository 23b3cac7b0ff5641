conv64_az: calibration and three 64-count conversions in auto-zero mode
.include analog/dsadc_routed.spice
.include rtl/dsadc_ctrl.cir

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input steps while idle, after each EOC and ahead of the next START
vvin vin_src 0 pwl(0 0.91 84u 0.91 84.1u 1.15 107u 1.15 107.1u 1.39)
rvin vin_src vin 100
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* clock, reset, start, mode and auto-zero
* Each START is accepted on the third clock edge after it rises (2.3, 85.3 and 108.3 us). The first
* conversion calibrates, so its EOC comes at most 602 + 212 clocks later (83.7 us), and the others at
* most 212 clocks later (106.5 and 129.5 us).
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vddd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 2.03u 0 2.031u {vddd} 2.33u {vddd} 2.331u 0
+ 85.03u 0 85.031u {vddd} 85.33u {vddd} 85.331u 0
+ 108.03u 0 108.031u {vddd} 108.33u {vddd} 108.331u 0)
rstart start_src start 50
vmode mode 0 {vddd}
vaz az 0 {vddd}

* macro and controller
xdut vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2 trim_plate3
+ trim_plate4 trim_plate5 cmp_en cmp vdda 0 dsadc
xctrl clk rst_n start mode cmp phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc az phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vddd dsadc_ctrl

.control
set num_threads=1
save v(vddd) v(vin) v(start) v(busy) v(eoc) v(phi_in) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
echo "conv64_az: calibration and three conversions, 130 us"
tran 5n 130u

* edges of each conversion
let half = v(vddd)[0] / 2
let tstart = vector(3)
let tbusy = vector(3)
let teoc = vector(3)
let tphi = vector(3)
let valid = 1
let conversion = 0
foreach edge 1 2 3
  let tedge = -1
  meas tran tedge when v(start)=$&half rise=$edge
  let tstart[conversion] = tedge
  let tedge = -1
  meas tran tedge when v(busy)=$&half rise=$edge
  let tbusy[conversion] = tedge
  let tedge = -1
  meas tran tedge when v(phi_in)=$&half rise=$edge
  let tphi[conversion] = tedge
  let tedge = -1
  meas tran tedge when v(eoc)=$&half rise=$edge
  let teoc[conversion] = tedge
  let conversion = conversion + 1
end

* check the schedule
* A START that rises while BUSY is high is ignored, so each one must follow the previous EOC and
* raise BUSY within its synchronizer's three clocks.
let tvin = vector(2)
let tedge = -1
meas tran tedge when v(vin)=1.03 rise=1
let tvin[0] = tedge
let tedge = -1
meas tran tedge when v(vin)=1.27 rise=1
let tvin[1] = tedge
let conversion = 0
while conversion < 3
  let number = conversion + 1
  let delay = tbusy[conversion] - tstart[conversion]
  if tstart[conversion] <= 0 | delay <= 0 | delay > 350e-9
    echo "conversion $&number: BUSY did not follow its START"
    let valid = 0
  end
  if tphi[conversion] <= tbusy[conversion] | teoc[conversion] <= tphi[conversion]
    echo "conversion $&number: no run-up between BUSY and EOC"
    let valid = 0
  end
  if conversion > 0
    if tstart[conversion] <= teoc[conversion - 1]
      echo "conversion $&number: START came before the previous EOC"
      let valid = 0
    end
    if tvin[conversion - 1] <= teoc[conversion - 1] | tvin[conversion - 1] >= tstart[conversion]
      echo "conversion $&number: VIN did not change between the previous EOC and START"
      let valid = 0
    end
  end
  let conversion = conversion + 1
end
let start_us = tstart * 1e6
let eoc_us = teoc * 1e6
echo START at $&start_us us
echo EOC at $&eoc_us us

* read CODE and TRIM 50 ns after each EOC, because they change on the same edge
let targets = vector(3)
let targets[0] = 64 * 0.01 / 0.5
let targets[1] = 64 * 0.25 / 0.5
let targets[2] = 64 * 0.49 / 0.5
let worst = 0
let first_word = 0
let held = 1
let conversion = 0
while conversion < 3
  let number = conversion + 1
  if teoc[conversion] <= 0
    echo "conversion $&number: no EOC to read"
    let valid = 0
    let conversion = conversion + 1
    continue
  end
  let tread = teoc[conversion] + 50e-9
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(code$bit) at=$&tread
    if level < 0
      let valid = 0
    end
    if level > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  let magnitude = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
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
  let level = -1
  meas tran level find v(trim6) at=$&tread
  if level < 0
    let valid = 0
  end
  let word = magnitude
  if level > half
    let word = -magnitude
  end
  let error = abs(code - targets[conversion])
  echo "code = $&code"
  echo "conversion $&number: error $&error counts, word $&word"
  if error > worst
    let worst = error
  end
  if conversion = 0
    let first_word = word
  end
  if word ne first_word
    echo "the word moved from $&first_word to $&word"
    let held = 0
  end
  let conversion = conversion + 1
end

* calibration length
* BUSY rises on the accepting edge and phi_in on the first run-up edge through the same delays,
* so their difference is a whole number of clocks, of which reset and hold take 17.
let calibration_us = (tphi[0] - tbusy[0]) * 1e6 - 1.7

* figures, withheld when the schedule or the readout failed
if valid = 1
  echo "code_error_counts = $&worst"
  echo "calibration_us = $&calibration_us"
  echo "word = $&first_word"
  if held = 1
    let word_abs = abs(first_word)
    echo "word_abs = $&word_abs"
  end
else
  echo "conv64_az: the schedule or the readout failed, so no figure is given"
end
.endc
.end
