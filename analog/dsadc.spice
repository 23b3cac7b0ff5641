* dsadc analog macro
.subckt dsadc vin vrefn agnd clk phi_in phi_ref phi_rst sel64 cmp_en cmp vdda vssa

* current reference
xbias vdda vssa ib_opamp ib_preamp bias

* integrator
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 ib_opamp vdda vssa integrator

* comparator on the capacitor voltage
xcmp vint vg clk cmp_en phi_rst cmp ib_preamp vdda vssa comparator

* estimated wire loads on the bias lines and the controller routes
cw_ibo ib_opamp vssa 20f
cw_ibp ib_preamp vssa 20f
cw_clk clk vssa 30f
cw_cmp cmp vssa 20f
cw_cmp_en cmp_en vssa 20f
cw_phi_rst phi_rst vssa 20f
cw_phi_in phi_in vssa 20f
cw_phi_ref phi_ref vssa 20f
cw_sel64 sel64 vssa 20f
cw_vin vin vssa 20f
cw_vrefn vrefn vssa 20f
cw_agnd agnd vssa 30f
.ends
