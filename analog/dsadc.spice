* dsadc analog macro

* leaves, for LVS of the drawn macro
.include bias.spice
.include integrator.spice
.include preamp.spice
.include latch.spice

.subckt dsadc vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1
+ trim_plate2 trim_plate3 trim_plate4 trim_plate5 cmp_en cmp vdda vssa

* current reference
xbias vdda vssa ib_opamp ib_preamp bias

* integrator, its op-amp output joined to vint
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2
+ trim_plate3 trim_plate4 trim_plate5 ib_opamp vdda vssa integrator

* comparator on the capacitor voltage
xpre vint vg outp outn ib_preamp sel64 phi_ref vdda vssa preamp
xlat outp outn clk cmp_en phi_rst cmp vdda vssa latch
.ends
