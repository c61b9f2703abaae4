#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
STAGE = "ihp-sg13g2/sequencer/base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
TIMING = WORK / "timing"

# One corner at a time. The RC factors stand in for the kit's maximum and minimum RC,
# about 11 % either side of the flow's nominal extraction rules.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$")
VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"(srcs|comment): .*|bbox = \(.*")


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of an OpenSTA report_checks report."""
    worst = {}
    kind = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = PATH_TYPE.match(line)
        if match:
            if kind:
                raise FlowError(f"line {number}: path without a slack")
            kind = match.group(1)
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match or not kind:
            raise FlowError(f"line {number}: unreadable slack line: {line}")
        slack = float(match.group(1))
        worst[kind] = min(slack, worst.get(kind, slack))
        kind = None
    if kind:
        raise FlowError("last path has no slack")
    for needed, name in (("max", "setup"), ("min", "hold")):
        if needed not in worst:
            raise FlowError(f"no {name} path in the report")
    return worst["max"], worst["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(s[0] for s in slacks.values()), min(s[1] for s in slacks.values())


def routing_violations(text):
    """Violations in detailed_route's -output_drc report; an empty report is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if VIOLATION.fullmatch(line):
            count += 1
        elif not VIOLATION_DETAIL.fullmatch(line):
            raise FlowError(f"line {number}: unreadable route report line: {line[:60]}")
    if text.strip() and not count:
        raise FlowError("route report is not empty but lists no violation")
    return count


def router_count(text):
    """The router's own final count, from the route step's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")
    return count


def checked_routing_violations(report, metrics):
    """Violations of the route report, which must agree with the router's count."""
    listed = routing_violations(report)
    counted = router_count(metrics)
    if listed != counted:
        raise FlowError(f"route report lists {listed} violations, the router counted {counted}")
    return listed


def drc_count(text):
    """The single count in the flow's 6_drc_count.rpt."""
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise FlowError(f"unreadable DRC count: {text.strip()[:60]!r}")
    return int(match.group(1))


# FLOW STEPS
def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed, see {log}\n" + "\n".join(tail))


def make(target, *settings):
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"PDK_ROOT={PDK_ROOT}",
        "NUM_CORES=2",
        *settings,
        target,
    ]
    run(command, WORK / f"make_{target}.log")


def time_corner(corner):
    library, rc_factor = CORNERS[corner]
    env = dict(os.environ)
    env.update(
        FINAL_ODB=str(RESULTS / "6_final.odb"),
        CORNER_LIB=str(KIT_LIB / library),
        RC_FACTOR=str(rc_factor),
        RCX_RULES=str(FLOW_HOME / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"),
        CORNER_SPEF=str(TIMING / f"{corner}.spef"),
        CORNER_REPORT=str(TIMING / f"{corner}.rpt"),
        SEQUENCER_SDC=str(ROOT / "flow" / "sequencer.sdc"),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(ROOT / "flow" / "sta.tcl")]
    run(command, TIMING / f"{corner}.log", env)
    return worst_slacks(read_report(TIMING / f"{corner}.rpt"))


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    TIMING.mkdir(parents=True)

    make("finish")
    # densityRules=false leaves out exactly the deck's density rules, both those on the
    # whole layout (AFil.g/g1, GFil.g, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d, LBE.i) and those
    # on 800 um windows (AFil.g2/g3, M1Fil.h/k to M5Fil.h/k). They are met by the fill of
    # the whole chip, which covers this 72 um block, and can't be judged on the block alone.
    make("drc", "KLAYOUT_CMD=klayout -rd threads=1 -rd densityRules=false")
    # The flow stops here, before make lvs, which fails as installed.

    slacks = {corner: time_corner(corner) for corner in CORNERS}
    setup, hold = worst_over_corners(slacks)
    route = checked_routing_violations(
        read_report(REPORTS / "5_route_drc.rpt"), read_report(LOGS / "5_2_route.json")
    )
    drc = drc_count(read_report(REPORTS / "6_drc_count.rpt"))

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"detailed routing {route}, DRC {drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {route + drc}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
