* integrator

* children, for LVS of the drawn cell
.include tgate.spice
.include rstring.spice
.include cint.spice
.include ctrim.spice
.include opamp.spice

.subckt integrator vin vrefn agnd vint vamp vg phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1
+ trim_plate2 trim_plate3 trim_plate4 trim_plate5 ib vdda vssa

* input and reference switches
xsw_in vin nin phi_in vdda vssa tgate
xsw_ref vrefn nin phi_ref vdda vssa tgate

* auto-zero switch, the input switch's twin so that their injection matches near AGND
xsw_az agnd nin phi_az vdda vssa tgate

* string with the mode tap switched at the virtual ground
xstring nin tap vg vssa rstring
xsw_tap tap vg sel64 vdda vssa tgate

* capacitor and reset switch
xcap vint vg cint
xsw_rst vg vint phi_rst vdda vssa tgate

* offset trim, a charge on vg
xtrim vg vrefn agnd trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5 vssa ctrim

* op-amp, its output joined to vint by the parent so that a loop probe can sit between them
xamp agnd vg vamp ib vdda vssa opamp
.ends
