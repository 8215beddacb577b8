#!/usr/bin/env python3
"""Results table from the last sign-off run."""

import argparse
import datetime
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kudzu.corners import CornerError, ValuesFileError, read_values, worst  # noqa: E402


def spec_rows(config: Path, locked_only: bool = False) -> list[dict]:
    """Every [[spec]] row of a configuration and of the files it includes, or of the included files alone."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += spec_rows(ROOT / include)
    return rows if locked_only else rows + data.get("spec", [])


def limit_text(spec: dict) -> str:
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f"{spec['min']:g} {unit} min"
    return f"{spec['max']:g} {unit} max"


def sense_of(spec: dict) -> tuple[str, float | None, float | None]:
    if "min" in spec and "max" in spec:
        return "both", spec["min"], spec["max"]
    return ("min", None, None) if "min" in spec else ("max", None, None)


# Where a bench's figures come from, when the configuration simulates the extracted layout
SOURCES = {"model": "model", "clamp": "schematic, blocks alone", "steer": "schematic, blocks alone"}


def source_of(spec: dict, netlist: str) -> str:
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted" if netlist == "configured" else netlist


def typical_of(found) -> str:
    at_tt = [r for r in found if r.where == "tt"]
    return f"{at_tt[0].value:.4g} {at_tt[0].unit}" if len(at_tt) == 1 else ""


def rst_table(lines: list[tuple]) -> str:
    """A list-table of the rows, one cell a field."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    head = ("row", "limit", "typical (tt)", "worst", "where", "source", "bench")
    for cells in [head] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return "\n".join(out) + "\n"


README_START = "<!-- results: written by scripts/results.py --readme from the last make signoff; do not edit -->"
README_END = "<!-- end of results -->"


def readme_table(lines: list[tuple], stamp, made) -> str:
    """The specification's rows as a short Markdown table, for the README's opening."""
    out = [README_START, "",
           f"Run: `make signoff` (signoff {made['version']}, verdict {made['verdict']}), finished {stamp:%Y-%m-%d %H:%M} UTC.", "",
           "| row | limit | worst | corner | source | bench |", "|---|---|---|---|---|---|"]
    out += [f"| {name} | {limit} | {worst_value} | {where} | {source} | {bench} |"
            for name, limit, _, worst_value, where, source, bench in lines]
    return "\n".join(out + ["", README_END])


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/ota.toml")
    parser.add_argument("--rst", help="write the table as reStructuredText to this file")
    parser.add_argument("--readme", help="write the specification's rows between the results markers of this file")
    args = parser.parse_args()

    # Read the values of the last run
    config = ROOT / args.config
    values = ROOT / "build" / "signoff" / config.stem / "spec" / "values.csv"
    report = ROOT / "build" / "signoff" / config.stem / "report.json"
    print(f"reading {config.relative_to(ROOT)} and {values.relative_to(ROOT)}", file=sys.stderr)
    try:
        rows = read_values(values)
    except ValuesFileError as exc:
        print(f"results: {exc}", file=sys.stderr)
        return 1

    # Gather one line a row
    lines = []
    for spec in spec_rows(config, locked_only=bool(args.readme)):
        found = [r for r in rows if r.row == spec["name"]]
        stretch = " (stretch)" if spec.get("stretch") else ""
        if not found:
            lines.append((f"{spec['name']}{stretch}", limit_text(spec), "", "not measured", "", "", ""))
            continue
        sense, lo, hi = sense_of(spec)

        # A statistic row gives its bounds under one label, not one value a corner.
        if len({r.where for r in found}) < len(found):
            label = found[0].where
            pick = min if sense == "min" else max
            if sense == "both":
                value = max((r.value for r in found), key=lambda v: max(lo - v, v - hi))
            else:
                value = pick(r.value for r in found)
            where = label
        else:
            try:
                where, value = worst({r.where: r.value for r in found}, sense, lo, hi)
            except CornerError as exc:
                print(f"results: row {spec['name']}: {exc}", file=sys.stderr)
                return 1
        lines.append((f"{spec['name']}{stretch}", limit_text(spec), typical_of(found), f"{value:.4g} {found[0].unit}",
                       where, source_of(spec, found[0].netlist), spec["figure"].split(".")[0]))

    # Print the table, or write it for the datasheet or the README
    if args.rst or args.readme:
        try:
            made = json.loads(report.read_text())
        except (OSError, ValueError) as exc:
            print(f"results: {report}: {exc}", file=sys.stderr)
            return 1
        stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    if args.readme:
        path = Path(args.readme)
        text = path.read_text()
        if text.count(README_START) != 1 or text.count(README_END) != 1 or text.index(README_START) > text.index(README_END):
            print(f"results: {path} must hold the results markers once each, in order", file=sys.stderr)
            return 1
        before, rest = text.split(README_START)
        after = rest.split(README_END)[1]
        path.write_text(before + readme_table(lines, stamp, made) + after)
        print(f"results: wrote the results table into {path}", file=sys.stderr)
        return 0
    if args.rst:
        head = (f".. Generated by scripts/results.py --rst from {values.relative_to(ROOT)}; do not edit.\n\n"
                f"Run: ``make signoff`` (signoff {made['version']}, verdict {made['verdict']}), "
                f"finished {stamp:%Y-%m-%d %H:%M} UTC.\n\n")
        Path(args.rst).write_text(head + rst_table(lines))
        print(f"results: wrote {args.rst}", file=sys.stderr)
        return 0
    print("| row | limit | typical (tt) | worst | where | source | bench |")
    print("|---|---|---|---|---|---|---|")
    for cells in lines:
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
