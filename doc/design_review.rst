Design review
=============

The plan was reviewed before design work started. Each finding below has a
concrete failing case, and each fix is in the circuits, logic or benches
named in the last column. Severity is either serious (a row would fail or
pass falsely) or moderate (a margin or a measurement was wrong).

Rows 1 to 13 are the first review. Rows marked R are repairs found later on
the built design. Rows 14 to 20 come from the review of the plan for the
whole drawn macro and the auto-zero mode; rows 14 to 18 and 20 belong to the
auto-zero mode. Rows 23, 24 and 29 come from the review of the plan that puts
the product mode into CI and makes the trim hold on every mismatch draw; the
other findings of that review (21, 22 and 25 to 28) belong to the enable pin,
which is not built yet, and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the comparator judging vint against AGND, the reset leaves vint
       at AGND plus the op-amp offset, and that offset enters the code
       (1 + k) times. The offset row reached 5.6 mV at tt.
     - serious
     - The preamplifier compares vint with vg, so only the capacitor
       voltage is judged. Offset budgets of 0.5 mV (op-amp) and 0.35 mV
       (comparator) sigma, injection below 8 fC.
     - offset row, 30 samples at tt, with the run-up end voltage printed
       beside the code-based offset
   * - 2
     - Op-amp wideband noise at vint, sampled by the comparator and scaled
       by k, pushed the estimate to 36.5 uV at tt and 42 uV at ss_cold.
     - serious
     - Comparing vint with vg cancels it, because it is common to both.
     - noise bench, whose comparator term is taken from .noise at the
       preamplifier output with the op-amp in the circuit
   * - 3
     - The res_xhigh_po body is a voltage-dependent behavioural resistor,
       silent in .noise, so the bench would lose the string term and pass
       whatever the string does.
     - serious
     - A known-answer check on one 160 kOhm segment (51.5 nV/rtHz at
       27 C). When the body is silent, 4kTR/T1 from R at the corner is
       added and the bench says so.
     - noise bench check; tests/test_noise.py
   * - 4
     - A 1 TOhm DC path across cint leaves the op-amp railed, so .noise and
       the loop gain are linearized around a saturated stage.
     - serious
     - A bench-only 1 TH inductor across cint holds the DC point.
     - loop and noise benches print vint's operating point and give no
       figure outside 0.25 to 0.95 V
   * - 5
     - A controller without reset powers up unknown, possibly with phi_in
       and phi_ref both on, shorting VIN to VREFN.
     - serious
     - RST_N with asynchronous assertion and synchronous release, forcing
       idle with CODE, BUSY and EOC at 0.
     - tests/rtl/reset_test.sv checks every output bit with ===
   * - 6
     - The SR latch held "crossed" from the previous conversion, so the
       next run-down would stop at count 0.
     - moderate
     - phi_rst resets the SR latch, and only decisions of the current
       run-down are counted.
     - conv64 runs four conversions back to back
   * - 7
     - The res_xhigh_po temperature coefficient was misquoted, and with
       48 pF the silicon swing at 85 C ended 13 mV above the floor.
     - moderate
     - C = 52 pF (k = 1.3), with every k-scaled term recomputed.
     - swing_low and swing_high rows; ``make crossings``, with the string
       scaled by 0.870 and 1.18 (design log, Crossings)
   * - 8
     - The run-up loop gain is about -42 dB in 1024-count mode by design,
       so reporting it as gain_db fails a correct op-amp.
     - moderate
     - gain_db is the op-amp's own DC gain with its loads. pm_deg is
       printed for reset and for run-up in both modes.
     - loop bench, opamp_gain and opamp_pm rows
   * - 9
     - A START of one clock can fall between synchronizer edges and be
       lost, and the 64-count conversion time ignored the 127-count limit.
     - moderate
     - START of at least 2 clocks, edge-triggered, ignored while BUSY.
       A conversion takes N1 + N2 + 22 clocks, and conv64 spaces its
       conversions 220 clocks apart.
     - tests/rtl/sequence_test.sv; conv64
   * - 10
     - Without mismatch the comparator bench passes a preamplifier of gain 1
       and never tests recovery from run-up saturation.
     - moderate
     - Gain is held by the noise and offset rows. The row itself now
       starts its step from vg - 100 mV (R9).
     - noise, offset and comparator rows
   * - 11
     - A strong-inversion beta multiplier moved its current by -43 % and
       +70 % over the corners.
     - moderate
     - Weak-inversion core, current proportional to T/R, and consumers
       designed for -35 % to +45 %.
     - startup row and every row at ss_cold and ff_hot
   * - 12
     - The string's distributed capacitance at w = 1.41 um and 20 fC of
       reset injection each added about 0.5 mV of fixed offset.
     - moderate
     - w = 0.69 um and injection below 8 fC.
     - offset row mean
   * - 13
     - Thirty 1024-count samples could take over an hour of CI.
     - moderate
     - One sample is timed before the 30 are wired.
     - CI time recorded with each landing
   * - R1
     - Only the leaf cells are drawn, so nothing places them together or
       routes vg, tap, nin and vint. A 10 fF coupling from a reset control
       wire to vg would inject 18 fC, and a swapped vg and vint would
       escape LVS.
     - serious
     - An integrator parent cell that places and routes the op-amp,
       string, capacitor and four switches, with its own DRC and LVS, and
       its extraction used in conv64.
     - signoff/integrator.toml (DRC, LVS, loop_pm on the extracted
       integrator); signoff/dsadc.toml simulates every row on the
       extracted integrator and preamplifier
   * - R2
     - 1024-count conversions at tt read about one count high at a fifth
       of full scale and two near three quarters, and the string's voltage
       coefficient was blamed: run-up puts VIN - AGND across the string,
       run-down always 0.5 V.
     - moderate
     - Runs with the coefficient removed from the kit's model show it
       adds 0.29 count at three quarters and 0.01 at a fifth (reltol
       1e-3); the rest,
       about 0.6 count, is an offset. The substrate term causes it and
       does not depend on segment geometry, so the string is unchanged
       and the model must carry the term.
     - conv1024 bench (code and analog error counts); the model's INL
       row, with the coefficient from DC operating points; design log,
       1024-count transfer
   * - R3
     - The kit's LVS takes a MIM capacitor's first terminal as its top
       plate, while cint.spice said vint was on the met3 bottom plate.
       Written the other way, LVS would pass a drawing whose bottom plate
       loads vg.
     - moderate
     - The array is drawn with vint on the met3 bottom plate and each
       unit written ``vg vint``; the bottom plate's substrate capacitance
       comes from the extraction.
     - LVS of signoff/integrator.toml; extracted conversion and noise rows
   * - R4
     - vg is the most sensitive node: 10 fF from a 1.8 V control edge is
       18 fC, over twice the 8 fC allowance.
     - serious
     - No control line runs beside vg; vg rises to the array inside a
       shield of vint.
     - vg_coupling row (at most 2 fF per switch control net, driver
       outputs included, extracted); tests/test_coupling.py
   * - R5
     - Power at ff_hot was 0.83 mW in a conv64 run, above the typical
       row's 0.8 mW, and was not reported.
     - moderate
     - Power is judged at typical; the ff_hot figure is given beside it.
     - README results
   * - 19
     - Once the parents are drawn and lose their estimated wire loads, the
       locked rows run with no routing between the leaves, and a 64-count
       conversion (7.8 mV a count) cannot see 10 fF from a clock route to
       vg, which is 18 fC, 0.45 mV in 1024-count mode.
     - moderate
     - The drawn macro's schematic holds no loads, for LVS, and the leaf
       benches simulate a routed copy whose loads are at least the macro's
       extracted routing. The macro gets its own configuration with the
       conversion row and a coupling row on every clock, control and
       latch net.
     - signoff/macro.toml (DRC, LVS, macro_conversion at three corners,
       macro_coupling); analog/dsadc_routed.spice; design log, macro
       layout
   * - 14
     - A trim word that moves by one LSB every conversion alternates the
       offset by 0.05 mV, 50 uV rms between conversions of a constant
       input, above the 40 uV noise limit, which the noise row (AZ = 0)
       would not see.
     - serious
     - The word is found once by a successive approximation after RST_N
       or after an AZ = 0 conversion, then held for both modes.
     - cocotb held_word test (one code and one TRIM over back-to-back
       conversions of a constant input, in each mode); conv64_az checks
       that TRIM is the same at every EOC
   * - 15
     - The tap switch turned off inside the auto-zero cycle, between its
       integration and its decision, puts charge into a decision that a
       1024-count conversion never shares, 0.06 to 0.3 mV.
     - serious
     - sel64 changes only while phi_rst is on. It is on through every
       auto-zero cycle and takes MODE in the conversion's own reset.
     - cocotb check of every sel64 edge in every test; the offset_az
       row's mean
   * - 16
     - The conversion rows repeated with AZ = 1 fail in the conv64 deck:
       the first START runs the calibration, the input steps land inside
       it and later STARTs come while BUSY is high.
     - serious
     - A deck that spaces its STARTs by the conversions' real length,
       calibration included, and checks that each START follows the
       previous EOC. The datasheet gives the first conversion's length.
     - conversion_az and az_word rows (conv64_az bench, three corners)
   * - 17
     - A 0.05 mV offset through 1024-count conversions needs several
       conversions a sample, each after a calibration: 30 samples do not
       fit in CI.
     - serious
     - One calibration, then six 64-count conversions whose VIN a
       bisection inside the controller's co-simulation moves to 0.05 mV
       on the 1 to 2 transition within +-1.55 mV of the ideal, in one
       transient a sample of 174 to 272 s. The row runs in CI (row 23).
     - offset_az row (30 samples, CI); tests/rtl/bisect_test.sv
   * - 18
     - The trim budget summed to 0.6 mV in the worst reading: the search
       truncates, and the static decision cannot see the string delay,
       the ramp lag or the auto-zero switch against the input switch.
     - serious
     - Quantization counted as 0 to 0.1 mV. A fixed word offset for a mode
       whose trimmed mean exceeds 0.15 mV. Not needed at tt: the 30
       samples have a mean of +0.13 mV in 64-count mode, and the model
       puts the 1024-count mode within 0.1 mV. The model puts the 64-count
       mode at -0.60 and +0.86 mV at ss_cold and ff_hot, which no fixed
       offset can follow. Row 29 takes that up: the 64-count mode now has
       a short lag, a fixed lag trim of -10 LSB, and a negative word one
       LSB more, which leaves the search's residual on one side.
     - offset_az, offset_az_corners and offset_1024_az rows; the model
       bench's residual offsets
   * - 20
     - With no hold clock in the auto-zero cycle the trim plates move as
       the reset switch opens, and a trim control coupling 2 fF to vg is
       90 % of the 4 fC trim step.
     - moderate
     - A hold clock in every cycle. The controller moves the plates on the
       falling edge in the middle of it, after the reset switch has
       opened and before an input switch closes. Each trim control
       couples under 0.01 fF to vg.
     - vg_coupling and macro_coupling rows (trim controls and their
       drivers watched); trim bench (step and monotonicity); cocotb
       (plates at every clock)
   * - 23
     - A 1024-count conversion at reltol 1e-4 took 567 to 814 s under CI
       load and a trimmed-offset sample 238 to 320 s, so conversion_1024
       and offset_az would add about 200 CPU-minutes to CI, past its
       budget.
     - serious
     - One conversion a deck, so the two inputs of conversion_1024 and
       offset_1024_az run side by side. A trimmed-offset sample brackets
       +-1.55 mV with six conversions after its calibration. CI must end
       within 60 minutes on 8 cores. The leaves are simulated with their
       parallel fingers merged, which halves a conversion; CI then took 96
       minutes on a clean clone, over that aim.
     - CI run time, given in the README with each bench's time
   * - 24
     - No row gated the product mode's trimmed offset. offset_az bisects
       64-count conversions, and a 1024-count code row's window is too
       coarse for 0.5 mV. The one transistor run of the shipped mode read
       0.35 count (0.17 mV) higher with AZ = 1 than with AZ = 0.
     - serious
     - The 0.35 count was traced to the trim word, +1 in that run and not
       0 as first read. sel64's opening was ruled out (design log,
       quantizer rounding, entry 4). The offset_1024_az row reads the
       mode's offset from two inputs, each as its code plus the fraction of
       a clock at which the preamplifier's output crossed, within the
       0.15 mV at which a fixed word offset for the mode would be added.
     - offset_1024_az and conversion_1024 rows; the design log's trace
   * - 29
     - The trimmed offset's margin depended on the mismatch draw: offset_az
       read 0.433 mV on seed 1 and 0.546 mV on seed 7 against 0.5 mV, and
       +1.025 mV at ff_hot without mismatch. The preamplifier's lag, near
       half a clock and moving from 40 to 57 ns over the corners and by
       1.1 ns (sigma) with mismatch, is 0.078 mV a ns in 64-count mode,
       which the static auto-zero decision cannot see.
     - serious
     - The trace (design log, trimmed offset, entry 8) put most of the
       spread on the lag. The band limit is switched out for the 64-count
       run-down, so the lag there is 15 to 17 ns, the reference switch
       closes half a clock late in that mode, a lag trim of -11 LSB (-12
       before the cascodes of R11) is
       added to the word in 64-count conversions, and a negative word takes
       one LSB more. A calibration that sees the lag was not built, because
       its word would carry about 2.6 mV more and run out of range at
       ff_hot (entry 9). On the cascoded design offset_az reads 0.351 mV
       on seed 1 (mean -0.192, sigma 0.053 mV) and the nominal part +0.425
       and -0.375 mV at ss_cold and ff_hot (CI run, extracted leaves), so
       the aim of 0.3 mV on seed 1, met before the cascodes (0.274 mV), is
       missed; seed 7 was not run again.
     - offset_az (30 samples, CI) and offset_az_corners rows; seed 7 and
       outside CI (datasheet)
   * - R6
     - Each latch clock leaves charge on cint through the preamplifier's
       input pair, which sits in triode while saturated: -0.93 count at
       full scale in 1024-count mode at ff_hot, -0.35 at tt.
     - moderate
     - The latch's input pair made eight times smaller, with smaller
       integration capacitors to keep its decision time, and a
       clamp across the preamplifier's outputs (now the level-shifted one
       of R9), which keeps its vg-side input device out of deep triode
       while the run-down saturates it. With the cascodes of R11, whose
       gates carry 1.4 pF, the bench gives -0.011 count at ss_cold on the
       leaves and +0.022 and +0.010 at tt and ff_hot on the schematic,
       within the 0.1 count aim.
     - kickback bench; latch_decision row of signoff/latch.toml; noise row
   * - R7
     - The crossings were recorded on the schematic before anything was
       drawn.
     - moderate
     - make crossings runs on the extracted leaves, on the full macro
       extraction and, for the scaled string, on the schematic
       integrator with the other leaves extracted.
     - make crossings; design log, crossings on the drawn macro
   * - R8
     - START held high through RST_N was stated in the datasheet from the
       RTL but never run.
     - moderate
     - A cocotb case for START left high from idle, raised during RST_N,
       and RST_N pulsed in run-up.
     - tests/cocotb/controller_bench.py, start_through_reset (logic_bench
       row)
   * - R9
     - After a step from vg - 100 mV the band-limited comparator took 133
       to 202 ns to resolve 0.5 mV.
     - serious
     - Level-shifted output clamp, larger tail, half the band limit.
     - comparator row; make crossings
   * - R10
     - Noise 41.3 µV at ss, 85 °C, R and C high.
     - moderate
     - Pair at 1 µm, band limit 14.5 µm, 5 pF on the tail gates: 38.7 µV
       with k of the array alone, 42.4 µV with k at the decision (R11).
     - noise_hot row; make crossings
   * - R11
     - The noise bench took k from the array alone, but at the decision the
       preamplifier's Miller input adds 10 pF: 42.4 µV at ss, 85 °C.
     - serious
     - k measured with the comparator balanced across the array; cascoded
       pair, 1.4 pF on vcas, lag trim -11: 35.91 µV.
     - noise_hot row; tests/test_noise.py
   * - R12
     - After a supply ramp from zero the cascode bias, fed from a copy of the
       loads, rested at zero current: no EOC at tt and ss_cold.
     - serious
     - vcas fed from a 3/16 copy of the reference current through a pfet
       mirror.
     - startup_preamp, powerup_conversion and powerup_swing rows;
       cascode_bias_from_loads fault
