* zero-crossing comparator
.subckt comparator vint vg clk en rst cmp ib sel64 phi_ref vdda vssa

* preamplifier into the latch
xpre vint vg outp outn ib sel64 phi_ref vdda vssa preamp
xlat outp outn clk en rst cmp vdda vssa latch

* estimated wire loads
cw_outp outp vssa 6f
cw_outn outn vssa 6f
.ends
