"""Corner bookkeeping: the worst corner of a figure, and the values table.

The corners are those of the sign-off specification, in a fixed order that
breaks every tie (never the order of a dict)::

    CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

A corner name may carry a suffix after a slash, such as ``tt/s12`` for
mismatch sample 12 at typical; it is kept as given. Its place in the order
is that of its corner (``tt``), then of its suffix, compared with numbers
as numbers (``s2`` before ``s12``).
"""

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

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

#: Columns that the sign-off tool writes to values.csv.
COLUMNS = ("row", "where", "value", "unit", "netlist")


class CornerError(ValueError):
    """A corner name or a figure that cannot be ranked."""


class ValuesFileError(ValueError):
    """A values.csv that is missing, lacks a column or holds a bad value."""


def corner_key(name: str) -> tuple:
    """Sort key of a corner name: its corner's place in CORNERS, then its suffix."""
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
    """The worst corner of a figure against its limit: returns (corner, value).

    - sense "min" (a lower limit): the smallest value is worst.
    - sense "max" (an upper limit): the largest value is worst.
    - sense "both" (lo <= value <= hi, both given): the value with the
      smallest margin  m = min(value - lo, hi - value)  is worst. m is
      negative outside the limits, so this is the value farthest outside
      them, or, when all are inside, the one nearest a bound. Margins are
      in the figure's own unit.

    Equal figures (or margins) are broken by the order of CORNERS, the
    earlier corner winning. Raises CornerError on an empty dict, an unknown
    corner, or a figure that is not a finite number.
    """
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
    """Read the values.csv that the sign-off tool writes.

    Columns: row, where, value, unit, netlist (more columns are allowed and
    ignored). ``where`` is kept as given (``tt``, ``tt/s12``). Returns the
    rows in file order. Raises ValuesFileError on a missing file, a missing
    column, a short line, or a value that is not a finite number.
    """
    path = os.fspath(path)
    try:
        with open(path, newline="", encoding="utf-8") as handle:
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
    """The figures of one specification row, as a dict where -> value.

    Raises ValuesFileError if the row is absent or lists a place twice.
    """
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
