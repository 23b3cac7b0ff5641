#!/usr/bin/env python3
"""Input-referred noise estimate, 1024-count mode."""

import math
import os
import pathlib
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
CLOCK_PERIOD = 100e-9
RUNUP_COUNTS = 1024
RUNUP_TIME = RUNUP_COUNTS * CLOCK_PERIOD
AGND = 0.9
VREFN = 0.4
SWING_LOW = 0.25
SWING_HIGH = 0.95
STRING_TOLERANCE = 0.10
ROOT = pathlib.Path(__file__).resolve().parent.parent


class NoiseError(RuntimeError):
    pass


def thermal_density(resistance, temp_c):
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def sinc_squared(freq, time):
    """sinc^2 of the integrate-and-dump window, ripple averaged above its second zero.

    A log-spaced .noise sweep samples the ripple too coarsely above 2/T, so its mean, 1/(2x^2), is used there.
    """
    x = math.pi * freq * time
    if x == 0:
        return 1.0
    if x > 2 * math.pi:
        return 0.5 / (x * x)
    return (math.sin(x) / x) ** 2


def trapezoid(xs, ys):
    return sum(0.5 * (ys[i] + ys[i + 1]) * (xs[i + 1] - xs[i]) for i in range(len(xs) - 1))


def band_integral(freq, values, f_low, f_high):
    points = [(f, v) for f, v in zip(freq, values) if f_low <= f <= f_high]
    if len(points) < 2:
        raise NoiseError(f"no spectrum from {f_low:g} to {f_high:g} Hz")
    return trapezoid([p[0] for p in points], [p[1] for p in points])


def sinc_weighted_variance(freq, density, time, f_high=math.inf):
    """Variance of the mean over time of noise with one-sided density (V/sqrt(Hz)), up to f_high."""
    check_spectrum(freq, density)
    weighted = [d * d * sinc_squared(f, time) for f, d in zip(freq, density)]
    return band_integral(freq, weighted, 0, f_high)


def band_variance(freq, density, f_low):
    check_spectrum(freq, density)
    return band_integral(freq, [d * d for d in density], f_low, math.inf)


def check_spectrum(freq, density):
    if len(freq) < 2 or len(freq) != len(density):
        raise NoiseError("spectrum is empty or its columns differ in length")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise NoiseError("spectrum frequencies do not rise")
    if any(not math.isfinite(d) or d < 0 for d in density):
        raise NoiseError("spectrum holds a negative or non-finite density")


def read_columns(path, count):
    """Read a wrdata file written with wr_singlescale: count numeric columns a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise NoiseError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
    if not rows:
        raise NoiseError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def read_figure(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise NoiseError(f"expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"'{name}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise NoiseError(f"'{name}' is not finite")
    return value


def run_deck(workdir, name, body, quiet=False, timeout=1200):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    if not quiet:
        print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation aborted|Fatal", log, re.M | re.I):
        raise NoiseError(f"{name}: ngspice failed, see {name}.log")
    return log


# decks
PASSIVES = """
* string from vin to a held vg through the input switch, op-amp unbiased
vdda vdda 0 {vdd}
iin 0 vin dc 0.1u ac 1
vhold vg 0 dc 0.9
vvrefn vrefn 0 dc 0.4
vagnd agnd 0 dc 0.9
vcap vint 0 dc 0.9 ac 0
xint vin vrefn agnd vint vint vg vdda 0 0 0 0 0 0 0 0 0 0 0 vdda 0 integrator

.options sparse
.control
set num_threads=1
set wr_singlescale
op
let string_ohm = (v(vin) - v(vg)) / 0.1u
echo "string_ohm = $&string_ohm"
noise v(vin) iin lin 3 1k 3k
setplot noise1
let density = onoise_spectrum[1]
echo "string_density = $&density"
alter iin acmag = 0
alter vcap acmag = 1
ac lin 1 1k 1k
let cint_f = abs(i(vhold)) / (2 * pi * 1k)
echo "cint_f = $&cint_f"
.endc
"""

DECISION = """
{parents}
* integrating capacitance at the decision: vg held, vint driven, comparator balanced on it
vdda vdda 0 {{vdd}}
vhold vg 0 dc {agnd}
vvrefn vrefn 0 dc {vrefn}
vagnd agnd 0 dc {agnd}
vcap vint 0 dc {agnd} ac 1

* run-down with the band limit in, the latch unclocked as the preamplifier's load
vphi_ref phi_ref 0 {{vdd}}
vsel64 sel64 0 0
vclk clk 0 0
ven en 0 0

xbias vdda 0 ib_opamp ib_preamp bias
xint 0 vrefn agnd vint vint vg 0 phi_ref 0 sel64 0 0 0 0 0 0 0 ib_opamp vdda 0 integrator
xcmp vint vg clk en 0 cmp ib_preamp sel64 phi_ref vdda 0 comparator

.options sparse
.control
set num_threads=1
op
ac lin 1 1k 1k
let cdec_f = abs(i(vhold)) / (2 * pi * 1k)
echo "cdec_f = $&cdec_f"
.endc
"""

CIRCUIT = """
{parents}
vdda vdda 0 {{vdd}}

* bench pins
vvin vin_src 0 dc {vin} ac {ac_in}
rvin vin_src vin 100
vagnd agnd_src 0 dc {agnd}
ragnd agnd_src agnd 50
cagnd agnd 0 1n
vvrefn vrefn_src 0 dc {vrefn} ac {ac_ref}
rvrefn vrefn_src vrefn 50
cvrefn vrefn 0 1n

* static switch controls
vphi_in phi_in 0 {phi_in}
vphi_ref phi_ref 0 {phi_ref}
vphi_rst phi_rst 0 0
vsel64 sel64 0 0
vclk clk 0 0
ven en 0 0

* macro parts
xbias vdda 0 ib_opamp ib_preamp bias
xint vin vrefn agnd vint vint vg phi_in phi_ref phi_rst sel64 0 0 0 0 0 0 0 ib_opamp vdda 0 integrator
xcmp vint vg clk en phi_rst cmp ib_preamp sel64 phi_ref vdda 0 comparator

* bench-only inductor holds the DC point, open above 0.03 Hz
lhold vint vg 1e12

.options sparse
.control
set num_threads=1
set wr_singlescale
op
let vint_op = v(vint)
echo "vint_op_v = $&vint_op"
{analyses}
.endc
"""

INTEGRATOR_NOISE = """
noise v(vint, vg) {source} dec 100 1 100meg
setplot noise1
wrdata {name}.dat onoise_spectrum
"""

COMPARATOR_NOISE = """
ac lin 1 100k 100k
let gain = abs(v({outp}, {outn})) / abs(v(vint, vg))
echo "preamp_gain = $&gain"
noise v({outp}, {outn}) vvrefn dec 20 1 1g
setplot noise1
wrdata comparator.dat onoise_spectrum
"""


def circuit(phase, analyses):
    vin = AGND + 0.25
    settings = dict(vin=vin, agnd=AGND, vrefn=VREFN, ac_in=0, ac_ref=0, phi_in=0, phi_ref=0)
    if phase == "runup":
        settings.update(ac_in=1, phi_in="{vdd}")
    else:
        settings.update(ac_ref=1, phi_ref="{vdd}")
    return CIRCUIT.format(parents=parents("integrator", "comparator"), analyses=analyses, **settings)


def leaves():
    """Subcircuits that the bench's netlist already holds."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def parents(*names):
    """Includes for the parent cells that the netlist does not hold, from the root."""
    held = leaves()
    return "\n".join(f".include {ROOT / 'analog' / name}.spice" for name in names if name not in held)


def bench_body(name, replacements=()):
    """A deck from benches/ without its title and .end, for the netlist this bench is given.

    Includes of leaf cells that the netlist holds are dropped, parents are found from the root,
    and the controller's .cir is written in with $ROOT filled in. Each (old, new) replacement is
    made on the other lines.
    """
    held = leaves()
    body = []
    ended = False
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = ROOT / include.group(1)
            if path.suffix == ".cir":
                root = str(ROOT)
                if root != root.lower():
                    raise NoiseError("the project path must be in lower case, because ngspice lowers sim_args")
                body.append(path.read_text().replace("$ROOT", root))
            elif path.stem.lower() not in held:
                body.append(f".include {path}")
        elif re.match(r"\s*\.end\s*$", line, re.I):
            ended = True
        else:
            for old, new in replacements:
                line = line.replace(old, new)
            body.append(line)
    if not ended:
        raise NoiseError(f"benches/{name}.sp has no .end")
    return "\n".join(body)


def latch_deck():
    """The latch noise bench for this netlist."""
    return bench_body("latch_noise")


def decision_capacitance(workdir):
    """Capacitance from vint to vg at the decision (F), with the comparator balanced across it."""
    deck = DECISION.format(parents=parents("integrator", "comparator"), agnd=AGND, vrefn=VREFN)
    return read_figure(run_deck(workdir, "decision", deck), "cdec_f")


def integrated_density(freq, density, time_constant):
    """Capacitor-voltage noise referred to the input of an ideal integrator of time constant RC."""
    return [d * 2 * math.pi * f * time_constant for f, d in zip(freq, density)]


def estimate(workdir, temp_c):
    """Print and return the four input-referred terms (uV rms), the string and the array."""
    # string and array at the corner, with the string's thermal noise as a known answer
    log = run_deck(workdir, "passives", PASSIVES)
    string_ohm = read_figure(log, "string_ohm")
    cint_f = read_figure(log, "cint_f")
    string_nv = read_figure(log, "string_density") * 1e9
    expected_nv = thermal_density(string_ohm, temp_c) * 1e9
    ratio = string_nv / expected_nv
    print(f"string_noise_nv = {string_nv:.4g}")
    print(f"string_expected_nv = {expected_nv:.4g}")
    if abs(ratio - 1) <= STRING_TOLERANCE:
        string_silent = False
    elif ratio < 0.5:
        string_silent = True
        print("note: the string body is silent in .noise, so 4kTR from R at the corner is added")
    else:
        raise NoiseError(f"string noise is {ratio:.2f} of 4kTR, neither silent nor right")
    # At the decision the preamplifier's input, with the Miller charge of its gain, lies across the
    # array, so the run-down ramp that a noise voltage shifts is that of the larger capacitance.
    cdec_f = decision_capacitance(workdir)
    if cdec_f < cint_f:
        raise NoiseError(f"the capacitance at the decision, {cdec_f * 1e12:.4g} pF, is below the array's "
                         f"{cint_f * 1e12:.4g} pF")
    k = string_ohm * cdec_f / RUNUP_TIME
    print(f"string_mohm = {string_ohm / 1e6:.4g}")
    print(f"cint_pf = {cint_f * 1e12:.4g}")
    print(f"cdec_pf = {cdec_f * 1e12:.4g}")
    print(f"k = {k:.4g}")

    # integrator noise over both phases
    variance = 0.0
    for phase, source in (("runup", "vvin"), ("rundown", "vvrefn")):
        log = run_deck(workdir, phase, circuit(phase, INTEGRATOR_NOISE.format(source=source, name=phase)))
        vint_op = read_figure(log, "vint_op_v")
        print(f"vint_op_v = {vint_op:.4g}")
        if not SWING_LOW <= vint_op <= SWING_HIGH:
            raise NoiseError(f"vint sits at {vint_op:.3f} V in {phase}, outside {SWING_LOW} to {SWING_HIGH} V")
        freq, density = read_columns(workdir / f"{phase}.dat", 2)
        referred = integrated_density(freq, density, string_ohm * cdec_f)
        # Capacitor noise above 1/T1 is a sample at the decision, so the comparator term counts it.
        variance += sinc_weighted_variance(freq, referred, RUNUP_TIME, 1 / RUNUP_TIME)
    integrator_uv = math.sqrt(variance) * 1e6
    print(f"integrator_uv = {integrator_uv:.4g}")
    string_added_uv = 0.0
    if string_silent:
        string_added_uv = math.sqrt(2 * thermal_density(string_ohm, temp_c) ** 2 / (2 * RUNUP_TIME)) * 1e6
    print(f"string_added_uv = {string_added_uv:.4g}")

    # reset kT/C on the capacitance at the decision, referred by k
    reset_uv = k * math.sqrt(BOLTZMANN * (temp_c + 273.15) / cdec_f) * 1e6
    print(f"reset_uv = {reset_uv:.4g}")

    # comparator: preamp output noise with the op-amp inside, then the latch
    analyses = COMPARATOR_NOISE.format(outp="xcmp.outp", outn="xcmp.outn")
    log = run_deck(workdir, "comparator", circuit("rundown", analyses))
    gain = read_figure(log, "preamp_gain")
    freq, density = read_columns(workdir / "comparator.dat", 2)
    preamp_uv = math.sqrt(band_variance(freq, density, 1 / RUNUP_TIME)) / gain * 1e6
    log = run_deck(workdir, "latch", latch_deck())
    latch_uv = read_figure(log, "latch_noise_uv")
    comparator_uv = k * math.sqrt(preamp_uv ** 2 + (latch_uv / gain) ** 2)
    print(f"preamp_gain = {gain:.4g}")
    print(f"preamp_sampled_uv = {preamp_uv:.4g}")
    print(f"latch_noise_uv = {latch_uv:.4g}")
    print(f"comparator_uv = {comparator_uv:.4g}")

    return {"integrator_uv": integrator_uv, "string_added_uv": string_added_uv, "reset_uv": reset_uv,
            "comparator_uv": comparator_uv, "string_ohm": string_ohm, "cint_f": cint_f, "cdec_f": cdec_f}


def main():
    terms = estimate(pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))
    total = math.sqrt(sum(terms[name] ** 2 for name in ("integrator_uv", "string_added_uv", "reset_uv", "comparator_uv")))
    print("note: an estimate from .noise, because ngspice devices are silent in transient")
    print(f"noise_uv = {total:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
