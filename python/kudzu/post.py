"""The frame shared by the post scripts in benches/: run folder, figures, errors.

A post script reads its raw file from the run folder named by $SIGNOFF_DIR,
prints each figure on stdout as ``name = number`` and gathers what went
wrong; at the end it prints the gathered messages on stderr, each behind the
script's prefix, and exits 1 if there were any, else 0::

    figures = Figures("post_loop")
    try:
        path = run_file("loop.raw")
        ...                      # read and check the raw file
    except ValueError as exc:
        return figures.abort(exc)
    figures.report("dm_pm_deg", pm)
    ...
    return figures.finish()

Only numpy is needed.
"""

import os
import sys

import numpy as np

#: The environment variable that names the run folder.
RUN_DIR_VARIABLE = "SIGNOFF_DIR"


def run_folder() -> str:
    """The run folder named by $SIGNOFF_DIR.

    Raises ValueError if the variable is not set or is empty.
    """
    folder = os.environ.get(RUN_DIR_VARIABLE)
    if not folder:
        raise ValueError(f"{RUN_DIR_VARIABLE} is not set")
    return folder


def run_file(name: str) -> str:
    """The path of the file ``name`` in the run folder (ValueError as run_folder)."""
    return os.path.join(run_folder(), name)


class Figures:
    """The figures a post script prints and the errors it gathers on the way."""

    def __init__(self, prefix: str):
        #: Put before every message on stderr, as ``prefix: message``.
        self.prefix = prefix
        #: The messages gathered so far, in order.
        self.errors: list[str] = []

    def report(self, name: str, value: float) -> bool:
        """Prints ``name = value`` (6 significant digits) if value is finite.

        A value that is NaN or infinite is not printed: an error is gathered
        instead. Returns whether the figure was printed.
        """
        if not np.isfinite(value):
            self.errors.append(f"{name} is not a finite number ({value})")
            return False
        print(f"{name} = {value:.6g}", flush=True)
        return True

    def error(self, message: str) -> None:
        """Gathers one error message; the script goes on and fails at the end."""
        self.errors.append(message)

    def finish(self) -> int:
        """Prints the gathered errors on stderr; the exit code, 1 if any, else 0."""
        for message in self.errors:
            print(f"{self.prefix}: {message}", file=sys.stderr)
        return 1 if self.errors else 0

    def abort(self, message) -> int:
        """Stops the script on a fault it cannot go on from: gathers the message
        (an exception is taken by its text) and finishes, so the exit code is 1."""
        self.error(str(message))
        return self.finish()
