offset_az: trimmed offset from a bisection over 64-count conversions
.include analog/dsadc_routed.spice
.include benches/offset_search.cir

* search grid, VIN = AGND + v0 + word * step, centred on the 1 to 2 transition
* The search starts at word 256 and reaches words 225 to 287, so it brackets a transition
* within +-1.55 mV of the ideal one. A trimmed residual stays under 1 mV.
.param lsb=0.0078125 step=50u
.param v0={1.5*lsb - 256*step}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* analog pins
bvin vin_src agnd_src v={v0 + step*(v(word0) + 2*v(word1) + 4*v(word2) + 8*v(word3) + 16*v(word4)
+ + 32*v(word5) + 64*v(word6) + 128*v(word7) + 256*v(word8))}
rvin vin_src vin 100
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* clock, reset, mode and auto-zero
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vddd})
rrst rst_src rst_n 50
vmode mode 0 {vddd}
vaz az 0 {vddd}

* macro, and the controller with the search that moves VIN after every EOC
xdut vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2 trim_plate3
+ trim_plate4 trim_plate5 cmp_en cmp vdda 0 dsadc
xctrl clk rst_n mode cmp az phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 start done
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 vddd offset_search

* A 1 TOhm shunt on every node keeps the time step from collapsing at a clock edge, as in the offset bench.
.options rshunt=1e12

.control
set num_threads=1
save v(vddd) v(eoc) v(done) v(vin_src) v(agnd_src) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
* The calibration and its conversion end near 70.4 us and each of the five further
* conversions takes 9.3 us, so the last EOC comes near 117 us.
tran 5n 118u 0 20n

* count the conversions from the EOC edges
* Every fourth point is enough, because EOC stays high for about five clocks and a step is
* at most 20 ns. A comparison of whole vectors does not give 0 and 1 in ngspice.
let half = v(vddd)[0] / 2
let last = length(time) - 1
let eoc_level = v(eoc)
let conversions = 0
let was_high = 0
let point = 0
while point <= last
  let is_high = 0
  if eoc_level[point] > half
    let is_high = 1
  end
  if is_high > was_high
    let conversions = conversions + 1
  end
  let was_high = is_high
  let point = point + 4
end
echo "conversions = $&conversions"

* read every code and the input it converted
let below = -1
let above = 1
let word_first = 1000
let word_last = 1000
let valid = 1
let vdiff = v(vin_src) - v(agnd_src)
let n = 1
while n <= conversions
  if n > 12
    break
  end
  let teoc = -1
  meas tran teoc when v(eoc)=$&half rise=$&n
  if teoc < 0
    let valid = 0
    break
  end

  * read CODE and TRIM 50 ns late, because they change on the same edge as EOC
  let tread = teoc + 50e-9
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
  if n = 1
    let word_first = word
  end
  let word_last = word

  * The search moves the word a clock after EOC, so the input is read 100 ns ahead of it.
  let tin = teoc - 100e-9
  let vtest = -1
  meas tran vtest find vdiff at=$&tin
  if vtest < -0.1
    let valid = 0
  end
  let vtest_mv = vtest * 1e3
  echo "conversion $&n: VIN - AGND = $&vtest_mv mV, code $&code"
  if code >= 2
    if vtest < above
      let above = vtest
    end
  else
    if vtest > below
      let below = vtest
    end
  end
  let n = n + 1
end

* bracket of the 1 to 2 transition
let done_level = v(done)[last]
if done_level < half
  echo "the search did not finish"
  let valid = 0
end
if conversions <> 6
  echo "the search took $&conversions conversions, not 6"
  let valid = 0
end
if word_first <> word_last
  echo "the held trim word moved from $&word_first to $&word_last"
  let valid = 0
end
if below = -1
  echo "no conversion read below code 2, so the transition lies below the search's span"
  let valid = 0
end
if above = 1
  echo "no conversion read code 2 or more, so the transition lies above the search's span"
  let valid = 0
end
if below >= above
  echo "the codes do not rise with the input"
  let valid = 0
end
if valid = 1
  if above - below > 1.5 * 50e-6
    echo "the bracket is wider than one step of the search"
    let valid = 0
  end
end
if valid = 1
  let bracket_mv = (above - below) * 1e3
  let transition_mv = (above + below) / 2 * 1e3
  let offset_mv = transition_mv - 1.5 * 500 / 64
  echo "word = $&word_last"
  echo "bracket_mv = $&bracket_mv"
  echo "transition_mv = $&transition_mv"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
