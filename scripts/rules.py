#!/usr/bin/env python3
"""Latch-up and wide-metal rule figures of a GDS."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kudzu.rules import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
