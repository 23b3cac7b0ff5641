#!/usr/bin/env python3
# Controller flow bench

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return home


def make_command(*targets):
    return ["make", "-C", flow_home(), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}", f"KLAYOUT_DRC_FILE={WORK / 'drc.lydrc'}", *targets]


def flow_variables(*names):
    result = subprocess.run(make_command(*(f"print-{name}" for name in names)),
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"make could not read the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.strip()
    for name in names:
        if not values.get(name):
            fail(f"the flow does not set {name}")
    return values


def require(path):
    if not path.is_file():
        fail(f"missing file {path}")
    return path


def read(path):
    return require(path).read_text()


def last_count(path, pattern):
    matches = re.findall(pattern, read(path), re.MULTILINE)
    if not matches:
        fail(f"no line matching '{pattern}' in {path}")
    return int(matches[-1])


def run_stage(stage):
    log = WORK / f"make_{stage}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(make_command(stage), stdout=out, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"stage {stage} failed after {elapsed:.0f} s, see {log}")
    print(f"{stage}: {elapsed:.0f} s", flush=True)
    return elapsed


def corner_slack(lib, results):
    env = dict(os.environ, FLOW_LIB=lib, FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        require(Path(env[name]))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES),
                             str(TIMING)], env=env, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        fail(f"OpenSTA failed with {Path(lib).name}")
    values = {}
    for key in ("endpoints", "setup", "hold"):
        match = re.search(rf"^{key} (\S+)$", result.stdout, re.MULTILINE)
        if not match:
            fail(f"OpenSTA printed no {key} line with {Path(lib).name}")
        values[key] = float(match.group(1))
    if values["endpoints"] < 1:
        fail(f"no timing endpoints with {Path(lib).name}")
    for key in ("setup", "hold"):
        if not math.isfinite(values[key]) or abs(values[key]) > 1e6:
            fail(f"no constrained {key} path with {Path(lib).name}")
    return values


def main():
    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run KLayout's DRC on one thread, because the platform's deck asks for four
    deck = Path(flow_home(), "platforms", "sky130hd", "drc", "sky130hd.lydrc")
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read(deck), flags=re.MULTILINE)
    if count != 1:
        fail(f"no threads line in {deck}")
    (WORK / "drc.lydrc").write_text(text)

    # Run the stock flow
    print(f"running OpenROAD-flow-scripts on {CONFIG.relative_to(ROOT)} in {WORK.relative_to(ROOT)}",
          flush=True)
    total = sum(run_stage(stage) for stage in STAGES)
    print(f"flow: {total:.0f} s", flush=True)

    paths = flow_variables("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                           "FAST_LIB_FILES")
    results = Path(paths["RESULTS_DIR"])
    reports = Path(paths["REPORTS_DIR"])
    logs = Path(paths["LOG_DIR"])

    # Count routing violations
    route_report = read(reports / "5_route_drc.rpt")
    route_drc = route_report.count("violation type:")
    route_log = logs / "5_2_route.log"
    route_last = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
    if route_last != route_drc:
        fail(f"the router logs {route_last} violations and reports {route_drc}")
    antenna_nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations")
    antenna_pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations")

    # Count DRC results of the GDS
    drc_count = last_count(reports / "6_drc_count.rpt", r"^(\d+)$")
    if "<item>" in read(reports / "6_drc.lyrdb") and drc_count == 0:
        fail("the DRC database holds items but the count is zero")

    # Count electrical violations
    finish = reports / "6_finish.rpt"
    slew = last_count(finish, r"^max slew violation count (\d+)$")
    capacitance = last_count(finish, r"^max cap violation count (\d+)$")
    fanout = last_count(finish, r"^max fanout violation count (\d+)$")

    # Time each corner alone
    slow = corner_slack(paths["SLOW_LIB_FILES"], results)
    fast = corner_slack(paths["FAST_LIB_FILES"], results)
    print(f"slow corner: setup {slow['setup']:.3f} ns, hold {slow['hold']:.3f} ns, "
          f"{slow['endpoints']:.0f} endpoints")
    print(f"fast corner: setup {fast['setup']:.3f} ns, hold {fast['hold']:.3f} ns, "
          f"{fast['endpoints']:.0f} endpoints")

    # Report size
    size = read(logs / "6_report.log")
    area = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization", size, re.MULTILINE)
    if not area:
        fail(f"no design area line in {logs / '6_report.log'}")
    cells = last_count(logs / "6_report.log", r"^\s*Total\s+(\d+)\s")
    fill = last_count(logs / "6_report.log", r"^\s*Fill cell\s+(\d+)\s")
    taps = last_count(logs / "6_report.log", r"^\s*Tap cell\s+(\d+)\s")
    print(f"size: {cells - fill} cells ({taps} of them taps) and {fill} fillers, "
          f"{area[-1][0]} um^2 of cells, {area[-1][1]} % of the core")

    parts = {
        "detailed-route DRC": route_drc,
        "antenna nets": antenna_nets,
        "antenna pins": antenna_pins,
        "KLayout DRC of the GDS": drc_count,
        "max slew": slew,
        "max capacitance": capacitance,
        "max fanout": fanout,
    }
    print("violations summed: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {slow['setup']:.4f}")
    print(f"hold_slack_ns = {fast['hold']:.4f}")


if __name__ == "__main__":
    main()
