"""Deck fragments of the model bench and the error budget."""

# The OTA with its supply, reference, enable and common-mode reference
FIXTURE = """xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vcm vcm 0 dc 0.6 {vcm_ac}
ib vdd ibias 10u
"""

# Inputs, first-stage outputs and outputs held at their rest values, each through an ammeter
HELD = """vd d 0 {vd}
eip inp 0 vol='{vinp:.9g} + v(d)/2'
ein inn 0 vol='{vinn:.9g} - v(d)/2'
vs1 s1 0 0
vset1p h1p s1 {v1p:.9g}
vho1p xdut.o1p h1p 0
vset1n h1n s1 {v1n:.9g}
vho1n xdut.o1n h1n 0
vsop sop 0 {outp_wave}
vsetop hop sop {voutp:.9g}
vhop outp hop 0
vson son 0 {outn_wave}
vseton hon son {voutn:.9g}
vhon outn hon 0
"""
