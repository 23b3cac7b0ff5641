Design log
==========

Each design failure is kept here with its cause and fix. Attempts are
counted per specification row, so a row that is still missed after three
recorded attempts can be shown to be out of reach. Figures name the run
that gave them; "scratch" means a hand-run ngspice deck at one corner
with the same kit models that the sign-off command loads.

Current reference (startup row)
-------------------------------

1. The start-up pull-up was a pfet_01v8 of w = 0.42 um and l = 20 um. The
   kit's bin for that size stops ngspice at ss with a negative Pclm.
   Fix: pull-up built from w = 1 um devices in series.
2. At ss_cold the reference settled at 0.16 uA a branch with the start-up
   device still on, clamping vpb to vnb (scratch operating point). The
   start-up sense inverter's pull-down was the same size as the diode and
   its pull-up too strong, so st never fell. Fix: the pull-down is four
   times the diode and the pull-up is four w = 1 um, l = 20 um devices in
   series, so st falls at a fraction of the core current. The reference
   then gave 3.85, 5.37 and 7.25 uA into the op-amp load at ss_cold, tt
   and ff_hot (scratch), and R was lengthened by 7 % to centre it on 5 uA.

Switches (conversion rows)
--------------------------

1. The first switch (nfet 4/0.15, pfet 8/0.35) had 2.97 kOhm at 0.9 V at
   ss_cold and the input and reference switches differed by 800 ohm at
   +250 mV (scratch). Fix: nfet 8/0.15 and pfet 20/0.35, giving
   1.17 kOhm at worst and a 296 ohm difference. Charge reaching a held
   vg when the switch opens is 2.4 fC at tt, -1.1 fC at ss_cold and
   6.0 fC at ff_hot (scratch), inside the 8 fC allowance.
