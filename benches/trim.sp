integrator offset trim step
.include analog/bias.spice
.include analog/preamp.spice

* Sign and magnitude: a positive word rests its set plates at VREFN through reset and moves them
* to AGND in the middle of the hold clock, a negative word does the reverse.
.param word=0
.param mag={abs(word)} pos={word > 0 ? 1 : 0}
.param b0={floor(mag) - 2*floor(mag/2)} b1={floor(mag/2) - 2*floor(mag/4)} b2={floor(mag/4) - 2*floor(mag/8)}
.param b3={floor(mag/8) - 2*floor(mag/16)} b4={floor(mag/16) - 2*floor(mag/32)} b5={floor(mag/32) - 2*floor(mag/64)}

* cycle: reset 16 clocks, hold 1, auto-zero 64 in the 64-count configuration, quiet 4
.param tclk=100n
.param t_hold={16*tclk} t_plate={16.5*tclk} t_az={17*tclk} t_quiet={81*tclk} t_end={85*tclk}

vdda vdda 0 {vdd}

* references held by their pin capacitors
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n
vvin vin 0 0.9

* switch controls with 1 ns edges
vrst phi_rst 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+1n} 0)
vaz phi_az 0 pwl(0 0 {t_az} 0 {t_az+1n} {vdd} {t_quiet} {vdd} {t_quiet+1n} 0)
vphi_in phi_in 0 0
vphi_ref phi_ref 0 0
vsel sel64 0 {vdd}

* trim plate controls, 1 for VREFN
vtp0 trim_plate0 0 pwl(0 {b0*pos*vdd} {t_plate} {b0*pos*vdd} {t_plate+1n} {b0*(1-pos)*vdd})
vtp1 trim_plate1 0 pwl(0 {b1*pos*vdd} {t_plate} {b1*pos*vdd} {t_plate+1n} {b1*(1-pos)*vdd})
vtp2 trim_plate2 0 pwl(0 {b2*pos*vdd} {t_plate} {b2*pos*vdd} {t_plate+1n} {b2*(1-pos)*vdd})
vtp3 trim_plate3 0 pwl(0 {b3*pos*vdd} {t_plate} {b3*pos*vdd} {t_plate+1n} {b3*(1-pos)*vdd})
vtp4 trim_plate4 0 pwl(0 {b4*pos*vdd} {t_plate} {b4*pos*vdd} {t_plate+1n} {b4*(1-pos)*vdd})
vtp5 trim_plate5 0 pwl(0 {b5*pos*vdd} {t_plate} {b5*pos*vdd} {t_plate+1n} {b5*(1-pos)*vdd})

* current reference
xbias vdda 0 ib_opamp ib_preamp bias
cw_ibo ib_opamp 0 20f
cw_ibp ib_preamp 0 20f

* integrator with the comparator preamplifier as its load
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2
+ trim_plate3 trim_plate4 trim_plate5 ib_opamp vdda 0 integrator
xpre vint vg outp outn ib_preamp sel64 phi_ref vdda 0 preamp

.options gminsteps=0

.control
set num_threads=1
save v(vint) v(vg)
set words = ( -63 -32 -16 -8 -4 -2 -1 0 1 2 4 8 16 32 63 )
set vcs = ""
set valid = 1

* one auto-zero cycle for each word
foreach w $words
  alterparam word = $w
  reset
  let vc_end = 1e3
  tran 2n 8.5u
  let last = length(time) - 1
  if time[last] > 8.49e-6
    let vc = v(vint) - v(vg)
    let vc_end = vc[last]
  else
    echo "word $w: the transient stopped early"
    set valid = 0
  end
  let vc_uv = vc_end * 1e6
  echo "word $w: vc = $&vc_uv uV"
  let vc_shifted = vc_end * 1e6 + 1e4
  set vcs = "$vcs $&vc_shifted"
  destroy all
end

* Compose reads a minus sign between two values as a subtraction, so both lists are shifted positive.
* The capacitor voltages go through text with six digits, so they are kept in uV.
compose word_list values 37 68 84 92 96 98 99 100 101 102 104 108 116 132 163
let word_list = word_list - 100
compose vc_list values $vcs
let vc_list = (vc_list - 1e4) * 1e-6

* straight line through every word
let word_mean = mean(word_list)
let vc_mean = mean(vc_list)
let slope = mean((word_list - word_mean) * (vc_list - vc_mean)) / mean((word_list - word_mean) ^ 2)
let deviation = abs(vc_list - vc_mean - slope * (word_list - word_mean)) / abs(slope)

* Input referral through the 64-count string: C * R64 / T_az = 52 pF * 160 kOhm / 6.4 us.
let step_uv = slope * 1e6
let ideal_uv = 4e-15 / 52e-12 * 1e6
let step_input_mv = abs(slope) * 52e-12 * 160e3 / 6.4e-6 * 1e3
let step_ratio = abs(slope) / (4e-15 / 52e-12)
let linearity_lsb = vecmax(deviation)
let vc0_uv = vc_list[7] * 1e6

* each bit's step from word 0, in both signs, and the order of all fifteen
let monotonic = 1
let n = 0
while n < 14
  if (vc_list[n + 1] - vc_list[n]) * slope <= 0
    let monotonic = 0
  end
  let n = n + 1
end
let bit = 0
while bit < 6
  let up = (vc_list[8 + bit] - vc_list[7]) * 1e6
  let down = (vc_list[7] - vc_list[6 - bit]) * 1e6
  let up_lsb = up / step_uv
  echo "bit $&bit: positive $&up uV, negative $&down uV, $&up_lsb LSB"
  let bit = bit + 1
end

if $valid = 1
  echo "ideal_step_uv = $&ideal_uv"
  echo "step_uv = $&step_uv"
  echo "step_input_mv = $&step_input_mv"
  echo "step_ratio = $&step_ratio"
  echo "linearity_lsb = $&linearity_lsb"
  echo "monotonic = $&monotonic"
  echo "vc0_uv = $&vc0_uv"
end
.endc
.end
