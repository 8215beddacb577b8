# Sign-off, tests and benches of the OTA

CONFIG := signoff/ota.toml
BENCHES := function openloop loop offset slew overload quiescent noise settle startup clamp held
CORNER ?=
PYTHON_EXE ?= python3
GDS ?= build/gds/ota.gds
CELL ?= ota

.PHONY: signoff test results rules crossings layout layout-image $(BENCHES)

# Run every bench at every corner and judge the figures
signoff:
	signoff run $(CONFIG)

# Run the measurement tests
test:
	python3 -m pytest -q

# Print the worst figure of every row from the last run
results:
	python3 scripts/results.py

# Measure the latch-up and wide-metal rules on the layout
rules:
	python3 scripts/rules.py $(GDS) $(CELL)

# Run one bench, at every corner or at CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ $(if $(CORNER),--corner $(CORNER))

# Run the short benches at the crossings of the ranges, outside CI
crossings:
	mkdir -p build
	rm -f build/crossings.log
	for bench in function loop startup clamp; do \
		signoff sim crossings/ota.toml $$bench >> build/crossings.log 2>&1 || exit 1; \
	done; cat build/crossings.log

# Draw the OTA into build/gds/ota.gds
layout:
	$(PYTHON_EXE) layout/ota.py

# Render the drawn OTA into doc/ota_layout.png
layout-image: layout
	$(PYTHON_EXE) layout/image.py build/gds/ota.gds doc/ota_layout.png
