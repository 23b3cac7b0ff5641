#!/usr/bin/env python3
"""Converter model bench"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402
from converter import (AGND, CLOCK_PERIOD, VREFN, Converter, Noise, Parameters, Path, code_edges,  # noqa: E402
                       line_offset, linearity, offset)

WORKERS = 4
INPUTS = (0.01, 0.25, 0.49)
CONV1024_INPUTS_MV = (100, 250)
# integrator-only conversions with the controller's run-up lengths
RUNUP_WINDOW = {1024: 1024 * CLOCK_PERIOD, 64: 64 * CLOCK_PERIOD}

RESET_END = 2e-6
HOLD = 0.3e-6
GAP = CLOCK_PERIOD
# The controller closes the reference switch half a clock into the 64-count run-down, so that
# the count rounds with the short lag of the preamplifier whose band limit is then off.
REFERENCE_DELAY = {1024: 0.0, 64: CLOCK_PERIOD / 2}
HOLD_VC = -0.2
CONTROL_DELAY = 1e-9
# At the default reltol the run-down slope of a 1024-count conversion is off by 0.4 %, almost a count.
ACCURATE = ".options reltol=1e-4\n"

# auto-zero cycle after the reset, in clocks: hold 1, integration 64, quiet 4, then the evaluation
AUTOZERO_HOLD = 1
AUTOZERO_COUNTS = 64
AUTOZERO_QUIET = 4
TRIM_PROBE_WORD = 32
TRIM_BITS = 6


class BenchError(RuntimeError):
    pass


def controller_constant(name):
    """A signed decimal constant of the controller's RTL, such as -7 or -7'sd7."""
    text = (ROOT / "rtl" / "dsadc_ctrl.sv").read_text()
    found = re.findall(rf"\b{name}\s*=\s*(-?)\s*(?:\d+'s?d)?(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"expected one decimal {name} in rtl/dsadc_ctrl.sv, found {len(found)}")
    sign, digits = found[0]
    return -int(digits) if sign else int(digits)


def figure(log, name):
    return noise.read_figure(log, name)


def figures(log, name):
    values = [float(v) for v in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)]
    if not values or not all(math.isfinite(v) for v in values):
        raise BenchError(f"no finite '{name}' lines in the log")
    return values


# decks
MACRO = """
{parents}
vdda vdda 0 {{vdd}}

* bench pins
vvin vin_src 0 dc {vin}
rvin vin_src vin 100
vagnd agnd_src 0 dc {agnd}
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 dc {vrefn}
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* switch controls with 1 ns edges
vrst rst_src 0 {rst}
rrst rst_src phi_rst 50
vphi_in in_src 0 {phi_in}
rphi_in in_src phi_in 50
vphi_ref ref_src 0 {phi_ref}
rphi_ref ref_src phi_ref 50
vsel sel_src 0 {sel}
rsel sel_src sel64 50

* macro parts, the comparator as the integrator's load with its latch not clocked
* Its band limit is held on in both modes, and only the comparator deck below opens it.
xbias vdda 0 ib_opamp ib_preamp bias
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 {trim} ib_opamp vdda 0 integrator
xcmp vint vg 0 phi_ref phi_rst cmp ib_preamp 0 phi_ref vdda 0 comparator
{extra}
.control
set num_threads=1
{analyses}
.endc
"""

RESISTANCE = """
op
let current = -i(vhold)
let drop = {source} - v(vg)
echo "current = $&current"
echo "drop = $&drop"
"""

# A 10 ns ceiling on the step moved the steps between the phases by under 11 uV against 2 ns, and
# no code or linearity figure, in a sixth of the time.
CONVERSION = """
save v(vint) v(vg) v(agnd)
tran 2n {stop} 0 10n
let vc = v(vint) - v(vg)
let vos = v(vg) - v(agnd)
let level = 0
let shift = 0
let cross = -1
meas tran level find vc at={probe}
meas tran shift find vos at={probe}
echo "offset = $&shift"
meas tran cross when vc=$&level rise=1 from={t_ref}
echo "reset_level = $&level"
echo "crossing = $&cross"
"""

AUTOZERO = """
save v(vint) v(vg)
tran 2n {stop} 0 10n
let vc = v(vint) - v(vg)
let level = 0
meas tran level find vc at={probe}
echo "autozero_end = $&level"
"""

GAIN = """
op
alter vhold dc = 0.2
op
let gain = 0.4 / (op1.v(vg) - op2.v(vg))
echo "opamp_gain = $&gain"
"""

COMPARATOR = """
{parents}
vdda vdda 0 {{vdd}}

* vg held at AGND, vint ramping through it at the run-down slope
vvg vg_src 0 dc {agnd}
rvg vg_src vg 100
vramp ramp_src 0 pwl(0 {start} {stop} {end})
rramp ramp_src vint 100
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
rclk clk_src clk 50
ven en 0 {{vdd}}
vrst rst_src 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
rrst rst_src rst 50

* mode and run-down controls, which open the band limit in the 64-count run-down
vsel64 sel64 0 {band_off}
vphi_ref phi_ref 0 {band_off}

xbias vdda 0 ib_opamp ib_preamp bias
xcmp vint vg clk en rst cmp ib_preamp sel64 phi_ref vdda 0 comparator

.control
set num_threads=1
save v(vint) v(vg) v(xcmp.outp) v(xcmp.outn) v(cmp)
tran 1n {stop}
let vdiff = v(xcmp.outp) - v(xcmp.outn)
let tpre = -1
meas tran tpre when vdiff=0 rise=last
echo "preamp_cross = $&tpre"
.endc
"""


def pwl(*points):
    return "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


def pulse_source(on, off):
    """A control high from on to off, with 1 ns edges."""
    return pwl((0, 0), (on, 0), (on + 1e-9, "{vdd}"), (off, "{vdd}"), (off + 1e-9, 0))


def macro(vin, analyses, rst=0, phi_in=0, phi_ref=0, counts=1024, extra="", trim="0 0 0 0 0 0 0"):
    return MACRO.format(parents=noise.parents("integrator", "comparator"), vin=AGND + vin, agnd=AGND,
                        vrefn=VREFN, rst=rst, phi_in=phi_in, phi_ref=phi_ref,
                        sel="{vdd}" if counts == 64 else 0, extra=extra, analyses=analyses, trim=trim)


def held(value):
    return f"* bench-only hold across cint, open above 0.03 Hz\nvhold vint hold dc {value}\nlhold hold vg 1T\n"


def resistance_deck(counts, vin, phase):
    """DC current from a source to the held vg, source impedance and switch included."""
    source = {"runup": AGND + vin, "rundown": VREFN, "idle": AGND}[phase]
    on = {"runup": dict(phi_in="{vdd}"), "rundown": dict(phi_ref="{vdd}"), "idle": {}}[phase]
    return macro(vin, RESISTANCE.format(source=source), counts=counts, extra=held(HOLD_VC), **on)


def gain_deck():
    """The op-amp's DC gain with its loads, from vg as the held capacitor voltage steps by 0.4 V."""
    return macro(0.25, GAIN, phi_in="{vdd}", extra=held(HOLD_VC))


def conversion_deck(counts, vin):
    """Reset, run-up for N1 clocks, one clock gap, then run-down until vc returns to its reset level."""
    window = RUNUP_WINDOW[counts]
    # controls change just after the clock's rising edges, as the controller's registers do
    reset_end = RESET_END + CONTROL_DELAY
    t_in = reset_end + HOLD
    t_ref = t_in + window + GAP + REFERENCE_DELAY[counts]
    stop = t_ref + 1.3 * window * vin / (AGND - VREFN) + 1e-6
    analyses = CONVERSION.format(stop=f"{stop:.9g}", probe=f"{RESET_END - 0.1e-6:.9g}", t_ref=f"{t_ref:.9g}")
    rst = pwl((0, "{vdd}"), (reset_end, "{vdd}"), (reset_end + 1e-9, 0))
    body = macro(vin, analyses, rst=rst, phi_in=pulse_source(t_in, t_in + window),
                 phi_ref=pulse_source(t_ref, stop + 1e-6), counts=counts, extra=ACCURATE)
    return body, window, t_ref


def plate_sources(word, moved):
    """Trim plate controls for a sign-magnitude word, 1 for VREFN, moved at the given time.

    A positive word rests its set plates at VREFN and moves them to AGND, a negative word does the
    reverse.
    """
    lines = []
    for bit in range(TRIM_BITS):
        if not abs(word) >> bit & 1:
            lines.append(f"vplate{bit} trim_plate{bit} 0 0")
            continue
        rest, move = ("{vdd}", 0) if word > 0 else (0, "{vdd}")
        lines.append(f"vplate{bit} plate{bit}_src 0 {pwl((0, rest), (moved, rest), (moved + 1e-9, move))}")
        lines.append(f"rplate{bit} plate{bit}_src trim_plate{bit} 50")
    return "\n".join(lines) + "\n"


def autozero_deck(word):
    """Reset, then one auto-zero cycle in the 64-count configuration.

    The controller drives the plates from a falling-edge register, so they move half a clock after
    the reset switch opens, in the middle of the hold clock, and the deck moves them there too.
    """
    reset_end = RESET_END + CONTROL_DELAY
    t_az = reset_end + AUTOZERO_HOLD * CLOCK_PERIOD
    t_quiet = t_az + AUTOZERO_COUNTS * CLOCK_PERIOD
    # the latch evaluates as the clock after the quiet ones rises
    probe = t_quiet + AUTOZERO_QUIET * CLOCK_PERIOD
    stop = probe + CLOCK_PERIOD / 2
    rst = pwl((0, "{vdd}"), (reset_end, "{vdd}"), (reset_end + 1e-9, 0))
    controls = f"* auto-zero switch and trim plates\nvaz az_src 0 {pulse_source(t_az, t_quiet)}\nraz az_src phi_az 50\n"
    analyses = AUTOZERO.format(stop=f"{stop:.9g}", probe=f"{probe:.9g}")
    trim = "phi_az " + " ".join(f"trim_plate{bit}" for bit in range(TRIM_BITS))
    return macro(0, analyses, rst=rst, counts=64, trim=trim,
                 extra=ACCURATE + controls + plate_sources(word, reset_end + CLOCK_PERIOD / 2))


def comparator_deck(slope, lead, counts):
    crossing = lead + 1e-6
    stop = crossing + 1e-6
    return COMPARATOR.format(parents=noise.parents("comparator"), agnd=AGND,
                             start=f"{AGND - slope * crossing:.9g}", stop=f"{stop:.9g}",
                             end=f"{AGND + slope * (stop - crossing):.9g}",
                             band_off="{vdd}" if counts == 64 else 0), crossing


def run_deck(workdir, name, body, timeout=1200):
    try:
        return noise.run_deck(workdir, name, body, quiet=True, timeout=timeout)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None


# block figures
def current(workdir, counts, vin, phase):
    """Current into vg and the drop that drives it, at the held capacitor voltage."""
    log = run_deck(workdir, f"current{counts}_{phase}_{round(vin * 1000)}", resistance_deck(counts, vin, phase))
    return figure(log, "current"), figure(log, "drop")


def resistance(measured, leakage):
    """The path's resistance, with the switches' leakage into vg taken out of the current."""
    current, drop = measured
    value = drop / (current - leakage)
    if value <= 0:
        raise BenchError(f"a path resistance of {value:.4g} ohm is not positive")
    return value


def conversion(workdir, counts, vin):
    body, window, t_ref = conversion_deck(counts, vin)
    log = run_deck(workdir, f"conversion{counts}_{round(vin * 1000)}", body)
    crossing = figure(log, "crossing")
    if crossing <= t_ref:
        raise BenchError(f"the {counts}-count conversion at {vin} V never returned to its reset level")
    return {"window": window, "level": figure(log, "reset_level"), "offset": figure(log, "offset"),
            "rundown": crossing - t_ref}


def autozero(workdir, word):
    """vc at the latch evaluation of one auto-zero cycle."""
    return figure(run_deck(workdir, f"autozero_{word}", autozero_deck(word)), "autozero_end")


def trim_charge(level_zero, level_probe, capacitance):
    """Charge per trim LSB from the auto-zero cycles at word 0 and at the probe word."""
    step = (level_zero - level_probe) / TRIM_PROBE_WORD
    if step <= 0:
        raise BenchError(f"a positive trim word moved vc by {-step * 1e6:+.4g} uV per LSB, not down")
    return step * capacitance


def comparator_lag(workdir, name, slope, lead, counts):
    body, crossing = comparator_deck(slope, lead, counts)
    log = run_deck(workdir, name, body)
    cross = figure(log, "preamp_cross")
    if cross <= crossing - 1e-6:
        raise BenchError(f"{name}: the preamplifier output did not cross after the ramp")
    return cross - crossing


def quadratic(xs, ys):
    """Coefficients a, b, c of y = a + b x + c x^2 through three points."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    c = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    b = (y1 - y0) / (x1 - x0) - c * (x0 + x1)
    return y0 - b * x0 - c * x0 * x0, b, c


def transistor_figures(workdir, name, deck, quantity, replacements=(), timeout=1200):
    """One figure's values from a whole-converter deck in benches/, run in its own folder."""
    folder = workdir / name
    folder.mkdir(exist_ok=True)
    body = noise.bench_body(deck, replacements)
    if replacements and replacements[0][1] not in body:
        raise BenchError(f"{name}: the deck no longer holds '{replacements[0][0]}'")
    return figures(run_deck(folder, name, body, timeout), quantity)


def transistor_code(workdir, name, replacements=()):
    """Codes of a whole-converter deck from benches/."""
    return transistor_figures(workdir, name, name.split("_")[0], "code", replacements)


def one_word(words):
    """The single trim word that a calibration printed."""
    if len(words) != 1 or words[0] != int(words[0]) or abs(words[0]) > 63:
        raise BenchError(f"expected one integer word within +-63, found {words}")
    return int(words[0])


def transistor_word(workdir):
    """The trim word that the controller finds on transistors, from the auto-zero converter deck."""
    return one_word(transistor_figures(workdir, "conv64_az", "conv64_az", "word"))


def agreement(model_codes, transistor_codes):
    """Largest |model code - transistor code| over the 64-count inputs."""
    if len(model_codes) != len(INPUTS) or len(transistor_codes) != len(INPUTS):
        raise BenchError(f"expected {len(INPUTS)} codes from each side")
    return max(abs(a - b) for a, b in zip(model_codes, transistor_codes))


def step_from(model, counts, vin, measured):
    """The step between the phases that makes the model's short conversion return when the circuit's did."""
    path = model.p.paths[counts]
    level = measured["level"]
    vc1 = model.runup_end(vin + AGND, counts, time=measured["window"]) - path.step(vin)
    predicted = model.rundown_time(vc1, counts, level)
    slope = -(VREFN - AGND - model.p.opamp_offset + level / model.p.opamp_gain) / (path.r_rundown * model.p.capacitance)
    return (predicted - measured["rundown"]) * slope


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare-1024", action="store_true",
                        help="also convert at +100 and +250 mV in 1024-count mode on transistors, about ten minutes")
    parser.add_argument("--compare-word", action="store_true",
                        help="also calibrate on transistors with benches/conv64_az.sp and compare its trim word")
    arguments = parser.parse_args()
    compare_1024 = arguments.compare_1024
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    modes = ((1024, 1023), (64, 127))
    lag_trim = {1024: 0, 64: controller_constant("LAG_TRIM_64")}

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # whole converter first, since it takes longest
        codes64 = pool.submit(transistor_code, workdir, "conv64")
        codes1024 = {}
        if compare_1024:
            codes1024 = {mv: pool.submit(transistor_code, workdir, f"conv1024_{mv}",
                                         [(".param vin_mv=375", f".param vin_mv={mv}")]) for mv in CONV1024_INPUTS_MV}
        word_run = pool.submit(transistor_word, workdir) if arguments.compare_word else None

        # The noise terms and the array run in the pool too, which keeps four ngspice runs at most.
        terms = pool.submit(noise.estimate, workdir, temp_c)

        # integrator blocks
        gain = pool.submit(lambda: figure(run_deck(workdir, "gain", gain_deck()), "opamp_gain"))
        leak = {c: pool.submit(current, workdir, c, 0, "idle") for c, _ in modes}
        r_up = {(c, v): pool.submit(current, workdir, c, v, "runup") for c, _ in modes for v in INPUTS}
        r_down = {c: pool.submit(current, workdir, c, INPUTS[1], "rundown") for c, _ in modes}
        short = {(c, v): pool.submit(conversion, workdir, c, v) for c, _ in modes for v in INPUTS}
        cycles = {w: pool.submit(autozero, workdir, w) for w in (0, TRIM_PROBE_WORD)}

        # noise terms and the array, printed as they come
        terms = terms.result()
        capacitance = terms["cint_f"]

        # comparator lag at both run-down slopes
        lags = {}
        leak = {c: job.result()[0] for c, job in leak.items()}
        r_up = {key: resistance(job.result(), leak[key[0]]) for key, job in r_up.items()}
        r_down = {c: resistance(job.result(), leak[c]) for c, job in r_down.items()}
        slopes = {counts: (AGND - VREFN) / (r_down[counts] * capacitance) for counts, _ in modes}
        leads = {1024: 10e-6, 64: 2e-6}
        # The 64-count band limit is also ramped at the 1024-count slope, which separates its pole from the offset.
        for counts, ramp in ((1024, 1024), (64, 64), (64, 1024)):
            lags[(counts, ramp)] = (slopes[ramp], pool.submit(comparator_lag, workdir, f"comparator{counts}_{ramp}",
                                                             slopes[ramp], leads[ramp], counts))
        lags = {key: (slope, job.result()) for key, (slope, job) in lags.items()}

        gain = gain.result()
        short = {key: job.result() for key, job in short.items()}
        codes64 = codes64.result()
        codes1024 = {mv: job.result() for mv, job in codes1024.items()}
        cycles = {w: job.result() for w, job in cycles.items()}
        word_transistors = word_run.result() if word_run else None

    # op-amp
    if gain <= 0:
        raise BenchError("the op-amp gain is not positive")
    opamp_offset = sum(m["offset"] for m in short.values()) / len(short)
    print(f"opamp_gain = {gain:.5g}")
    print(f"opamp_gain_db = {20 * math.log10(gain):.4g}")
    print(f"opamp_offset_uv = {opamp_offset * 1e6:.4g}")
    print("leakage_pa = {}".format(", ".join(f"{leak[c] * 1e12:.4g}" for c, _ in modes)))

    # comparator: lag = tau + Vos / slope, the 64-count pole at two slopes
    (slope_slow, lag_slow), (slope_fast, lag_fast) = lags[(64, 1024)], lags[(64, 64)]
    comparator_offset = (lag_slow - lag_fast) / (1 / slope_slow - 1 / slope_fast)
    slope_1024, lag_1024 = lags[(1024, 1024)]
    comparator_tau = {1024: lag_1024 - comparator_offset / slope_1024, 64: lag_fast - comparator_offset / slope_fast}
    print(f"comparator_lag_1024_ns = {lag_1024 * 1e9:.4g}")
    print(f"comparator_lag_64_ns = {lag_fast * 1e9:.4g}")
    print(f"comparator_tau_1024_ns = {comparator_tau[1024] * 1e9:.4g}")
    print(f"comparator_tau_64_ns = {comparator_tau[64] * 1e9:.4g}")
    print(f"comparator_offset_uv = {comparator_offset * 1e6:.4g}")

    # resistor paths
    paths = {}
    for counts, limit in modes:
        r0, r1, r2 = quadratic(INPUTS, [r_up[(counts, v)] for v in INPUTS])
        paths[counts] = Path(counts, limit, r0, r_down[counts], r1 / r0, r2 / r0,
                             comparator_tau=comparator_tau[counts], reference_delay=REFERENCE_DELAY[counts],
                             word_offset=lag_trim[counts])
    terms_v = Noise(string=terms["string_added_uv"] * 1e-6, integrator=terms["integrator_uv"] * 1e-6,
                    reset=terms["reset_uv"] * 1e-6, comparator=terms["comparator_uv"] * 1e-6)
    parameters = Parameters(capacitance, gain, opamp_offset, comparator_offset, paths, terms_v)

    # reset level, and the step between the phases from the short conversions
    for counts, _ in modes:
        level = sum(short[(counts, v)]["level"] for v in INPUTS) / len(INPUTS)
        parameters = parameters.with_path(counts, reset_level=level)
        model = Converter(parameters)
        steps = [step_from(model, counts, v, short[(counts, v)]) for v in INPUTS]
        a, b, c = quadratic(INPUTS, steps)
        parameters = parameters.with_path(counts, gap_step=a, gap_linear=b, gap_square=c)
        path = parameters.paths[counts]
        print(f"r_runup_{counts}_kohm = {path.r_runup / 1e3:.7g}")
        print(f"r_rundown_{counts}_kohm = {path.r_rundown / 1e3:.7g}")
        print(f"r_linear_{counts}_ppm_per_v = {path.linear * 1e6:.4g}")
        print(f"r_square_{counts}_ppm_per_v2 = {path.square * 1e6:.4g}")
        print(f"reset_level_{counts}_uv = {level * 1e6:.4g}")
        print("steps_{}_uv = {}".format(counts, ", ".join(f"{x * 1e6:.4g}" for x in steps)))
    model = Converter(parameters)
    print(f"model_noise_uv = {terms_v.total() * 1e6:.4g}")

    # agreement with the transistors
    if len(codes64) < len(INPUTS):
        raise BenchError(f"conv64 gave {len(codes64)} codes, not {len(INPUTS)} or more")
    predicted = [model.code(AGND + vin, 64) for vin in INPUTS]
    for vin, mine, code in zip(INPUTS, predicted, codes64):
        print(f"conversion at +{vin * 1000:g} mV, 64 counts: model {mine}, transistors {code:g}")
    worst = agreement(predicted, codes64[:len(INPUTS)])
    if not codes1024:
        print("note: the 1024-count comparison with the transistors runs in bench model1024 (make model1024)")
    for millivolts, codes in codes1024.items():
        predicted = model.code(AGND + millivolts * 1e-3, 1024)
        print(f"conversion at +{millivolts} mV, 1024 counts: model {predicted}, transistors {codes[0]:g}")
        print(f"model_1024_error_counts = {predicted - codes[0]:g}")
    print(f"agreement_counts = {worst:g}")

    # linearity of the whole 10-bit transfer
    result = linearity(code_edges(model, 1024))
    print("note: inl_lsb is the end-point INL from the model's 1023 code edges; best-fit INL is printed beside it")
    print(f"inl_bestfit_lsb = {result['inl_bestfit_lsb']:.4g}")
    print(f"inl_lsb = {result['inl_endpoint_lsb']:.4g}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4g}")

    # trim from the auto-zero cycles
    parameters = dataclasses.replace(parameters, autozero_level=cycles[0],
                                     trim_charge=trim_charge(cycles[0], cycles[TRIM_PROBE_WORD], capacitance))
    model = Converter(parameters)
    word = model.autozero_word()
    print(f"autozero_end_uv = {cycles[0] * 1e6:.4g}")
    print(f"trim_step_uv = {model.trim_step() * 1e6:.4g}")
    print("trim_input_uv = {}".format(", ".join(f"{model.trim_input(c) * 1e6:.4g}" for c, _ in modes)))
    print(f"model_word = {word}")
    if word_transistors is not None:
        print(f"transistor_word = {word_transistors}")
        print(f"word_agreement_lsb = {abs(word - word_transistors)}")
    print("note: residual_N_mv is the first code edge's shift from half an LSB above AGND, "
          "residual_line_N_mv the line through edges 4 and 8 extended back to it")
    for counts, _ in modes:
        print(f"untrimmed_{counts}_mv = {offset(model, counts) * 1e3:.4g}")
        print(f"residual_{counts}_mv = {offset(model, counts, word) * 1e3:.4g}")
        print(f"untrimmed_line_{counts}_mv = {line_offset(model, counts) * 1e3:.4g}")
        print(f"residual_line_{counts}_mv = {line_offset(model, counts, word) * 1e3:.4g}")
    print(f"residual_edge2_64_mv = {offset(model, 64, word, k=2) * 1e3:.4g}")

    # parameters and curves for the datasheet's plots
    record = {"corner": os.environ["SIGNOFF_CORNER"], "parameters": dataclasses.asdict(parameters),
              "inl_endpoint": result["inl_endpoint"], "dnl": result["dnl"]}
    (workdir / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, noise.NoiseError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
