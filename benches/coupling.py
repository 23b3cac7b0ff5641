#!/usr/bin/env python3
"""Control coupling into vg"""

import argparse
import os
import pathlib
import re
import sys

SWITCHES = {"xsw_in": "phi_in", "xsw_ref": "phi_ref", "xsw_az": "phi_az", "xsw_tap": "sel64", "xsw_rst": "phi_rst"}
TRIM_BITS = 6
# A trim plate is its capacitors' bottom terminal, so its capacitance to vg adds to the bit's weight
# and is reported apart from the controls.
TRIM_LIMIT_FF = 0.2
# macro nets beside the switches: the latch's clock, enable and output, every node inside it, and
# the preamplifier's band-limit switch drive
MACRO_CONTROLS = {"clk": "clock", "cmp_en": "latch enable", "cmp": "latch output"}
LATCH_NODES = ["clkn", "mid", "clkg", "clkb", "tail", "xp", "xn", "yp", "yn", "ap", "an", "bp",
               "s1", "s2", "set", "q1", "qi", "q2", "qb"]
PREAMP_NODES = ["band_on", "mid"]
VIRTUAL_GROUND = "vg"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CouplingError(RuntimeError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)(?:[fF])?", text.lower())
    if not match:
        raise CouplingError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def watched_nets(cell="integrator"):
    """Each control and the two inverter outputs that drive its switch, keyed by net.

    In the macro's flat extraction the integrator's nets carry its instance name, and the latch's
    clock, enable, output and inner nodes and the preamplifier's switch drive are watched too.
    """
    prefix = "xint_" if cell == "dsadc" else ""
    nets = {}
    for instance, control in SWITCHES.items():
        nets[control] = control
        nets[f"{prefix}{instance}_ctlb"] = f"{control} inverted"
        nets[f"{prefix}{instance}_ctlb2"] = f"{control} buffered"
    for bit in range(TRIM_BITS):
        nets[f"trim_plate{bit}"] = f"trim control {bit}"
    if cell == "dsadc":
        nets.update(MACRO_CONTROLS)
        nets.update({f"xlat_{node}": f"latch {node}" for node in LATCH_NODES})
        nets.update({f"xpre_{node}": f"preamplifier {node}" for node in PREAMP_NODES})
    return nets


def trim_plates(cell="integrator"):
    """Each trim bit's plate, the output of its driver."""
    prefix = "xint_" if cell == "dsadc" else ""
    return {f"{prefix}xtrim_p{bit}": f"trim plate {bit}" for bit in range(TRIM_BITS)}


def subcircuit(text, name):
    """Lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise CouplingError(f"no subcircuit {name} in the netlist")


def coupling(lines, node, nets):
    """Capacitance from node to each net, summed over every capacitor between the two."""
    found = {net: 0.0 for net in nets}
    present = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        present.update(word.lower() for word in words[1:] if "=" not in word)
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor without a value: {line}")
        ends = {words[1].lower(), words[2].lower()}
        value = farads(words[3])
        if node in ends:
            other = (ends - {node}) or {node}
            net = other.pop()
            if net in found:
                found[net] += value
    missing = [net for net in [node, *nets] if net not in present]
    if missing:
        raise CouplingError(f"nets not in the netlist: {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="extracted capacitance from controls to vg")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", choices=["integrator", "dsadc"], default="integrator")
    args = parser.parse_args()
    if not args.netlist:
        raise CouplingError("SIGNOFF_NETLIST is not set")
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")

    # read the cell's capacitors
    print(f"reading {args.cell} from {path}")
    nets = watched_nets(args.cell)
    plates = trim_plates(args.cell)
    found = coupling(subcircuit(path.read_text(), args.cell), VIRTUAL_GROUND, {**nets, **plates})

    # print each net, then the worst
    for net, what in nets.items():
        print(f"{what}: {net}")
        print(f"coupling_{net}_ff = {found[net] * 1e15:.4f}")
    worst = max(nets, key=found.get)
    print(f"worst net: {worst}")
    print(f"coupling_max_ff = {found[worst] * 1e15:.4f}")

    # trim controls against their own limit, then the plates' share of each bit
    controls = [net for net in nets if net.startswith("trim_plate")]
    worst = max(controls, key=found.get)
    verdict = "within" if found[worst] * 1e15 <= TRIM_LIMIT_FF else "over"
    print(f"worst trim control: {worst}, {verdict} {TRIM_LIMIT_FF} fF")
    print(f"trim_coupling_max_ff = {found[worst] * 1e15:.4f}")
    for net, what in plates.items():
        print(f"{what}: {net}")
        print(f"plate_{net}_ff = {found[net] * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
