"""ngspice runs of a command bench."""

import os
import subprocess
import sys
from pathlib import Path

from .raw import read_raw


class SimulationError(Exception):
    pass


def environment() -> list[Path]:
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    return [Path(os.environ[name]) for name in names]


class Simulator:
    """Writes decks around sign-off's header and netlist in the run folder and runs them."""

    def __init__(self, tag: str):
        self.tag = tag
        self.header, self.netlist, self.folder = environment()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")

    def log(self, message: str) -> None:
        print(f"{self.tag}: {message}", file=sys.stderr, flush=True)

    def run(self, name, body, control, raws=None, netlist=None):
        """Write and run one deck; returns the plots of each raw file that it writes."""
        deck = self.folder / f"{name}.sp"
        raws = [self.folder / raw for raw in (raws or [f"{name}.raw"])]
        logfile = self.folder / f"{name}.log"
        for raw in raws:
            raw.unlink(missing_ok=True)
        deck.write_text(
            f"ota {self.tag} {name}\n.include {self.header}\n.include {netlist or self.netlist}\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n"
        )
        self.log(f"running {name}")
        with open(logfile, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        text = logfile.read_text(errors="replace")

        # Fail on any error, a stopped run or a missing raw file
        bad = [line for line in text.splitlines() if line.lower().startswith("error") or "aborted" in line.lower()
               or "timestep too small" in line.lower()]
        if done.returncode != 0 or bad:
            raise SimulationError(
                f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + logfile.name}"
            )
        for raw in raws:
            if not raw.is_file():
                raise SimulationError(f"{name}: ngspice wrote no {raw.name}")
        plots = [read_raw(raw, all_plots=True) for raw in raws]
        return plots[0] if len(plots) == 1 else plots
