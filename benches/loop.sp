integrator loop gain and phase margin
.include analog/opamp.spice
.include analog/tgate.spice
.include analog/rstring.spice
.include analog/cint.spice
.include analog/bias.spice
.include analog/preamp.spice

.param rst_on=1 in_on=0 sel_on=0 probe_v=1 probe_i=0

* supplies, the op-amp on its own source so that its current can be read
vdda vdda 0 {vdd}
vdda_amp vdda_amp 0 {vdd}

* inputs, VIN at mid-scale
vvin vin_src 0 1.15
rvin vin_src vin 100
vagnd agnd_src 0 0.9
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 0.4
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* switch controls
vrst rst_src 0 {rst_on*vdd}
rrst rst_src phi_rst 50
vphi_in in_src 0 {in_on*vdd}
rphi_in in_src phi_in 50
vphi_ref ref_src 0 0
rphi_ref ref_src phi_ref 50
vsel sel_src 0 {sel_on*vdd}
rsel sel_src sel64 50

* current reference
xbias vdda 0 ib_opamp ib_preamp bias
cw_ibo ib_opamp 0 20f
cw_ibp ib_preamp 0 20f

* integrator cells and wire loads as in the integrator netlist
* The op-amp output is split from vint here, because the probe must sit in series with it.
xsw_in vin nin phi_in vdda 0 tgate
xsw_ref vrefn nin phi_ref vdda 0 tgate
xstring nin tap vg 0 rstring
xsw_tap tap vg sel64 vdda 0 tgate
xcap vint vg cint
xsw_rst vg vint phi_rst vdda 0 tgate
xamp agnd vg vamp ib_opamp vdda_amp 0 opamp
cw_nin nin 0 20f
cw_tap tap 0 15f
cw_vg vg 0 30f
cw_vint vint 0 40f
cp_plate vint 0 0.8p

* comparator preamp as the load on vint and vg
xpre vint vg outp outn ib_preamp vdda 0 preamp

* swing fixture, a second op-amp in open loop on its own reference
xbias_swing vdda 0 ib_swing ib_swing_spare bias
vdiff inp_swing agnd 0
xamp_swing inp_swing agnd out_swing ib_swing vdda 0 opamp

* Tian probe at the op-amp output
vprobe vamp vint dc 0 ac {probe_v}
iprobe 0 vamp dc 0 ac {probe_i}

* DC hold across cint, open above 0.03 Hz
lhold vint vg 1T

* The string model has false operating points hundreds of volts off, and gmin
* stepping lands on them. Source stepping is used in its place.
.options gminsteps=0

.control
set num_threads=1
save v(vamp) v(vint) v(vg) v(agnd) v(nin) v(tap) v(vdda) v(inp_swing) v(out_swing) i(vprobe) i(vdda_amp)
set valid = 1

* operating point of each configuration: reset, run-up 1024, run-up 64
alterparam probe_v=1
alterparam probe_i=0
foreach cfg 0 1 2
  alterparam rst_on=0
  alterparam in_on=1
  alterparam sel_on=0
  set name = run-up-1024
  if $cfg = 0
    alterparam rst_on=1
    alterparam in_on=0
    set name = reset
  end
  if $cfg = 2
    alterparam sel_on=1
    set name = run-up-64
  end
  reset
  op
  let vint_op_v = v(vint)
  let opamp_supply_ua = -i(vdda_amp) * 1e6
  echo "$name"
  echo "vint_op_v = $&vint_op_v"
  echo "opamp_supply_ua = $&opamp_supply_ua"
  if vint_op_v < 0.25 or vint_op_v > 0.95
    echo "vint is outside 0.25 to 0.95 V, so no gain or phase margin is given"
    set valid = 0
  end
  if v(nin) < 0 or v(nin) > v(vdda) or v(tap) < 0 or v(tap) > v(vdda)
    echo "the resistor string is off its operating point, so no gain or phase margin is given"
    set valid = 0
  end
end

* loop gain of each configuration
foreach cfg 0 1 2
  alterparam rst_on=0
  alterparam in_on=1
  alterparam sel_on=0
  set name = run-up-1024
  if $cfg = 0
    alterparam rst_on=1
    alterparam in_on=0
    set name = reset
  end
  if $cfg = 2
    alterparam sel_on=1
    set name = run-up-64
  end

  * voltage injection, then current injection
  alterparam probe_v=1
  alterparam probe_i=0
  reset
  ac dec 20 0.1 1G
  set vrun = $curplot
  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac dec 20 0.1 1G

  * combine the two runs
  let d = {$vrun}.i(vprobe)*v(vamp) - {$vrun}.v(vamp)*i(vprobe)
  let t = -1/(1 - 1/(2*d + {$vrun}.v(vamp) + i(vprobe)))
  let tdb = db(t)
  let tph = 180/pi*ph(t)

  * op-amp gain at 0.1 Hz, from the voltage-injection run
  let amp = {$vrun}.v(vamp) / ({$vrun}.v(agnd) - {$vrun}.v(vg))
  let gain = db(amp[0])
  set gain_$cfg = "$&gain"
  if $cfg = 1
    set gain_runup = "$&gain"
  end

  * phase margin at the last 0 dB crossing
  let fc = -1
  let phc = 1e3
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph when tdb=0 fall=last
  if fc > 0 and phc < 360
    let margin = 180 + phc
    if phc > 0
      let margin = phc - 180
    end
    let crossover_mhz = fc / 1e6
    echo "$name"
    echo "crossover_mhz = $&crossover_mhz"
    set pm_$cfg = "$&margin"
  else
    echo "$name has no 0 dB crossing, so no phase margin is given"
    set valid = 0
  end
end

* output swing, where the fixture's gain stays within 6 dB of its peak
* A DC sweep is used because it carries each solution to the next step, where a
* fresh operating point per step can fail on the string.
dc vdiff -4m 4m 20u
let gain_swing = deriv(v(out_swing)) / deriv(v(inp_swing) - v(agnd))
let gain_swing_db = db(abs(gain_swing) + 1e-3)
let limit = vecmax(gain_swing_db) - 6
let swing_low_v = -1
let swing_high_v = -1
meas dc swing_low_v find v(out_swing) when gain_swing_db=limit cross=1
meas dc swing_high_v find v(out_swing) when gain_swing_db=limit cross=last
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"

* figures, withheld when an operating point is off
if $valid = 1
  echo "gain_db = $gain_0"
  echo "gain_db = $gain_1"
  echo "gain_db = $gain_2"
  echo "pm_deg = $pm_0"
  echo "pm_deg = $pm_1"
  echo "pm_deg = $pm_2"
end
.endc
.end
