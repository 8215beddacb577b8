"""Reader for ngspice raw files."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field

import numpy as np

__all__ = ["RawFileError", "VectorNotFoundError", "RawPlot", "read_raw", "find_plot"]


class RawFileError(ValueError):
    """A raw file is missing, malformed or truncated."""


class VectorNotFoundError(RawFileError):
    """A vector name that the plot does not hold was looked up."""


# Header line, the key in the first column
_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):[ \t]*(.*?)[ \t]*$")
# Next plot's header after a data section
_NEXT_HEADER = re.compile(rb"^[A-Za-z][A-Za-z. ]*:", re.MULTILINE)

_KNOWN_KEYS = {
    "title",
    "date",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "command",
    "option",
    "variables",
    "binary",
    "values",
}


@dataclass
class RawPlot:
    """One plot of a raw file, its variables in file order and in lower case.

    In a complex plot every vector is complex except a frequency scale, and
    except another scale whose imaginary parts are all zero.
    """

    path: str
    index: int
    title: str
    date: str
    plotname: str
    flags: tuple[str, ...]
    is_complex: bool
    npoints: int
    names: list[str]
    types: list[str]
    arrays: list[np.ndarray] = field(repr=False)

    @property
    def scale(self) -> str:
        """Name of the scale (first) vector, e.g. ``time`` or ``frequency``."""
        return self.names[0]

    @property
    def vectors(self) -> dict[str, np.ndarray]:
        """The vectors as a dict, name -> array, in file order."""
        return dict(zip(self.names, self.arrays))

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and name.lower() in self.names

    def __getitem__(self, name: str) -> np.ndarray:
        key = str(name).lower()
        hits = [i for i, n in enumerate(self.names) if n == key]
        if not hits:
            raise VectorNotFoundError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}'; "
                f"it holds: {', '.join(self.names)}"
            )
        if len(hits) > 1:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' holds vector '{name}' "
                f"{len(hits)} times"
            )
        return self.arrays[hits[0]]

    def find(self, name: str) -> np.ndarray:
        """The vector ``name``, ``v(name)`` or ``i(name)``, whichever is present.

        ngspice writes a vector made with ``let`` under one of these forms,
        according to its type. Exactly one form must be present.
        """
        base = str(name).lower()
        forms = [base, f"v({base})", f"i({base})"]
        present = [f for f in forms if f in self.names]
        if not present:
            raise VectorNotFoundError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                f"(tried {', '.join(forms)}); it holds: {', '.join(self.names)}"
            )
        if len(present) > 1:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has more than one vector "
                f"for '{name}': {', '.join(present)}"
            )
        return self[present[0]]


def read_raw(path: str | os.PathLike, *, all_plots: bool = False):
    """The last plot of a raw file, or with ``all_plots`` a list of every plot.

    Raises RawFileError on a missing, empty, garbled or truncated file. A run
    that was stopped can leave 'No. Points' larger than the data present.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read the raw file: {exc}") from exc
    if not data.strip():
        raise RawFileError(f"{path}: the raw file is empty")

    plots: list[RawPlot] = []
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            break
        plot, pos = _read_plot(data, pos, path, len(plots))
        plots.append(plot)
    return plots if all_plots else plots[-1]


def find_plot(plots, names) -> RawPlot:
    """The last of ``plots`` that holds every vector of ``names``, as find() matches them."""
    if isinstance(plots, RawPlot):
        plots = [plots]
    if not plots:
        raise RawFileError("no plots to search")

    def lacks(plot):
        missing = []
        for name in names:
            try:
                plot.find(name)
            except VectorNotFoundError:
                missing.append(name)
        return missing

    for plot in reversed(plots):
        if not lacks(plot):
            return plot
    last = plots[-1]
    raise VectorNotFoundError(
        f"{last.path}: no plot holds {', '.join(names)}; the last plot "
        f"('{last.plotname}') lacks {', '.join(lacks(last))} and holds: "
        f"{', '.join(last.names)}"
    )


def _read_plot(data: bytes, pos: int, path: str, index: int):
    """Parse the plot starting at byte ``pos``; return it and the next offset."""
    where = f"{path}: plot {index + 1}"
    header: dict[str, str] = {}
    var_lines: list[str] = []
    in_variables = False
    data_kind = None

    # Read the header lines
    while data_kind is None:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(
                f"{where}: the header ends before its 'Binary:' or 'Values:' line"
            )
        raw_line = data[pos:end]
        pos = end + 1
        try:
            line = raw_line.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(
                f"{where}: garbled header line {_show(raw_line)}"
            ) from None
        if not line.strip():
            continue
        if in_variables and line[0] in " \t":
            var_lines.append(line)
            continue
        match = _HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{where}: garbled header line {_show(raw_line)}")
        key = " ".join(match.group(1).lower().split())
        value = match.group(2)
        in_variables = False
        if key not in _KNOWN_KEYS:
            continue
        if key in ("binary", "values"):
            if value:
                raise RawFileError(f"{where}: garbled header line {_show(raw_line)}")
            data_kind = key
        elif key == "variables":
            if "variables" in header:
                raise RawFileError(f"{where}: two 'Variables:' lines")
            header["variables"] = ""
            in_variables = True
            if value:
                var_lines.append(value)
        elif key in ("command", "option"):
            continue
        else:
            if key in header and key not in ("title", "date"):
                raise RawFileError(f"{where}: two '{match.group(1)}:' lines")
            header[key] = value

    # Check the required lines
    for required, label in (
        ("plotname", "Plotname:"),
        ("flags", "Flags:"),
        ("no. variables", "No. Variables:"),
        ("no. points", "No. Points:"),
        ("variables", "Variables:"),
    ):
        if required not in header:
            raise RawFileError(f"{where}: the header has no '{label}' line")

    # Read the counts and flags
    nvars = _count(header["no. variables"], "No. Variables", where)
    npoints = _count(header["no. points"], "No. Points", where)
    if nvars < 1:
        raise RawFileError(f"{where}: 'No. Variables' is {nvars}")

    flags = tuple(header["flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(
            f"{where}: 'Flags: {header['flags']}' must say real or complex, not "
            "neither or both"
        )
    is_complex = "complex" in flags

    names, types = _parse_variables(var_lines, nvars, where)

    # Read the data
    if data_kind == "binary":
        values, pos = _read_binary(data, pos, npoints, nvars, is_complex, where)
    else:
        values, pos = _read_ascii(data, pos, npoints, nvars, is_complex, where)

    # Split the data into vectors
    arrays = [np.ascontiguousarray(values[:, i]) for i in range(nvars)]
    if is_complex and (types[0] == "frequency" or not np.any(arrays[0].imag)):
        # A frequency scale is real; ngspice's batch-mode writer leaves its
        # imaginary part uninitialised, so that part is dropped, not checked.
        arrays[0] = np.ascontiguousarray(arrays[0].real)

    plot = RawPlot(
        path=path,
        index=index,
        title=header.get("title", ""),
        date=header.get("date", ""),
        plotname=header["plotname"],
        flags=flags,
        is_complex=is_complex,
        npoints=npoints,
        names=names,
        types=types,
        arrays=arrays,
    )
    return plot, pos


def _show(raw_line: bytes) -> str:
    text = raw_line[:60].decode("utf-8", errors="replace")
    return repr(text + ("..." if len(raw_line) > 60 else ""))


def _count(text: str, label: str, where: str) -> int:
    try:
        number = int(text.strip())
    except ValueError:
        raise RawFileError(f"{where}: '{label}: {text}' is not a count") from None
    if number < 0:
        raise RawFileError(f"{where}: '{label}' is negative ({number})")
    return number


def _parse_variables(lines: list[str], nvars: int, where: str):
    if len(lines) != nvars:
        raise RawFileError(
            f"{where}: 'No. Variables: {nvars}' but {len(lines)} variables are listed"
        )
    names, types = [], []
    for expected, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3:
            raise RawFileError(f"{where}: garbled variable line {line.strip()!r}")
        try:
            number = int(fields[0])
        except ValueError:
            raise RawFileError(
                f"{where}: garbled variable line {line.strip()!r}"
            ) from None
        if number != expected:
            raise RawFileError(
                f"{where}: variable {expected} is numbered {number} in "
                f"{line.strip()!r}"
            )
        names.append(fields[1].lower())
        types.append(fields[2].lower())
    return names, types


def _read_binary(data, pos, npoints, nvars, is_complex, where):
    """Read a 'Binary:' section of little-endian doubles, re and im in a complex plot."""
    per_value = 2 if is_complex else 1
    count = npoints * nvars * per_value
    nbytes = 8 * count
    available = len(data) - pos
    if available < nbytes:
        whole = available // (8 * nvars * per_value)
        raise RawFileError(
            f"{where}: truncated: 'No. Points: {npoints}' promises {nbytes} "
            f"bytes of data but only {available} are present "
            f"({whole} whole points)"
        )

    # Unpack the doubles
    if count:
        flat = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
    else:
        flat = np.zeros(0)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    values = flat.reshape(npoints, nvars)

    # Check what follows the data
    end = pos + nbytes
    rest = data[end:]
    if rest.strip() and not _NEXT_HEADER.match(rest):
        raise RawFileError(
            f"{where}: {len(rest)} unexpected bytes after the "
            f"{npoints} points that 'No. Points' announces"
        )
    return values, end


def _read_ascii(data, pos, npoints, nvars, is_complex, where):
    """Read a 'Values:' section, a point index then one value a variable (``re,im``)."""
    match = _NEXT_HEADER.search(data, pos)
    end = match.start() if match else len(data)
    try:
        text = data[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: the 'Values:' section holds non-text bytes") from None

    # Count the values
    tokens = text.split()
    width = nvars + 1
    expected = npoints * width
    if len(tokens) < expected or (tokens and not text.rstrip(" \t").endswith("\n")):
        whole = len(tokens) // width
        if len(tokens) >= expected:
            whole = max(npoints - 1, 0)
        raise RawFileError(
            f"{where}: truncated: 'No. Points: {npoints}' promises {npoints} "
            f"points but only {whole} whole points are present"
        )
    if len(tokens) > expected:
        raise RawFileError(
            f"{where}: the 'Values:' section holds more values than "
            f"'No. Points: {npoints}' announces"
        )

    # Check the point indices
    table = np.array(tokens, dtype=object).reshape(npoints, width)
    try:
        numbers = np.array([int(t) for t in table[:, 0]], dtype=np.int64)
    except ValueError:
        raise RawFileError(f"{where}: garbled point index in the 'Values:' section") from None
    if not np.array_equal(numbers, np.arange(npoints)):
        bad = int(np.flatnonzero(numbers != np.arange(npoints))[0])
        raise RawFileError(
            f"{where}: point {bad} is numbered {numbers[bad]} in the 'Values:' section"
        )

    # Parse the values
    cells = table[:, 1:].ravel()
    try:
        if is_complex:
            pairs = [cell.split(",") for cell in cells]
            if any(len(p) != 2 for p in pairs):
                raise ValueError("not a re,im pair")
            flat = np.array(pairs, dtype=float).reshape(-1, 2)
            flat = flat[:, 0] + 1j * flat[:, 1]
        else:
            flat = np.array([float(cell) for cell in cells], dtype=float)
    except ValueError:
        raise RawFileError(f"{where}: unparsable value in the 'Values:' section") from None
    return flat.reshape(npoints, nvars), end
