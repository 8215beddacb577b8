"""Shared fixtures: the project root, the test cases, a post-script runner and a command-bench runner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


@pytest.fixture(scope="session")
def generated_cases(tmp_path_factory) -> Path:
    """The case folder with its raw files, simulated once a session by make_cases.py."""
    folder = tmp_path_factory.mktemp("cases")
    for item in CASES.iterdir():
        if item.is_file():
            shutil.copy(item, folder / item.name)
    proc = subprocess.run(
        [sys.executable, str(CASES / "make_cases.py"), "--out", str(folder)],
        capture_output=True,
        text=True,
    )
    assert proc.returncode == 0, f"make_cases.py failed:\n{proc.stdout}\n{proc.stderr}"
    return folder


@pytest.fixture
def cases(generated_cases) -> Path:
    return generated_cases


class PostRun:
    """Result of one post script run: exit code, figures printed, stderr."""

    def __init__(self, proc: subprocess.CompletedProcess):
        self.returncode = proc.returncode
        self.stdout = proc.stdout
        self.stderr = proc.stderr
        self.figures = {}
        for line in proc.stdout.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, f"not a 'name = number' line: {line!r}"
            assert match.group(1) not in self.figures, f"{match.group(1)} printed twice"
            self.figures[match.group(1)] = float(match.group(2))


@pytest.fixture
def run_post(tmp_path, generated_cases):
    """Run benches/post_NAME.py with SIGNOFF_DIR holding the given files.

    files maps a name in the run folder to a case file name (copied), or to
    bytes (written as they are).
    """

    def run(name: str, files: dict, signoff_dir: bool = True) -> PostRun:
        run_dir = tmp_path / f"run_{name}"
        run_dir.mkdir(exist_ok=True)
        for target, source in files.items():
            if isinstance(source, bytes):
                (run_dir / target).write_bytes(source)
            else:
                shutil.copy(generated_cases / source, run_dir / target)
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        if signoff_dir:
            env["SIGNOFF_DIR"] = str(run_dir)
        proc = subprocess.run(
            [sys.executable, str(ROOT / "benches" / f"post_{name}.py")],
            cwd=ROOT,
            env=env,
            capture_output=True,
            text=True,
        )
        return PostRun(proc)

    return run


def run_command_bench(name: str, folder: Path | None = None, header: str = "", netlist: str = "",
                      timeout: float = 300) -> subprocess.CompletedProcess:
    """Run benches/NAME.py as signoff would.

    With a folder, the header and netlist texts are written into it and named
    in the SIGNOFF_ variables; without one, no SIGNOFF_ variable is set.
    """
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(netlist)
        env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_DIR=str(folder))
    bench = ROOT / "benches" / f"{name}.py"
    return subprocess.run([sys.executable, str(bench)], env=env, capture_output=True, text=True, timeout=timeout)


@pytest.fixture
def run_rules(capsys):
    """Run kudzu.rules on a layout in this process, as scripts/rules.py runs it."""
    from kudzu import rules

    def run(gds, cell: str | None = None) -> PostRun:
        capsys.readouterr()
        args = [str(gds)] + ([cell] if cell else [])
        code = rules.main(args)
        out, err = capsys.readouterr()
        return PostRun(subprocess.CompletedProcess(args, code, out, err))

    return run
