* integrator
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

* estimated wire loads
* vint carries the met3 bottom plate of the 52 pF array, about 0.8 pF to substrate
cw_nin nin vssa 20f
cw_tap tap vssa 15f
cw_vg vg vssa 30f
cw_vint vint vssa 40f
cp_plate vint vssa 0.8p
.ends
