* dsadc analog macro with its routing

* The drawn macro's schematic (dsadc.spice) holds no wire loads, because LVS reads it. Benches
* that simulate the extracted leaves take this copy, which adds the routing between the leaves.
.subckt dsadc vin vrefn agnd clk phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1
+ trim_plate2 trim_plate3 trim_plate4 trim_plate5 cmp_en cmp vdda vssa
xbias vdda vssa ib_opamp ib_preamp bias
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 phi_az trim_plate0 trim_plate1 trim_plate2
+ trim_plate3 trim_plate4 trim_plate5 ib_opamp vdda vssa integrator
xpre vint vg outp outn ib_preamp sel64 phi_ref vdda vssa preamp
xlat outp outn clk cmp_en phi_rst cmp vdda vssa latch

* routing loads, estimated
* Each load is at least the routing capacitance of the drawn macro (its extraction less the leaves'
* own), and the pin nets keep room for the routes to the controller.
cw_vg vg vssa 12f
cw_vint vint vssa 10f
cw_outp outp vssa 6f
cw_outn outn vssa 6f
cw_ibo ib_opamp vssa 20f
cw_ibp ib_preamp vssa 25f
cw_clk clk vssa 30f
cw_cmp cmp vssa 20f
cw_cmp_en cmp_en vssa 20f
cw_phi_rst phi_rst vssa 40f
cw_phi_in phi_in vssa 20f
cw_phi_ref phi_ref vssa 60f
cw_sel64 sel64 vssa 50f
cw_vin vin vssa 20f
cw_vrefn vrefn vssa 20f
cw_agnd agnd vssa 30f
.ends
