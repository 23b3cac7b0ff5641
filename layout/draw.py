#!/usr/bin/env python3
"""dsadc layout"""

import subprocess
import sys

from bias import BIAS_DEVICES, bias
from cint import CINT_DEVICES, cint
from ctrim import CTRIM_DEVICES, ctrim
from dsadc import macro
from integrator import integrator
from latch import LATCH_DEVICES, latch
from opamp import OPAMP_DEVICES, opamp
from preamp import PREAMP_DEVICES, preamp
from primitives import OUT, generate, labelled, write
from rstring import RSTRING_DEVICES, rstring
from tgate import TGATE_DEVICES, tgate

BLOCKS = {"opamp": (opamp, OPAMP_DEVICES), "rstring": (rstring, RSTRING_DEVICES), "cint": (cint, CINT_DEVICES),
          "ctrim": (ctrim, CTRIM_DEVICES),
          "tgate": (tgate, TGATE_DEVICES), "preamp": (preamp, PREAMP_DEVICES), "latch": (latch, LATCH_DEVICES),
          "bias": (bias, BIAS_DEVICES)}


PARENTS = {"integrator": ["opamp", "rstring", "cint", "ctrim", "tgate"], "dsadc": ["integrator", "preamp", "latch", "bias"]}


def leaves(name):
    """The leaf blocks that a cell is drawn from."""
    if name in BLOCKS:
        return {name}
    return set().union(*(leaves(child) for child in PARENTS[name]))


def main():
    names = sys.argv[1:] or list(BLOCKS) + list(PARENTS)
    unknown = [name for name in names if name not in BLOCKS and name not in PARENTS]
    if unknown:
        raise ValueError(f"no such cell: {', '.join(unknown)}")
    needed = [block for block in BLOCKS if any(block in leaves(name) for name in names)]
    OUT.mkdir(parents=True, exist_ok=True)

    # generate the devices
    wanted = {}
    for block in needed:
        wanted.update(BLOCKS[block][1])
    print(f"generating {len(wanted)} devices in Magic")
    devices = generate(wanted, OUT / "devices")

    # draw each block on its own, then the integrator and the macro from them
    blocks = {}
    for block in needed:
        print(f"drawing {block}")
        blocks[block] = BLOCKS[block][0](devices)
        write(block, labelled(block, *blocks[block]))
    if "integrator" in names or "dsadc" in names:
        print("drawing integrator")
        blocks["integrator"] = integrator(blocks)
        write("integrator", blocks["integrator"][0])
    if "dsadc" in names:
        print("drawing dsadc")
        write("dsadc", macro(blocks))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, NotImplementedError, OSError, subprocess.TimeoutExpired) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
