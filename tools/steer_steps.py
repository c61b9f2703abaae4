#!/usr/bin/env python3
"""Write tb/steer_steps.inc: a source whose PWL corners hold the step at 7 ps over a window."""

import sys

STEP_PS = 7
SPAN_PS = 4500


def main(path):
    points = " ".join(f"{k * STEP_PS}p {1e-6 * (k % 2):g}" for k in range(SPAN_PS // STEP_PS + 1))
    lines = ["* Written by tools/steer_steps.py, do not edit.",
             "* Every PWL corner is a breakpoint, so the step stays at 7 ps for 4.5 ns from start.",
             ".subckt steer_steps",
             ".param start=0",
             f"Vsteps steps 0 PWL({points}) td={{start}}",
             "Rsteps steps 0 1k",
             ".ends steer_steps"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tb/steer_steps.inc")
