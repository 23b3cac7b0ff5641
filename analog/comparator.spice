* zero-crossing comparator
.subckt comparator vint vg clk en rst cmp ib vdda vssa

* preamplifier into the latch
xpre vint vg outp outn ib vdda vssa preamp
xlat outp outn clk en rst cmp vdda vssa latch

* estimated wire loads, small beside the 3.2 pF band limit
cw_outp outp vssa 5f
cw_outn outn vssa 5f
.ends
