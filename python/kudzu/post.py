"""Frame of the post scripts."""

import os
import sys

import numpy as np

RUN_DIR_VARIABLE = "SIGNOFF_DIR"


def run_folder() -> str:
    """The run folder named by $SIGNOFF_DIR, or ValueError if it is unset or empty."""
    folder = os.environ.get(RUN_DIR_VARIABLE)
    if not folder:
        raise ValueError(f"{RUN_DIR_VARIABLE} is not set")
    return folder


def run_file(name: str) -> str:
    """The path of the file ``name`` in the run folder (ValueError as run_folder)."""
    return os.path.join(run_folder(), name)


class Figures:
    """The figures a post script prints and the errors it gathers on the way.

    A script reports each figure as it gets it, gathers every fault with
    error() and goes on, and returns finish() from main(). A fault it cannot
    go on from, such as a missing raw file, ends it through abort().
    """

    def __init__(self, prefix: str):
        self.prefix = prefix
        self.errors: list[str] = []

    def report(self, name: str, value: float) -> bool:
        """Print ``name = value`` if value is finite, else gather an error; True if printed."""
        if not np.isfinite(value):
            self.errors.append(f"{name} is not a finite number ({value})")
            return False
        print(f"{name} = {value:.6g}", flush=True)
        return True

    def error(self, message: str) -> None:
        """Gather one message, so the script goes on and fails at the end."""
        self.errors.append(message)

    def finish(self) -> int:
        """Print the gathered messages on stderr; return 1 if there were any, else 0."""
        for message in self.errors:
            print(f"{self.prefix}: {message}", file=sys.stderr)
        return 1 if self.errors else 0

    def abort(self, message) -> int:
        """Gather the message (or an exception's text) and finish, so the exit code is 1."""
        self.error(str(message))
        return self.finish()
