"""Measurement code of the kudzu OTA IP.

Modules:

- ``kudzu.raw``: reads ngspice raw files (binary or ASCII, real or complex).
- ``kudzu.measure``: loop gain, phase margin, slew rate, settling time.
- ``kudzu.corners``: picks the worst corner and reads sign-off value tables.
- ``kudzu.post``: figure printing and error collection shared by the post scripts.
- ``kudzu.rules``: latch-up tie distance and wide-metal spacing of a layout.

Only numpy and scipy are needed, and the klayout module for ``kudzu.rules``.
"""

__all__ = ["raw", "measure", "corners", "post", "rules"]
