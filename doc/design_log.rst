Design log
==========

Each design failure is kept here with its cause and fix. Attempts are
counted per specification row, so a row that is still missed after three
recorded attempts can be shown to be out of reach. Figures name the run
that gave them, and says whether it comes from the schematic or from the
extracted layout (capacitance only). "Scratch" marks a hand-run ngspice deck at one corner, with the same
kit models that the sign-off command loads. Any other figure comes from
``signoff sim signoff/dsadc.toml BENCH --corner CORNER``, or, where that is
said, from the sign-off run in CI. Until the core was drawn every figure was
from the schematic.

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
   of 0.87 mV, so the absolute mean plus 3 sigma was 2.6 mV (schematic, mismatch).

2. With the latch and the reference drawn, sample 23 of a whole sign-off
   run stopped with "Timestep too small" at 15.55 us, one nanosecond after
   a clock edge in run-up, on the controller's output bridge. Rerun by
   hand with the sign-off command's compatibility mode it stopped there
   three times out of three; with ``method=gear`` it ran but read
   -10 mV, and with a 1 TOhm shunt on every node (``rshunt``) it ran
   clean. Fix: the offset bench sets ``rshunt=1e12``, which leaks about
   1 pA from vg. ``signoff sim signoff/dsadc.toml offset --corner tt``
   then ran all 30 samples: 2.51 mV, mean -0.02 mV, sigma 0.83 mV.

3. On the extracted latch and reference a sample takes up to 483 s in CI
   (against 136 to 333 s with both as schematics), so the dsadc rows took
   1554 s and the whole CI run on a clean clone 45 min 25 s, over the
   40 minutes it aims at. Its faults took 717 s, most of it the model
   bench rerun at three corners under the swapped-comparator fault. No
   change was made to either; both are recorded here.

4. Most of a sample's time went into the 5 ns step ceiling between the
   clock edges, where the circuit moves slowly. With a 20 ns ceiling
   (``tran 5n 112u 0 20n``) the nominal sample at tt gave the same code
   (21) and the same run-up end (-6.3496 mV) in 242 s against 299 s
   beside other runs (``signoff sim`` of a scratch configuration holding
   both decks). The bench now uses it. In the model bench the six
   integrator-only conversions ran at a 2 ns ceiling and took 338 to 622 s
   each in CI. With 20 ns the steps between the phases moved by up to
   17 uV, no code changed, and INL and DNL stayed at 0.17 and 0.13 LSB
   at tt; with 10 ns they moved by
   up to 11 uV (under 0.03 count in 1024-count mode) and each conversion
   took under 100 s, so the model bench now waits only for its
   whole-converter run. It uses 10 ns.

5. With both ceilings, the auto-zero rows and their fault added, and the
   smaller configurations run beside the dsadc one (.ci/run), CI on a clean
   clone took 33 min 38 s (commit "Follow the trim polarity fault to the
   falling-edge plate register"): dsadc 1962 s, of which rows 1387 s and
   four faults 574 s, and beside it macro 341 s, latch 38 s, integrator
   32 s, bias 13 s and preamp 12 s.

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

Crossings (make crossings, schematic)
-------------------------------------

``make crossings`` ran each block's shortest bench once on the schematic
(leaf cells with their estimated wire loads, before the core was drawn) at
the crossings of the specification's ranges, in the scratch configuration
crossings/crossings.toml, folder ``build/crossings/blocks``. Worst value at
each crossing:

======================  ========  =======  ========  ======  ==========  =====
crossing                conv64    lowest   power     start-  comparator  noise
                        error     vint     (conv64)  up      0.5 mV      (uV)
                        (counts)  (V)      (mW)      (us)    (ns)
======================  ========  =======  ========  ======  ==========  =====
ff, 1.62 V, 85 C        0.28      0.524    0.558     3.57    43.6        29.7
ss, 1.98 V, -40 C       0.28      0.526    0.524     2.83    49.9 (1)    23.1
tt, passives low        0.28      0.405    0.654     3.04    38.4        23.4
tt, passives high       0.28      0.606    0.488     3.28    59.6        30.0
ss, 1.62 V, 85 C        0.28      0.528    0.572     3.97    44.7        29.7
ff, 1.98 V, -40 C       0.28      0.518    0.510     2.53    53.5        23.1
======================  ========  =======  ========  ======  ==========  =====

(1) from the rerun after the comparator bench was mended (below). The loop
bench gave at least 75.45 dB and 87.4 deg at every crossing. The
preamplifier's gain with the latch as its load, a row of the project's
own, was 39.95 at ss, 1.62 V and 85 C (below). With the string lengthened
by 1.18 at ss_cold and shortened to 0.870 at ff_hot, for the res_xhigh_po
temperature coefficient that ngspice drops (folder
``build/crossings/string``): conv64 error 0.28 and 0.28 counts, lowest
vint 0.653 and 0.322 V, power 0.360 and 0.826 mW, loop gain 75.45 and
76.70 dB, phase margin 97.55 and 88.43 deg. Every figure above is inside its
locked row; the highest vint of these runs was not kept in this record.

Crossings on the drawn macro (make crossings)
---------------------------------------------

``make crossings`` ran again once every leaf was drawn (folder
``build/crossings``, at the commit that shrank the latch's input pair, about
28 minutes with three runs at a time beside other work). The block benches
ran on the extracted leaves with the routed copy of the macro
(``blocks``), conv64 also on the full macro extraction (``macro``), and the
scaled string on the schematic integrator with the other leaves extracted
(``string``). Worst value at each crossing:

======================  ========  ========  =======  ======  ==========  =====  ==========
crossing                conv64    conv64    lowest   start-  comparator  noise  loop gain,
                        leaves    macro     vint V   up us   ns          uV     pm deg
======================  ========  ========  =======  ======  ==========  =====  ==========
ff, 1.62 V, 85 C        0.28      0.28      0.545    3.65    49.3        32.1   75.5, 92.5
ss, 1.98 V, -40 C       0.28      0.28      0.547    2.87    60.1        24.0   76.3, 94.1
tt, passives low        0.28      0.28      0.435    3.09    43.8        24.5   76.6, 87.3
tt, passives high       0.72      0.72      0.621    3.33    65.9        31.9   76.7, 97.7
ss, 1.62 V, 85 C        0.28      0.28      0.546    4.03    50.3        32.0   76.1, 93.2
ff, 1.98 V, -40 C       0.28      0.28      0.544    2.59    58.8        24.1   75.8, 92.0
======================  ========  ========  =======  ======  ==========  =====  ==========

The highest vint was 0.918 V, and power 0.488 to 0.653 mW. With passives
high at tt the +10 mV conversion read 2 where 1.28 is ideal (0.72 count,
where the schematic record read 1), on the leaves and the macro alike.
Noise rose by up to 2.4 uV against the schematic record, from the latch's
smaller integration capacitors (latch entry 6). With the string lengthened
by 1.18 at ss_cold and shortened to 0.870 at ff_hot the conversion error was
0.28 counts, the lowest vint 0.657 and 0.332 V, the highest 0.911 and
0.924 V, power 0.357 and 0.826 mW, and the loop 75.4 dB and 100 deg, 76.7 dB
and 91.5 deg. Every figure is inside its row.

Crossings after the clamp, the band limit and the trim (make crossings)
-----------------------------------------------------------------------

``make crossings`` ran again on the final design of that day (folder
``build/crossings``, after the CI run named in the README, four runs at a
time beside the offset_az samples). Its copy of the integrator first kept
the new ctrim include relative, which the scaled-string run could not
find; the rule now rewrites that include too (one attempt). Worst value at
each crossing:

======================  ========  ========  =======  ======  ==========  =====  ==========
crossing                conv64    conv64    lowest   start-  comparator  noise  loop gain,
                        leaves    macro     vint V   up us   ns          uV     pm deg
======================  ========  ========  =======  ======  ==========  =====  ==========
ff, 1.62 V, 85 C        0.28      0.28      0.528    3.65    35.8        33.5   75.5, 90.3
ss, 1.98 V, -40 C       0.28      0.28      0.529    2.87    40.6        24.8   76.3, 92.2
tt, passives low        0.28      0.28      0.411    3.09    33.8        25.3   76.6, 85.5
tt, passives high       0.28      0.28      0.609    3.33    49.9        33.2   76.7, 95.3
ss, 1.62 V, 85 C        0.28      0.28      0.532    4.03    35.4        33.3   76.1, 91.0
ff, 1.98 V, -40 C       0.28      0.28      0.528    2.59    43.8        24.9   75.8, 90.2
======================  ========  ========  =======  ======  ==========  =====  ==========

The highest vint was 0.916 V and power 0.488 to 0.656 mW. With passives high
at tt the +10 mV conversion now reads 1, the rounding of quantizer entry 2.
Noise rose by up to 1.4 uV with the smaller band limit, and the comparator
resolves 10 to 20 ns faster. With the string lengthened by 1.18 at ss_cold
and shortened to 0.870 at ff_hot the conversion error was 0.28 and 0.72
counts, the lowest vint 0.648 and 0.310 V, the highest 0.910 and 0.920 V,
power 0.358 and 0.829 mW, and the loop 75.4 dB and 98.0 deg, 76.7 dB and
89.9 deg. Every figure is inside its row.

Comparator bench at the crossings (comparator)
----------------------------------------------

1. At ss, 1.98 V and -40 C (crossings run ``build/crossings/blocks``) the
   comparator bench gave no figure: "measure after found nothing". The
   bench read the latch output at tstop, where ngspice may have no point.
   Fix: it reads at tstop - 1 ns. The rerun (``build/crossings/cmp_fix``)
   gave 49.9 ns for 0.5 mV and 260.2 ns for the step from vg - 100 mV.

Preamplifier gain at the crossings (preamp_gain)
------------------------------------------------

1. At ss, 1.62 V and 85 C the preamplifier's gain with the latch as its
   load was 39.95 against the project's row of 40 (schematic, crossings
   run ``build/crossings/blocks``, latch_noise bench). The common-mode
   resistors set the differential gain, and the kit's generator draws
   res_high_po only in fixed widths, so they had become four 0.69 um
   segments of 40.47 um. Fix: 55 um segments (105.7 kOhm at tt). The
   gain there is now 41.86 (extracted preamplifier,
   ``signoff sim signoff/preamp.toml latch_noise --corner
   ss_low_supply_hot``), and the case stays as a fourth corner of
   signoff/preamp.toml.

Op-amp layout (drc, lvs of the integrator)
------------------------------------------

1. The first op-amp run (``signoff run`` on a helper configuration of the
   op-amp alone, DRC and LVS only, its run1.log) failed both. LVS: a gate
   strip of the input pair was left off the inp route, so inp lacked one
   nfet_01v8_lvt gate. DRC: one via1 pair 0.17 um apart (via.2, in KLayout
   and Magic), from a cut array centred on a box of an odd number of 5 nm
   steps, and ten N-diffusion points more than 15 um from a P-tap (Magic
   LU.2) in the 30 um sink fingers. Fix: the gate joined to inp, the cut
   box made even, and a substrate tap column splitting the sink row. The
   second run passed DRC and LVS. The cut and via-stack helpers still
   give wrong cuts on boxes that fit exactly or lie off the even grid, so
   the script keeps every cut box even.

Passives layout (drc, lvs of the integrator)
--------------------------------------------

1. The string, the capacitor array and the switch passed DRC in KLayout
   and Magic and matched in LVS on their first full run. The array was
   drawn with vint on the met3 bottom plate and vg on the capm top plate,
   which is how cint.spice now writes each unit, with the top plate first
   as the kit's LVS takes it.

Preamplifier layout (drc, lvs of preamp)
----------------------------------------

1. A preamplifier run (DRC and LVS only, the helper's run1.log) failed
   LVS and DRC: licon.2 (two contacts 0.17 um apart), capm.2b_a and
   capm.11 (met3 within 1.2 um and 1.34 um of a MIM bottom plate), met1.2
   (0.14 um spacing), via.2 (eight via1 pairs, the odd-grid centring
   again), capm.8 (via2 within 0.1 um of a MIM capacitor) and LU.2 (104
   points far from a P-tap). The script now trims every cut box to an
   even number of grid steps and rings each device group with taps. Its
   last helper run and ``signoff run signoff/preamp.toml`` pass DRC, LVS
   and the gain row; how many runs lay in between was not recorded.

2. With the band-limit switches and their nand added, the first ``signoff
   run signoff/preamp.toml`` failed DRC (ct.4, m1.5, li.3, li.6, li.c2 and
   met1.5). The contacts of the two met1 landings on the nand's li-only
   tap rings filled the whole landing, part of it off the li. They now
   fill only the landing's overlap with the ring, and the next run passed
   DRC, LVS and the gain row (one attempt). LVS matched on the first run.

Integrator layout (drc, lvs, vg_coupling)
-----------------------------------------

1. The assembled integrator (op-amp, string, array and four switches)
   passed DRC in KLayout and Magic and LVS on its first run, 63644 um2
   (``signoff run signoff/integrator.toml``). Extracted, the largest
   capacitance from a switch control or its driver's outputs to vg is
   0.59 fF (the reset switch's inverted control, coupling bench at tt),
   under the 2 fF row.

2. The extraction shows 263 fF from the op-amp's Miller node cz to its
   output, about 4.5 % of Cc, beyond the capacitor itself; it may count
   the capacitor's plates twice. Phase margin extracted is still 92.9 to
   94.0 deg at tt (``signoff sim signoff/dsadc.toml loop --corner tt``),
   so it was left as extracted.

Reference layout (drc, lvs, startup)
------------------------------------

1. The reference passed DRC in KLayout and Magic and LVS on its first run
   (``signoff run signoff/bias.toml``, 3435 um2). The generator draws no
   1 um res_high_po, so R became 0.69 um wide and 59 um long, 27.66 kOhm
   at tt against 27.66 kOhm for the 1/86 resistor (scratch operating
   point). Extracted, it settles in 3.21, 5.89 and 2.19 us after a 1 us
   ramp at tt, ss_cold and ff_hot, and within the ramp after 100 us.

2. Once the reference was drawn, the start-up fault, which patched only
   the schematic, stopped being caught: the sign-off run simulates the
   extraction, and the faulted copy passed startup. Fix: the patch also
   ties the kick's gate to the ring in the layout script, and the fault
   redraws with ``make layout``. In a scratch configuration holding only
   that fault the faulted copy settled in 39.99 us at tt (one attempt).

Latch layout (drc, lvs, latch_decision)
---------------------------------------

The latch's own row, latch_decision (signoff/latch.toml), is the time from
the clock edge to cmp for a 1 mV input whose source has the preamplifier's
output impedance: 17.2 kOhm and 4.1 pF a side, taken from the extracted
preamplifier at tt (scratch AC run, f3dB 2.26 MHz).

1. DRC failed twice: licon.2 in the tap rings (cut arrays off the 5 nm
   grid again) and met1.2 (gate wires begun below their pads, and a
   ring jumper's via 0.07 um from a strap). Later reworking brought a
   via.2 and a met3.2 error, each fixed once.

2. LVS failed twice: the bottom-plate via stack of an integration
   capacitor landed on a pfet ring's met2 jumper and shorted vdda to
   vssa, and a tail switch drawn as one nf = 2 device shorted clkb and
   tail to vdda, because the generator contacts the gates of an nf = 2,
   L = 0.15 device at alternate ends. Fix: the stack moved clear, and the
   tail switch is two mirrored 1/0.15 halves.

3. Extracted, the latch decided wrong at -1 mV: its offset was about
   -3 mV at tt against about 0 on the schematic, from lopsided coupling
   (clkb to yp 1.21 fF against clkb to yn 0.63 fF, xp to tail 4.48 fF
   against xn to tail 3.78 fF). Four attempts: the clkb spine on the
   centre line and the tail switch symmetric, xp, tail and xn reordered,
   the regeneration nfets' nets on one level, and the tail-switch gates
   fed from the clkb spine. A scratch sweep then put the offset within
   +-0.5 mV at the three corners, the schematic's resolution.

4. The decision time at ss_cold went 10.53, 9.97, 9.86, 10.10, 10.06 and
   10.08 ns over six layouts against the 10 ns row (tt 5.44 ns, ff_hot
   3.49 ns, schematic 7.98 ns at ss_cold). About 1.6 ns of the rise is
   slower regeneration from about 10 fF of wiring on each y node.

5. The latch's input pair was then made eight times smaller (kickback,
   below). With the pair alone changed the decision time at ss_cold rose
   to 16.01 ns, because each x node's 128 fF integration capacitor charged
   slowly from the small pair. The capacitors went from 8 x 8 to 4 x 4 um,
   which gave 7.33 ns, but the extracted latch then decided high at -1 mV
   at ff_hot: xn carried 0.22 fF less wiring than xp, and each fF of
   difference on an x node now moves the offset by 2.3 to 5.3 mV. A
   longer xn track trims it (two attempts), so the probed offset is +0.06,
   +0.11 and -0.11 mV at tt, ss_cold and ff_hot. ``signoff run
   signoff/latch.toml`` then passed: 4.44, 7.55 and 3.03 ns, 2445 um2.

6. The smaller capacitors raise the latch's input noise from 139 to
   356 uV at tt (latch_noise bench, extracted) and 519 uV at ff_hot
   (schematic), over the 250 uV that the latch was given. Over the
   preamplifier's gain it adds about 7 uV at the input, and the noise
   estimate went from 26.5 to 28.2 uV at tt and 28.4 uV at ss_cold
   (schematic runs), inside the 40 uV row and the 33 uV stretch goal.

Kickback onto the virtual ground (kickback bench, not a row)
------------------------------------------------------------

During run-down vg and vint both step by about +6 mV at each rising clock
edge and -8 mV at each falling one, and settle within 50 ns. The kickback
bench runs the same 1024-count run-down from full scale twice, with the
latch clocked and with cmp_en held low, and prints the difference of the
capacitor voltage's change per clock (``kick_uv_per_clock``) and its sum
over a full-scale run-down of 1024 clocks (``kickback_counts``). Its
resolution is about +-0.03 count at tt (the same latch state twice). A
negative figure makes the code read high, by that many counts at full
scale. The target is 0.1 count.

1. With the first latch (input pair 32/0.5 a side, schematic latch,
   extracted integrator and preamplifier) the bench gave -0.348, -0.105
   and -0.925 counts at tt, ss_cold and ff_hot. The kick appears only
   while the capacitor ramps: with the capacitor held, the clocked and
   idle drifts agree within 0.002 uV a clock. At each edge the latch's
   tail swings between about 0.5 and 1.8 V, and the input pair's gate
   charge kicks the preamplifier's outputs. During the saturated part of
   the run-down the preamplifier's vg-side input device sits in deep
   triode (outp 0.142 V, its tail 0.141 V), so vg sees those kicks
   through several pF of channel. Scratch runs at tt with the pair four
   times smaller gave -0.077 count, and -0.17 at ff_hot.

2. With the pair eight times smaller (w = 4, l = 0.5 a side, schematic)
   the bench gave -0.040 at tt and -0.113 at ff_hot; the comparator
   resolved in 68.4 ns at ss_cold.

3. Drawn, with 2 um2 a side and the 4 x 4 um integration capacitors
   (latch entries 5 and 6), the bench gave -0.048, -0.0057 and -0.123
   counts at tt, ss_cold and ff_hot (``signoff sim signoff/dsadc.toml
   kickback``, every leaf extracted). ff_hot stays 0.023 count past the
   target, inside the bench's resolution of it. The kick left is a gain
   error of 1.2e-4 in 1024-count mode, and by scaling (not simulated) about
   0.008 count in 64-count mode. The full macro extraction gives the same:
   -0.049 at tt and -0.122 at ff_hot (``signoff sim signoff/macro.toml
   kickback``). The next step at its cause would keep the preamplifier's input
   pair out of triode while it is saturated (a clamp across its outputs,
   or a cascode), which changes the drawn preamplifier and was not made.

4. A clamp of two anti-parallel lvt diodes (4/0.15 each) across the
   preamplifier's outputs takes the loads' unbalanced current while the
   preamplifier is saturated, so its outputs no longer split to the rails
   and the vg-side input device stays out of deep triode. Scratch runs
   with the preamplifier as a schematic and every other leaf extracted
   (``signoff sim`` of a scratch configuration, bench kickback): ff_hot
   went from -0.130 to -0.002 count with the 3.2 pF band limit, and tt to
   -0.027. With the band limit cut to 2.0 pF (quantizer entry 2) the same
   clamp left -0.105 at tt, because a kick of the same charge moves the
   smaller output capacitance further. Four 4 um fingers a side in place
   of one gave -0.048 at tt and -0.004 at ss_cold. The clamp is drawn as a
   sixth row on top of the latch, where both preamplifier outputs arrive
   (eight 4/0.15 fingers, four a side of the centre line). The generator
   alternates the gate contacts of a short multi-finger device top and
   bottom, and the row's gate bar then shorted inp to inn (LVS, two
   attempts with nf = 4 and nf = 2); single-finger units fixed it. With
   every leaf extracted the bench gives -0.040, -0.0037 and -0.0054 count
   at tt, ss_cold and ff_hot (``signoff sim signoff/dsadc.toml kickback``),
   and on the full macro extraction -0.030, -0.0037 and -0.0054
   (``signoff sim signoff/macro.toml kickback``). At ss_cold and ff_hot
   both extractions print the same kick, 0.001 and 0.0025 uV a clock, which
   is near the last digit that the bench's two capacitor readings carry, so
   these two figures say only that the kick is near zero there.
   The diodes' leakage moves the preamplifier's gain by under 0.01 % (49.66
   at tt as before, 41.86 at ss with 1.62 V and 85 C), and they shorten
   the comparator's recovery from a 100 mV overdrive at ss_cold from 277 to
   173 ns (schematic preamplifier).

Macro layout (drc, lvs, macro_conversion, macro_coupling)
---------------------------------------------------------

1. The assembled macro passed DRC in KLayout and Magic, LVS and both of
   its rows on its first run (``signoff run signoff/macro.toml`` on a
   scratch copy holding the first latch and reference layouts), with
   124530 um2, a conversion error of 0.28 counts and 0.57 fF as the
   largest coupling to vg (the reset switch's inverted control).

2. Routing capacitance between the leaves, from that run's extraction of
   the macro less the leaves' own extractions (scratch script): vg 9.1,
   vint 2.3, outp 3.1, outn 3.6, ib_opamp 2.6, ib_preamp 22.2,
   phi_rst 32.9 (it also runs to the latch), phi_in, phi_ref and sel64
   9.4 to 9.5, agnd 15.4, vrefn 5.0, vin 2.9, clk and cmp_en 2.1 and
   cmp 1.7 fF. The routed copy of the macro that the leaf benches
   simulate (analog/dsadc_routed.spice) carries at least these loads, so
   ib_preamp went from 20 to 25 fF and phi_rst from 20 to 35 fF, and vg
   and vint gained 10 fF each. The start-up bench carries the bias lines'
   routing. The loop bench holds no routing between the integrator and
   the preamplifier: 9 fF on vg beside the 2.5 pF there (0.4 %) cannot move
   its 33 deg of phase margin by a tenth.

3. The waveform bench, which has no row, still saved the preamplifier
   outputs under the comparator instance that the macro no longer has, so
   ``make plots`` stopped with "no such vector". It was not run between the
   macro's assembly and the plots of the later CI run. Fix: the bench and
   the plot script read the macro's own outp and outn (one attempt).

Layout script split (make layout, make lef)
-------------------------------------------

1. The layout script was split into one gdstk module a cell, as analog/
   holds one subcircuit a cell. The shapes, vias, rings, Magic's device
   generator and the writer are in primitives.py, each leaf and each of
   the two assemblies has its own module, and draw.py draws them all for
   ``make layout``. The code was moved without change, apart from the
   imports and each file's title line. Before the split,
   ``make layout`` and ``make lef`` were run at commit "Install the
   project's Python packages into a virtual environment under build/"
   and every GDS and the LEF were copied outside build/. After it, the
   same targets drew every cell again, and each cell was compared with
   KLayout's XOR. Every cell is unchanged:

   ==========  =======================================================================  ====================
   Cell        Command                                                                  Result
   ==========  =======================================================================  ====================
   bias        ``strmxor /work/wt-layout-ref/bias.gds build/gds/bias.gds``              No differences found
   cint        ``strmxor /work/wt-layout-ref/cint.gds build/gds/cint.gds``              No differences found
   ctrim       ``strmxor /work/wt-layout-ref/ctrim.gds build/gds/ctrim.gds``            No differences found
   dsadc       ``strmxor /work/wt-layout-ref/dsadc.gds build/gds/dsadc.gds``            No differences found
   integrator  ``strmxor /work/wt-layout-ref/integrator.gds build/gds/integrator.gds``  No differences found
   latch       ``strmxor /work/wt-layout-ref/latch.gds build/gds/latch.gds``            No differences found
   opamp       ``strmxor /work/wt-layout-ref/opamp.gds build/gds/opamp.gds``            No differences found
   preamp      ``strmxor /work/wt-layout-ref/preamp.gds build/gds/preamp.gds``          No differences found
   rstring     ``strmxor /work/wt-layout-ref/rstring.gds build/gds/rstring.gds``        No differences found
   tgate       ``strmxor /work/wt-layout-ref/tgate.gds build/gds/tgate.gds``            No differences found
   ==========  =======================================================================  ====================

   Every command exited with 0. build/views/dsadc.lef is unchanged
   (``diff /work/wt-layout-ref/dsadc.lef build/views/dsadc.lef`` printed
   nothing), and a scratch script that reads every GDS record found the
   two builds of each cell equal apart from the dates in the library and
   cell headers.

2. The three layout faults now patch the module that holds their code,
   with their comments and their change as before. Each passes ``git
   apply --check``. Applied to a scratch copy of the tree before the split
   and to one after it, and redrawn by ``make layout`` in each, every
   fault changes the same cells on the same layers (``strmxor`` of the
   unpatched cell against the patched one):

   =====================  ====================  =================  =============================
   Fault                  Module                Cells that differ  Layers that differ (shapes)
   =====================  ====================  =================  =============================
   startup_kick_undriven  layout/bias.py        bias, dsadc        met1 68/20 (1), via 68/44 (9)
   vint_via_missing       layout/integrator.py  integrator, dsadc  via2 69/44 (6)
   preamp_bias_open       layout/dsadc.py       dsadc              via2 69/44 (6)
   =====================  ====================  =================  =============================

   The patched cells from before and after the split gave no differences
   in ``strmxor`` against each other. No step of the split failed.

1024-count transfer (conv1024 bench, not a row)
-----------------------------------------------

1. A review of earlier 1024-count runs at tt on the schematic found codes
   about one count high at a fifth of full scale and two counts high near
   three quarters, and blamed the string's voltage coefficient. The
   conv1024 bench now also prints the run-down length from the analog
   crossing of the reset level (``analog_error_counts``), which the code's
   rounding does not hide. Runs: ``signoff sim signoff/dsadc.toml conv1024
   --corner tt --schematic --at vin_mv=100,375`` on the project and on a
   scratch copy whose string segments use the kit's res_xhigh_po model
   with both voltage terms removed (body and substrate), everything else
   alike:

   ==========  ===================  ===================
   VIN - AGND  kit model            no voltage terms
   ==========  ===================  ===================
   100 mV      0.619 counts, 206    0.607 counts, 206
   375 mV      1.022 counts, 769    0.731 counts, 769
   ==========  ===================  ===================

   (analog error, then code; ideal codes 204.8 and 768). The voltage terms
   add 0.29 count at three quarters of full scale and 0.01 count at a
   fifth, so they bend the transfer by about 0.3 count, not one. The codes
   are the same with and without them. The rest, about 0.6 count
   (0.3 mV), is common to both and nearly flat, an offset. In the kit's
   model the body term scales with (bq2 V Efac)^2 and is below 1e-6 at
   23 mV a segment; the substrate term moves each segment by about
   -5.3e-4 per volt of its node above the substrate. In run-up the string
   sits near AGND + (VIN - AGND)/2 and in run-down near AGND - 0.25 V,
   so the run-up current is higher by a part that grows with VIN. The
   substrate term does not depend on the segment's length or width, so
   no change of segment geometry within the specification's string can
   reduce it, and none was made. The model must carry this coefficient.
   These runs used the default reltol of 1e-3. A later scratch run (model
   bench, entry 5) showed that the whole converter's run-down slope is then
   off by about 0.4 %, close to a count at these lengths, so the figures
   above carry that error; the two variants were not rerun at a tighter
   tolerance. The conv1024 bench now runs at reltol 1e-4, and the model
   takes the coefficient from DC operating points, which this error does
   not reach.
   An earlier run of the same bench (before the drawn integrator replaced
   the leaf cells and their estimated wire loads) read 770; this one
   reads 769. What moved it was not traced.

Quantizer rounding (scratch runs, conv1024 bench)
-------------------------------------------------

The latch evaluates at each rising clock edge during run-down, and the
controller counts the edges before the first "crossed" decision. The code
rounds to the nearest count when that decision comes half a clock after
the capacitor voltage crosses its reset level. A 1024-count conversion was
reported to read about half a count higher than that, because its capacitor
voltage moves 16 times less per clock than in 64-count mode.

1. Scratch runs at tt on the drawn leaves (the macro deck of the kickback
   bench with its run-down started from a 64-count run-up, VIN stepped by
   0.05 mV in 1024-count mode and 0.8 mV in 64-count mode, the analog
   crossing of vint - vg against the first edge whose latch evaluation
   set cmp) did not confirm a difference between the modes: the count
   stepped when the crossing came 0.7 to 0.8 clock before an edge in
   both modes (1024 counts between 21.17 and 21.27 clocks into run-down,
   64 counts between 5.19 and 5.29). The comparator alone, its inputs
   ramped through a 50 ohm source at each mode's slope, gave the same lag,
   65 to 75 ns, in both. That is the preamplifier's ramp lag, its output
   time constant of 72 ns, and it reads every code about a quarter count
   high in both modes. The earlier half clock in 1024-count mode was not
   seen again with the drawn latch, whose input pair is eight times
   smaller than the one it was reported on.

2. Fix at the cause: the band-limit capacitors go from 3.2 to 2.0 pF a
   side (22.25 um units), which puts the preamplifier's pole at 3.21 MHz
   (49.6 ns) at tt on the extracted preamplifier, 2.86 and 3.98 MHz at
   ss_cold and ff_hot. The same 64-count sweep on the extracted leaves
   then stepped between 5.41 and 5.51 clocks, which rounds. The noise
   estimate rises from 28.1 to 29.4 uV at tt (schematic preamplifier),
   inside the 33 uV stretch goal, and the comparator resolves faster.
   The model follows, because it takes the preamplifier's lag from the
   same block simulation.

3. 1024-count conversions at tt at reltol 1e-4 (benches/conv1024.sp, by
   ``signoff sim`` of a scratch configuration with a 40 minute limit,
   extracted leaves), before and after the change: 205 and 820 at +100
   and +400 mV in both, against 204.67 and 819.57 counts of analog
   run-down before and 204.68 and 819.62 after. Both codes are the
   nearest integers either way, so these two inputs do not show the
   quarter count; the sweeps of entries 1 and 2 do. The trim plates move
   in the hold clock, so the bench now reads the reset level inside reset
   rather than as run-up starts, which also counts the reset switch's own
   step as error. So read, AZ = 0 gave 204.85 and 819.76 counts (offset
   -0.12 count, gain +0.08 %), and AZ = 1, whose calibration found word 0,
   gave 205.20 and 820.05 (+0.25 count, +0.07 %), with the same codes.
   With word 0 no plate moves, so the 0.3 count between the two runs
   should not be there. Its run-up ends differ by 77 uV (0.1 %); the
   cause has not been traced. ``make model1024`` on the changed design
   gave 205 and 512 at +100 and +250 mV from the model and the
   transistors alike.

4. The 0.3 count of entry 3 was traced with scratch decks at tt on the
   extracted leaves, at reltol 1e-4, each converting +100 mV twice with
   the controller co-simulated (``signoff sim`` of a scratch configuration,
   folder ``build/trace``). AZ = 0 read 204.852 and 204.852 counts of
   analog run-down. AZ = 1 read 205.198 in the conversion after the
   calibration and 205.197 in the next one, which has no calibration and
   no sel64 move before it. With the conversion's reset lengthened from 16
   to 160 clocks in a scratch copy of the controller, AZ = 1 read 205.198
   and 205.197 again. At the end of every reset vg sat 75.5 uV above AGND.
   The string's input and tap had not yet settled after sel64 opened in
   the first AZ = 1 conversion (428 uV below vg, against 74.6 uV in the
   others), yet its count matched the second conversion's, so sel64 is
   ruled out. The cause is the trim word. The calibration of this deck
   found +1, not 0 (plate 0 rests at VREFN in reset and moves to AGND in
   the hold clock). Entry 3's word 0 came from the 64-count bench's
   calibration, not from this deck's. In the hold clock vc moved by
   -133.4 uV with AZ = 1 against -56.1 uV with AZ = 0. With the controls
   from sources instead of the controller, one plate moved in the hold
   clock raised a 1024-count conversion at +100 mV from 204.918 to 205.134
   counts (0.216 count, 0.105 mV at the input), and after 1 us of run-up
   at VIN = AGND it had moved vc by 68.3 uV in the 1024-count
   configuration and 69.4 uV in the 64-count one. So the trim's charge is
   the same in both modes. The remaining 0.13 count of the 0.35 is not
   traced. The decks driven by sources and by the controller differ by
   +-0.065 count at the same word, which is of that size. The comparator
   does not see it either. Read as continuous counts from the
   preamplifier's zero crossing (section "1024-count rows" below), the
   AZ = 1 conversions at +100 and +400 mV sit 0.21 and 0.22 count above
   the AZ = 0 ones, one trim step, while their analog run-downs sit 0.35
   and 0.29 count above. No fix is due, because the shift is the trim
   doing its work. The offset_1024_az row judges the mode's trimmed
   offset. Before and after this trace the two modes read the same, since
   nothing was changed.

5. In 64-count mode one nanosecond of the band limit's lag is 0.078 mV at
   the input, and the lag moves from 40 ns at ff_hot to 57 ns at ss_cold
   (model bench entry 10), which the static auto-zero decision cannot see.
   The band limit now stays for the 1024-count mode, where the noise row is
   judged, and is switched out for the 64-count run-down. Each capacitor
   keeps its top plate on outp or outn, and its bottom plate sits on a node
   of its own side (botp, botn), which a 4/0.15 nfet_01v8 ties to vssa. A
   nand of sel64 and phi_ref on VDDA drives both switch gates (band_on), so
   the capacitors are connected except while sel64 and phi_ref are both
   high. Closed, a switch measures 192 ohm at each corner (scratch
   operating point, folder ``build/preamp16/ron``, schematic), 0.4 ns with
   2 pF. The switches and the nand are drawn in the gap between the
   capacitor columns, and sel64 and phi_ref reach the preamplifier's left
   edge on met4 lanes over the supply rails. The controller is to start
   the 64-count run-down half a clock later, so that the count rounds. That
   change is not part of this entry, so the 64-count codes below truncate.

   The preamplifier's ramp lag was taken with the model bench's comparator
   deck (``comparator_lag``) at the model's run-down slopes, 3.60 and
   57.4 mV/us at tt, from a scratch command bench run by ``signoff sim`` at
   each corner (folder ``build/preamp16/lag_ext``, extracted leaves):

   ==========================  =====  =======  ======
   Ramp lag (ns)               tt     ss_cold  ff_hot
   ==========================  =====  =======  ======
   1024 counts, band limit on  51.6   57.5     42.1
   64 counts, band limit on    50.8   56.9     40.2
   64 counts, band limit off   16.4   17.4     14.3
   ==========================  =====  =======  ======

   With the band limit off the lag moves by 3.1 ns over the corners
   (0.24 mV at the input) against 16.6 ns with it on. The lag itself is
   14 to 17 ns, about twice the 7 to 9.5 ns that an earlier schematic
   estimate gave, and the same deck on the schematic gave 11.0 ns at tt
   (``build/preamp16/lag_sch_tt``). Each extracted output carries about
   310 fF of wiring, 110 fF of it to the tail, beyond the devices. Worked
   by hand, not simulated, the half clock that the controller is to add
   then reads the 64-count codes 0.14 to 0.17 count (1.1 to 1.4 mV) high,
   which the auto-zero cannot see either. The trimmed offset row (offset_az) was not
   run on this design.

   A scratch deck of one 64-count conversion at full scale (VIN = AGND +
   0.5 V, the controller co-simulated, folder ``build/preamp16/bottom_ext``,
   extracted leaves) checked the floating bottom plates. Run-down started
   with outn 0.65 to 0.75 V above outp, and until the preamplifier's output
   crossed zero, 6.4 us later, botn fell to -0.346, -0.372 and -0.313 V at
   tt, ss_cold and ff_hot while botp stayed between -0.015 and +0.36 V. On
   the schematic (``build/preamp16/bottom_sch``) botn fell to -0.345,
   -0.377 and -0.315 V, where the switch's threshold was 0.63, 0.69 and
   0.58 V. From the start of run-down to the crossing the outn switch
   passed 1.9, 0.9 and 4.4 fC, its turn-off charge included, against about
   700 fC that the floating plate moved on its capacitors, so neither
   switch turns back on. By the end of run-down, 0.2 us after the crossing,
   botn had reached -0.48, -0.50 and -0.44 V (extracted).

   The other figures, on the changed design:

   ======================================  ===================  ======================================
   Figure                                  tt, ss_cold, ff_hot  Run
   ======================================  ===================  ======================================
   preamp_gain                             49.66, 43.36, 51.02  ``signoff run signoff/preamp.toml``
   comparator (ns)                         39.46, 47.37, 32.98  ``signoff sim signoff/dsadc.toml
                                                                comparator``
   noise at tt (uV rms)                    29.13                ``signoff sim signoff/dsadc.toml
                                                                noise --corner tt``
   macro_conversion (counts)               0.72, 0.28, 0.72     ``signoff run signoff/macro.toml``
   macro_coupling (fF)                     0.57                 ``signoff run signoff/macro.toml``
   ======================================  ===================  ======================================

   All are on extracted cells. The gain is 41.86 at ss, 1.62 V and 85 C.
   The gain and the noise are those of the CI run named in the README, and
   the comparator is within 0.04 ns of it. The macro passed DRC, LVS and its LEF check. Its +490 mV conversion now
   reads 62 at tt and ff_hot (62.72 ideal, 63 before), the truncation
   above, and the coupling bench now also watches band_on and the nand's
   inner node, at 0.00 fF to vg. The extracted routing of sel64 and phi_ref
   in the macro, less the leaves' own, rose from about 9.5 fF to 39.9 and
   49.1 fF, so the routed copy carries 50 and 60 fF. The lanes first ran
   0.6 um apart under the rails, where they coupled 24 fF to each other and
   phi_ref 14 fF to phi_rst, and over the rails these are 13.7 and 7.2 fF
   (one attempt). The model bench still splits its two lags into one time
   constant and one offset, which no longer holds now that the 64-count
   lag has its own pole. That part of the model was not changed or run.

   The trim bench (``signoff sim signoff/dsadc.toml trim --corner tt``,
   band limit on) gave a line deviation of 0.46 LSB against 0.11 on a copy
   of the tree at commit "Say what the bench order did in the CI run",
   before the change, from word -8 alone (622 against 654 uV), with every other
   word within 0.3 uV. Scratch copies of the bench at reltol 1e-4 gave
   70.38 uV and 0.105 to 0.106 LSB on both designs, so the default
   tolerance, not the change, moved that word.

Controller flow (flow_route, flow_setup, flow_hold)
---------------------------------------------------

Figures here are from scratch runs of ``scripts/flow.py`` and of
``signoff sim signoff/dsadc.toml flow --corner tt`` while the bench was
written, on the controller's RTL.

1. With ``CORE_UTILIZATION = 40`` the die was 71 um square, and a power
   stripe's met3 via pads sat about 1 um from the met3 pins on the right
   edge. Detailed routing took 25 iterations (4 min 35 s) and reported no
   violation, but KLayout's DRC of the GDS found 12 m3.2 spacing errors
   there. Fix: a fixed 80 um die with a 70 um core, which puts the stripe
   6 um from the pins; routing then took 4 iterations with every count at
   0. Because the router's own count missed these errors, the flow bench
   also adds the GDS DRC to its violation count.

2. The platform's DRC deck asks KLayout for four threads; the bench runs a
   copy set to one.

3. The bench first read the final odb as text to check that it existed and
   stopped on a decode error; it now checks only that the file exists.

4. The 64-count run-down phase and its lag trim (section "Controller
   bench", entry 7) first added the trim to a signed copy of the word and
   turned the sum back into sign and magnitude. Synthesis gave 3837 um^2 of
   cells, 81 % of the 70 um core at floorplan against 3268 um^2 (69 %)
   before, and ``make flow`` stopped in CTS, where detailed placement
   failed on five CODE registers (DPL-0036). Fix: the trim is added to the
   magnitude with its sign turned by the word's, so that one adder serves
   both signs, which gives 3650 um^2 (77 %). ``make flow`` on the
   controller's RTL (build/flow, 3 min 28 s) then met its rows: 0
   violations of every kind, setup slack 27.45 ns at the slow corner and
   hold slack 0.207 ns at the fast corner, with 481 cells and 4340 um^2,
   91 % of the core (two attempts). The worst setup path is now phi_ref's
   falling-edge copy to its pin, which has half a clock less the output
   delay. The area moves with the trim's value. Synthesis alone gave 3510
   to 3800 um^2 for ten values from -20 to +5, and a scratch copy of the flow
   bench with -9, the largest of the values near -7 at 3772 um^2, met the
   rows at 95 % of the core. The core has little room left for logic.

5. A negative trim word then took one LSB more at the end of the search
   (section "Trimmed offset", entry 9), and ``make flow`` stopped in CTS
   again, detailed placement failing (DPL-0036). Fix: the die goes from 80
   to 90 um and the core from 70 to 80 um, with the same 5 um margin. The
   flow then met its rows with 0 violations of every kind, 4556 um^2 of
   design at 73 % of the core, setup slack 27.76 ns and hold slack
   0.148 ns (build/flow, LAG_TRIM_64 = -7), and 27.84 and 0.148 ns with
   -11 (one attempt).

Controller bench (logic_bench)
------------------------------

1. While the bench runner exited non-zero on a mismatch, the sign-off
   command printed both logic rows as not measured rather than judging
   the count. The runner now prints ``failures = N`` and exits 0 when
   asked for figures (two attempts).

2. A deliberately broken controller hung the bench, because a wait for
   BUSY had no bound. Every wait now has a bound in simulated time.

3. The bench drives the controller with the converter model's decision
   times. Two behaviours follow from the controller as written and are
   stated in the datasheet: a START whose synchronized edge arrives after
   BUSY falls starts the next conversion, and a START held high through
   the release of RST_N starts one (the second read from the RTL, not
   run).

4. With the auto-zero mode added, Icarus refused the controller's
   ``state_next = calibrate ? AUTOZERO_RESET : RESET``, asking for an
   explicit cast, and still refused it with ``state_t'()`` on both arms.
   Fix: both choices of the next state are written as if/else (two
   attempts).

5. The new phase lengths added after LIMIT_64 moved the context of the
   planted run-down limit fault, which then no longer applied. Fix: the
   patch was made again against the new controller. It still fails the
   bench (14 mismatches in input_range, one attempt).

6. The first whole CI run with the project's Python packages in a virtual
   environment printed no figure for logic_bench and logic_reset, so the
   dsadc configuration could not pass. The make logic rule had gained the
   environment as its first prerequisite, and its recipe runs ``$<``, so
   vvp was given "venv" and the reset test never ran. make test does not
   run that rule, so it stayed green. Fix: the reset test's image is the
   first prerequisite again (one attempt). That run was stopped in its
   faults, and CI was run again whole.

7. The comparator's lag in 64-count mode is now short, so the controller
   supplies the half clock itself: phi_ref rises at the falling edge in
   the middle of the first run-down clock, through a falling-edge copy of
   its register gated in by sel64, and falls as before. cmp_en, the count
   and EOC keep their timing. In 64-count conversions the plates carry the
   held word plus LAG_TRIM_64 (-7 LSB in these runs), limited to +-63, also with
   AZ = 0, while the auto-zero cycles and 1024-count conversions use the
   word alone. The bench reads LAG_TRIM_64 from the controller, so that
   its value is set in the RTL alone. It times phi_ref's rise and fall in
   every conversion, and its latch counts the decision time from phi_ref's
   own rise. Its ideal parameter set has no comparator lag in 64-count
   mode and the lagged set 10 ns. A new test, lag_trim, calibrates words
   -63, -60, 0, +60 and +63 and reads the plates in reset and in run-up in
   both modes and with AZ = 0. The sequence test expects the late phi_ref
   and the plates' move by the trim with AZ low. All of them passed on the
   first run, the bench with 16 tests and 364 conversions. On scratch
   copies the bench counted failures for the old controller (16, since it
   has no LAG_TRIM_64), for the sum without its limit (30), for phi_ref at
   the rising edge in 64-count mode (1309), late in both modes (724) or
   falling late (920), and for the trim added in 1024-count conversions
   (994) or in the auto-zero cycles (38). The trim sign fault no longer
   applied, because its context was the old plate line, and was made again
   against the new one. On a scratch copy with it applied the bench counted
   1576 failures (one attempt). The bench adds the late phi_ref and the
   trim to its own copy of the model's parameters.

8. With the extra LSB for negative words, the bench first counted 30
   failures in the calibrations of negative offsets. It rebuilt the trial
   words of the search from the final word, which now holds one LSB more,
   and its table of expected TRIM values was that of the old search. Fix:
   the trial words are rebuilt from the magnitude less one (62 and 63 try
   the same words), and the table follows. ``make test-cocotb`` then
   passed with 16 tests, 364 conversions and no failure (one attempt).

Model bench (inl, dnl, model_agreement)
---------------------------------------

1. The first bench took each path's RC from the slope of vc in 10 us
   windows near vc = 0. It read 157 us in 1024-count mode against
   R C = 139 us from the string's DC resistance and the array's 1 kHz
   capacitance (``signoff sim signoff/dsadc.toml model --corner tt``,
   extracted). Near vc = 0 the preamplifier is linear and its input
   capacitance, Miller-multiplied, adds several pF between vint and vg.
   That charge is a function of vc and cancels between the phases, so the
   model takes R from DC and C from the array alone, and a short
   integrator-only conversion gives the step between the phases.

2. The op-amp gain deck stopped at its operating point with reltol 1e-7,
   and then lost the first operating point's vector when the second plot
   opened. Fix: default tolerances, which gave 6819.8 against 6819.7 with
   reltol 1e-5, and both plots named in the ratio.

3. A ``meas`` result and an ``echo`` shared the name ``offset``, so the
   log held two such lines and the bench stopped. Fix: the measure is
   named apart.

4. The DC resistance at +10 mV read 4.4e-4 below the one at +250 mV. The
   current into vg held 4.5 pA of switch leakage, which the 3.9 nA string
   current at +10 mV could not hide. Fix: the leakage is measured with both
   input switches open and taken out.

5. With 10 us windows in 1024-count mode the steps between the phases were
   -81, -289 and -403 uV at +10, +250 and +490 mV; with the full 102.4 us
   run-up they were -40, -231 and -325 uV. The model then matched every
   64-count code at tt but read one count low against the transistors in
   1024-count mode (205 and 769 against 206 and 770 at +100 and +375 mV).
   Clocking the latch in the integrator-only conversions moved the steps
   to -62, -253 and -415 uV and left both counts one low, at 2.5 times the
   run time. Scratch runs at +100 mV then compared the capacitor voltage of
   the whole converter with the integrator-only conversion: the run-up ends
   agreed to 0.1 uV, but the whole converter's run-down slope was 0.55 %
   lower at the default reltol of 1e-3. At reltol 1e-4 the whole
   converter's slope came within 0.1 % of the integrator-only one and its
   code fell to 205, the model's. The miss was the transistor run's own
   time-step error, which the digital co-simulation's extra break points
   make larger. Fix: the model's integrator-only conversions and the
   conv1024 bench run at reltol 1e-4, and the latch stays unclocked in the
   former, as at first. The 1024-count comparison runs at +100 and +250 mV.

6. At ss_cold the model read 2 against the transistors' 1 at +10 mV in
   64-count mode (agreement 1 count, at the row's limit). The model added
   the preamplifier's full ramp lag, 80 ns, measured after a long ramp,
   but at +10 mV in 64-count mode the capacitor crosses only 130 ns into
   run-down, from a preamplifier that was settled and linear. Fix: the
   comparator is a one-pole lag that starts settled on vc, which gives
   about 74 ns there (worked by hand from that run's printed figures); the
   pure delay stays for the ideal model's rounding. That conversion still
   sits within 0.001 clock of a code edge in the model, so the row's figure
   there is 0 or 1 by a hair.

7. With the 1024-count comparison inside the model bench, CI on a clean
   clone took 32 min 58 s (spec 1451 s, faults 486 s): under CI's load the
   two whole-converter runs at reltol 1e-4 took 567 s and 814 s, and the
   swapped-comparator fault reruns the model bench at every corner. A
   default-tolerance run with a 10 ns maximum step read 205.02 counts
   against 204.71 at reltol 1e-4 (and 205.42 with gear integration), so a
   cheaper tolerance does not serve. Fix: the comparison moved to its own
   bench, model1024, which builds the same model, has no row and runs by
   ``make model1024`` outside CI. CI on a clean clone then took 24 min 46 s
   (spec 1095 s, faults 357 s), with the model bench at 417 to 428 s a
   corner.

8. The noise decks ran in the bench's own thread beside its four workers,
   so five ngspice runs could overlap. Fix: the noise estimate is one more
   job in the pool. One attempt.

9. The model now takes the trim from two auto-zero cycles (word 0 and
   +32) and searches the word as the controller does. The first test of
   a known op-amp offset expected the first 64-count edge to move by the
   offset alone and missed by 8 uV. The offset also shortens the
   reference by Vos, which moves edge k by another (k - 0.5) Vos / N1.
   Fix: the test expects that term. One attempt.

10. The first trimmed run at tt read 0.59 mV for the first 64-count code
    edge against 0.026 mV in 1024-count mode, with word 0. The
    preamplifier's pole (50.8 ns) starts settled on vc, so on the short
    run-down of the first code it trails by about 44 ns instead of
    51 ns, and at 7.8 mV a clock that moves the first edge by about
    0.5 mV. The static auto-zero decision cannot see this. Fix: the bench
    also prints the offset of the line through edges 4 and 8, extended
    back to the first edge's ideal place, which reads 0.034 mV at tt.
    One attempt. Note that the settled lag itself moves every 64-count
    edge by 78 uV a nanosecond away from the half clock (4.9 uV in
    1024-count mode). At ss_cold and ff_hot (56.9 and 40.2 ns) the line
    offsets in 64-count mode are -0.60 and +0.93 mV untrimmed, and a
    single word for both modes leaves them in place. A fixed word offset
    per mode cannot follow a term that changes sign across corners, so
    this remains open for the AZ = 1 conversion rows.

11. The model's auto-zero deck moved the trim plates as the hold clock
    started, half a clock before the controller's falling-edge register
    moves them. Fix: the deck moves them half a clock after the reset
    switch opens. In the model bench of the CI run after the change the
    trim step on vc was 70.66, 78.08 and 64.26 uV at tt, ss_cold and
    ff_hot (70.1 uV at tt before, 70.4 uV from the trim bench), the words
    were 0, 0 and +1 as before, and the residual line offsets were
    +0.034, -0.599 and +0.861 mV in 64-count mode and -0.008, -0.099 and
    +0.067 mV in 1024-count mode, against +0.03, -0.60 and +0.86 mV and
    within 0.1 mV before (one attempt).

Offset trim (trim bench, no row)
--------------------------------

1. The first extraction of the integrator with the trim drawn failed LVS.
   The vg and vint port labels were placed with the trim block's offset
   in place of the capacitor array's, because the drawing reused one
   variable for both. Fix: the trim block keeps its own offset. LVS then
   matched.

2. The trim bench's first run gave every capacitor voltage but no step.
   ngspice has no ``sum`` function, its ``compose`` reads a minus sign
   between two values as a subtraction, and ``$&`` gives six digits. Fix:
   the fit uses ``mean``, and the list is passed in uV, shifted positive.

3. The trim step is 66.8 uV of vc per LSB on the schematic at tt, 0.869
   of the ideal 4 fC / 52 pF, in both signs and for every bit. The plates
   move in about a nanosecond, so vg jumps before the op-amp answers, and
   part of the charge leaves through the 160 kOhm string to AGND while
   phi_az is on. A run-up through the whole string loses 16 times less, so
   the same word would trim a 1024-count conversion about 13 % harder than
   the auto-zero cycle measured it. Open after one attempt. The suggested
   fix is to move the plates at the start of the hold clock, when nin
   floats and no charge can leave vg, which is a controller change.
   On the extracted integrator the step is 69.3 uV (0.901 of ideal, the
   plates' own coupling included), monotonic, with the largest deviation
   from a straight line 0.36 LSB. The worst bit step is bit 1's positive
   one, 2.37 LSB where 2 are meant.

4. The extraction gives each trim plate 0.56 to 24.9 fF to vg, about
   0.7 fF for each unit (the unit's met4 over its own met3 plate outside
   the capm). The plate is the bit's bottom terminal, so this adds about
   9 % to every bit and cannot meet the 0.2 fF that the controls are held
   to. Bit 0 gets 0.56 fF against 0.72 fF a unit for the others, a 2 %
   low LSB. The controls themselves couple under 0.01 fF.

5. Moving the plates with phi_az was against the plan's hold clock, and
   moving them as the hold clock starts puts them on the edge where the
   reset switch opens. The controller now drives the plates from a
   falling-edge register, so they move in the middle of the hold clock,
   after the reset switch has opened and before any input switch closes,
   in the auto-zero cycles and in conversions alike, and the trim bench
   does the same. On the extracted integrator at tt (``signoff sim`` of the
   bench and of scratch copies):

   ==========================  ==========  =========  ==========
   Plates move                 step (uV)   of ideal   line (LSB)
   ==========================  ==========  =========  ==========
   with phi_az                 69.3        0.901      0.36
   as the hold clock starts    70.1        0.912      0.096
   in the middle of hold       70.4        0.915      0.11
   ==========================  ==========  =========  ==========

   So little charge had left through the string, and the race with the
   reset switch cost about 0.4 %. Most of the rest of the shortfall is the
   bench's reference: the extracted array is 54.3 pF at tt (the noise
   bench's cint_pf), not 52 pF, so the step refers to 0.096 mV at the
   input through 160.5 kOhm and 6.4 us. The bench still prints its step
   against the nominal 52 pF and 160 kOhm.

Auto-zero conversions (conversion_az, az_word)
----------------------------------------------

The conv64_az bench runs the calibration after RST_N and three 64-count
conversions with AZ = 1. The rows and their bench passed on their first run
(``signoff sim signoff/dsadc.toml conv64_az``, extracted leaves): codes 1,
32 and 63 at every corner, 0.28 counts of error, a word of +1, 0 and +2 at
tt, ss_cold and ff_hot, and a calibration of 60.2 us. Those runs moved the
plates as the hold clock started. With the plates on the falling edge in the
middle of the hold clock, a whole ``signoff run signoff/dsadc.toml`` beside
other runs gave the words 0, 0 and +1, which are also the model's.

1. The planted fault for the trim search was first written as the sign
   alone stored uninverted. Run in the cocotb bench on a scratch copy, it
   gave the search decisions 1111111 and TRIM 64 (negative sign, magnitude
   0) where saturation was meant. The search reads the first decision back
   from the stored sign when it keeps or drops a bit, so inverting the sign
   also inverted that test, and every bit was dropped. A word of 0 leaves
   the conversion untrimmed, which az_word cannot see. Fix: the patch
   inverts the test with the sign, so every bit is kept and the word
   saturates. The conv64_az bench then gave word -63 at the three
   corners, and az_word failed (one attempt). conversion_az still passed
   under the fault, at 1.28, 1.28 and 1 counts for tt, ss_cold and ff_hot,
   because 63 LSB is 6.3 mV, under a count of 7.8 mV.

2. Two lines changed are not one slip. The fault now inverts only the
   sign's effect on the plates, one line of the controller: the search
   is unchanged, every bit it tries adds to the offset, and the word
   saturates. The conv64_az bench on the patched copy gave word 63 at tt
   and az_word failed. When the plates moved to the falling-edge register,
   the patch no longer applied in that whole run (its context was the old
   line) and the sign-off command failed the fault as it should; the
   patch was regenerated against the new line. The cocotb bench on a scratch copy counted 874 failures.

Trimmed offset (offset_az)
--------------------------

1. The bench first ran its transition search in a second d_cosim instance
   beside the controller's. ngspice's Icarus library refused the second
   image ("This VVP simulation has already run and can not be reused"),
   and with the search built by Verilator instead, ngspice stopped with a
   segmentation fault, as it also did with two Verilator instances of the
   search alone (scratch digital decks). Fix: the search is compiled into
   one Icarus image with the controller, which drives START from it
   inside the image (two attempts).

2. With the controller's and the search's outputs in one 42-bit vector,
   the co-simulation hung at its first step: a 5 us digital-only scratch
   deck had not finished after 60 s. Split into a 31-bit vector for the
   controller and an 11-bit one for the search, the same deck ran 146 us
   in 3.4 s (one attempt).

3. The first bench counted the conversions by comparing the whole EOC
   vector with half the supply, which ngspice does not evaluate to 0 and
   1, and printed -3644. Fix: the count walks every fourth point of the
   waveform (one attempt).

4. The residual sits above zero in most runs so far: 0.225 mV with word 1
   on the nominal netlist, and 0.275, 0.175 and -0.025 mV (words -0, 10
   and 3) in mismatch samples 1 to 3 (``signoff sim signoff/dsadc.toml
   offset_az --corner tt --samples 3``, extracted), whose |mean| + 3 sigma
   is 0.60 mV against the row's 0.5 mV. The untrimmed offsets of the same
   samples were -0.23, -1.21 and -0.23 mV. The term is not yet separated into the
   64-count quantizer's rounding point and a gain error, which the 1 to 2
   transition carries 1.5 times. The 30 samples have not been run. Open.

5. Those three samples moved the plates as the hold clock started. With
   the plates on the falling edge in the middle of the hold clock, the
   30 samples of ``make offset-az`` (four at a time beside other runs,
   238 to 320 s each) gave |mean| + 3 sigma = 0.43 mV, a mean of
   +0.13 mV and a sigma of 0.10 mV, with words from -19 to +19 (sigma
   8.2). The row is met, and the mean stays under the 0.15 mV at which the
   design would add a fixed word offset for the 64-count mode, so none was
   added. The thirty samples take about two CPU-hours, which does not fit
   beside the specification's rows in CI, so the row stays in
   extra/offset_az.toml.

6. A sample simulated 146 us. The calibration and the first conversion
   end at 70.4 us, and the other eight conversions of the search took
   74 us, although the trimmed residual stays under 1 mV. The search now
   starts its moves 16 words from the middle word instead of 128, so it
   reaches words 225 to 287 (-1.55 to +1.55 mV about the ideal
   transition) in six conversions, and the transient ends at 118 us. The
   0.05 mV grid, the 20 ns step limit and the calibration are unchanged.
   The bench also withholds offset_mv when the search did not take six
   conversions or its bracket is wider than one step, and names the side
   on which the transition left the span. With the grid moved by +2 mV
   and by -2 mV (scratch copies of the deck run by ``signoff sim``,
   nominal netlist, extracted leaves), it printed no offset_mv, but "no
   conversion read below code 2" and "no conversion read code 2 or
   more". The nominal netlist gave 0.225 mV with word 1, and mismatch
   samples 1 and 2 gave 0.275 mV (word -0) and 0.075 mV (word 10), both
   before and after the change (build/oaz_before_nominal and
   build/oaz_nominal, build/oaz_before_s2 and build/oaz_s2, tt,
   extracted leaves). The search's image, which now instantiates the
   controller's co-simulation wrapper in place of a copy of its port
   map, gave the same nominal result (build/oaz_step1_nominal). Run side
   by side as scratch copies of the nominal deck, a sample took 260 s
   before and 223 s after, with 63579 and 51130 accepted time points.

   The 30 samples of ``signoff sim signoff/dsadc.toml offset_az --corner
   tt --samples 30 -j 3`` (build/oaz_30, extracted leaves), three at a
   time beside other runs, took 174 to 272 s each and 34 min 49 s in
   all. They gave |mean| + 3 sigma = 0.43 mV against 0.5 mV, a mean of
   +0.135 mV and a sigma of 0.099 mV, with words from -19 to +19 (sigma
   8.2), as in entry 5. The row now sits in the dsadc configuration and
   runs in CI. Its bench's limit of 18 minutes is four times the longest
   sample (one attempt).

7. The bisect test printed its failure count but ended with $finish, so
   ``make test-bisect`` passed even when a search missed its bracket.
   Fix: the test stops with $fatal on any failure or after 5 ms, as the
   reset and sequence tests do. Built with the old first move of 128
   words, the search now fails the test (one attempt).

8. The trimmed offset's spread was traced on eight of the row's samples
   (1, 2, 3, 4, 13, 14, 16 and 30 of seed 1, picked across its range) by
   rerunning the decks that ``signoff sim`` had written, with the probes
   below added and signoff's own ``.spiceinit`` in place (folder
   ``build/i16/lagtrace``, tt, extracted leaves). Without that file the
   same decks drew other mismatch, because it sets ``ngbehavior=hsa``;
   with it the eight words and offsets matched the CI run's exactly. The
   comparator's static threshold comes from a line through the preamplifier
   output and vc at the seven calibration decisions, and the lag is the time
   from vc crossing that threshold to the preamplifier output crossing zero
   in each run-down. It was 47.8 to 50.9 ns across the eight samples (sigma
   1.1 ns), and at 0.078 mV a ns against half a clock that is a term of
   +0.05 mV mean and 0.089 mV sigma, with a correlation of 0.84 against the
   offsets themselves (offsets -0.075 to +0.325 mV). The rest, which holds
   the search's truncation toward word 0 (step / sqrt 3, 0.055 mV at tt),
   the 0.05 mV grid, the reference switch's start about 4 ns after its
   clock edge and the latch's sampling about 4.6 ns after it, had a mean of
   +0.095 mV. So the preamplifier's lag carries most of the spread.
   Without mismatch the bench gave -0.275 mV at ss_cold (word 0), +0.225 mV
   at tt (word 1) and +1.025 mV at ff_hot (word 1), where the model's lag is
   56.8, 50.8 and 40.1 ns. The model (CI run's parameters) put the same 1 to
   2 transition at -0.469, +0.108 and +0.882 mV, within 0.2 mV. The ff_hot
   figure is over the 0.5 mV that offset_az_corners allows (one attempt,
   the design as it stood).

9. Fix. A calibration that sees the lag was weighed first. Its last
   decisions would be taken half a clock into a zero-input run-down, which
   tracks a pure delay but only a quarter of a pole's: with the band limit
   on, the preamplifier's output is still settling half a clock into the
   ramp, which leaves 18 ns (1.4 mV) unseen. With the band limit off (16 ns,
   "Quantizer rounding", entry 5) it settles, but the word must then carry
   half a clock less the lag, about 34 ns or 2.6 mV, on top of the offset.
   At ff_hot one trim step is 66 uV, so the plates' 63 steps would run out
   for an untrimmed offset beyond about +1.5 mV, about 2 sigma, and that
   scheme was not built. The design instead makes what the static decision
   cannot see small and steady. The band limit is switched out for the
   64-count run-down, where the lag falls to 14 to 17 ns over the corners,
   the controller closes the reference switch half a clock late in that
   mode, so that the count rounds, and a fixed lag trim (LAG_TRIM_64) is
   added to the word in 64-count conversions for what remains of the lag.
   The search also gives a negative word one LSB more, because it stops
   short of the threshold on either side. The residual then always lies on
   one side, with a sigma of step / sqrt 12 in place of step / sqrt 3, and
   its mean of half a step is taken by the lag trim. The calibration is
   unchanged, 602 clocks (60.2 us), and the 1024-count mode keeps its band
   limit, its timing and its word.

   The lag trim was set from the trimmed offset of the nominal part
   (``signoff sim build/i16/i16.toml offset_az --corner CORNER``, a scratch
   configuration with the dsadc configuration's cells and corners, extracted
   leaves, folders ``build/i16/y7_*``, ``y12_*`` and ``y11_*``):

   ===========  ==================  ==================  ==================
   LAG_TRIM_64  tt                  ss_cold             ff_hot
   ===========  ==================  ==================  ==================
   -7           -0.625 mV, word 1   -0.325 mV, word 0   -0.575 mV, word 1
   -12          +0.025 mV, word 1   +0.475 mV, word 0   -0.075 mV, word 1
   -11          -0.225 mV, word 1   +0.275 mV, word 0   -0.225 mV, word 1
   ===========  ==================  ==================  ==================

   A trim step moves ss_cold further than tt and ff_hot, because it refers
   to the input through the string and the array, which are high there,
   while the lag's share is set by the clock. So a fixed trim leaves about
   0.5 mV between ss_cold and the other corners, and -11 centres them (three
   attempts, the last kept). -12 would centre tt but leaves ss_cold 25 uV
   inside its limit. One step of the trim moved tt by 0.10 to 0.25 mV
   between these runs against 0.096 mV from the model, because the plates
   then carry word plus trim, where the array is not exactly linear, and
   each figure is read on a 0.05 mV grid.

   With -11 the thirty samples of seed 1 (``signoff sim signoff/dsadc.toml
   offset_az --corner tt --samples 30 -j 5``, folder
   ``build/i16/oaz_seed1_after``) gave |mean| + 3 sigma = 0.343 mV, a mean
   of -0.090 mV and a sigma of 0.084 mV, with words from -14 to +14,
   against 0.433 mV (+0.135, 0.099) before. The row is met, but the aim of
   0.3 mV on this seed is not.

10. The product mode's trimmed offset over mismatch was run once, outside
    CI, on five samples of seed 1 (``signoff sim build/i16/i16.toml
    offset1024 --corner tt --samples 5 -j 5``, a scratch configuration
    whose one row samples the offset1024 bench, folder
    ``build/i16/o1024_5``, extracted leaves, about 28 minutes with ten
    conversions on eight cores). Samples 1, 3 and 4 gave -0.073, +0.111
    and -0.110 mV (words -10, -11 and +1), a mean of -0.024 mV and a sigma
    of 0.118 mV, with gain errors of +0.18, +0.16 and +0.12 %. Samples 2
    and 5 (words +14 and +2) gave no offset. In their +100 mV conversions
    the deck found no zero crossing of the preamplifier's output in the two
    clocks before the deciding edge, because the latch's own offset, which
    the calibration takes out by moving vc, made it decide before the
    preamplifier's output crossed zero. The continuous count reads the lag
    from that zero crossing, so it cannot serve a sample whose latch
    threshold sits that far from zero. Both stay as listed misses of this
    run. Their codes were 204 and 818 (sample 2) and 205 and 821
    (sample 5). At +400 mV three of the five samples read 821 against
    819.2, 1.8 counts, because of their gain error, and the others 820 and
    818. The conversion_1024
    row judges the nominal part with AZ = 0, where the code is 820, so
    the spread of the product mode's gain error over mismatch is not yet
    judged by a row.

1024-count rows (conversion_1024, offset_1024_az)
-------------------------------------------------

Two rows of the project's own judge the product mode on transistors.
conversion_1024 takes the code error of the conv1024 bench at +100 and
+400 mV with AZ = 0 at every corner. offset_1024_az takes the offset1024
bench at tt, which runs the same deck with AZ = 1 at both inputs side by
side and draws a line through their continuous counts. The continuous count
is code + 0.5 − lead, where the lead is the fraction of a clock by which
the preamplifier's output (outp − outn) crossed zero before the deciding
edge, the last clock edge before cmp rises. The controller stores one count
less than that edge's number in run-down, so a converter with no offset, no
gain error and a lag of exactly half a clock gives 1024 (VIN − AGND)/0.5 V,
and its line reaches the 0 to 1 transition (0.5 count) at 0.244 mV, where
the bench's offset is 0.

1. A step limit of 20 ns between the clock edges, as in the offset bench,
   was tried to shorten the deck. At tt (``--at vin_mv=100`` and ``400``,
   extracted leaves) it gave the same codes, but moved rundown_counts by
   0.003 count at +100 mV and by 0.020 count at +400 mV (819.743 against
   819.763), over the 0.01 count allowed, and it saved little, 532 and
   1249 s of ngspice against 553 and 1334 s beside other runs. By those
   runs most of the time goes into run-down, where the latch decides every
   clock, about 1.3 s a clock against 0.3 s a run-up clock. The deck keeps
   its default step (one attempt).

2. The first offset1024 run stopped after 20 minutes, when the deck
   helpers' fixed time-out ended the +400 mV conversion, whose calibration
   adds 602 clocks, beside other runs. Fix: the helpers take a time-out,
   the bench gives each conversion 55 minutes and its own limit is 60
   minutes. The next run passed in 1247 s (one attempt).

3. Results, ``signoff sim signoff/dsadc.toml conv1024 --corner CORNER
   --at vin_mv=100`` and ``400`` and ``signoff sim signoff/dsadc.toml
   offset1024 --corner tt``, extracted leaves, on the design of the last
   CI run:

   ==========================  ===  ================  ================  ================
   1024 counts, +100, +400 mV  AZ   tt                ss_cold           ff_hot
   ==========================  ===  ================  ================  ================
   code                        0    205, 820          205, 820          205, 819
   continuous count            0    204.947, 819.860  205.163, 820.152  204.619, 819.323
   analog run-down             0    204.852, 819.763  205.065, 820.050  204.615, 819.437
   offset, gain error          0    +0.012, +0.083    −0.082, +0.096    +0.138, +0.050
   code                        1    205, 820
   continuous count            1    205.154, 820.081
   analog run-down             1    205.198, 820.053
   offset, gain error          1    −0.087, +0.086
   ==========================  ===  ================  ================  ================

   (offset in mV at the 0 to 1 transition, positive when the converter
   reads low, gain error in %). Both rows are met: the code error is at
   most 0.8 count, and the trimmed offset is −0.087 mV against ±0.15 mV.
   Both calibrations found word +1 at tt, where the conv64_az bench of
   the CI run found 0. In continuous counts AZ = 1 reads 0.21 and 0.22
   count higher than AZ = 0, about one trim step (96 uV, 0.197 count, from
   the model at tt), while the analog run-down differs by 0.35 and 0.29
   count. The continuous count less the analog run-down, the lag beyond
   half a clock, was 0.095 and 0.097 count at tt with AZ = 0, −0.044 and
   +0.028 count with AZ = 1, and +0.004 and −0.114 count at ff_hot. The
   line takes that lag as the same at both inputs, so the offset it gives
   is uncertain by about 0.035 mV at tt with AZ = 1 and 0.06 mV at ff_hot.

CI with the product mode's rows took 62 minutes on a clean clone (dsadc
3632 s: rows 3111 s, faults 520 s), against 33 minutes before, so it misses
the 60-minute aim by about two minutes. The 1024-count conversions and the
trimmed offset's samples started about half an hour into the dsadc run,
behind the specification's rows. Moving their benches to the head of the
configuration did not change that in this run, whose runs followed the order of
the rows. The rows are kept.

The two 1024-count rows then moved ahead of the project's other rows in
signoff/dsadc.toml. In the next CI run on a clean clone (58 minutes in all,
dsadc 3431 s: rows 2845 s, faults 586 s) their conversions started 8
minutes into the dsadc run, the +400 mV conversion took 1297 s and the
offset1024 bench 1366 s, an offset_az sample 178 to 210 s and each
offset_az_corners run 167 to 178 s, so CI met its 60-minute aim with the
new row. A second whole run on a clean clone, after a change to the
controller bench alone, gave the same figures but took 64 minutes (dsadc
3793 s), so the margin under the aim is not dependable.

Comparator recovery from overdrive (comparator)
-----------------------------------------------

The comparator row is taken after a step of vint − vg from −100 mV to
+0.5 mV, with the band limit in as in the 1024-count run-down. The step
from −0.5 mV that the row judged before is still printed
(``resolve_small_step_ns``).

1. On the design of the last CI run the row failed at every corner:
   174.3, 202.4 and 133.0 ns at tt, ss_cold and ff_hot against 100 ns,
   with 39.4, 47.4 and 33.0 ns from −0.5 mV (``signoff sim
   signoff/dsadc.toml comparator --corner tt,ss_cold,ff_hot``, extracted
   leaves). At tt outp − outn sat at −0.69 V, held there by the latch's
   input diodes, and the band-limit pole (about 50 ns) took 3.4 time
   constants to bring it back through zero to its final +25 mV. With the
   band limit out the same step resolves in 46 to 68 ns.

2. The cause, worked out on the schematic preamplifier with 310 fF of
   wiring a side in place of the extraction (``signoff sim`` of a scratch
   configuration with the other leaves extracted, folder ``build/i23``,
   where the old design gave 164 ns at tt): a single pole of time
   constant tau, started at the clamp voltage Vc and driven to A times the
   overdrive, crosses zero after tau ln(1 + Vc/(A 0.5 mV)), about 3.4
   tau with Vc = 0.69 V and A = 50. Its noise bandwidth goes as 1/tau, and
   the pair's noise power as 1/gm, so the noise estimate bounds gm tau.
   Options tried, with the tt crossing of the preamplifier's output and
   the noise estimate at tt:

   ============================================  ==========  =========
   Change                                        crossing    noise
   ============================================  ==========  =========
   none                                          164 ns      29.5 uV
   band limit halved                             107 ns      31.2 uV
   latch diodes ten times wider                  154 ns
   clamp with the follower's body on vdda, tt    113 ns      gain 30 at ss_cold
   clamp, body on source, band limit halved      74 ns       31.5 uV
   the same, tail 320 uA, loads 43 um            65 ns       31.5 uV
   ============================================  ==========  =========

   Wider latch diodes clamp only 0.1 V lower and add capacitance. A clamp
   nfet across the outputs whose gate a pfet follower lifts above its
   drain-side output holds the outputs about 0.4 V apart, but the lift is
   the difference of an nfet and a pfet threshold: with the follower's
   body on vdda it cut the gain at ss_cold from 43 to 30, and with the
   body on its own source the gain stays above 43 at every corner. The
   larger tail lowers the pole's resistance, so the same capacitors give a
   shorter pole at the same noise, and the wider loads bring the output
   common mode back to 0.96 V at tt, which holds the gain above 43 at ss,
   1.62 V and 85 C (40.9 without them). A 5 pF capacitor on ib, which
   filters the reference's noise reaching vg and vint through the pair's
   large gate capacitance, took 0.6 uV off the estimate, and a resistor
   ahead of the band limit, making it a second pole, gained about 10 % at
   the same noise. Neither was built.

3. Fix (attempt 1): the clamp above (two 0.5/2 bias pfets on cm, two 12/0.5
   followers in n-wells of their own, two 20/0.15 lvt clamps), the tail
   at 32 times the diode (12 fingers of 5.35 um a half), loads of 43 um a
   unit and band-limit units of 15.75 um. Drawn, the first extraction
   failed LVS: the bias diode, now shorter than the tail fingers, stood
   at the row's foot and its gate contact missed the gate bar. The row is
   aligned at the top instead (one attempt). ``signoff run
   signoff/preamp.toml`` then passed DRC, LVS and the gain row (52.01,
   43.52, 53.62 and 43.63 at tt, ss_cold, ff_hot and ss, 1.62 V, 85 C),
   with 13228 um2 against 12588, and ``signoff run signoff/macro.toml``
   passed DRC, LVS and both rows (0.28 counts, 0.5745 fF) and its LEF
   check. On the extracted leaves the comparator then gave 69.97, 63.55
   and 67.91 ns at tt, ss_cold and ff_hot (39.4, 47.4 and 33.0 ns from
   -0.5 mV before the change), and the model bench at tt gave a ramp lag
   of 27.2 ns in 1024-count mode and 13.4 ns in 64-count mode (51.6 and
   16.4 before) and a noise estimate of 31.14 uV (``signoff sim`` runs).
   In overdrive the outputs sat 0.42, 0.26 and 0.53 V apart at tt,
   ss_cold and ff_hot (a scratch step deck on the extracted leaves), where
   the latch's diodes pass well under 1 uA, so they no longer clamp.

4. The shorter 64-count lag moved the trimmed offset, which the lag trim
   (LAG_TRIM_64) had set for the longer one. With -11 LSB the nominal part
   read +0.125, +0.575 and -0.075 mV at tt, ss_cold and ff_hot, so
   offset_az_corners failed at ss_cold, and the 30 samples of seed 1 gave
   a mean of +0.077 mV and a sigma of 0.091 mV (0.351 mV). With -10 LSB
   the nominal part read -0.025, +0.425 and -0.125 mV, and the 30 samples
   a mean of -0.027 mV and a sigma of 0.093 mV (0.307 mV, words -14 to
   +25). The nominal runs are ``signoff sim signoff/dsadc.toml offset_az
   --samples 0`` at each corner, the samples ``signoff sim`` at tt, all on
   the extracted leaves. The lag trim is now -10 LSB (two values tried).
   The 1024-count mode's trimmed offset (offset1024 bench at tt) moved from
   -0.087 to +0.0175 mV, with the codes 205 and 820 and word +1 as before.
   The kickback bench gave -0.017, -0.057 and -0.004 count at tt, ss_cold
   and ff_hot on the leaves and -0.024, -0.059 and -0.008 on the full macro
   (-0.040, -0.004 and -0.005 on the leaves before), inside the 0.1 count
   aimed at.

5. ``make crossings`` on this design, with the lag trim still at -11 LSB
   (folder ``build/crossings``, four runs at a time, 19 minutes), and the
   comparator at five more crossings with the passives at one end (a
   scratch configuration on the extracted leaves, folder ``build/i23/xcmp``).
   Worst value at each crossing:

   ======================  ========  ========  =======  ======  ==========  =====  ==========
   crossing                conv64    conv64    lowest   start-  comparator  noise  loop gain,
                           leaves    macro     vint V   up us   ns          uV     pm deg
   ======================  ========  ========  =======  ======  ==========  =====  ==========
   ff, 1.62 V, 85 C        0.28      0.28      0.530    3.65    73.8        35.9   75.5, 90.3
   ss, 1.98 V, -40 C       0.28      0.28      0.530    2.87    60.0        26.5   76.3, 92.2
   tt, passives low        0.28      0.28      0.413    3.09    58.8        26.8   76.6, 85.5
   tt, passives high       0.28      0.28      0.611    3.33    84.9        35.8   76.7, 95.3
   ss, 1.62 V, 85 C        0.28      0.28      0.532    4.03    65.5        35.8   76.1, 91.1
   ff, 1.98 V, -40 C       0.28      0.28      0.529    2.59    68.8        26.7   75.8, 90.2
   ss, 1.98 V, -40 C, RC+                                       71.0
   ss, 1.98 V, 85 C, RC+                                        89.9
   ss, 1.62 V, 85 C, RC+                                        80.9
   tt, 1.98 V, -40 C                                            64.5
   ff, 1.62 V, 85 C, RC-                                        63.3
   ======================  ========  ========  =======  ======  ==========  =====  ==========

   (RC+ and RC- are the passives high and low.) The highest vint was
   0.922 V and power 0.637 to 0.855 mW. With the string lengthened by 1.18
   at ss_cold and shortened to 0.870 at ff_hot the conversion error was
   0.28 counts at both, the lowest vint 0.647 and 0.313 V, the highest
   0.921 and 0.923 V, power 0.472 and 1.070 mW, and the loop 75.4 dB and
   98.0 deg, 76.7 dB and 89.9 deg. Every figure is inside its row. Noise
   rose by up to 2.6 uV against the crossings before the clamp, from the
   shorter band limit, and the comparator's step from vg - 0.5 mV now
   resolves in 18 to 31 ns at the crossings (24.1, 26.9 and 17.9 ns at tt,
   ss_cold and ff_hot in the CI run).

6. ``.ci/run`` on a clean clone (/work/clean beside the shared folder,
   HOME empty, CI=true, Debian's python3 first on the PATH) at commit "Drop
   the comparator row from the pending list" was green in 64 minutes, every
   configuration SIGNOFF PASS as a release with nothing pending (dsadc
   3801 s: rows 3157 s, faults 643 s; macro 338 s). The comparator row read
   69.97, 63.55 and 67.91 ns, noise 31.14, 32.14 and 29.45 uV, power
   0.727 mW at tt, offset_az 0.307 mV and offset_az_corners +0.425 and
   -0.125 mV, the same as the runs above. The untrimmed offset read
   -3.23 mV as |mean| + 3 sigma (mean -0.20 mV, sigma 1.01 mV) against 4 mV,
   on other draws than before, because the netlist gained devices. A first
   attempt at that run put /usr/bin ahead of the whole PATH, which found the
   older Icarus in /usr/bin and stopped at the sequence test ("break
   statements not supported"); the run above puts Debian's python3 alone
   ahead of the PATH.

7. Outside CI, on this design and the extracted leaves: offset_az on 30
   samples of seed 7 (``signoff sim signoff/dsadc.toml offset_az --corner
   tt --seed 7``) gave a mean of +0.002 mV and a sigma of 0.088 mV
   (0.265 mV, words -16 to +12), against 0.380 mV before the clamp on
   other draws. The product mode's trimmed offset on five samples of seed
   1 (a scratch configuration whose one row samples the offset1024 bench,
   folder ``build/i23/o1024_5``, about 70 minutes at two samples at a
   time) gave +0.421, +0.027, +0.163 and +0.094 mV (words -3, +22, -3 and
   -12; mean +0.176 mV, sigma 0.172 mV) with gain errors of +0.19, -0.16,
   +0.15 and +0.11 %. Sample 1 decided 1.18 clocks after its
   preamplifier's output crossed zero at +100 mV, so its figure holds its
   latch's own offset, which the bench's continuous count cannot tell from
   the converter's. Sample 5 (word -4) gave no figure: at +400 mV its
   deck found no zero crossing of the preamplifier's output before the
   deciding edge ("measure tpre when: out of interval"), the same limit of
   the bench as in trimmed offset entry 10. It stays a listed miss of this
   run. The codes at +100 and +400 mV were 205 and 820 in samples 1, 3, 4
   and 5, and 204 and 818 in sample 2.

8. The 1024-count codes no longer round to the nearest integer: with a lag
   of 27 ns at tt instead of about half a clock, the continuous counts sit
   0.22 to 0.29 count below the analog run-down (CI run). A lag trim in
   that mode, as LAG_TRIM_64 is in the other, would move the plates by one
   LSB (0.196 count) and restore the rounding, but it was not built. With
   AZ = 0 the quarter count is 0.12 mV against an untrimmed offset sigma
   of 1.01 mV, and with AZ = 1 the trimmed offset reads +0.0175 mV with the
   shortfall included, where one LSB more would give about -0.08 mV (worked
   from the model's trim step, not simulated).

Noise at 85 C with the corner's own passives (noise_hot)
--------------------------------------------------------

The noise_hot row (signoff/dsadc.toml) runs the noise estimate at 85 C and
at 1.62 and 1.98 V, at each corner with its own process and passives, so ss
meets its high R and C hot. make crossings runs the same cases, with the
comparator bench, into ``build/crossings/hot``.

1. On the design of the last CI run the row failed (``signoff sim
   signoff/dsadc.toml noise --corner tt,ss_cold,ff_hot --at temp=85 --at
   vdd=1.62,1.98``, extracted leaves): 41.29 uV at ss, 1.62 V, 85 C with R
   and C high against 40 uV, and 38.92 uV at 1.98 V; tt and ff gave 29.45 to
   35.74 uV. On the schematic (``--schematic``) the two ss cases read 42.75
   and 40.09 uV. Of the four terms only the comparator's moved: 31.67 uV on
   the schematic, k = 1.676 times a preamplifier term of 16.43 uV and a
   latch term of 414 uV over a gain of 44.4.

2. Cause, from a scratch deck of the comparator noise bench at that case
   with ngspice's integrated noise of each device (folder ``build/i27``,
   schematic): the pair gave 57 % of the preamplifier output's noise power,
   the preamplifier's bias diode 12.6 %, the loads 10.6 %, the reference
   about 7 % and the op-amp about 5 %. With ideal sources on vint and vg the
   same preamplifier gave 14.15 uV, a flat 4.17 nV/rtHz at the input up to a
   7.2 MHz pole, and the diode and reference gave nothing. Their noise
   reached the output through the circuit: the tail node moves with the tail
   current, the pair's 1.8 pF of gate a side ties it to vg, and vg is held
   only loosely by the integrator above its loop bandwidth, so a common-mode
   current became a differential input. The rest is the pair's thermal
   noise over the band limit: at a given recovery time, set by the pole, only
   the pair's gm lowers it, and the latch term falls with the gain.

3. Changes tried on a scratch configuration with the schematic leaves
   (``build/i27``), noise at ss, 85 C, R and C high, 1.62 V, and the
   comparator row at that case and at 1.98 V, against 42.75 uV and 68.8 and
   80.3 ns before:

   ===================================================  =======  ============
   Change                                               noise    comparator
   ===================================================  =======  ============
   5 pF on the tail gates                               41.16 uV
   20 pF on the tail gates                              40.97 uV
   5 pF, pair L = 0.75 um                               39.49 uV 75.2, 83.4 ns
   5 pF, pair L = 1 um, band limit 14.5 um              39.61 uV 74.0, 78.4 ns
   5 pF, pair L = 1 um, full band limit                 38.92 uV 83.9, 88.4 ns
   5 pF, pair 480/1 um, band limit 13.6 um              40.92 uV 64.0, 68.3 ns
   5 pF, pair L = 1.5 um, band limit 13.6 um            39.42 uV 79.0, 80.4 ns
   pair L = 1 um, 100 kohm and 5 pF filter on the tail  39.28 uV
   pair L = 1 um, tail 10 % wider, full band limit      38.99 uV 74.0, 78.4 ns
   clamp follower 1 um or its bias 8 times wider                 gain 15 to 17
   ===================================================  =======  ============

   A longer pair lowers the output conductance that its own drains set at
   0.5 um and 0.36 V of drain voltage, so the gain rises at 1.62 V far more
   than at 1.98 V, where the comparator is slowest; the band limit can then
   shrink for the same worst recovery. The tail 10 % wider read 0.793 mW at
   tt (conv64 bench, schematic) against the 0.8 mW row, so it was left out.
   The RC filter gave 0.3 uV more than the capacitor alone, but with it the
   noise bench's rundown deck found no operating point at ss_cold: with the
   drawn filter ngspice stopped with "Transient op failed", and with the
   ideal one, as with loads 70 um wide, it stayed in the transient operating
   point for over 15 minutes until it was stopped. Both were left out,
   because a bench that cannot run fails its row. The capacitors in this
   table were ideal; an nfet gate capacitor of the same size gave 39.63 uV
   where the ideal one gave 39.61 uV. A tighter clamp recovers faster but
   conducts near balance at ss and -40 C, where it cut the gain to 15 to 17.
   The latch's integration capacitors at 4.5 and 5 um gave 39.33 and
   39.07 uV with the last design, at 5.76 and 6.53 ns of latch decision at
   ss_cold on the schematic against 5.07 ns (7.55 ns extracted, 10 ns row);
   they were left out, so that the latch and its kickback stay as they are.

4. Fix (one attempt): the pair at L = 1 um (sixteen 60/1 units a side,
   960 um2 a side), the band limit at 14.5 um units (about 0.85 pF a side)
   and a 5 pF nfet gate capacitor (four 20/8 fingers) on the tail gates,
   drawn at the left of the preamplifier between the band-limit capacitors
   and the loads. The preamplifier passed DRC, LVS and its gain row on its
   first drawing with the capacitor's gate landing moved off the tap ring
   (the first draft shorted ib to vssa through the ring's met1). It is now
   18320 um2 (13228 before) and the macro 401.62 um wide (365.62 before),
   the pair row 36 um longer. On the extracted leaves (``signoff sim
   signoff/dsadc.toml noise comparator``): noise_hot at most 38.71 uV (ss,
   1.62 V, 85 C; 37.71 uV at 1.98 V); noise 30.13, 31.15 and 28.55 uV at tt,
   ss_cold and ff_hot; the comparator 79.24, 67.57 and 68.03 ns, and at the
   hot cases 68.0 to 95.07 ns, the slowest ss at 1.98 V and 85 C with R and
   C high; the preamplifier's gain 61.5, 50.8, 63.5 and 56.7 at tt, ss_cold,
   ff_hot and ss at 1.62 V and 85 C (``signoff run signoff/preamp.toml``).

5. The pair's higher output resistance lengthened the comparator's lag in
   the 64-count run-down from 13.4 to 16.75 ns at tt, and in the 1024-count
   run-down from 27.2 to 31.2 ns (model bench at tt, extracted leaves). With
   LAG_TRIM_64 at -10 the nominal trimmed offset (``offset_az --samples 0``)
   read -0.325, +0.175 and -0.375 mV at tt, ss_cold and ff_hot, which with
   the sigma of the last CI run would take the offset_az row past 0.5 mV.
   At -12 it read -0.125, +0.475 and -0.225 mV; -13 would put ss_cold, which
   moves 0.15 mV a step, past 0.5 mV. LAG_TRIM_64 is now -12.

6. The 1 um pair raised the latch's kick on cint at ss_cold. The kickback
   bench (``signoff sim signoff/dsadc.toml kickback``, extracted leaves)
   gives -0.044, -0.223 and +0.012 count at tt, ss_cold and ff_hot against
   -0.017, -0.057 and -0.004 before, and the full macro extraction
   (``signoff sim signoff/macro.toml kickback``) -0.064, -0.251 and -0.003
   against -0.024, -0.059 and -0.008; the project's target of 0.1 count is
   missed at ss_cold. On the schematic leaves the bench gave -0.012 at
   ss_cold, as the design before (-0.014). Scratch runs at ss_cold with
   edited copies of the extracted preamplifier (``cell.extracted`` in a
   scratch configuration, folder ``build/i27``) put it on the pair's length
   alone: the old drawing with the pair at 1 um gave -0.227, with only the
   bypass capacitor -0.049 and with only the smaller band limit -0.055;
   removing every gate-to-output wiring capacitance of the new drawing
   left -0.214. In that run-down the vg-side device carries the whole tail
   at 0.23 V of drain voltage and about 0.6 V of gate voltage at -40 C,
   near the edge of saturation, where the longer channel couples more of
   its drain's kick to its gate. A 1.8 or 3.3 pF capacitor on the tail
   node made it worse (-0.254, -0.296); loads 55 and 65 um wide, which
   lift the outputs, gave -0.185 and -0.154. A pair of 0.75 um (band limit
   14.5 um, drawn and extracted) gave -0.026, -0.135 and +0.004 count, the
   comparator at most 89.9 ns at the hot cases, and noise_hot 39.25 uV,
   but 40.2 uV on the schematic (scratch, ideal 5 pF), where the
   specification's noise row is set; at 15 um of band limit it gave
   39.02 uV and 94.9 ns. The 1 um pair was kept. The kick is a gain error
   in the 1024-count mode of -2.2e-4 at ss_cold, 0.23 count at full scale.

7. The wider macro moved the routing loads (extraction of the macro less
   the leaves' own, ``signoff extract``): vg 11.1, outp 4.9, outn 5.4,
   phi_rst 36.8, ib_preamp 18.7, phi_ref 49.8 and sel64 40.6 fF. The routed
   copy now carries 12 fF on vg, 6 fF on each output (and the comparator's
   estimated loads the same) and 40 fF on phi_rst. The kickback figures in
   entry 6 and the crossings in entry 8 ran with the loads before (10, 5
   and 35 fF); the noise_hot cases and the comparator at 85 C were
   repeated with the new loads and gave the same figures to 0.01 uV and
   0.01 ns.

8. Crossings on this design (``make crossings``, extracted leaves,
   LAG_TRIM_64 at -12): conv64 code error 0.28 counts everywhere, lowest
   vint 0.415 V (passives low), highest 0.921 V, power 0.637 to 0.855 mW,
   loop gain at least 75.4 dB and phase margin at least 81.6 deg, start-up
   at most 4.01 us, the comparator at most 89.8 ns (tt with passives high)
   and noise at most 34.7 uV (tt with passives high). The scaled strings
   gave 0.28 counts, lowest vint 0.648 and 0.315 V, power 0.472 and
   1.069 mW. The noise_hot cases (``build/crossings/hot``) gave 28.55 to
   38.71 uV, and the comparator there 68.0 to 95.1 ns, the slowest ss at
   1.98 V and 85 C with R and C high.

9. ``.ci/run`` on a clean clone (/work/clean beside the shared folder, HOME
   empty, CI=true, Debian's python3 first on the PATH) at commit "Lengthen
   the preamplifier's pair to 1 um" was green in 80 minutes, every
   configuration SIGNOFF PASS as a release with nothing pending (dsadc
   4673 s: rows 3949 s, faults 724 s; macro 385 s). For its first quarter
   hour the kickback runs of entry 6 shared the machine with it. noise_hot
   read 33.62 and 32.93 uV at tt, 38.70 and 37.71 uV at ss with R and C
   high, 29.04 and 28.55 uV at ff with R and C low (1.62 and 1.98 V); noise
   30.13, 31.15 and 28.55 uV; the comparator 79.24, 67.39 and 68.05 ns;
   power 0.727 mW at tt; the untrimmed offset -2.52 mV as |mean| + 3 sigma
   (mean -0.14, sigma 0.79 mV); offset_az 0.274 mV (mean -0.002, sigma
   0.091 mV) and offset_az_corners +0.475 and -0.225 mV; offset_1024_az
   +0.0063 mV; az_word 0, 0 and 2; the op-amp's phase margin with the
   larger comparator load 87.1, 91.9 and 82.5 deg (90.8, 95.2 and 86.5
   before); the preamplifier's gain 61.5, 50.8, 63.5 and 56.7.

10. Outside CI, on this design and the extracted leaves: offset_az on 30
    samples of seed 7 (``signoff sim signoff/dsadc.toml offset_az --corner
    tt --seed 7``) gave a mean of -0.007 mV and a sigma of 0.064 mV
    (0.198 mV, words -8 to +18), and the nominal part at tt (``--samples
    0``) -0.125 mV. The 1024-count mode over mismatch (entry 7 of the
    comparator recovery section) was not run again.

The comparator's noise referred at the decision (noise_hot at ss, 85 C)
-----------------------------------------------------------------------

The noise estimate refers the comparator's noise, the reset kT/C and the
integrator's term to the input through k = R·C/T1. Attempts are counted
from the 1 um pair of the section above, the first.

1. The fault. benches/noise.py took C from a deck that holds the integrator
   alone. At the decision the preamplifier is in its linear range and its
   input, mostly the Miller charge of the pair's gate-to-drain capacitance
   at the full gain, lies across the integrating capacitor, so the run-down
   ramp that a noise voltage shifts is slower than the array's. The bench now
   holds vg, drives vint and reads the capacitance from vint to vg with the
   comparator and its bias attached as in the macro and balanced
   (``decision.sp``), and uses it for k, the reset kT/C and the integrator's
   term; a unit test (tests/test_noise.py) reads 57 pF from stand-ins of
   50 pF of array and 7 pF of comparator, 2 pF of them Miller charge. On the
   uncascoded preamplifier it read 71.15 and 71.61 pF at ss, 85 C with R and
   C high (1.62 and 1.98 V, extracted leaves, 60.69 pF of array), k 2.044
   and 2.057, and noise_hot 42.38 and 41.28 uV against 40 uV; the schematic
   gave 43.10 and 41.89 uV, and tt 33.06 uV, over the stretch goal of 33.
   Shorting the preamplifier's outputs in a deck of its own (ss, 1.62 V,
   85 C, schematic) cut its 8.89 pF to 1.53 pF, so 7.4 pF was Miller charge.

2. Second attempt: cascodes on the pair. In scratch decks (``build/i31``,
   schematic, preamplifier with the latch as load) two 60/0.5 lvt cascodes
   a side cut the preamplifier's input at balance to 2.5 to 3.3 pF over the
   corners. The first cascode bias, an lvt pfet follower from the
   common-mode tap, let vcas fall with the follower's threshold at 85 C
   (0.96 V at ff, 1.62 V, with the pair's drains 0.03 V above the tail);
   a long lvt diode on the tail, fed from a copy of the loads, tracks the
   pair's source and holds the pair's drains 0.10 to 0.20 V above the
   tail. Four cascode units of the pair's 1 um length made the 64-count
   pole 10 to 30 ns over the corners (14 ns at tt, against 8.9 ns
   uncascoded), so they are 0.5 um. The cascodes lift the
   gain to 140 to 220, and with it the pole in 64-count mode, so the
   common-mode resistors and the band limit were chosen together, on the
   noise at ss, 85 C (both supplies) and the comparator at ss, 1.98 V, 85 C,
   against 43.10 uV and 78.4 ns for the uncascoded preamplifier:

   ===============================  ======  ========  ==========
   resistors a side, band limit     gain    noise     comparator
   ===============================  ======  ========  ==========
   2 x 55 um, 12 um units           130     37.55 uV  63.6 ns
   2 x 55 um, 14 um units           130     36.09 uV  83.2 ns
   3 x 55 um, 10 um units           166     37.57 uV  53.7 ns
   3 x 55 um, 11.5 um units         166     36.31 uV  68.7 ns
   3 x 55 um, 12.5 um units         166     35.61 uV  78.5 ns
   ===============================  ======  ========  ==========

   (gain at ss, 1.62 V, 85 C; noise the worse supply.) Three segments with
   11.5 um units were kept, drawn as four 41.25 um segments a side so that
   the resistors keep their common centroid; at tt they gave 28.88 uV.

3. The latch's kick through vcas. On the cascoded schematic the kickback
   bench read +0.109, +0.176 and +0.003 count at tt, ss_cold and ff_hot
   (the uncascoded one +0.011 and -0.016 at tt and ss_cold), and the
   extracted leaves -0.027, -0.309 and +0.346. A clock kick on the outputs
   reaches vcas through the cascodes' gate-to-drain capacitance, moves both
   pair drains together, and the pair's gate-to-drain capacitance carries
   it to vg. With about 2.7 pF from vcas to vssa the schematic read -0.001,
   +0.018 and +0.004, and with it to the tail -0.023, +0.021 and -0.004.
   The drawn design has 1.4 pF to vssa and twice the bias current (pfet
   1/2, diode 1/4): +0.022, -0.007 and +0.010 on the schematic. On the
   extracted leaves the kickback bench ran past its 15 minutes, beside
   other runs, at every corner, so no extracted figure was taken.

4. The lag trim. With the cascodes the 64-count lag is shorter (pole 8.4
   against 8.9 ns at tt, 8.7 against 9.3 ns at ss_cold) and spreads a little
   more over the corners (scratch decks, schematic): the nominal part's
   trimmed 64-count offset read
   +0.525 and -0.275 mV at ss_cold and ff_hot and +0.025 mV at tt with
   LAG_TRIM_64 at -12 (extracted leaves, ``signoff sim signoff/dsadc.toml
   offset_az --samples 0``, and a scratch row at tt), where the uncascoded
   design gave +0.475 and -0.225 mV. -13 moved them the wrong way (+0.675,
   -0.225 and +0.125 mV); -11 gave +0.375, -0.375 and -0.075 mV and was kept.

5. Routing loads of the wider macro (``signoff extract`` of the macro less
   the extracted leaves' own, on each net): vg 11.8, outp 5.3, outn 5.7,
   phi_rst 36.7, ib_preamp 18.6, phi_ref 49.3 and sel64 40.1 fF, each within
   the routed copy's 12, 6, 6, 40, 25, 60 and 50 fF.

6. With the kickback bench's limit raised to 45 minutes in a scratch
   configuration (``build/i31/s.toml``), the extracted leaves of the drawn
   design gave -0.011 count at ss_cold beside the CI run of entry 7. The
   runs at tt and ff_hot were stopped after 17 minutes to leave the cores
   to CI, so at those corners only the schematic figures of entry 3 stand.

7. ``make crossings``' last line, the noise_hot cases with the comparator,
   ran again on this design (``build/crossings/hot``, extracted leaves):
   noise 31.74 and 31.43 uV at tt, 35.95 and 35.47 uV at ss with R and C
   high and 28.00 and 27.77 uV at ff with R and C low (1.62 and 1.98 V,
   85 C); the comparator 57.98 to 84.62 ns, the slowest ss at 1.98 V. The
   other crossings were not run again on this design.

8. ``.ci/run`` on a clean clone (/work/clean, HOME empty, CI=true, Debian's
   python3 first on the PATH) at commit "Cascode the preamplifier's pair"
   was not green. The integrator, preamp, latch and bias configurations
   passed (preamp_gain 181.3, 141.7, 168.7 and 161.3; loop_pm at least
   82.1 deg). The macro's conversion row ran past its 15-minute limit at all
   three corners (SIGNOFF FAIL after 963 s), and in the dsadc configuration
   the 64-count conversions on the leaves were cut at their 10 minutes
   too. For its first hour the machine also carried runs outside CI: the
   noise_hot crossings (five cores, its first six minutes), kickback runs
   (one to two cores) and the waveform run, and later two conv64 timing
   runs. A 64-count conversion on the schematic, run beside CI on the
   uncascoded and on the cascoded preamplifier, passed 10 minutes in both
   cases (7.4 and 7.1 minutes of CPU), and the first 12 of the 90 us of
   the full-macro conversion took 85 s of CPU with or without the vcas
   bypass. The limits are now 20 minutes (signoff/dsadc.toml) and 40
   minutes (signoff/macro.toml). Of the dsadc rows, these had finished
   when this was written: noise 28.62, 29.41 and 27.77 uV (k 1.43, 1.846
   and 1.08; 57.24, 64.23 and 50.87 pF at the decision), noise_hot 31.74 and
   31.43, 35.95 and 35.47, 28.00 and 27.77 uV, the comparator 69.06, 57.36
   and 57.98 ns, the untrimmed offset +2.533 mV as |mean| + 3 sigma (mean
   +0.14, sigma 0.80 mV), startup 3.23, 5.91 and 2.22 us, the op-amp's gain
   at least 75.4 dB and phase margin 85.2, 88.9 and 81.2 deg, logic 0
   failures and vg_coupling 0.5745 fF. CI has still to run whole on this
   design on a machine that carries nothing else.

9. After that run was stopped (before its conv1024, offset1024, conv64_az,
   offset_az, model and fault runs had finished), the macro's configuration
   alone (``signoff run signoff/macro.toml``, with the 40-minute limit) was
   SIGNOFF PASS: macro_conversion 0.28 counts at tt, ss_cold and ff_hot,
   macro_coupling 0.5745 fF, its conversion at tt taking 15 minutes. Beside
   it, ``signoff sim signoff/dsadc.toml conv64`` on the extracted leaves met
   its rows in 19 minutes: code error 0.28 counts at every corner, lowest
   vint 0.413 V (ff_hot), highest 0.919 V, power 0.726 mW at tt (0.472 and
   1.068 mW at ss_cold and ff_hot). The leaves' limit is now 30 minutes.


CI time on the cascoded design
------------------------------

1. The CI run of the cascoded design (commit "Drop the cascode unit's
   unused bounding box") did not finish within CI's 7200 s: the macro's
   configuration took 1206 s, and the dsadc configuration had not ended.
   The last green CI run, on the uncascoded design, took 4736 s.

2. What slowed it, measured on this machine with one ngspice a run:
   a 64-count conversion at tt on the extracted leaves (the conv64 deck run
   by hand, alone) took 416 s on the uncascoded design and 441 s on the
   cascoded one; one offset sample at tt (two samples a design side by
   side, four runs in all) 566 and 590 s; the full macro's conversion at tt
   (two runs) 579 and 616 s. The cascodes cost about 6 %, so the CI run
   was near its limit before them. The first 12 us of the conversion took
   54 s alone, 82 s each with four copies running and 106 s each with
   eight, so eight runs give about four times the work of one.

3. With the preamplifier's schematic in place of its extraction, the same
   12 us took 32 s instead of 60 s at the same number of iterations (20397
   and 20278): Magic extracts every finger as a transistor of its own, 227
   in the preamplifier (128 in the pair) against 60 instances in the
   schematic. Fix: ``make netlists`` extracts each leaf with ``signoff
   extract`` and scripts/merge_parallel.py merges the transistors that share
   all four nets and every size (drain and source put in order) into one
   instance with ``m = N`` and ``mult = N``, so that the kit's mismatch term
   is divided by sqrt(N) as for N fingers; the dsadc configuration simulates
   these netlists (``extracted``), which sign-off matches to the schematic
   and to its own extraction's capacitance. The preamplifier holds 40
   instances, the whole leaves 160 against 397. The conversion alone then
   took 212 s against 436 s, with the same codes, 0.53084 and 0.91839 V of
   swing and 0.72646 mW (0.726461 against 0.726463 mW); the comparator row
   read 69.056 ns and the start-up 3.2255 us, as before. A mismatch sample
   now draws one value for each merged instance, so the samples are other
   draws than before, of the same spread. The macro's configuration still
   simulates Magic's full extraction, unmerged.

4. Not kept: a clock without breakpoints (a tanh of a sine, same edges)
   with a 20 ns step ceiling cut the 12 us to 2838 timepoints from 7596,
   but only to 14418 iterations from 20278 (43 against 64 s), and would
   have changed every bench's stimulus.

5. ``.ci/run`` on a clean clone at commit "Simulate the leaves in the
   dsadc configuration as Magic's extraction with their parallel
   transistors merged" was green in 96 minutes (5753 s), every
   configuration SIGNOFF PASS as a release with nothing pending (dsadc
   5628 s with its faults 701 s, macro 1029 s). The offset samples took
   about 6 minutes each beside other runs, and the trimmed-offset samples 6
   to 8, but the 1024-count conversions at +400 mV took 36 to 37 minutes
   against their 40-minute limit and the offset1024 bench 42 minutes
   against 60: they run at reltol 1e-4, while about ten runs shared the
   eight cores. Their limits are now 60 and 80 minutes. The rows that the merge changed:
   the untrimmed offset 2.063 mV as |mean| + 3 sigma (mean -0.104, sigma
   0.653 mV), offset_az 0.351 mV (mean -0.192, sigma 0.053 mV, words -14
   to +11), since a sample now draws other values; offset_az_corners
   +0.425 and -0.375 mV, where Magic's unmerged extraction gave +0.375
   and -0.375 mV, one step of the bisection at ss_cold. noise_hot read
   31.74 and 31.43, 35.95 and 35.47, 28.00 and 27.77 uV, and the
   comparator 69.06, 57.34 and 58.02 ns, as on the unmerged leaves.

Start-up of the cascode bias (startup_preamp, powerup_conversion, powerup_swing)
--------------------------------------------------------------------------------

Three rows of the project's own hold the whole macro's start-up.
startup_preamp reads, in the start-up bench, the time after the supply ramp
(1 and 100 us) until the preamplifier's supply current stays within 1 % of
its value at the operating point that ngspice finds with a steady supply;
the latch is its load, idle and in reset, beside the reference and the
integrator held in reset. powerup_conversion and powerup_swing come from
the powerup bench: VDDA and VDDD ramp from 0 V in 1 us with no initial
condition, AGND and VREFN come from 50 ohm with 1 nF, VIN = AGND + 250 mV
through 150 ohm, RST_N is released 0.22 us before START, and START comes
10.4 us after the ramp ends, in 64-count mode with AZ = 0. A conversion
that gives no EOC prints no code and fails the row. Attempts are counted
for startup_preamp.

1. The fault. On the cascoded design (commit "Give the figures of the
   green CI run on the cascoded design"), the powerup bench gave no EOC at
   tt and ss_cold on the extracted leaves (code 32 at ff_hot), and
   startup_preamp read 40 us, the end of the run, at tt and ss_cold after
   the 1 us ramp and at ss_cold after the 100 us ramp (schematic): the
   preamplifier drew 0.18 uA at tt and 1 nA at ss_cold 40 us after the ramp
   against 327 and 238 uA at the operating point. Cause: vcas came from a
   pfet that copied one load at 1/86, and the loads carry only what the
   cascodes pass, so the loop could rest with no current anywhere while
   ib_preamp flowed into the bias diode alone. No bench had powered the
   macro up and then converted: the start-up bench read only the
   reference's currents, and every conversion bench starts from the
   operating point, where ngspice finds the biased state.

2. First fix: an nfet copy of the bias diode at 1/5 (0.8/2) feeds an lvt
   pfet diode, which the bias pfet mirrors 1:1 into vcas, so that vcas no
   longer depends on the loads. startup_preamp read 3.73, 6.91 and 2.35 us
   after the 1 us ramp at tt, ss_cold and ff_hot, and the powerup bench
   gave code 32 at all three corners (extracted leaves). But the noise
   estimate at ss, 85 C with R and C high rose from 35.95 to 36.38 uV
   (1.62 V, extracted leaves), and on the schematic from 36.29 to 36.72 uV,
   with the integrator's term 4.71 against 5.28 uV and the gain 165.6
   against 162.5. On the schematic a 0.75/2 copy gave 36.95 uV and a gain
   of 160, a 3/8 copy 36.24 uV and 166.2, and a 3/8 copy with 2/4 pfets
   36.23 uV and 166.3. So the small copy was the cause, through its noise on
   vcas, which the pair's gate-to-drain capacitance carries to vg, and
   through a current above its ratio; which of its noise terms dominates
   was not separated.

3. Kept: the 3/8 copy (3/16 of the bias diode, about 1.9 uA at tt, as the
   loads' copy gave) with the 1/2 pfets, drawn past the cascode diode in
   the tail's ring, with the pfet diode beside the bias pfet in its n-well.
   On the extracted leaves: startup_preamp 3.56, 6.33 and 2.39 us after the
   1 us ramp and 0 after the 100 us ramp (reference 3.22, 5.89 and 2.23
   us); the powerup bench code 32 at tt, ss_cold and ff_hot, with vint at
   most 0.9177, 0.9174 and 0.9184 V; noise_hot at ss 35.91 and 35.45 uV
   (1.62 and 1.98 V); offset_az_corners +0.375 and -0.375 mV; the
   comparator 65.38, 57.40 and 57.98 ns, where it read 69.06, 57.34 and
   58.02 ns (why tt is faster was not looked into). The cold crossings, on
   Magic's unmerged extraction (``signoff sim crossings/crossings.toml
   powerup startup``), gave startup_preamp 3.99, 5.35, 6.65 and 5.01 us
   after the 1 us ramp (reference 3.63, 4.95, 6.25 and 4.63 us) at tt,
   1.8 V and at ff, sf and fs, 1.62 V, all at -40 C, and the power-up code
   32 at each, with vint at most 0.9169 to 0.9184 V. The planted fault
   cascode_bias_from_loads puts the bias pfet's gate back on cm in the
   schematic and the drawing; on the first fix its startup_preamp read
   32.7 us at tt and 40 us at ss_cold.

4. ``.ci/run`` on a clean clone at commit "Feed the cascode bias from a copy
   of the reference current" took 6061 s and was not green: bias,
   integrator, latch, preamp and macro were SIGNOFF PASS as releases, and
   in dsadc every row was met and all five faults, the new one included,
   were caught, but the flow bench passed its 10-minute time-out beside
   the other runs (routing took 428 s), so the three flow rows gave no
   value. The flow bench's time-out is now 30 minutes. That run read
   startup_preamp 3.56, 6.33 and 2.39 us, the powerup code 32 at every
   corner with vint at most 0.9184 V, noise_hot 31.74, 35.91 and 28.02 uV,
   the comparator 65.38, 57.40 and 57.98 ns, offset_az 0.298 mV as |mean|
   + 3 sigma and offset_az_corners +0.375 and -0.375 mV.
