bias start-up after a supply ramp
* The loads come in as schematics for a configuration that lists the reference alone.
* Where the integrator, the preamplifier and the latch are listed cells, signoff drops these lines.
.include analog/integrator.spice
.include analog/preamp.spice
.include analog/latch.spice
.param ramp_us=1

* supply ramp from zero; the operating point takes the steady supply
vdda vdda 0 dc {vdd} pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})

* ramp end time as a node voltage, for the control block
vramp_end ramp_end 0 {1u+ramp_us*1u}

* reference with its consumers
xbias vdda 0 ib_opamp ib_preamp bias
vmeas_opamp ib_opamp ib_opamp_load 0
vmeas_preamp ib_preamp ib_preamp_load 0
xint agnd agnd agnd vint vint vg 0 0 vdda 0 0 0 0 0 0 0 0 ib_opamp_load vdda 0 integrator
xpre vint vg outp outn ib_preamp_load 0 0 vdda_pre 0 preamp
* the preamplifier's supply current, which is its tail's and its cascode bias's
vmeas_pre vdda vdda_pre 0
* the latch idle and in reset as the preamplifier's load
xlat outp outn 0 0 vdda cmp vdda 0 latch

* routing of the bias lines in the drawn macro, rounded up
cw_ibo ib_opamp_load 0 5f
cw_ibp ib_preamp_load 0 25f

* integrator held in reset, so its op-amp follows AGND at mid supply
ragnd agnd_src agnd 50
vagnd agnd_src 0 0.9
cagnd agnd 0 1n

.control
set num_threads=1

* the preamplifier's current at the operating point with a steady supply
op
let ipre_op = i(vmeas_pre)
set ipre_op = "$&ipre_op"
let tstop = v(ramp_end) + 40e-6
set tstop = "$&tstop"

tran 20n $tstop uic

* settle time to 1% of the final current, both outputs
let tend = v(ramp_end)[0]
let last = length(time) - 1
let iopamp = i(vmeas_opamp)
let ipreamp = i(vmeas_preamp)
let iopamp_final = iopamp[last]
let ipreamp_final = ipreamp[last]
* keep each bound in its own vector, because ngspice binds the comparison before the product
let band_opamp = 0.01 * abs(iopamp_final)
let band_preamp = 0.01 * abs(ipreamp_final)
let off_opamp = time * (abs(iopamp - iopamp_final) gt band_opamp)
let off_preamp = time * (abs(ipreamp - ipreamp_final) gt band_preamp)
let tsettle = vecmax(off_opamp)
if vecmax(off_preamp) > tsettle
  let tsettle = vecmax(off_preamp)
end
let settle_us = (tsettle - tend) * 1e6
if settle_us < 0
  let settle_us = 0
end

* settle time of the preamplifier's supply current to 1% of the steady operating point's, since a
* preamplifier held off at zero current would look settled against its own final value
let ipre = i(vmeas_pre)
let ipre_target = $ipre_op
let band_pre = 0.01 * abs(ipre_target)
let off_pre = time * (abs(ipre - ipre_target) gt band_pre)
let preamp_settle_us = (vecmax(off_pre) - tend) * 1e6
if preamp_settle_us < 0
  let preamp_settle_us = 0
end
let preamp_ua = ipre_target * 1e6
let preamp_end_ua = ipre[last] * 1e6

let ib_opamp_ua = iopamp_final * 1e6
let ib_preamp_ua = ipreamp_final * 1e6
echo "ib_opamp_ua = $&ib_opamp_ua"
echo "ib_preamp_ua = $&ib_preamp_ua"
echo "settle_us = $&settle_us"
echo "preamp_ua = $&preamp_ua"
echo "preamp_end_ua = $&preamp_end_ua"
echo "preamp_settle_us = $&preamp_settle_us"
.endc
.end
