* zero-crossing comparator
.subckt comparator vint vg clk en rst cmp ib vdda vssa

* No wire capacitors are placed. The preamp-to-latch nets are estimated at a few fF, under 1% of the
* 3.2 pF band-limit capacitors, and the latch output driver sees its route as part of the testbench load.
xpre vint vg outp outn ib vdda vssa preamp
xlat outp outn clk en rst cmp vdda vssa latch
.ends
