#!/usr/bin/env python3
"""Results table from the last sign-off run."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kudzu.corners import CornerError, ValuesFileError, read_values, worst  # noqa: E402


def spec_rows(config: Path) -> list[dict]:
    """Every [[spec]] row of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += spec_rows(ROOT / include)
    return rows + data.get("spec", [])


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


def main() -> int:
    # Read the values of the last run
    config = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "signoff/ota.toml")
    values = ROOT / "build" / "signoff" / config.stem / "spec" / "values.csv"
    print(f"reading {config.relative_to(ROOT)} and {values.relative_to(ROOT)}", file=sys.stderr)
    try:
        rows = read_values(values)
    except ValuesFileError as exc:
        print(f"results: {exc}", file=sys.stderr)
        return 1

    # Print one line a row
    print("| row | limit | worst | where | source |")
    print("|---|---|---|---|---|")
    for spec in spec_rows(config):
        found = [r for r in rows if r.row == spec["name"]]
        stretch = " (stretch)" if spec.get("stretch") else ""
        if not found:
            print(f"| {spec['name']}{stretch} | {limit_text(spec)} | not measured | | |")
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
        print(
            f"| {spec['name']}{stretch} | {limit_text(spec)} | {value:.4g} {found[0].unit} "
            f"| {where} | {found[0].netlist} |"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
