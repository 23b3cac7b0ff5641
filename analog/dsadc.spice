* dsadc analog macro

* leaves, for LVS of the drawn macro
.include bias.spice
.include integrator.spice
.include preamp.spice
.include latch.spice

.subckt dsadc vin vrefn agnd clk phi_in phi_ref phi_rst sel64 cmp_en cmp vdda vssa

* current reference
xbias vdda vssa ib_opamp ib_preamp bias

* integrator, its op-amp output joined to vint
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 ib_opamp vdda vssa integrator

* comparator on the capacitor voltage
xpre vint vg outp outn ib_preamp vdda vssa preamp
xlat outp outn clk cmp_en phi_rst cmp vdda vssa latch
.ends
