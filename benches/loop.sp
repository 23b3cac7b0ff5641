integrator loop gain and phase margin
.include analog/bias.spice
.include analog/preamp.spice

.param rst_on=1 in_on=0 sel_on=0 probe_v=1 probe_i=0

* supplies, the integrator on its own source so that the op-amp current can be read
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

* integrator, its op-amp output brought out as vamp for the probe
xint vin vrefn agnd vint vamp vg phi_in phi_ref phi_rst sel64 0 0 0 0 0 0 0 ib_opamp vdda_amp 0 integrator

* comparator preamp as the load on vint and vg
xpre vint vg outp outn ib_preamp sel64 phi_ref vdda 0 preamp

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
save v(vamp) v(vint) v(vg) v(agnd) v(xint.nin) v(xint.tap) v(vdda) i(vprobe) i(vdda_amp)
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
  if v(xint.nin) < 0 or v(xint.nin) > v(vdda) or v(xint.tap) < 0 or v(xint.tap) > v(vdda)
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
