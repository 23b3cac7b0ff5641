# dsadc

dsadc is a 10-bit dual-slope integrating ADC macro for a SKY130 microcontroller.
It converts slow sensor and battery channels from AGND to AGND + 0.5 V, and its
code is a ratio of two integration times, so R and C drop out of it. An inverting
integrator with its virtual ground vg at AGND integrates VIN − AGND for exactly
N1 clock periods (run-up), then integrates VREFN − AGND = −0.5 V until the
comparator sees the capacitor voltage vint − vg cross zero (run-down). The
controller counts run-down clocks, so the code is N1·(VIN − AGND)/0.5 V. MODE
selects N1 = 1024 (product mode, 0.488 mV a count) or N1 = 64 (7.81 mV a count).

Four choices set the design apart:

- The comparator senses the capacitor itself, vint against vg, so the op-amp's
  offset enters the code once and its wideband noise cancels.
- The mode tap switch sits at the virtual ground, where its resistance never sees
  the signal.
- A band-limited lvt preamplifier ahead of a StrongARM latch sets the noise
  bandwidth, and the latch is clocked only during run-down.
- The latch is read so that the quantizer rounds to the nearest count, after the
  preamplifier's ramp lag.

```
            phi_in                     sel64
 VIN  ──[tgate]──┐                      ┌──[tgate]──┐
            phi_ref                     │           │
 VREFN ─[tgate]──┴─ nin ─[seg 1]─ tap ──┴─[seg 2..16]┴── vg ──┬──||── cint 52 pF ──┐
                                                              ├─[tgate] phi_rst ───┤
 AGND ──────────────────────────── (+) opamp (−) ── vg        │             vint ──┤
                                           out ────────────────────────── vint ───┘
                preamp (+) vint, (−) vg ── latch (StrongARM, SR reset by phi_rst) ── cmp
 bias (weak-inversion beta multiplier with start-up) ── op-amp and preamp
 dsadc_ctrl (SystemVerilog): RST_N START MODE CLK cmp → phi_rst phi_in phi_ref sel64 cmp_en CODE BUSY EOC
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
| CODE[9:0] | digital out | 0 to 1023 | result, valid while EOC is high |
| BUSY | digital out | | high from the synchronized START until the code is stored |
| EOC | digital out | | high from the end of a conversion until the next START |

A conversion takes N1 + N2 + 22 clocks from the START pin. The code clips at 1023
in 1024-count mode and at 127 in 64-count mode.

## Results

Every figure below comes from one run of `signoff run signoff/dsadc.toml`
inside `.ci/run` on a clean clone (2026-12-24, 9 min 7 s in all), and every
analog figure is from the schematic, since no cell is drawn yet. Where a bench
prints several values at a corner, the worst is given. The rows from the
model, the controller's cocotb bench and its flow are not built yet and stand
in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion_tt, code error at +10, +250, +490 mV (64 counts) | ≤ 1.5 counts | 0.28 | | | met |
| conversion, same at every corner | ≤ 1.5 counts | 0.28 | 0.28 | 0.28 | met |
| swing_low, lowest vint | ≥ 0.25 V | 0.525 | 0.610 | 0.397 | met |
| swing_high, highest vint | ≤ 0.95 V | 0.914 | 0.912 | 0.918 | met |
| power, analog supply | ≤ 0.8 mW | 0.557 | | | met |
| opamp_gain, op-amp DC gain with its loads | ≥ 60 dB | 76.6 | 75.4 | 76.7 | met |
| opamp_pm, reset and both run-up modes | ≥ 55° | 93.0 | 97.5 | 88.4 | met |
| offset, \|mean\| + 3σ of 30 mismatch samples | ≤ 4 mV | 2.63 | | | met |
| noise, input-referred estimate (1024 counts) | ≤ 40 µV rms | 26.6 | 26.7 | 25.6 | met |
| noise_stretch | ≤ 33 µV rms | 26.6 | | | met (stretch) |
| comparator, 0.5 mV overdrive resolved | ≤ 100 ns | 49.0 | 57.5 | 37.6 | met |
| startup after 1 µs and 100 µs supply ramps | ≤ 10 µs | 3.16, 0 | 5.83, 0 | 2.13, 0 | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |

The offset samples had a mean of 0.03 mV and a sigma of 0.87 mV, and the
run-up ended at −6.82 mV (sigma 0.27 mV) across the capacitor. The noise
estimate comes from .noise, because ngspice devices are silent in transient,
and it adds the string's 4kTR term by hand, because the kit's res_xhigh_po
body is silent in .noise.

## Using it

You need these tools on the PATH: ngspice 45 with XSPICE and its Icarus
co-simulation library (ivlng.so), Icarus Verilog 13, GNU make, Python 3 with
cocotb 2 and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that what failed is all on
signoff/pending.

Run four 64-count conversions at typical and print their codes:

    make conv64

Run the tests (the controller's Icarus tests, its cocotb bench and the
measurement script tests):

    make test

Run the controller's reset test and its cocotb bench as the logic rows judge
them. The bench drives the controller in Icarus against the converter model
and prints `failures = N`:

    make logic

`.ci/run` builds everything, runs `make test`, then runs `signoff run
signoff/dsadc.toml` whole and prints signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| analog/ | one SPICE subcircuit a cell: leaves bias, opamp, rstring, cint, tgate, preamp, latch; parents integrator, comparator, dsadc |
| rtl/ | the controller, its co-simulation wrapper and its ngspice subcircuit |
| benches/ | ngspice benches conv64, loop, offset, comparator, startup, latch_noise |
| scripts/noise.py | the noise estimate, run as the noise bench |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | Icarus tests and the cocotb bench of the controller, the planted faults, and unit tests of the noise script |
| doc/ | the design review table and the design log |
