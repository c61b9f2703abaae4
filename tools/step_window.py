#!/usr/bin/env python3
"""Write tb/step_window.inc: a source whose PWL corners hold the step at 20 ps over a window."""

import sys

STEP_PS = 20
SPAN_PS = 150000


def main(path):
    points = " ".join(f"{k * STEP_PS}p {k % 2}u" for k in range(SPAN_PS // STEP_PS + 1))
    lines = ["* Written by tools/step_window.py, do not edit.",
             f"* Every PWL corner is a breakpoint, so the step stays at {STEP_PS} ps or less for "
             f"{SPAN_PS / 1000:g} ns from start.",
             ".subckt step_window",
             ".param start=0",
             f"Vsteps steps 0 PWL({points}) td={{start}}",
             "Rsteps steps 0 1k",
             ".ends step_window"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tb/step_window.inc")
