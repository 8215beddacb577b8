# Sign-off, tests and benches of the OTA

CONFIG := signoff/ota.toml
BENCHES := function openloop loop offset slew overload quiescent noise settle startup clamp held model
CORNER ?=
PYTHON_EXE ?= python3
GDS ?= build/gds/ota.gds
CELL ?= ota

.PHONY: signoff test results plots budget datasheet rules crossings hd3 mismatch layout lef layout-image $(BENCHES)

# Run every bench at every corner and judge the figures
signoff: layout
	signoff run $(CONFIG)

# Run the measurement tests
test:
	python3 -m pytest -q

# Print the worst figure of every row from the last run
results:
	python3 scripts/results.py

# Draw the datasheet curves into doc/ from the last run
plots:
	python3 scripts/plots.py

# Write the error budget of the datasheet from the last run
budget:
	python3 scripts/budget.py

# Regenerate the datasheet's tables and curves from the last run
datasheet: plots budget
	python3 scripts/results.py --rst doc/performance.rst
	python3 scripts/results.py --readme README.md

# Measure the latch-up and wide-metal rules on the layout
rules:
	python3 scripts/rules.py $(GDS) $(CELL)

# Run one bench, at every corner or at CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ $(if $(CORNER),--corner $(CORNER))

# Run the short benches at the crossings of the ranges, outside CI
crossings: layout
	mkdir -p build
	rm -f build/crossings.log
	for bench in function loop cmstep startup clamp held; do \
		signoff sim crossings/ota.toml $$bench >> build/crossings.log 2>&1 || exit 1; \
	done; cat build/crossings.log

# Run the harmonics of the 1 MHz tone on the extracted layout at every corner, outside CI
hd3: layout
	mkdir -p build
	rm -f build/hd3.log
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim records/hd3.toml hd3 --corner $$corner >> build/hd3.log 2>&1 || exit 1; \
	done; cat build/hd3.log

# Draw the OTA into build/gds/ota.gds
layout:
	$(PYTHON_EXE) layout/ota.py

# Write the LEF abstract of the drawn OTA into build/lef/ota.lef
lef: layout
	$(PYTHON_EXE) layout/lef.py

# Render the drawn OTA into doc/ota_layout.png
layout-image: layout
	$(PYTHON_EXE) layout/image.py build/gds/ota.gds doc/ota_layout.png

# Run the held boost, the start-up and the burst with 30 mismatch samples at every corner, outside CI
mismatch: layout
	mkdir -p build
	rm -f build/mismatch.log
	for bench in held startup overload; do \
		for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 >> build/mismatch.log 2>&1 || exit 1; \
		done; \
	done; grep -h "mismatch:" build/mismatch.log
