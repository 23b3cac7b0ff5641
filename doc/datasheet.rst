dsadc datasheet
===============

dsadc is a 10-bit dual-slope integrating analog-to-digital converter macro for
a SKY130 microcontroller. It converts slow sensor and battery channels between
AGND and AGND + 0.5 V. An inverting integrator with its virtual ground at AGND
integrates VIN − AGND for exactly N1 clock periods (run-up), then integrates
VREFN − AGND = −0.5 V until a comparator sees the capacitor voltage return to
zero (run-down). The controller counts the run-down clocks, so the code is
N1·(VIN − AGND)/0.5 V. The code is a ratio of two times, so the string
resistance and the capacitor drop out of it. MODE selects N1 = 1024 (0.488 mV
a count) or N1 = 64 (7.81 mV a count).

Block diagram
-------------

::

              phi_in                      sel64
   VIN  ──[tgate]──┐                       ┌──[tgate]──┐
              phi_ref                      │           │
   VREFN ─[tgate]──┤                       │           │
              phi_az                       │           │
   AGND ──[tgate]──┴─ nin ─[seg 1]─ tap ───┴─[seg 2..16]┴── vg ──┬──||── cint 52 pF ──┐
                                                                 ├─[tgate] phi_rst ───┤
   trim_plate[5:0] ─ drivers (AGND or VREFN) ─ 8 fF·2^i ──────────┤             vint ──┤
   AGND ───────────────────────────── (+) opamp (−) ── vg        │                    │
                                              out ─────────────────────────── vint ───┘
                  preamp (+) vint, (−) vg, output clamp ── latch (StrongARM, SR reset by phi_rst) ── cmp
   bias (weak-inversion beta multiplier with start-up) ── op-amp and preamp
   controller: RST_N START MODE AZ CLK cmp → phi_rst phi_in phi_ref phi_az sel64 cmp_en
               trim_plate[5:0] CODE TRIM BUSY EOC

The integrator is a two-stage Miller op-amp with an nfet_01v8_lvt input pair, a
2.56 MΩ res_xhigh_po string of sixteen segments and a 52 pF cap_mim_m3_1
array. In 64-count mode a switch at the virtual ground shorts fifteen segments,
so RC is the same multiple of the integration time in both modes. The
comparator is a band-limited lvt preamplifier on vint and vg into a
StrongARM latch that is clocked only during run-down. Because it compares
the capacitor's own two plates, the op-amp's offset enters the code once and
its wideband noise cancels. Two lvt cascodes a side hold the input pair's
drains still, so the pair's gate-to-drain capacitance is not multiplied by
the preamplifier's gain of 140 to 180: at the decision the preamplifier adds
about 3 pF across the integrating capacitor (noise bench, extracted leaves),
where an uncascoded pair of the same size added 10 to 11 pF. Their gates sit
on a long lvt diode on the tail, fed from a copy of the reference current,
so that the preamplifier cannot rest without current after power-up, and
bypassed by 1.4 pF, so that the latch's clock kick does not reach vg through
them. The
preamplifier's output pole, 25 to 42 ns over the corners and 35 ns at tt
(scratch AC decks on the schematic preamplifier with the latch as load), sets
the comparator's noise bandwidth in 1024-count mode, where the latch is read
at each rising edge. It lags the ramp there by 43.8 ns at tt (model bench,
extracted leaves), a little short of the half clock at which the count
rounds, so the codes sit up to a sixth of a count below the nearest integer.
A 5 pF gate capacitor on the preamplifier's tail gates
keeps the bias diode's and the reference's noise, which the pair's gate
capacitance would carry onto vg, out of that band. In 64-count mode a nand
of sel64 and phi_ref switches the pole's capacitors out during run-down, and
the VREFN switch closes half a clock late, so the count rounds. An output
clamp in the preamplifier, an lvt nfet across the outputs for each polarity
whose gate a pfet follower lifts above its drain-side output, holds the
outputs 0.25 to 0.52 V apart at tt, ss_cold and ff_hot with 100 mV of
overdrive (a scratch DC deck on the schematic preamplifier with the latch as
load) while the run-down overdrives it, so the pole has little to bring back
when the input crosses. What the latch's clock leaves on the integrating
capacitor is a gain error in 1024-count mode of −1.1e-5 at ss_cold on the
extracted leaves, and of at most 2.2e-5 at tt and ff_hot on the schematic
(kickback bench, no row, ``signoff sim`` runs on commit "Cascode the
preamplifier's pair"). In the auto-zero
mode a seventh switch shorts the string's input to AGND, and six binary
capacitors on vg (8 fF to 256 fF) add a trim charge at the start of each
integration.

The specification names a 40 pF capacitor, with which RC equals the
integration time (2.56 MΩ · 40 pF = 102.4 µs in the product mode). The design
uses 52 pF, so RC is 133 µs, 1.3 times the integration time in both modes,
and a full-scale run-up moves vint 0.5 V/1.3 below AGND instead of 0.5 V.
This is needed at ff_hot, where the string and the capacitor are both low:
with a 40 pF array (a scratch run of conv64 on the schematic integrator with
the other leaves extracted, folder ``build/cap40``), the lowest vint there
was 0.238 V, below the integrator's 0.25 V floor, where the 52 pF design
gives 0.413 V (CI run, swing_low row). The ratio costs noise, because the
comparator's noise and the reset kT/C are referred to the input multiplied
by RC/T1, where C is the capacitance from vint to vg at the decision: the
array with the balanced preamplifier's input across it. With an earlier
preamplifier, and C of the array alone, the noise bench gave 29.1 µV rms at
tt with the drawn array (extracted, 54.3 pF with its parasitics, k = 1.36),
of which 11.9 µV was reset noise and 16.7 µV the comparator's, against
26.4 µV, 10.2 µV and 12.9 µV with the 40 pF schematic array (k = 1.00),
from ``signoff sim`` runs of the noise bench in ``build/noise52`` and
``build/cap40/noise``. On this design the CI run gives 28.6 µV at tt, with
57.2 pF at the decision (k = 1.43), of which 12.2 µV is reset noise and
15.5 µV the comparator's.

Pins
----

========== ========= ====================== ==================================================
Pin        Direction Range                  Function
========== ========= ====================== ==================================================
VDDA, VSSA supply    1.62 to 1.98 V         analog supply
VDDD, VSSD supply    1.62 to 1.98 V         controller supply
VIN        input     AGND to AGND + 0.5 V   converted input
AGND       input     0.9 V                  virtual ground and zero of the transfer
VREFN      input     0.4 V                  run-down reference
CLK        input     10 MHz                 conversion clock
RST_N      input     active low             asynchronous reset, synchronous release
START      input     2 clocks or more       a rising edge starts a conversion
MODE       input     static                 0 selects 1024 counts, 1 selects 64
AZ         input     static                 1 selects the auto-zero mode
CODE[9:0]  output    0 to 1023              result, valid while EOC is high
TRIM[6:0]  output    ±63                    held trim word, bit 6 the sign (1 negative), 0 with AZ = 0
BUSY       output                           high from the synchronized START until the code is stored
EOC        output                           high from the end of a conversion until the next START
========== ========= ====================== ==================================================

Operating conditions
--------------------

=============================== ================================
Supply, VDDA and VDDD            1.62 to 1.98 V
Temperature                      −40 to 85 °C
Clock                            10 MHz
VIN source impedance             below 150 Ω
AGND and VREFN                   50 Ω sources, 1 nF at the pin
=============================== ================================

Electrical characteristics
--------------------------

The figures below come from ``.ci/run`` on a clean clone. The start-up and
power-up lines, the comparator, the offsets, the trim word and the noise at
85 °C come from the run of 2026-12-30 at the commit that feeds the cascode
bias from the reference current, in which every row was met but the
controller's flow bench ran past its time-out, so that configuration did not
end in SIGNOFF PASS; the other lines come from the run of 2026-12-27, on the
design before that change, where every configuration ended in SIGNOFF PASS
as a release with nothing pending. Every analog block is drawn and
extracted with capacitance only, and the leaves are simulated as Magic
extracts them with their parallel transistors merged into one instance
each. "Leaves" marks a figure from the extracted
blocks joined by the macro's routing as wire loads, "macro" one from the full
extraction of the drawn macro, routing included, "model" one from the Python
model built at the corner from the leaf netlists, and "RTL" or "flow" one
from the controller in Icarus or after the OpenROAD flow. Where a bench
prints several values at a corner, the worst is given. tt is 1.8 V and
27 °C; ss_cold is the slow corner at 1.62 V and −40 °C with high resistance
and capacitance; ff_hot is the fast corner at 1.98 V and 85 °C with low
resistance and capacitance. Every figure is taken with AZ = 0 unless its line
says AZ = 1.

============================================== =========== ========= ========= ========= =========
Characteristic                                 Limit       tt        ss_cold   ff_hot    From
============================================== =========== ========= ========= ========= =========
Code error, 64 counts, at +10, +250, +490 mV   ≤ 1.5       0.28      0.28      0.28      leaves
The same on the drawn macro                    ≤ 1.5       0.28      0.28      0.28      macro
The same with AZ = 1, after the calibration    ≤ 1.5       0.28      0.28      0.28      leaves
Trim word after the calibration, \|TRIM\|       ≤ 50        0         0         2         leaves
Trim word predicted by the model                           0         0         1         model
Code error, 1024 counts, at +100, +400 mV      ≤ 1.5       0.8       0.8       0.2       leaves
Offset, 1024 counts, AZ = 1, 0 to 1 transition ≤ 0.15 mV   −0.072                        leaves
Integrator output, lowest                      ≥ 0.25 V    0.531     0.613     0.413     leaves
Integrator output, highest                     ≤ 0.95 V    0.918     0.918     0.919     leaves
Analog power, 64-count conversion              ≤ 0.8 mW    0.727     0.472     1.068     leaves
Op-amp DC gain with its loads                  ≥ 60 dB     76.6      75.4      76.7      leaves
Integrator loop phase margin                   ≥ 55°       85.2      88.9      81.2      leaves
Offset, \|mean\| + 3σ, 30 samples              ≤ 4 mV      1.95                          leaves
The same with AZ = 1, 64 counts                ≤ 0.5 mV    0.30                          leaves
AZ = 1, 64 counts, nominal part                ≤ 0.5 mV              +0.375    −0.375    leaves
Input-referred noise, 1024 counts              ≤ 40 µV     28.6      29.4      27.8      leaves
The same at 85 °C, 1.62 and 1.98 V             ≤ 40 µV     31.7      35.9      28.0      leaves
Comparator, 0.5 mV after 100 mV overdrive      ≤ 100 ns    65.4      57.4      58.0      leaves
Reference start-up, 1 µs and 100 µs ramps      ≤ 10 µs     3.22, 0   5.89, 0   2.23, 0   leaves
Preamplifier start-up, 1 µs and 100 µs ramps   ≤ 10 µs     3.56, 0   6.33, 0   2.39, 0   leaves
Code error, 64 counts, 10.4 µs after power-up  ≤ 1.5       0         0         0         leaves
Integrator output, highest, after power-up     ≤ 0.95 V    0.918     0.917     0.918     leaves
Coupling to vg, any clock or control net       ≤ 2 fF      0.57                          macro
INL, 1024 counts, end-point                    ≤ 1 LSB     0.09      0.08      0.14      model
DNL, 1024 counts                               ≤ 0.5 LSB   0.033     0.030     0.012     model
Model against transistors, 64 counts           ≤ 1 count   0         0         0         model
Controller against the model                   0           0                             RTL
Unknown outputs after reset                    0           0                             RTL
Routing, DRC and antenna violations            0           0                             flow
Setup slack, slow corner, 5 % derate           ≥ 0 ns      27.8                          flow
Hold slack, fast corner, 5 % derate            ≥ 0 ns      0.148                         flow
============================================== =========== ========= ========= ========= =========

Power is specified at typical only. The offset samples had a mean of
−0.10 mV and a sigma of 0.65 mV without auto-zero, and −0.19 mV and
0.053 mV with it. The comparator line is the time from a step of vint − vg
from −100 mV to +0.5 mV, with the band limit in as in the 1024-count
run-down, to the latch's output at mid-supply, at the earliest clock phase
that decides right. From a step that starts 0.5 mV below the threshold the
same comparator resolves in 34.2, 36.5 and 27.9 ns. The noise figure is an
estimate from .noise, because ngspice devices are silent in transient: it
sums the string's 4kTR (added by hand, because the kit's res_xhigh_po body is
silent in .noise), the
integrator's noise under the conversion's sinc weighting, reset kT/C and the
comparator's noise referred through the preamplifier's gain, the last two
multiplied by RC/T1 with C taken at the decision. The stretch goal of 33 µV
at typical is met (28.6 µV). The line at 85 °C runs each corner's process
with its own passives, so ss meets its high R and C hot, at 1.62 and 1.98 V,
and gives the worse supply: 31.7 and 31.5 µV at tt, 35.9 and 35.5 µV at ss
with R and C high, and 28.0 and 27.8 µV at ff with R and C low (noise_hot
row of the CI run), each within 40 µV. The setup slack is that of phi_ref's
falling-edge copy, which has half a clock.

The model's INL is the end-point INL from its 1023 code edges; its best-fit
INL is 0.08, 0.10 and 0.15 LSB at tt, ss_cold and ff_hot.

In 1024-count mode with AZ = 0, conversions at +100 and +400 mV read 205 and
820 at tt and ss_cold and 205 and 819 at ff_hot (conversion_1024 row of the
CI run). The preamplifier lags the ramp there by 43.8, 44.1 and 32.3 ns
(model bench), a little short of the half clock at which the count rounds,
so the codes sit 0.05 to 0.07 count below the nearest integer at tt and
ss_cold and 0.17 count at ff_hot. The continuous count, the code less the
fraction of a clock by which the preamplifier's output crossed zero before
the deciding edge, plus half a count, gives the offset at the 0 to 1
transition from the line through both inputs: +0.026, +0.002 and +0.168 mV
at tt, ss_cold and ff_hot, with gain errors of +0.052, +0.093 and +0.049 %. A
positive offset means that the code steps late. With AZ = 1 the calibration
found word +1 at tt, and the offset was −0.077 mV with a gain error of
+0.052 % (offset_1024_az row of the CI run). One trim step refers to the
input as 105, 146 and 73 µV at tt, ss_cold and ff_hot (model), so the ±63
range covers ±6.6, ±9.2 and ±4.6 mV.

Trimmed offset
~~~~~~~~~~~~~~

With AZ = 1 the offset left after the calibration is given below, positive
when the code steps late. The 64-count figures are the 1 to 2 transition,
found to 0.05 mV by a bisection over 64-count conversions after one
calibration (offset_az bench), and the 1024-count figures the 0 to 1
transition from the continuous counts at +100 and +400 mV (offset1024
bench). The calibration takes 602 clocks (60.2 µs) in either mode.

=================================== =============== ================ ================ ==========
Trimmed offset, AZ = 1              tt              ss_cold          ff_hot           From
=================================== =============== ================ ================ ==========
64 counts, nominal part                             +0.425 mV        −0.375 mV        leaves
64 counts, model                    −0.317 mV       +0.077 mV        −0.438 mV        model
64 counts, 30 samples, seed 1       −0.192, 0.053                                     leaves
1024 counts, nominal part           −0.077 mV                                         leaves
1024 counts, model                  +0.018 mV       −0.043 mV        +0.084 mV        model
=================================== =============== ================ ================ ==========

Every line comes from the CI run. The sample line gives the mean and the
sigma in mV: |mean| + 3σ is 0.351 mV against 0.5 mV, with trim words from
−14 to +11. The 64-count lines on the leaves are the rows offset_az and
offset_az_corners, and the 1024-count one is the row offset_1024_az. The
64-count nominal part at tt, a second seed and the 1024-count mode over
mismatch were not run on this design. The offset1024 bench reads the offset
where the preamplifier's output crosses zero, not where the latch decides, so
a latch's own offset enters its figure but not the codes.

In 64-count mode the preamplifier's band limit is switched out during
run-down, so the comparator lags the ramp by only 12.4 to 14.9 ns over the
corners (model bench's comparator deck, extracted preamplifier), the VREFN
switch closes half a clock late, and the lag trim takes what is left of the
lag. The calibration's static decision sees neither lag, so the trimmed
offset moves with the corners by about 0.8 mV, because a trim step refers to
the input through the string and the array while the lag is set by the
clock. The 1024-count mode keeps its band limit, whose lag there is 0.005 mV
a ns.

Timing
------

A conversion takes N1 + N2 + 22 clocks from the START pin. In range that is at
most 150 clocks (15 µs) in 64-count mode and 2069 clocks (207 µs) in
1024-count mode. The sequence is:

========= ============ ============================================================
Phase     Length       What happens
========= ============ ============================================================
idle      until START  reset switch closed, vint = vg, CODE and EOC hold the last result
start     2 clocks     START synchronized, CODE and EOC cleared, BUSY set, MODE latched
reset     16 clocks    reset switch closed
hold      1 clock      all switches open
run-up    N1 clocks    VIN switch closed
gap       1 clock      all switches open
run-down  N2 clocks    VREFN switch closed, latch clocked, stops at the first crossed decision
done      1 clock      CODE stored, EOC set, BUSY cleared
========= ============ ============================================================

In 64-count mode the VREFN switch closes half a clock late, at the falling
edge in the middle of the first run-down clock, and opens with the others.
The comparator's lag is short in that mode, so the controller itself places
the latch's decisions half a clock after the crossing, which makes the count
round. The latch is still clocked from the first run-down edge, and CODE, EOC
and BUSY keep their timing.

::

   CLK    _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
   START  __|‾‾‾‾‾‾|_______ ... _________ ... _____________
   BUSY   _______|‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾|________
   EOC    ‾‾|______________ ... _________ ... ____|‾‾‾‾‾‾‾‾
   CODE   ==X 0 =========== ... ========= ... ====X result ==

CODE changes on the same clock edge as EOC rises, so sample it on a later edge
or on EOC's rising edge plus a setup margin.

With AZ = 1, the first conversion after RST_N, and the first after an AZ = 0
conversion, calibrates before its reset. Seven auto-zero cycles of 86 clocks
(602 clocks, 60.2 µs) run first, so that conversion takes N1 + N2 + 624 clocks
from the START pin, at most 75.2 µs in 64-count mode. Each cycle is:

========= ============ ============================================================
Phase     Length       What happens
========= ============ ============================================================
reset     16 clocks    reset switch closed, trim plates at rest, sel64 on
hold      1 clock      all switches open, the plates of the word under test move
auto-zero 64 clocks    phi_az closed: the string's input at AGND, 64-count string
quiet     4 clocks     all switches open, the preamplifier settles
evaluate  1 clock      one latch decision, read at the next edge
========= ============ ============================================================

The first cycle takes the sign, the next six the magnitude bits from 32 down
to 1. A bit is kept while the decision stays that of the first cycle, and a
negative word then takes one LSB more, so that the residual always lies on
the same side of the threshold. The word is then held, TRIM shows it with each CODE, and its plates move at the start
of every hold clock, in conversions of either mode. sel64 changes only while
the reset switch is closed.

In 64-count conversions the plates carry the held word plus a fixed lag trim
of −11 LSB (LAG_TRIM_64 in the controller), limited to ±63, which cancels the
comparator's short lag in that mode and the half step that the search leaves.
The trim is applied with AZ = 0 too, where the held word is 0. TRIM still
shows the held word, and the auto-zero cycles try their words without the lag
trim. The calibration itself is the same for both modes, so a change of MODE
needs no new calibration.

Application notes
-----------------

AGND and VREFN. Both are driven from outside the macro. The converter's gain
depends on VREFN − AGND, so both must be quiet and low in impedance over the
whole conversion. The benches use 50 Ω sources with 1 nF at each pin. The
string draws 0.2 µA from VREFN in 1024-count mode and 3.1 µA in 64-count mode,
so a 50 Ω source moves VREFN by at most 0.16 mV (a hand estimate from the
nominal string), which enters the code as a gain error of 3e-4.

VIN. The input switch and the string present about 2.56 MΩ (160 kΩ in
64-count mode) during run-up and nothing during the rest of the conversion.
Keep the source below 150 Ω, because its resistance adds to the string's in
run-up only.

MODE. MODE is latched when a conversion starts, so a change during a
conversion takes effect at the next one. 1024-count mode gives 0.488 mV a
count and the lowest noise; 64-count mode converts in at most 15 µs.

Out of range. An input below AGND gives code 0. An input above AGND + 0.5 V
clips at 1023 in 1024-count mode; in 64-count mode the count limit is 127,
which is reached near AGND + 1 V, so do not rely on 64-count codes above 64.
The integrator output must stay between 0.25 and 0.95 V, which holds for inputs
up to AGND + 0.5 V.

AZ. The auto-zero mode takes out the offset of op-amp and comparator that a
conversion of AGND sees, in steps of about 0.1 mV (0.096 mV at tt on the
extracted integrator) up to ±6.3 mV. The word is found once and held, so it
adds no noise from conversion to conversion. Temperature and supply drift
after the calibration are not tracked: to refresh the word, run one
conversion with AZ = 0, or pulse RST_N, and the next AZ = 1 conversion
calibrates again. AZ is read at START, so a change during a conversion takes
effect at the next one. While the word is held, its set plates rest at their
idle level between conversions even if AZ is low.

START and RST_N. After the supplies rise, wait 10 µs before the first
START. After a 1 µs supply ramp the current reference settles within
5.89 µs and the preamplifier's current within 6.33 µs (startup and
startup_preamp rows of the CI run, ss_cold), and a 64-count conversion
started 10.4 µs after both supplies ramp from 0 V in 1 µs reads code 32 at
AGND + 250 mV at tt, ss_cold and ff_hot, with the integrator output at most
0.9184 V (powerup rows of the CI run). A conversion started earlier is not
covered by any figure in this datasheet. START is edge-triggered and
ignored while BUSY is high. A START whose synchronized edge arrives after
BUSY falls starts the next conversion. A START held high while RST_N is
released starts a conversion, because the synchronizer sees a rising edge, so
hold START low through reset.

Curves
------

The curves are made by ``make plots`` (scripts/datasheet_plots.py) from the
model bench of the CI run above and from one run of the waveform bench at tt
(``signoff sim signoff/dsadc.toml waveform --corner tt``, extracted).

.. image:: transfer.png

The model's INL and DNL over the 1024-count transfer at each corner. The
largest DNL is the width of code 1, where the capacitor crosses before the
preamplifier has reached its full ramp lag. The end-point INL is a smooth bow
from the string's voltage coefficient, about 0.1 LSB at tt and ss_cold, and
0.15 LSB near code 800 at ff_hot.

.. image:: conversion.png

One 64-count conversion at AGND + 250 mV: the integrator output falls during
run-up and returns during run-down, the preamplifier outputs stay about
0.42 V apart, held by the preamplifier's output clamp, until vint nears vg,
then cross, and the latch's output cmp ends the run-down.

.. image:: noise.png

The four input-referred noise terms of the estimate at each corner.

.. image:: offsets.png

The input-referred offset of thirty mismatch samples at tt, untrimmed from
the locked offset row's 1024-count conversions (quantized to half a count)
and trimmed from the 1 to 2 transition of 64-count conversions after one
calibration, to 0.05 mV (``make offset-plot`` from the offset and offset_az
samples of the CI run).

Layout
------

The analog macro is 409.06 µm wide and 344.685 µm tall. The capacitor array
fills its upper left, with the string, the switches, the trim capacitors and
the op-amp under it and the current reference below the op-amp. The
preamplifier sits right of the array's lower edge, where vg and vint leave the
array side by side, and the latch sits under the preamplifier, far from vg.

.. image:: dsadc.png

Pins are labelled on metal at the boundary, measured from the lower-left
corner:

=========== ====== ===== ==============================================
Pin         Edge   Metal Position (µm)
=========== ====== ===== ==============================================
vdda        left   met2  y 4.0 to 7.0, a rail along the lower edge
vssa        left   met1  y 8.0 to 11.0, a rail along the lower edge
agnd        left   met2  y 213.985 to 214.985
vin         left   met2  y 216.685 to 217.885
vrefn       left   met3  y 216.685 to 217.885
phi_in      bottom met3  x 14.43 to 15.63
phi_ref     bottom met3  x 26.65 to 27.85
phi_az      bottom met3  x 38.87 to 40.07
sel64       bottom met3  x 79.57 to 80.77
phi_rst     bottom met3  x 91.79 to 92.99
trim_plate5 bottom met3  x 216.75 to 217.25
trim_plate4 bottom met3  x 226.55 to 227.05
trim_plate3 bottom met3  x 231.45 to 231.95
trim_plate2 bottom met3  x 236.35 to 236.85
trim_plate1 bottom met3  x 241.25 to 241.75
trim_plate0 bottom met3  x 246.15 to 246.65
cmp_en      bottom met3  x 319.42 to 319.82
clk         bottom met3  x 320.92 to 321.32
cmp         bottom met3  x 337.42 to 337.82
=========== ====== ===== ==============================================

``make views`` writes the macro's GDS and LEF abstract and the controller's
GDS and LEF (a 90 µm square block from the OpenROAD flow) into build/views.
Place the controller below the macro's lower edge, where every control pin
and cmp leave, and route nothing over the macro, because its abstract blocks
li to met4 over the whole area and vg lies under its upper half.

.. image:: integrator.png

.. image:: preamp.png

Still open
----------

The 64-count mode's trimmed offset moves by about 0.8 mV between ss_cold and
ff_hot, because the lag trim is a fixed number of trim steps while a step's
size at the input follows the string and the array (table above): the
nominal part reads +0.425 mV at ss_cold and −0.375 mV at ff_hot against the
0.5 mV row, and over mismatch at tt the samples' mean of −0.19 mV takes most
of the 0.351 mV of |mean| + 3σ (CI run, extracted leaves). A calibration that
sees the comparator's lag would need more trim range than the plates give at
ff_hot (about 2.6 mV more on the design before the cascodes, design log).

Over five mismatch samples with AZ = 1 (``signoff sim`` of the offset1024
bench, extracted leaves, on the design before the 1 µm pair and not run
again), the 1024-count mode's gain error was −0.16 to +0.19 %, and one sample
read 818 at +400 mV, 1.2 counts below ideal. No row judges the product
mode's codes over mismatch. One of those samples gave no trimmed offset, and
one gave a figure that its latch's own offset moves, because the bench reads
the offset from the preamplifier's zero crossing.

The 1024-count comparison of the model with the transistors runs outside CI,
because each whole-converter run at the tolerance it needs takes about ten
minutes. The controller's flow uses one nominal RC extraction at both timing
corners, and its constraints set no driving cell or load on the macro pins.
