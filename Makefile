# Sign-off, tests and benches of the OTA

CONFIG := signoff/ota.toml
BENCHES := function openloop loop offset slew overload quiescent noise settle startup clamp
CORNER ?=

.PHONY: signoff test crossings $(BENCHES)

# Run every bench at every corner and judge the figures
signoff:
	signoff run $(CONFIG)

# Run the measurement tests
test:
	python3 -m pytest -q

# Run one bench, at every corner or at CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ $(if $(CORNER),--corner $(CORNER))

# Run each block's shortest bench at the crossings of the ranges
crossings:
	python3 scripts/crossings.py
