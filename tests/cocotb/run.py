# dsadc controller bench runner

import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "cocotb"

# Put the model on the simulator's Python path
sys.path.insert(0, str(ROOT))


def main():
    parser = argparse.ArgumentParser(description="Run the controller bench in Icarus and print its failures.")
    parser.add_argument("--figures", action="store_true",
                        help="exit 0 once the bench has run through, and leave its mismatches to the failures figure")
    arguments = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    tally = BUILD / "tally.jsonl"
    tally.unlink(missing_ok=True)

    print("logic bench: building the controller for Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dsadc_ctrl.sv"], hdl_toplevel="dsadc_ctrl", build_dir=BUILD,
                 build_args=["-Wall"], always=True)

    print("logic bench: running the tests", flush=True)
    status = 0
    try:
        results = runner.test(test_module="controller_bench", hdl_toplevel="dsadc_ctrl", build_dir=BUILD,
                              test_dir=BUILD, seed=1, extra_env={"LOGIC_TALLY": str(tally)})
    except SystemExit as error:
        print(f"logic bench: the simulator exited with {error.code}")
        results = BUILD / "results.xml"
        status = 1

    # Count every mismatch, and a test that ended without its tally as one more
    names = []
    if results.exists():
        for case in ElementTree.parse(results).getroot().iter("testcase"):
            names.append(case.get("name"))
    tallies = {}
    if tally.exists():
        for line in tally.read_text().splitlines():
            entry = json.loads(line)
            tallies[entry["test"]] = entry
    failures = 0
    conversions = 0
    for name in names:
        entry = tallies.get(name)
        if entry is None:
            print(f"logic bench: {name} ended before its tally")
            failures += 1
            status = 1
            continue
        print(f"logic bench: {name}: {entry['conversions']} conversions, {entry['failures']} failures")
        failures += entry["failures"]
        conversions += entry["conversions"]
    if not names:
        print("logic bench: no test results")
        status = 1
    print(f"logic bench: {len(names)} tests, {conversions} conversions compared with the model")
    print(f"failures = {failures + (1 if status and failures == 0 else 0)}")

    if status:
        return 2
    return 1 if failures and not arguments.figures else 0


if __name__ == "__main__":
    sys.exit(main())
