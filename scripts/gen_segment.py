#!/usr/bin/env python3
"""Type out xschem/trim_segment.sch: 63 equal poly strips between 64 taps."""

import pathlib
import sys

TAPS = 64
WIDTH_UM = 8
LENGTH_UM = 0.5
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def schematic():
    lines = list(HEADER)

    # ports t0 .. t63
    for tap in range(TAPS):
        lines.append(f"C {{devices/iopin.sym}} -200 {tap * 40} 0 0 {{name=p{tap} lab=t{tap}}}")

    # one strip between each pair of taps
    for strip in range(TAPS - 1):
        y = strip * 100
        lines.append(
            f"C {{sky130_fd_pr/res_generic_po.sym}} 0 {y} 0 0 "
            f"{{name=R{strip} W={WIDTH_UM} L={LENGTH_UM} model=res_generic_po spiceprefix=X mult=1}}"
        )
        lines.append(f"C {{devices/lab_pin.sym}} 0 {y - 30} 0 0 {{name=la{strip} lab=t{strip}}}")
        lines.append(f"C {{devices/lab_pin.sym}} 0 {y + 30} 0 0 {{name=lb{strip} lab=t{strip + 1}}}")

    lines.append("T {Written by scripts/gen_segment.py. Edit the script, not this file.} -200 -120 0 0 0.3 0.3 {}")
    lines.append(f"T {{strips {WIDTH_UM} x {LENGTH_UM} um: 3 Ohm each, one 0.1 % step of alpha}} 60 -60 0 0 0.25 0.25 {{}}")
    lines.append("T {8 um width keeps each strip's mismatch near 0.006 % of alpha} 60 -30 0 0 0.25 0.25 {}")
    return "\n".join(lines) + "\n"


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "xschem/trim_segment.sch")
    out.write_text(schematic())
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
