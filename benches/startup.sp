bias start-up after a supply ramp
* The loads come in as schematics for a configuration that lists the reference alone.
* Where the integrator and the preamplifier are listed cells, signoff drops these lines.
.include analog/integrator.spice
.include analog/preamp.spice
.param ramp_us=1

* supply ramp from zero
vdda vdda 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})

* ramp end time as a node voltage, for the control block
vramp_end ramp_end 0 {1u+ramp_us*1u}

* reference with its consumers
xbias vdda 0 ib_opamp ib_preamp bias
vmeas_opamp ib_opamp ib_opamp_load 0
vmeas_preamp ib_preamp ib_preamp_load 0
xint agnd agnd agnd vint vint vg 0 0 vdda 0 0 0 0 0 0 0 0 ib_opamp_load vdda 0 integrator
xpre vint vg outp outn ib_preamp_load 0 0 vdda 0 preamp

* routing of the bias lines in the drawn macro, rounded up
cw_ibo ib_opamp_load 0 5f
cw_ibp ib_preamp_load 0 25f

* integrator held in reset, so its op-amp follows AGND at mid supply
ragnd agnd_src agnd 50
vagnd agnd_src 0 0.9
cagnd agnd 0 1n

.tran 20n {1u+ramp_us*1u+40u} uic
.control
set num_threads=1
run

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
let ib_opamp_ua = iopamp_final * 1e6
let ib_preamp_ua = ipreamp_final * 1e6
echo "ib_opamp_ua = $&ib_opamp_ua"
echo "ib_preamp_ua = $&ib_preamp_ua"
echo "settle_us = $&settle_us"
.endc
.end
