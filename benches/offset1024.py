#!/usr/bin/env python3
"""Trimmed 1024-count offset"""

import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402
import noise  # noqa: E402

INPUTS_MV = (100, 400)
LSB_MV = 500 / 1024
DECK_PARAMETERS = ".param vin_mv=375 az=0"
CALIBRATION_US = 60.2
# A calibrated conversion at +400 mV ran past the helpers' 20 minutes beside other runs.
TIMEOUT_S = 55 * 60


def read_conversion(log):
    """Figures of one calibrated conversion from its log."""
    figures = {name: noise.read_figure(log, name)
               for name in ("code", "continuous_counts", "word", "runup_start_us")}
    # The run-up must follow the calibration's 602 clocks, or the deck ran without auto-zero.
    if figures["runup_start_us"] < CALIBRATION_US:
        raise model.BenchError(f"the run-up started at {figures['runup_start_us']:g} us, before a calibration "
                               f"of {CALIBRATION_US} us could end")
    return figures


def conversion(workdir, millivolts):
    """One 1024-count conversion at AZ = 1 from the conv1024 deck, in its own folder."""
    name = f"conv1024_az_{millivolts}"
    print(f"running {name}", flush=True)
    replacements = [(DECK_PARAMETERS, f".param vin_mv={millivolts} az=1")]
    model.transistor_figures(workdir, name, "conv1024", "continuous_counts", replacements, TIMEOUT_S)
    return read_conversion((workdir / name / f"{name}.log").read_text())


def offset_and_gain(points):
    """Offset (mV) and gain error (%) of the line through two (input mV, continuous count) points.

    The offset is the input at which the line reaches the 0 to 1 transition, a count of 0.5, less
    the ideal converter's 0.5 LSB. It is positive when the converter reads low.
    """
    if len(points) != 2:
        raise model.BenchError(f"expected two points, found {len(points)}")
    (input_a, count_a), (input_b, count_b) = points
    if input_a == input_b:
        raise model.BenchError("the two inputs are equal")
    slope = (count_b - count_a) / (input_b - input_a)
    if not math.isfinite(slope) or slope <= 0:
        raise model.BenchError(f"the counts do not rise with the input (slope {slope:g} per mV)")
    transition = input_a + (0.5 - count_a) / slope
    return transition - 0.5 * LSB_MV, (slope * LSB_MV - 1) * 100


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # run both inputs side by side
    with concurrent.futures.ThreadPoolExecutor(len(INPUTS_MV)) as pool:
        jobs = {millivolts: pool.submit(conversion, workdir, millivolts) for millivolts in INPUTS_MV}
        results = {millivolts: job.result() for millivolts, job in jobs.items()}

    # report each conversion
    for millivolts, figures in results.items():
        print(f"conversion at +{millivolts} mV: code {figures['code']:g}, continuous count "
              f"{figures['continuous_counts']:.4f}, word {figures['word']:g}, run-up from "
              f"{figures['runup_start_us']:.4g} us")
    words = {figures["word"] for figures in results.values()}
    if len(words) != 1:
        raise model.BenchError(f"the two calibrations found different words: {sorted(words)}")
    print(f"word = {words.pop():g}")

    # fit the line through both inputs
    offset_mv, gain_pct = offset_and_gain([(mv, figures["continuous_counts"]) for mv, figures in results.items()])
    print("note: offset_mv is where the line through the continuous counts reaches the 0 to 1 transition, "
          "less 0.5 LSB, and is positive when the converter reads low")
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"gain_error_pct = {gain_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, noise.NoiseError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"offset1024: {error}", file=sys.stderr)
        sys.exit(1)
