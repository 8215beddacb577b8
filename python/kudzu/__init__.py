"""Measurement code of the kudzu OTA IP.

Modules:

- ``kudzu.raw``: reads ngspice raw files (binary or ASCII, real or complex).
- ``kudzu.measure``: loop gain, phase margin, slew rate, settling time.
- ``kudzu.corners``: picks the worst corner and reads sign-off value tables.
- ``kudzu.post``: figure printing and error collection shared by the post scripts.

Only numpy and scipy are needed.
"""

__all__ = ["raw", "measure", "corners", "post"]
