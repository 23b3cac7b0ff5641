kickback: charge that the clocked latch leaves on the integrating capacitor each run-down clock
.include analog/dsadc_routed.spice

* The run-up is 64 clocks in 64-count mode at AGND + 0.5 V, which leaves the capacitor at the
* full-scale level of a 1024-count conversion in a sixteenth of the time. sel64 opens in the gap,
* so the run-down is a 1024-count one.
.param latch_on=1
.param period=100n
.param t_runup={21*period+5n}
.param t_gap={85*period+5n}
.param t_rundown={86*period+5n}

* averaging window, in clocks after the run-down starts
.param skip=10
.param window=200

* The kick is a few 1e-4 of the run-down slope, so the tolerance sits ten times below the default.
* At tt the kick moved by 3 nV a clock between reltol 1e-3 and 1e-5, and a run with the latch
* clocked in both runs and a 0.7 ns step in the second read 11 nV a clock (0.03 count).
.param tolerance=1e-4
.param max_step=1n
.csparam period={period}
.csparam skip={skip}
.csparam window={window}
.csparam tolerance={tolerance}
.csparam max_step={max_step}

* supplies
vdda vdda 0 {vdd}

* analog pins
vvin vin_src 0 1.4
rvin vin_src vin 100
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* clock
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n {period})
rclk clk_src clk 50

* switch controls, 5 ns after the rising edges as the controller drives them
vphi_rst phi_rst_src 0 pwl(0 {vddd} {20*period+5n} {vddd} {20*period+6n} 0)
rphi_rst phi_rst_src phi_rst 50
vphi_in phi_in_src 0 pwl(0 0 {t_runup} 0 {t_runup+1n} {vddd} {t_gap} {vddd} {t_gap+1n} 0)
rphi_in phi_in_src phi_in 50
vsel64 sel64_src 0 pwl(0 {vddd} {t_gap} {vddd} {t_gap+1n} 0)
rsel64 sel64_src sel64 50
vphi_ref phi_ref_src 0 pwl(0 0 {t_rundown} 0 {t_rundown+1n} {vddd})
rphi_ref phi_ref_src phi_ref 50
vcmp_en cmp_en_src 0 pwl(0 0 {t_rundown} 0 {t_rundown+1n} {latch_on*vddd})
rcmp_en cmp_en_src cmp_en 50

* auto-zero and trim held off
vphi_az phi_az 0 0
vtrim_plate0 trim_plate0 0 0
vtrim_plate1 trim_plate1 0 0
vtrim_plate2 trim_plate2 0 0
vtrim_plate3 trim_plate3 0 0
vtrim_plate4 trim_plate4 0 0
vtrim_plate5 trim_plate5 0 0

* macro
xdut vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2 trim_plate3
+ trim_plate4 trim_plate5 cmp_en cmp vdda 0 dsadc

.control
set num_threads=1
save v(xdut.vint) v(xdut.vg)
let t_first = (86 + skip) * period
let t_last = (86 + skip + window) * period
let t_stop = t_last + 10e-9

* run-down with the latch clocked, then with cmp_en held low
* reset restores the deck's options, so the tolerance is set again before each run.
foreach state 1 0
  alterparam latch_on = $state
  reset
  option reltol=$&const.tolerance
  tran $&const.max_step $&const.t_stop

  * capacitor voltage at the window's rising edges, which are breakpoints
  let vcap = v(xdut.vint) - v(xdut.vg)
  let vcap_first = 0
  let vcap_last = 0
  meas tran vcap_first find vcap at=$&const.t_first
  meas tran vcap_last find vcap at=$&const.t_last
  let change = vcap_last - vcap_first
  let slope_uv = change / window * 1e6
  echo "run with latch_on $state: $&slope_uv uV a clock"

  * keep the change in full precision for the difference
  set run = $curplot
  setplot const
  let change$state = {$run}.change
end

* kick per clock, and in counts over a full-scale run-down of 1024 clocks
* A positive kick adds to the run-down, so the code reads low by kickback_counts.
let kick = (change1 - change0) / window
let count = change0 / window
let kick_uv_per_clock = kick * 1e6
let count_uv = count * 1e6
let kickback_counts = 1024 * kick / count
echo "count_uv = $&count_uv"
echo "kick_uv_per_clock = $&kick_uv_per_clock"
echo "kickback_counts = $&kickback_counts"
.endc
.end
