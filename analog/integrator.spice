* integrator

* children, for LVS of the drawn cell
.include tgate.spice
.include rstring.spice
.include cint.spice
.include opamp.spice

.subckt integrator vin vrefn agnd vint vamp vg phi_in phi_ref phi_rst sel64 ib vdda vssa

* input and reference switches
xsw_in vin nin phi_in vdda vssa tgate
xsw_ref vrefn nin phi_ref vdda vssa tgate

* string with the mode tap switched at the virtual ground
xstring nin tap vg vssa rstring
xsw_tap tap vg sel64 vdda vssa tgate

* capacitor and reset switch
xcap vint vg cint
xsw_rst vg vint phi_rst vdda vssa tgate

* op-amp, its output joined to vint by the parent so that a loop probe can sit between them
xamp agnd vg vamp ib vdda vssa opamp
.ends
