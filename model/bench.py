#!/usr/bin/env python3
"""Model bench: block runs give the model its parameters, a whole-circuit run the amplitude it must match."""

import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "python")]

import measure  # noqa: E402
from maypulse_model import monocycle, params  # noqa: E402

BLOCK_RISE = 55.5e-9      # settled rising trigger crossing of tb/shaper.sp
BLOCK_FALL = 45.5e-9
WHOLE_STOP = "78n"        # two rising edges after ready, the second settled
RESIDUE_STEP = 1e-12
FAILED = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*interrupted due to error)", re.I | re.M)


class BenchError(Exception):
    """A simulation or a waveform that the model cannot be fitted from."""


# DECKS
# Each deck is one of the project's benches with the corner's header and netlist put
# in front. The whole-circuit pulse deck is cut at 71 ns and loses its headroom probes,
# which this bench does not judge.

def deck(folder, name, source, edits=()):
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = "\n".join(lines[1:])
    for old, new in edits:
        if old not in body:
            raise BenchError(f"{source}: '{old}' not found")
        body = body.replace(old, new)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")
    return path


def simulate(folder, path):
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    with open(log, errors="replace") as handle:
        text = handle.read()
    bad = FAILED.search(text)
    if done.returncode or bad:
        raise BenchError(f"{os.path.basename(path)} failed (exit {done.returncode}): {bad.group(0).strip() if bad else ''}")
    return text


def spice_init(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# PARAMETERS FROM THE BLOCK RUNS

def edge_window(time, value, edge):
    level = measure.baseline(time, value, edge)
    return measure.resample(time, value - level, edge - measure.LEAD, edge + measure.WINDOW)


def block_parameters(folder):
    time, (out,) = measure.load_wrdata(os.path.join(folder, "shaper.txt"), 1)
    grid, rise = edge_window(time, out, BLOCK_RISE)
    rise_model, rise_centre, rise_residual, rise_scale = monocycle.fit(grid, rise)
    if rise_model.pp >= 0:
        raise BenchError("the block run's monocycle has its positive lobe first")
    level = measure.baseline(time, out, BLOCK_FALL)
    fall_grid, fall = measure.resample(time, out - level, BLOCK_FALL - measure.LEAD, BLOCK_FALL + measure.WINDOW, RESIDUE_STEP)
    residue = monocycle.Residue(-measure.LEAD, RESIDUE_STEP, fall)
    return (rise_model, rise_centre - BLOCK_RISE, rise_residual, rise_scale, residue,
            measure.peak_to_peak(rise), measure.peak_to_peak(fall))


def jitter_rms(folder, text):
    found = re.findall(r"^\s*outp_slope_mv_per_ps\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} slope lines in the jitter run, not one")
    freq, (density,) = measure.load_wrdata(os.path.join(folder, "onoise.txt"), 1)
    return measure.jitter(measure.integrated_noise(freq, density), float(found[0]) * 1e9)


def whole_amplitude(folder):
    time, (out, trigger, ready, _) = measure.load_wrdata(os.path.join(folder, "pulse.txt"), 4)
    start = measure.crossings(time, ready, 0.5 * ready.max())[0]
    if not start:
        raise BenchError("ready never rises in the whole-circuit run")
    rises = [t for t in measure.crossings(time, trigger)[0] if start[0] < t < time[-1] - measure.WINDOW]
    if len(rises) < 2:
        raise BenchError(f"{len(rises)} rising edges after ready in the whole-circuit run, not two")
    error, pp, *_ = measure.judge_rise(time, out, rises[-1])
    if error:
        raise BenchError(f"whole-circuit edge at {rises[-1] * 1e9:.2f} ns: {error}")
    return pp


def main():
    folder = os.environ["SIGNOFF_DIR"]
    spice_init(folder)
    simulate(folder, deck(folder, "block", "tb/shaper.sp", [("tran 0.5p 60n 0 3p\n", "tran 0.5p 60n 0 3p\nwrdata shaper.txt v(out)\n")]))
    jitter_text = simulate(folder, deck(folder, "jitter", "tb/jitter.sp"))
    simulate(folder, deck(folder, "whole", "tb/pulse.sp", [(".tran 2p 108n 0 100p", f".tran 2p {WHOLE_STOP} 0 100p"),
                                                           (f".include {ROOT}/build/spice/probes_top.sp\n", "")]))

    rise, delay, residual, scale, fall, block_pp, fall_pp = block_parameters(folder)
    jitter = jitter_rms(folder, jitter_text)
    fitted = params.Parameters(os.environ.get("SIGNOFF_CORNER", "unknown"), rise, fall, jitter)
    fitted.dump(os.path.join(folder, "params.json"))

    support = np.arange(-measure.LEAD, measure.WINDOW, measure.STEP)
    model_pp = measure.peak_to_peak(rise(support))
    transistor_pp = whole_amplitude(folder)
    print(f"model_pp_mv = {1e3 * model_pp:.3f}")
    print(f"transistor_pp_mv = {1e3 * transistor_pp:.3f}")
    print(f"amp_err_pct = {100 * abs(model_pp - transistor_pp) / transistor_pp:.3f}")
    print(f"block_pp_mv = {1e3 * block_pp:.3f}")
    print(f"sigma_ps = {1e12 * rise.sigma:.3f}")
    print(f"sigma_lead_ps = {1e12 * rise.sigma_lead:.3f}")
    print(f"sigma_trail_ps = {1e12 * rise.sigma_trail:.3f}")
    print(f"lobe_ratio = {measure.lobe_ratio(rise(support)):.4f}")
    print(f"gaussian_pp_mv = {1e3 * abs(rise.pp):.3f}")
    print(f"ring_mv = {1e3 * rise.ring_amplitude:.3f}")
    print(f"ring_tau_ps = {1e12 * rise.ring_tau:.1f}")
    print(f"ring_freq_ghz = {1e-9 * rise.ring_freq:.2f}")
    print(f"fit_residual_pct = {100 * residual:.2f}")
    print(f"fit_scale = {scale:.4f}")
    print(f"fall_pp_mv = {1e3 * fall_pp:.3f}")
    print(f"jitter_rms_ps = {1e12 * jitter:.4f}")
    print(f"edge_delay_ps = {1e12 * delay:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, monocycle.ModelError, KeyError) as error:
        sys.exit(f"model bench: {error}")
