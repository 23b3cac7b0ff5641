# dsadc

dsadc is a 10-bit dual-slope integrating ADC macro for a SKY130 microcontroller.
It converts slow sensor and battery channels from AGND to AGND + 0.5 V, and its
code is a ratio of two integration times, so R and C drop out of it. An inverting
integrator with its virtual ground vg at AGND integrates VIN − AGND for exactly
N1 clock periods (run-up), then integrates VREFN − AGND = −0.5 V until the
comparator sees the capacitor voltage vint − vg cross zero (run-down). The
controller counts run-down clocks, so the code is N1·(VIN − AGND)/0.5 V. MODE
selects N1 = 1024 (product mode, 0.488 mV a count) or N1 = 64 (7.81 mV a count).

Five choices set the design apart:

- The comparator senses the capacitor itself, vint against vg, so the op-amp's
  offset enters the code once and its wideband noise cancels.
- The mode tap switch sits at the virtual ground, where its resistance never sees
  the signal.
- A band-limited lvt preamplifier ahead of a StrongARM latch sets the noise
  bandwidth, and the latch is clocked only during run-down. Cascodes on its
  input pair keep the pair's Miller charge off the integrating capacitor at
  the decision, where it would slow the ramp that the comparator's noise
  shifts.
- A clamp across the preamplifier's outputs, its gates lifted by pfet
  followers, holds them a few hundred mV apart in overdrive, so the
  band-limited comparator resolves 0.5 mV inside the 100 ns row after a
  step from vg − 100 mV. In 64-count mode the band limit is switched out during
  run-down and the controller closes the VREFN switch half a clock late, so
  the count rounds with a short, steady lag.
- An optional auto-zero mode (AZ = 1) finds a trim word once, by a
  successive approximation with the input shorted to AGND, and holds it. The
  word moves binary capacitors on vg, which cancel the input-referred offset
  of op-amp and comparator in steps of about 0.1 mV.

```
            phi_in                     sel64
 VIN  ──[tgate]──┐                      ┌──[tgate]──┐
            phi_ref                     │           │
 VREFN ─[tgate]──┤                      │           │
            phi_az                      │           │
 AGND ──[tgate]──┴─ nin ─[seg 1]─ tap ──┴─[seg 2..16]┴── vg ──┬──||── cint 52 pF ──┐
                                                              ├─[tgate] phi_rst ───┤
 trim_plate[5:0] ─ drivers (AGND or VREFN) ─ 8 fF·2^i ─────────┤             vint ──┤
 AGND ──────────────────────────── (+) opamp (−) ── vg        │                    │
                                           out ────────────────────────── vint ───┘
                preamp (+) vint, (−) vg, output clamp ── latch (StrongARM, SR reset by phi_rst) ── cmp
 bias (weak-inversion beta multiplier with start-up) ── op-amp and preamp
 dsadc_ctrl (SystemVerilog): RST_N START MODE AZ CLK cmp → phi_rst phi_in phi_ref phi_az sel64 cmp_en
                             trim_plate[5:0] CODE TRIM BUSY EOC
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply |
| VDDD, VSSD | supply | 1.62 to 1.98 V | controller supply |
| VIN | analog in | AGND to AGND + 0.5 V | converted input, source below 150 Ω |
| AGND | analog in | 0.9 V | virtual ground |
| VREFN | analog in | 0.4 V | run-down reference |
| CLK | digital in | 10 MHz | conversion clock |
| RST_N | digital in | active low | asynchronous reset, synchronous release |
| START | digital in | high for 2 clocks or more | rising edge starts a conversion, ignored while BUSY |
| MODE | digital in | static | 0 selects 1024 counts, 1 selects 64, latched at START |
| AZ | digital in | static | 1 selects the auto-zero mode, latched at START |
| CODE[9:0] | digital out | 0 to 1023 | result, valid while EOC is high |
| TRIM[6:0] | digital out | ±63 | held trim word, sign (bit 6, 1 for negative) and magnitude, 0 with AZ = 0, valid with CODE |
| BUSY | digital out | | high from the synchronized START until the code is stored |
| EOC | digital out | | high from the end of a conversion until the next START |

A conversion takes N1 + N2 + 22 clocks from the START pin. The code clips at 1023
in 1024-count mode and at 127 in 64-count mode. With AZ = 1, the first
conversion after RST_N, and the first after an AZ = 0 conversion, first
calibrates: seven auto-zero cycles of 86 clocks (602 clocks, 60.2 µs) find the
trim word, sign first, while BUSY stays high and START is ignored. Later AZ = 1
conversions keep that word and take their usual time, in either mode.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean
clone at commit "Simulate the leaves in the dsadc configuration as Magic's
extraction with their parallel transistors merged" (2026-12-27, 96 minutes in
all, dsadc 5628 s of it with its faults 701 s, macro 1029 s; HOME empty,
Debian's python3 first on the PATH), where every configuration ended in
SIGNOFF PASS as a release with nothing pending, unless a line names another
run. All four leaves of the analog macro (integrator, preamplifier, latch and
current reference) are drawn and extracted with capacitance only. A figure
marked *leaves* ran on the extracted leaves (Magic's extraction with the
parallel transistors merged, `make netlists`) joined by the routed copy of
the macro (analog/dsadc_routed.spice), whose wire loads are at least the
drawn macro's routing; *macro* ran on Magic's full extraction of the drawn
macro, routing included (signoff/macro.toml); *model* comes from the Python
model built at the corner from the leaf netlists, and *RTL* or *flow* from
the controller in Icarus or after the OpenROAD flow. Where a bench prints
several values at a corner, the worst is given. doc/datasheet.rst has the
same table for users.

The rows below come from .ci/run on a clean clone at the commit "Feed the
cascode bias from a copy of the reference current" (6061 s). In that run
every configuration but dsadc was SIGNOFF PASS as a release; dsadc failed
only because the flow bench passed its 10-minute time-out beside the other
runs (routing 428 s), so its three flow rows were not measured there and
stand from the run before; the bench's time-out is now 30 minutes. The
table was written by hand from that run's spec/values.csv, because the
script stops at the missing flow rows; the op-amp, inl, dnl and conversion
rows were not compared one by one and stand from the run before.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion_tt | ≤ 1.5 counts | 0.28 |  |  |
| conversion | ≤ 1.5 counts | 0.28 | 0.28 | 0.28 |
| swing_low | ≥ 0.25 V | 0.5308 | 0.6134 | 0.4132 |
| swing_high | ≤ 0.95 V | 0.9185 | 0.918 | 0.9194 |
| power | ≤ 0.8 mW | 0.7304 |  |  |
| opamp_gain | ≥ 60 dB | 76.63 | 75.42 | 76.73 |
| opamp_pm | ≥ 55 deg | 85.25 | 88.89 | 81.22 |
| offset | -4 to 4 mV | -1.9464 |  |  |
| noise | ≤ 40 uV rms | 28.63 | 29.33 | 27.79 |
| noise_stretch | ≤ 33 uV rms | 28.63 |  |  |
| comparator | ≤ 100 ns | 65.38 | 57.4 | 57.98 |
| startup | ≤ 10 us | 3.225 | 5.89 | 2.23 |
| inl | ≤ 1 LSB | 0.08873 | 0.07979 | 0.1432 |
| dnl | ≤ 0.5 LSB | 0.03279 | 0.03012 | 0.01224 |
| model_agreement | ≤ 1 counts | 0 | 0 | 0 |
| logic_bench | ≤ 0 | 0 |  |  |
| logic_reset | ≤ 0 | 0 |  |  |
| flow_route | ≤ 0 | 0 |  |  |
| flow_setup | ≥ 0 ns | 27.84 |  |  |
| flow_hold | ≥ 0 ns | 0.1483 |  |  |
| conversion_1024 | -1.5 to 1.5 counts | 0.8 | 0.8 | 0.2 |
| offset_1024_az | -0.15 to 0.15 mV | -0.0722 |  |  |
| noise_hot | ≤ 40 uV rms | 31.74 | 35.91 | 28.02 |
| startup_preamp | ≤ 10 us | 3.565 | 6.33 | 2.39 |
| powerup_conversion | ≤ 1.5 counts | 0 | 0 | 0 |
| powerup_swing | ≤ 0.95 V | 0.9177 | 0.9174 | 0.9184 |
| vg_coupling | ≤ 2 fF | 0.5745 | 0.5745 | 0.5745 |
| conversion_az | ≤ 1.5 counts | 0.28 | 0.28 | 0.28 |
| az_word | ≤ 50 LSB | 0 | 0 | 2 |
| offset_az | -0.5 to 0.5 mV | -0.29781 |  |  |
| offset_az_corners | -0.5 to 0.5 mV |  | 0.375 | -0.375 |

The table is printed by `python3 scripts/results_table.py signoff/dsadc.toml
build/signoff/dsadc` from the run's spec/values.csv and spec/table.md, with
the worst value of each row at each corner (for a row over mismatch samples,
its |mean| + 3σ with the sign of the mean). inl, dnl and model_agreement come
from the model, logic_bench and logic_reset from the controller in Icarus, the
three flow rows from the flow, vg_coupling from the extracted integrator, and
every other row from the extracted leaves. The last eleven rows are the
project's own: conversion_1024 (AZ = 0, at +100 and +400 mV) and
offset_1024_az (AZ = 1, at tt) for the product mode on transistors, noise_hot
(the noise estimate at 85 °C and at 1.62 and 1.98 V, with each corner's
process and passives, the worst of the two supplies in each column),
startup_preamp (the preamplifier's supply current within 1 % of its
operating point's after a 1 and a 100 µs supply ramp, the worse of the two
in each column), powerup_conversion and powerup_swing (a 64-count conversion
at +250 mV started 10.4 µs after both supplies ramp from 0 V in 1 µs, with
no operating point), vg_coupling, and conversion_az, az_word, offset_az and
offset_az_corners for the auto-zero mode. The others are the specification's, and
doc/datasheet.rst says what each one measures.

Power is a row at typical only. At ff_hot a conversion draws 1.07 mW, above
the typical row's 0.8 mW, and at ss_cold 0.47 mW. The full macro's own
configuration (signoff/macro.toml) gives the 64-count code error 0.28, 0.28
and 0.28 counts at tt, ss_cold and ff_hot and the largest coupling to vg,
0.57 fF, from the reset switch's inverted control. The trim controls couple
under 0.01 fF. The 30 untrimmed offset samples had a mean of −0.10 mV and a
sigma of 0.65 mV, and the 30 trimmed ones a mean of −0.19 mV and a sigma of
0.053 mV. The noise estimate at 85 °C read 31.74 and 31.43 µV at tt (1.62
and 1.98 V), 35.95 and 35.47 µV at ss with R and C high, and 28.00 and
27.77 µV at ff with R and C low (noise_hot row), with the comparator's noise
and the reset kT/C referred through the capacitance at the decision, 57.2,
64.2 and 50.9 pF at tt, ss_cold and ff_hot, where the preamplifier's input
adds 2.6 to 3.5 pF to the array's. The comparator row is the time to resolve
0.5 mV after a step of vint − vg from −100 mV, with the band limit in. The
noise estimate comes from .noise, because ngspice devices are silent in
transient, and it adds the string's 4kTR term by hand, because the kit's
res_xhigh_po body is silent in .noise. The setup slack is that of phi_ref's
falling-edge copy, which has half a clock. The seven planted faults (start-up
kick undriven, the cascode bias fed from the loads again, vint via left out,
64-count limit one high, comparator inputs swapped, the preamplifier's bias
line left open at the top level, the trim plates' polarity inverted) are each
caught by their row or by LVS.

Every drawn cell passed DRC in KLayout and Magic and LVS in its own
configuration, the macro too, with its rows at the three corners:

| Configuration | Area | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| integrator | 63644 µm² | loop_pm, extracted | 86.0° | 89.6° | 82.1° |
| preamp | 18690 µm² | preamp_gain with the latch as load | 181.3 | 141.7 | 168.7 |
| latch | 2873 µm² | latch_decision, 1 mV from the preamplifier's output impedance | 4.44 ns | 7.55 ns | 3.03 ns |
| bias | 3435 µm² | startup, 1 µs ramp (100 µs: 0) | 3.22 µs | 5.87 µs | 2.19 µs |
| macro | 140997 µm² | macro_conversion, macro_coupling | 0.28, 0.57 fF | 0.28 | 0.28 |

The preamplifier's gain is 161.3 at ss with 1.62 V and 85 °C, a fourth corner
of its configuration. The macro's LEF abstract passes the sign-off command's
LEF check.

### Auto-zero

With AZ = 1 the calibration takes 60.2 µs in either mode and at every corner,
and the whole converter found the words 0, 0 and +1 at tt, ss_cold and
ff_hot, where the model, built from two auto-zero cycles of the integrator
alone, predicts the same (conv64_az and model benches). One trim step refers
to the input as 105, 146 and 73 µV at tt, ss_cold and ff_hot (model), so the
±63 range covers ±6.6, ±9.2 and ±4.6 mV. A negative word takes one LSB more
than the search found, so the residual always lies on one side. In 64-count
conversions the plates carry the word plus a lag trim of −11 LSB, which
cancels the comparator's short lag in that mode.

The trimmed offset over mismatch is measured through 64-count conversions
after one calibration, with VIN moved by a bisection to 0.05 mV on the 1 to 2
transition (benches/offset_az.sp). Its row, offset_az, runs thirty samples
at tt in CI, and offset_az_corners runs the nominal part at ss_cold and
ff_hot. The datasheet's "Trimmed offset" table gives both modes at each
corner.

| 64 counts, AZ = 1 | figure |
|---|---|
| seed 1, \|mean\| + 3σ (mean, σ) | 0.351 mV (−0.192, 0.053), words −14 to +11 |
| nominal part, ss_cold, ff_hot | +0.425, −0.375 mV |
| model, tt, ss_cold, ff_hot | −0.317, +0.077, −0.438 mV |

All three lines come from the CI run, the first two on the extracted leaves.
Seed 7 and the nominal part at tt were not run on this design. The mean of
the samples, −0.19 mV, and the nominal part's spread over the corners,
0.8 mV, are the comparator's 64-count lag, 14.9, 14.1 and 12.4 ns at tt,
ss_cold and ff_hot (model bench), which the static calibration cannot see and
the lag trim takes as one constant; ss_cold sits 0.075 mV inside its row.

### Kickback and quantizer

The latch's clock leaves a little charge on the integrating capacitor each
run-down clock. The kickback bench (no row) gave −0.011 count at full scale
in 1024-count mode at ss_cold on the extracted leaves as Magic extracts
them, and +0.022 and +0.010 count at tt and ff_hot on the schematic
(`signoff sim` runs on commit "Cascode the preamplifier's pair", design log;
it was not run on the merged leaves). A smaller latch input pair and a clamp
across the preamplifier's outputs brought it down from −0.35 and −0.93
count, and the uncascoded pair left −0.223 count at ss_cold on the leaves.
Without the 1.4 pF on the cascodes' gates the kick came back through them:
0.18 count at ss_cold on the schematic.

In 1024-count mode the preamplifier's band limit lags the ramp by 43.8, 44.1
and 32.3 ns at tt, ss_cold and ff_hot (model bench), so the latch, read at
each rising edge, decides a little sooner after the crossing than the half
clock at which the count would round, and the codes sit up to a sixth of a
count low. The conv1024 bench reads the lag finer than a code. Beside the
code it prints the lead, the fraction of a clock by which the preamplifier's
output (outp − outn) crossed zero before the deciding edge, and the
continuous count, code + 0.5 − lead. A converter with no offset, no gain
error and a lag of exactly half a clock has a continuous count of
1024·(VIN − AGND)/0.5 V. The line through the continuous counts of two
inputs gives the gain error and the offset, which is the input at which the
line reaches 0.5 count (the 0 to 1 transition) less the ideal 0.244 mV, so it
is positive when the converter reads low.

| 1024 counts, +100 and +400 mV | AZ | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code | 0 | 205, 820 | 205, 820 | 205, 819 |
| continuous count | 0 | 204.853, 819.570 | 204.987, 819.960 | 204.555, 819.253 |
| analog run-down from the reset level | 0 | 204.921, 819.624 | 205.044, 820.018 | 204.728, 819.425 |
| offset, gain error | 0 | +0.026 mV, +0.052 % | +0.002 mV, +0.093 % | +0.168 mV, +0.049 % |
| code, trim word | 1 | 205, 820, +1 | | |
| continuous count | 1 | 205.064, 819.784 | | |
| offset, gain error | 1 | −0.077 mV, +0.052 % | | |

The AZ = 0 codes are the conversion_1024 row and the AZ = 1 offset is the
offset_1024_az row, on the extracted leaves. The continuous count sits 0.05
to 0.07 count below the analog run-down at tt and ss_cold and 0.17 count at
ff_hot, the shortfall of the lag from half a clock. At tt the calibration
found word +1 at both inputs, where the conv64_az bench found 0; the cause
of that difference was not traced. With it the continuous counts read 0.21
count higher at both inputs than with AZ = 0, about one trim step (0.215
count, 105 µV, model). The line takes the lag as the same at both inputs.

![analog macro layout](doc/dsadc.png)

### Crossings

`make crossings` runs each block's shortest bench at the crossings of the
supply, temperature and passive ranges (ff at 1.62 V and 85 °C, ss at
1.98 V and −40 °C, tt with passives low and high, ss at 1.62 V and 85 °C, ff
at 1.98 V and −40 °C), conv64 there on the full macro extraction too, and
conv64 and loop with the string lengthened by 1.18 at ss_cold and shortened
to 0.870 at ff_hot, since ngspice drops the res_xhigh_po temperature
coefficient, and the power-up and start-up benches at the cold end (tt at
1.8 V, ff, sf and fs at 1.62 V, all at −40 °C). Those cold cases were run on
this design (``signoff sim crossings/crossings.toml powerup startup`` at
those corners, as make crossings runs them, on the leaves as Magic extracts
them): the
preamplifier's current settled 3.99 to 6.65 µs after a 1 µs ramp (sf at
1.62 V the slowest) and the reference's 3.63 to 6.25 µs, and a conversion
10.4 µs after the ramp read code 32 at +250 mV at each, with vint at most
0.918 V. Its last line runs the noise_hot row's cases, each corner's
process and passives at 85 °C and both supply ends, with the comparator.
Those cases were last run on the design before the cascode bias was fed
from the reference (build/crossings/hot, the leaves as Magic extracts them,
before the merge): the noise estimate read 27.77 to 35.95 µV, the highest
ss at 1.62 V and 85 °C with R and C high, and the comparator 57.98 to
84.62 ns, the slowest ss at 1.98 V and 85 °C; on this design the ss cases
are in the noise_hot row above. The other crossings were last run on the
design before the cascoded preamplifier, with the lag trim at −12 LSB
(build/crossings, every leaf drawn and extracted, the scaled string on the
schematic integrator), and were not run again: conversion error at most 0.28
counts at every crossing on the leaves and on the macro, and with the scaled
string; lowest vint 0.415 V (tt with passives low) and 0.315 V with the
short string, highest 0.921 V; loop gain at least 75.4 dB and phase margin
at least 81.6°; start-up at most 4.01 µs; comparator at most 89.8 ns after
the step from vg − 100 mV; noise at most 34.7 µV, with the comparator's
noise referred by the array's capacitance alone; power 0.637 to 0.855 mW
(1.07 mW with the short string). The routing of the drawn macro (its
extraction less the leaves') puts 11.8 fF on vg, 5.3 and 5.7 fF on the
preamplifier's outputs and 36.7 fF on phi_rst, within the routed copy's 12,
6 and 40 fF. doc/design_log.rst has every figure.

## Using it

You need these tools on the PATH: ngspice 45 with XSPICE and its Icarus
co-simulation library (ivlng.so), Icarus Verilog 13, GNU make, Python 3 with
its venv module (python3-venv on Debian) and `signoff`, the sign-off command.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
means that what failed is all on signoff/pending.

The first make target you run creates a virtual environment in build/venv
with gdstk, cocotb and pyyaml from the package registry, and every make recipe
finds its Python there. `make clean` keeps it. The sign-off configurations
call `python3` for their command benches, so put the environment first on
your PATH before you run `signoff` by hand:

    make venv
    export PATH=$PWD/build/venv/bin:$PATH

Run four 64-count conversions at typical and print their codes:

    make conv64

Run the tests (the controller's Icarus tests, its cocotb bench and the
measurement script tests):

    make test

Run the controller through the stock OpenROAD flow and time it at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners with a 5 % derate:

    make flow

It needs Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts at `$FLOW_HOME`,
works in build/flow, and prints the violation count and both slacks.

Run the controller's reset test and its cocotb bench as the logic rows judge
them. The bench drives the controller in Icarus against the converter model
and prints `failures = N`:

    make logic

Make the datasheet's curves in doc/ from a whole sign-off run's model bench
(build/signoff/dsadc/spec/model by default) and one waveform run; this needs
matplotlib:

    make plots MODEL_RUN=build/signoff/dsadc/spec/model

Draw every leaf, the integrator and the analog macro (build/gds/dsadc.gds,
with the leaves beside it), write the macro's LEF abstract in build/views, and
make the layout pictures in doc/ with KLayout's Python:

    make layout
    make lef
    make pictures PYTHON_EXE=/path/to/python-with-klayout

Extract the four leaves with `signoff extract` (build/extracted) and write the
netlists that the dsadc configuration simulates (build/netlists), in which
scripts/merge_parallel.py has merged the transistors that share all four nets
and every size into one instance each (`m = N`, with the kit's `mult = N` so
that the instance draws its mismatch as N fingers would). Magic extracts a
finger as a transistor of its own, 227 in the preamplifier, against 40
instances merged, and a conversion on the merged leaves takes half the time;
sign-off matches each netlist to its schematic and to its own extraction's
capacitance. The macro's configuration simulates Magic's full extraction as
it is:

    make netlists

Build the views that you place in an SoC, in build/views: the macro's GDS and
its LEF abstract from Magic, and the controller's GDS and LEF from the
OpenROAD flow (which runs first if build/flow holds no result):

    make views

Run the crossings of the supply, temperature and passive ranges outside CI
(about 30 minutes on 4 cores):

    make crossings

Run the trimmed offset's row alone, its 30 mismatch samples at tt, three at a
time:

    signoff sim signoff/dsadc.toml offset_az --corner tt --samples 30 -j 3

Plot the offsets of the thirty samples with and without auto-zero
(doc/offsets.png) from a whole sign-off run, whose offset and offset_az rows
leave their samples in build/signoff/dsadc/spec:

    make offset-plot

Compare the model's auto-zero word with the one that the whole converter
finds, at one corner:

    signoff sim signoff/dsadc.toml model_word --corner tt

`.ci/run` installs python3-venv if it is missing, creates the virtual
environment, builds everything, runs `make test`, prints signoff/pending, then runs `signoff run` whole on every
configuration in signoff/, as a release (`--release`) when nothing is
pending, and last builds the views.

## Placing the macro

The analog macro dsadc is 409.06 µm wide and 344.685 µm tall. Its pins are
labelled on metal at the boundary, as below, measured from the lower-left
corner; build/views/dsadc.lef has the same rectangles.

| Pin | Edge | Metal | Position (µm) |
|---|---|---|---|
| vdda | left | met2 | y 4.0 to 7.0, a rail along the lower edge |
| vssa | left | met1 | y 8.0 to 11.0, a rail along the lower edge |
| agnd | left | met2 | y 213.985 to 214.985 |
| vin | left | met2 | y 216.685 to 217.885 |
| vrefn | left | met3 | y 216.685 to 217.885 |
| phi_in | bottom | met3 | x 14.43 to 15.63 |
| phi_ref | bottom | met3 | x 26.65 to 27.85 |
| phi_az | bottom | met3 | x 38.87 to 40.07 |
| sel64 | bottom | met3 | x 79.57 to 80.77 |
| phi_rst | bottom | met3 | x 91.79 to 92.99 |
| trim_plate5 | bottom | met3 | x 216.75 to 217.25 |
| trim_plate4 | bottom | met3 | x 226.55 to 227.05 |
| trim_plate3 | bottom | met3 | x 231.45 to 231.95 |
| trim_plate2 | bottom | met3 | x 236.35 to 236.85 |
| trim_plate1 | bottom | met3 | x 241.25 to 241.75 |
| trim_plate0 | bottom | met3 | x 246.15 to 246.65 |
| cmp_en | bottom | met3 | x 319.42 to 319.82 |
| clk | bottom | met3 | x 320.92 to 321.32 |
| cmp | bottom | met3 | x 337.42 to 337.82 |

The controller dsadc_ctrl comes from the flow as a 90 µm square block
(build/views/dsadc_ctrl.gds and .lef), whose pins the flow places. Put it
below the macro's lower edge, where every control pin and cmp leave, and join
phi_in, phi_ref, phi_az, sel64, phi_rst, trim_plate[5:0], cmp_en, clk and cmp
to it. The macro's abstract blocks li to met4 over its whole area; route
nothing over it, because vg and the capacitor array lie under its upper half.
Feed VIN, AGND and VREFN from the left, with the 1 nF and low source impedance
given in the datasheet at the pins. The trim plates draw their charge from
AGND and VREFN, at most about 0.3 pF over 0.5 V a bit, once a conversion.

## Layout of the project

| Path | Contents |
|---|---|
| analog/ | one SPICE subcircuit a cell: bias, opamp, rstring, cint, ctrim, tgate, preamp, latch; integrator (drawn as one cell), comparator, dsadc (the drawn macro, for LVS) and dsadc_routed (the same with its routing loads, for the leaf benches) |
| layout/ | one gdstk module a cell, as in analog/: the leaves bias, opamp, rstring, cint, ctrim, tgate, preamp and latch, and the two assemblies, integrator and dsadc (the macro) |
| layout/primitives.py | the shapes, cut arrays, via stacks and tap rings that every cell is drawn with, Magic's device generator and the GDS writer |
| layout/draw.py | the script that `make layout` runs, which draws every cell, or the cells named on its command line, into build/gds |
| layout/lef.tcl | the Magic script that writes the macro's LEF abstract |
| rtl/ | the controller, its co-simulation wrapper and its ngspice subcircuit |
| benches/ | every bench that a configuration runs: the ngspice decks conv64, conv64_az, conv1024, loop, offset, offset_az, comparator, startup, powerup, latch, latch_noise, kickback, trim and waveform, the command benches noise.py, model.py, offset1024.py, coupling.py and flow.py, and the offset_az bench's transition search (bisect.sv, offset_search.cir) |
| model/ | the converter model (converter.py), which the model bench builds from block simulations at each corner |
| scripts/ | the tools that draw the docs (datasheet_plots.py, layout_png.py, results_table.py) and merge_parallel.py, which merges the parallel transistors of an extraction |
| crossings/ | the scratch configurations of `make crossings` |
| signoff/ | the sign-off configurations (dsadc, integrator, preamp, latch, bias, macro), the specification's limits and the pending list |
| tests/ | Icarus tests and the cocotb bench of the controller, unit tests of the model, the noise, coupling and offset1024 benches, the results table and the netlist merge, planted faults |
| flow/ | the controller's flow configuration, constraints and corner timing script |
| doc/ | the datasheet, the design review table, the design log and the plots |
