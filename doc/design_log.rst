Design log
==========

Each design failure is kept here with its cause and fix. Attempts are
counted per specification row, so a row that is still missed after three
recorded attempts can be shown to be out of reach. Figures name the run
that gave them. Every figure is from the schematic, since no cell is drawn
yet. "Scratch" marks a hand-run ngspice deck at one corner, with the same
kit models that the sign-off command loads. Any other figure comes from
``signoff sim signoff/dsadc.toml BENCH --corner CORNER``, or, where that is
said, from the sign-off run in CI.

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
3. The start-up bench printed 0 us at every corner. ngspice bound the
   comparison in ``abs(i - final) > 0.01 * abs(final)`` before the product,
   so no point ever counted as outside the band. Measures on the waveform
   showed the current reaching 99 % 3.2 us after a 1 us ramp at tt. Fix:
   the band is its own vector. The bench then gave 3.16, 5.83 and 2.13 us
   after a 1 us ramp at tt, ss_cold and ff_hot, and 0 us after a 100 us
   ramp, where the current is within 1 % before the ramp ends.

Switches (conversion rows)
--------------------------

1. The first switch (nfet 4/0.15, pfet 8/0.35) had 2.97 kOhm at 0.9 V at
   ss_cold and the input and reference switches differed by 800 ohm at
   +250 mV (scratch). Fix: nfet 8/0.15 and pfet 20/0.35, giving
   1.17 kOhm at worst and a 296 ohm difference. Charge reaching a held
   vg when the switch opens is 2.4 fC at tt, -1.1 fC at ss_cold and
   6.0 fC at ff_hot (scratch), inside the 8 fC allowance.

Op-amp loop (opamp_gain, opamp_pm)
----------------------------------

1. At ss_cold in 1024-count run-up, gmin stepping found a false operating
   point of the res_xhigh_po model, with vint at 1.93 V and string nodes
   near -1300 V. A .nodeset did not help, and a larger itl1 helped only by
   chance. Fix: ``gminsteps=0`` for every simulation, so that source
   stepping is used. The same fault voided one of 30 offset samples
   (sample 8) before the option was set for all benches. The loop bench
   also withholds its figures when vint or a string node is off its
   operating point.
2. The output stage's low end was 0.269 V at ff_hot with 10 um sink units
   (scratch open-loop sweep). Fix: 30 um units, giving 0.214 V.
3. An output swing search inside the loop bench voided the ss_cold run in
   four different forms (operating points of the string again). The swing
   is taken from a scratch open-loop sweep, 0.146 to 1.298 V at ss_cold,
   and is not printed by a bench.

Offset (offset)
---------------

1. In the first whole sign-off run, sample 8 of 30 was voided by an ngspice
   error ("out of range for ^" in a string segment's body). With
   ``gminsteps=0`` ngspice still tries one plain Newton solve before source
   stepping, and that solve ran the resistor's voltage coefficient into
   overflow. ngspice then recovered by source stepping, but the printed
   error voids the run. Fix: ``noopiter`` beside ``gminsteps=0``, so the
   operating point goes straight to source stepping. The failing sample's
   deck then ran clean in the sign-off command's own start-up settings.
   The 30 printed offsets of that run gave a mean of 0.01 mV and a sigma
   of 0.87 mV, so |mean| + 3 sigma was 2.6 mV (schematic, mismatch).

Comparator (comparator, noise)
------------------------------

1. pfet_01v8 preamplifier loads needed 1.34 V of source-gate voltage at
   100 uA, so the output common mode was 0.46 V and the gain 13. Fix:
   pfet_01v8_lvt loads.
2. The preamplifier's input noise was 4.8 nV/rtHz with a 480/1 pair at
   200 uA. Fix: 960/0.5 pair and a x24 tail, giving 3.99 nV/rtHz at tt.
   At ff_hot it is 4.15 nV/rtHz against the 4 nV/rtHz budget (scratch
   .noise at 1 MHz), and the comparator draws 248 uA at tt against 200 uA.
   Both are block budgets, not rows, and the noise row is met.
3. The gain at ss_cold was 39.5 with load resistors of l = 190 um
   (scratch). Fix: l = 240 um, giving 41.5.
4. With a w = 8 um latch tail the latch decided in 0.2 ns and the
   trapezoidal method rang, giving decisions before the input step. Fix:
   w = 2 um tail, 133 fF MIM capacitors on the integration nodes, and gear
   integration in the comparator bench.
5. The SR latch jumped state within one 0.6 ns step, and the default
   reltol hid sub-millivolt latch inputs. Fix: reltol 1e-4 and a 0.5 ns
   maximum step in the comparator bench, checked against a 0.05 ns step.
6. The latch noise bench held rst low, so the operating point left the SR
   latch metastable with a 66 uA crowbar current. Fix: rst held high.
7. A validity check in the comparator bench rejected a -2e-8 V reading and
   gave a false 101.6 ns at ss_cold. Fix: the check allows small negative
   readings.

Noise estimate (noise)
----------------------

1. The first estimate referred the integrator's noise to VIN with the
   circuit's own transfer and weighted it with sinc^2 over every
   frequency. Above about 1 MHz the string's distributed capacitance makes
   that transfer fall faster than the noise, and the estimate read
   8275 uV at tt. Fix: the capacitor-voltage noise is referred through an
   ideal integrator of time constant RC and weighted up to 1/T1. Above
   1/T1 capacitor noise acts as a sample at the decision, which the
   comparator term counts from the preamplifier output. The estimate then
   read 26.6 uV at tt.

Conversion bench (conversion_tt)
--------------------------------

1. The first conv64 run at tt read code 0 for every conversion, because
   CODE was read at the EOC edge, where both change. Fix: CODE is read
   50 ns after EOC rises. The codes were then 1, 32, 63 and 64.
