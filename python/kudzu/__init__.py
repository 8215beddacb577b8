"""Measurement code of the kudzu OTA IP.

Modules:

- ``kudzu.raw``: reads ngspice raw files (binary or ASCII, real or complex).
- ``kudzu.measure``: loop gain, phase margin, slew rate, settling time.
- ``kudzu.corners``: picks the worst corner and reads sign-off value tables.

Only numpy and scipy are needed.
"""

__all__ = ["raw", "measure", "corners"]
