"""Worst corners and the values table."""

from __future__ import annotations

import csv
import math
import os
import re
from dataclasses import dataclass

__all__ = [
    "CORNERS",
    "CornerError",
    "ValuesFileError",
    "Row",
    "corner_key",
    "worst",
    "read_values",
    "values_of",
]

# Keep this order, because it breaks every tie between corners
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

COLUMNS = ("row", "where", "value", "unit", "netlist")


class CornerError(ValueError):
    """A corner name or a figure that cannot be ranked."""


class ValuesFileError(ValueError):
    """A values.csv that is missing, lacks a column or holds a bad value."""


def corner_key(name: str) -> tuple:
    """Sort key of a corner name: its place in CORNERS, then its suffix.

    A suffix follows a slash (``tt/s12``), and its numbers compare as numbers,
    so ``tt/s2`` comes before ``tt/s12``.
    """
    if not isinstance(name, str):
        raise CornerError(f"a corner name must be a string, not {name!r}")
    # Take the suffix after "/" or after a space, as in signoff's "tt sample 3"
    base, _, suffix = name.replace(" ", "/", 1).partition("/")
    if base not in CORNERS:
        raise CornerError(
            f"unknown corner '{name}': the corners are {', '.join(CORNERS)}"
        )
    parts = tuple(
        (0, int(p), "") if p.isdigit() else (1, 0, p)
        for p in re.split(r"(\d+)", suffix)
        if p
    )
    return (CORNERS.index(base), 1 if suffix else 0, parts)


def worst(values: dict, sense: str, lo: float | None = None, hi: float | None = None):
    """The worst (corner, value) of a figure against a "min", "max" or "both" limit.

    Under "both" the worst value has the smallest margin min(value - lo, hi - value).
    Equal figures go to the earlier corner in CORNERS.
    """
    # Check the figures
    if not values:
        raise CornerError("no values to rank")
    checked = {}
    for name, value in values.items():
        corner_key(name)
        if isinstance(value, bool):
            raise CornerError(f"{name}: {value!r} is not a figure")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise CornerError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CornerError(f"{name}: {number} is not a finite figure")
        checked[name] = number

    # Rank the figures by sense
    if sense == "min":
        badness = {n: -v for n, v in checked.items()}
    elif sense == "max":
        badness = dict(checked)
    elif sense == "both":
        if lo is None or hi is None:
            raise CornerError('sense "both" needs both lo and hi')
        low, high = float(lo), float(hi)
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise CornerError(f"lo = {lo} and hi = {hi} are not a range")
        badness = {n: -min(v - low, high - v) for n, v in checked.items()}
    else:
        raise CornerError(f'sense must be "min", "max" or "both", not {sense!r}')

    # Pick the worst corner
    ordered = sorted(checked, key=corner_key)
    name = max(ordered, key=lambda n: badness[n])  # max keeps the first of equals
    return name, checked[name]


@dataclass(frozen=True)
class Row:
    """One line of values.csv."""

    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path: str | os.PathLike) -> list[Row]:
    """The rows of the sign-off tool's values.csv, in file order; other columns are ignored."""
    path = os.fspath(path)
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            # Check the header
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise ValuesFileError(f"{path}: empty file, no header line")
            header = [(f or "").strip() for f in reader.fieldnames]
            missing = [c for c in COLUMNS if c not in header]
            if missing:
                raise ValuesFileError(
                    f"{path}: missing column(s) {', '.join(missing)} "
                    f"(header: {','.join(header)})"
                )
            reader.fieldnames = header

            # Read the rows
            rows = []
            for record in reader:
                line = reader.line_num
                if any(record.get(c) is None for c in COLUMNS):
                    raise ValuesFileError(f"{path}:{line}: the line has too few fields")
                text = record["value"].strip()
                try:
                    value = float(text)
                except ValueError:
                    raise ValuesFileError(
                        f"{path}:{line}: value {text!r} is not a number"
                    ) from None
                if not math.isfinite(value):
                    raise ValuesFileError(
                        f"{path}:{line}: value {text!r} is not a finite number"
                    )
                rows.append(
                    Row(
                        row=record["row"].strip(),
                        where=record["where"].strip(),
                        value=value,
                        unit=record["unit"].strip(),
                        netlist=record["netlist"].strip(),
                    )
                )
    except FileNotFoundError:
        raise ValuesFileError(f"{path}: no such values file") from None
    except OSError as exc:
        raise ValuesFileError(f"{path}: cannot read: {exc}") from exc
    return rows


def values_of(rows: list[Row], row: str) -> dict[str, float]:
    """The figures of one specification row as a dict, where -> value."""
    found: dict[str, float] = {}
    for r in rows:
        if r.row != row:
            continue
        if r.where in found:
            raise ValuesFileError(f"row '{row}' lists '{r.where}' twice")
        found[r.where] = r.value
    if not found:
        raise ValuesFileError(f"no values for row '{row}'")
    return found
