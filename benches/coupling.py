#!/usr/bin/env python3
"""Control coupling into vg"""

import os
import pathlib
import re
import sys

SWITCHES = {"xsw_in": "phi_in", "xsw_ref": "phi_ref", "xsw_tap": "sel64", "xsw_rst": "phi_rst"}
VIRTUAL_GROUND = "vg"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CouplingError(RuntimeError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)(?:[fF])?", text.lower())
    if not match:
        raise CouplingError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def watched_nets():
    """Each control and the two inverter outputs that drive its switch, keyed by net."""
    nets = {}
    for instance, control in SWITCHES.items():
        nets[control] = control
        nets[f"{instance}_ctlb"] = f"{control} inverted"
        nets[f"{instance}_ctlb2"] = f"{control} buffered"
    return nets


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
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if len(sys.argv) > 1:
        netlist = sys.argv[1]
    if not netlist:
        raise CouplingError("SIGNOFF_NETLIST is not set")
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")

    # read the integrator's capacitors
    print(f"reading {path}")
    nets = watched_nets()
    found = coupling(subcircuit(path.read_text(), "integrator"), VIRTUAL_GROUND, nets)

    # print each net, then the worst
    for net, what in nets.items():
        print(f"{what}: {net}")
        print(f"coupling_{net}_ff = {found[net] * 1e15:.4f}")
    worst = max(found, key=found.get)
    print(f"worst net: {worst}")
    print(f"coupling_max_ff = {found[worst] * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
