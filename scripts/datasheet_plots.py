#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_TERMS = (("string", "string 4kTR"), ("integrator", "integrator"), ("reset", "reset kT/C"),
               ("comparator", "comparator"))


def load_models(root):
    models = {}
    for corner in CORNERS:
        path = root / corner / "model.json"
        if not path.is_file():
            sys.exit(f"datasheet plots: {path} is missing")
        models[corner] = json.loads(path.read_text())
    return models


def load_waveform(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        sys.exit(f"datasheet plots: {path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = [float(v) for v in line.split()]
        if len(values) != len(names):
            sys.exit(f"datasheet plots: a line of {path} has {len(values)} columns, not {len(names)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def plot_transfer(models, output):
    figure, (inl, dnl) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, model in models.items():
        codes = range(1, len(model["inl_endpoint"]) + 1)
        inl.plot(codes, model["inl_endpoint"], label=corner, linewidth=1)
        dnl.plot(range(1, len(model["dnl"]) + 1), model["dnl"], label=corner, linewidth=1)
    inl.set_ylabel("INL, end-point (LSB)")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_xlabel("code")
    inl.legend(fontsize=8)
    for axis in (inl, dnl):
        axis.grid(alpha=0.3)
    inl.set_title("1024-count transfer from the model")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_conversion(wave, output, start=2e-6):
    # skip the bench's own power-up, which is not part of the conversion
    keep = [i for i, t in enumerate(wave["time"]) if t >= start]
    wave = {name: [values[i] for i in keep] for name, values in wave.items()}
    time = [t * 1e6 for t in wave["time"]]
    figure, (analog, preamp, digital) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    analog.plot(time, wave["v(xdut.vint)"], label="vint", linewidth=1)
    analog.plot(time, wave["v(xdut.vg)"], label="vg", linewidth=1)
    analog.set_ylabel("V")
    analog.legend(fontsize=8)
    analog.set_title("64-count conversion at AGND + 250 mV, tt")
    preamp.plot(time, wave["v(xdut.outp)"], label="preamp outp", linewidth=1)
    preamp.plot(time, wave["v(xdut.outn)"], label="preamp outn", linewidth=1)
    preamp.set_ylabel("V")
    preamp.legend(fontsize=8)
    for offset, name in enumerate(("v(phi_rst)", "v(phi_in)", "v(phi_ref)", "v(cmp)", "v(eoc)")):
        digital.plot(time, [v / 1.8 + 1.5 * offset for v in wave[name]], linewidth=1)
        digital.text(time[-1], 1.5 * offset + 0.3, " " + name[2:-1], fontsize=8, va="center")
    digital.set_yticks([])
    digital.set_xlabel("time (us)")
    for axis in (analog, preamp, digital):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_noise(models, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    width = 0.25
    for index, corner in enumerate(models):
        noise = models[corner]["parameters"]["noise"]
        values = [noise[key] * 1e6 for key, _ in NOISE_TERMS]
        axis.bar([i + (index - 1) * width for i in range(len(values))], values, width, label=corner)
    axis.set_xticks(range(len(NOISE_TERMS)))
    axis.set_xticklabels([label for _, label in NOISE_TERMS])
    axis.set_ylabel("input-referred uV rms")
    axis.set_title("Noise terms, 1024-count mode (estimate from .noise)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def load_offsets(root):
    """offset_mv of every mismatch sample folder under root, in sample order."""
    folders = sorted(root.glob("*sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"datasheet plots: {root} holds no sample folders")
    values = []
    for folder in folders:
        lines = [line for line in (folder / "run.log").read_text().splitlines() if line.startswith("offset_mv = ")]
        if not lines:
            sys.exit(f"datasheet plots: {folder / 'run.log'} gives no offset_mv")
        values.append(float(lines[-1].split("=")[1]))
    return values


def plot_offsets(runs, output):
    untrimmed, trimmed = runs
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(range(1, len(untrimmed) + 1), untrimmed, "o", label="AZ = 0, 1024 counts", markersize=4)
    axis.plot(range(1, len(trimmed) + 1), trimmed, "s", label="AZ = 1, 64-count transition", markersize=4)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("input-referred offset (mV)")
    axis.set_title("Offset over 30 mismatch samples at tt")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", type=pathlib.Path, help="folder holding CORNER/model.json from a model bench run")
    parser.add_argument("--waveform", type=pathlib.Path, help="waveform.dat of the waveform bench")
    parser.add_argument("--offsets", type=pathlib.Path, nargs=2, metavar=("UNTRIMMED", "TRIMMED"),
                        help="sample folders of the offset and offset_az benches")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    args = parser.parse_args()
    if (args.models is None) != (args.waveform is None):
        parser.error("--models and --waveform go together")
    if args.models is None and args.offsets is None:
        parser.error("nothing to plot")

    # collect the plots asked for
    plots = []
    if args.models is not None:
        models = load_models(args.models)
        wave = load_waveform(args.waveform)
        plots += [("transfer.png", plot_transfer, models), ("conversion.png", plot_conversion, wave),
                  ("noise.png", plot_noise, models)]
    if args.offsets is not None:
        plots.append(("offsets.png", plot_offsets, [load_offsets(folder) for folder in args.offsets]))

    for name, plot, data in plots:
        plot(data, args.out / name)
        print(f"wrote {args.out / name}")


if __name__ == "__main__":
    main()
