"""Merge the parallel transistors of a flat extraction into one instance each.

usage: python3 scripts/merge_parallel.py EXTRACTED.spice MERGED.spice

Magic extracts every finger of a drawn transistor as an instance of its own, so the preamplifier's
input pair alone is 128 instances, and ngspice spends half of a conversion's time on them. Fingers
that share all four nets, the model and every size are one transistor: this writes the first of
them with m = N, which ngspice multiplies exactly, and mult = N, which divides the kit's mismatch
term by sqrt(N) as N independent draws would. A transistor is symmetric, so drain and source are
first put in name order, with their areas and perimeters. The capacitors and every other line are
copied as they are. A line that cannot be read stops the script with an error.
"""

import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def read_transistor(line):
    """Nets (drain, gate, source, body), model and sizes of an instance line, drain and source in order."""
    words = line.split()
    if len(words) < 6 or not TRANSISTOR.match(words[5]):
        raise ValueError(f"not a transistor line: {line.strip()}")
    drain, gate, source, body = words[1:5]
    sizes = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value or name in sizes:
            raise ValueError(f"unreadable size {word!r} in: {line.strip()}")
        sizes[name] = value
    if "m" in sizes or "mult" in sizes:
        raise ValueError(f"already multiplied: {line.strip()}")
    if source < drain:
        drain, source = source, drain
        sizes = {SWAPPED.get(name, name): value for name, value in sizes.items()}
    return words[0], (drain, gate, source, body, words[5], tuple(sorted(sizes.items())))


def merge(lines):
    """The netlist with each subcircuit's parallel transistors merged, and the counts before and after."""
    out = []
    groups = None
    before = after = 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line.strip()}")
        if head == ".subckt":
            groups = {}
            out.append(line)
        elif head == ".ends":
            if groups is None:
                raise ValueError(".ends without .subckt")
            for key, (name, count) in groups.items():
                drain, gate, source, body, model, sizes = key
                text = " ".join([name, drain, gate, source, body, model] + [f"{k}={v}" for k, v in sizes])
                if count > 1:
                    text += f" m={count} mult={count}"
                out.append(text + "\n")
                after += 1
            groups = None
            out.append(line)
        elif head.startswith("x") and len(words) > 5 and TRANSISTOR.match(words[5]):
            if groups is None:
                raise ValueError(f"transistor outside a subcircuit: {line.strip()}")
            name, key = read_transistor(line)
            before += 1
            first, count = groups.get(key, (name, 0))
            groups[key] = (first, count + 1)
        else:
            out.append(line)
    if groups is not None:
        raise ValueError("a subcircuit has no .ends")
    if before == 0:
        raise ValueError("no transistor found")
    return out, before, after


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    with open(argv[1]) as f:
        lines = f.readlines()
    try:
        out, before, after = merge(lines)
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as f:
        f.write(f"* {argv[1]} with its parallel transistors merged by scripts/merge_parallel.py\n")
        f.writelines(out)
    print(f"{argv[2]}: {before} transistors as {after} instances")


if __name__ == "__main__":
    main(sys.argv)
