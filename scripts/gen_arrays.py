#!/usr/bin/env python3
"""Slice array and steering tree netlists."""

import argparse
from pathlib import Path

TAPS = 64
BITS = 6
HEADER = "* Written by scripts/gen_arrays.py. Do not edit by hand: change the script and run it again.\n"


def bus(name, count, start=0):
    return [f"{name}{i}" for i in range(start, start + count)]


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def slice_array():
    ports = ["vdd", "vss"] + bus("gp", TAPS) + bus("gn", TAPS) + bus("t", TAPS)
    text = ["* OA1 output slices, one per tap", HEADER, wrap([".subckt", "slice_array"] + ports)]
    for k in range(TAPS):
        text.append(f"Xslice{k} vdd vss gp{k} gn{k} t{k} output_slice")
    text.append(".ends slice_array")
    return "\n".join(text) + "\n"


def tree_level(bit):
    """Subtree whose top demux uses select bit `bit` and which has 2**(bit+1) outputs."""
    name = "steer_tree" if bit == BITS - 1 else f"steer_tree{bit}"
    half = 2 ** bit
    selects = bus("sel", bit + 1) + bus("selb", bit + 1)
    ports = ["vdd", "vss"] + selects + ["gp", "gn"] + bus("gp", 2 * half) + bus("gn", 2 * half)
    text = [wrap([".subckt", name] + ports)]

    # One demux line per level, so a level's select pair can be found and changed in one place
    if bit == 0:
        text.append(f"Xdemux vdd vss sel{bit} selb{bit} gp gn gp0 gn0 gp1 gn1 steer_demux")
    else:
        text.append(f"Xdemux vdd vss sel{bit} selb{bit} gp gn gp_low gn_low gp_high gn_high steer_demux")
        lower = bus("sel", bit) + bus("selb", bit)
        for side, start in (("low", 0), ("high", half)):
            words = [f"X{side}", "vdd", "vss"] + lower + [f"gp_{side}", f"gn_{side}"]
            words += bus("gp", half, start) + bus("gn", half, start) + [f"steer_tree{bit - 1}"]
            text.append(wrap(words))
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def steer_tree():
    text = ["* OA1 gate steering tree, 63 demultiplexers in six levels", HEADER]
    text.append("* Code k on sel5..sel0 steers gp and gn to slice k and parks every other slice.")
    text.append("* The top level uses bit 5; each level below uses the next lower bit.\n")
    for bit in range(BITS):
        text.append(tree_level(bit))
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path(__file__).resolve().parent.parent / "spice", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    # Write the slice array
    path = args.out / "slice_array.spice"
    path.write_text(slice_array())
    print(f"wrote {path} ({TAPS} output_slice)")

    # Write the steering tree
    path = args.out / "steer_tree.spice"
    path.write_text(steer_tree())
    print(f"wrote {path} ({TAPS - 1} steer_demux in {BITS} levels)")


if __name__ == "__main__":
    main()
