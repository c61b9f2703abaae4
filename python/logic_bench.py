#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCHES = ROOT / "tb" / "logic"
KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]  # the RTL instantiates the clock gate cell
KIT_VERILOG = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"

# figure: (top module, testbench sources ahead of the RTL)
BENCHES = {
    "failures": ("sequencer_tb", ["sequencer_tb.sv", "sequencer_model.sv"]),
    "unknown_outputs": ("sequencer_reset_tb", ["sequencer_reset_tb.sv"]),
}


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """The one value printed as 'name = N', N a count."""
    mention = re.compile(rf"\b{re.escape(name)}\s*=")
    figure = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*")
    values = []
    for line in text.splitlines():
        if not mention.search(line):
            continue
        match = figure.fullmatch(line)
        if not match:
            raise BenchError(f"unreadable {name} line: {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no {name} line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} {name} lines, not one")
    return values[0]


def run_logged(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    return result


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    models = [Path(root) / KIT_VERILOG / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing kit cell model {model}")
    return models


def compile_bench(top, sources, output, log):
    # The testbenches come first so that the RTL, which sets no timescale, takes theirs.
    # The kit's models come last, since they set their own.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = run_logged(command, log)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile (iverilog exit {result.returncode}), see {log}")


def simulate(top, program, log):
    result = run_logged(["vvp", "-n", str(program)], log)
    if result.returncode != 0:
        raise BenchError(f"{top} simulation failed (vvp exit {result.returncode}), see {log}")
    return result.stdout


def run_bench(name, rtl, folder):
    top, testbenches = BENCHES[name]
    sources = [TESTBENCHES / source for source in testbenches] + [rtl] + kit_models()
    program = folder / f"{top}.vvp"
    compile_bench(top, sources, program, folder / f"{top}.compile.log")
    output = simulate(top, program, folder / f"{top}.log")
    return parse_figure(output, name)


def main():
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sequencer.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    errors = 0
    for name in BENCHES:
        try:
            value = run_bench(name, args.rtl, args.out)
        except (BenchError, OSError) as error:
            print(f"logic_bench: {error}", file=sys.stderr)
            errors += 1
            continue
        print(f"{name} = {value}", flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
