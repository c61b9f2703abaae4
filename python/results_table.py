#!/usr/bin/env python3
"""Results table of a signoff run, for the README (markdown) and the datasheet (reStructuredText).

Reads the run's spec/table.md and names each line by the row it reports, from the locked
limits and the project's own rows in the configuration, in the order signoff prints them.
"""

import argparse
import sys
import tomllib

SOURCES = {
    "pulse": "whole circuit, core extracted",
    "wake": "whole circuit with the sequencer, core extracted",
    "idle": "whole circuit, core extracted",
    "power": "whole circuit, core extracted",
    "jitter": ".noise estimate, core extracted",
    "loop": "vl loop (Tian), schematic",
    "shaper": "limiter, C-R and shaper, core extracted",
    "model": "model against the whole circuit, core extracted",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow, routed database",
}


class TableError(Exception):
    pass


def rows_of(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    rows = []
    for name in ([own["include"]] if isinstance(own.get("include"), str) else own.get("include", [])):
        with open(name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + own.get("spec", [])


def lines_of(table):
    with open(table) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("| ")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise TableError(f"{table}: no results table")
    cells = []
    for line in lines[1:]:
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(parts) != 8:
            raise TableError(f"{table}: unparsed line: {line}")
        cells.append(parts)
    return cells


def table(config, run_table):
    rows, lines = rows_of(config), lines_of(run_table)
    if len(rows) != len(lines):
        raise TableError(f"{len(rows)} rows in the configuration but {len(lines)} lines in {run_table}")
    result = []
    for row, (about, limit, worst, unit, where, _, _, status) in zip(rows, lines):
        if row.get("about") and row["about"] != about:
            raise TableError(f"row {row['name']}: '{about}' in the table, '{row['about']}' in the configuration")
        bench = row["figure"].split(".")[0]
        value = f"{worst} {unit}".strip() if worst else "not measured"
        # signoff calls a whole-circuit run schematic while any cell in it is, so the
        # Source column says where the drawn core was extracted instead
        status = status.replace(" on the schematic", "")
        result.append((row["name"], f"{limit} {unit}".strip(), value, where, SOURCES.get(bench, bench), status))
    return result


def markdown(result):
    lines = ["| Row | Limit | Worst figure | Where | Source | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(entry) + " |" for entry in result]
    return "\n".join(lines)


def rst(result):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst figure",
             "     - Where", "     - Source", "     - Status"]
    for entry in result:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--rst", action="store_true")
    args = parser.parse_args()
    result = table(args.config, args.table)
    print(rst(result) if args.rst else markdown(result))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")
