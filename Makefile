# Nevlin biquad

CONFIG := signoff/nevlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := gm_sweep ac thd wake powerup idd cmfb_loop reg_loop tune
CORNERS := typical slow fast
PYTHON_EXE ?= python3
LAYOUT := build/layout/nevlin_ota.gds

.PHONY: all typical test pytest signoff layout layout-plot characterize crossings plots cases clean

all: typical

# run the typical benches and print their figures
typical:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical || exit 1; \
	done
	python3 scripts/results_table.py $(TYPICAL_BENCHES)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# draw the transconductor from its netlist, every time since it takes a second
layout:
	$(PYTHON_EXE) layout/nevlin_ota.py spice/nevlin_ota.spice $(LAYOUT)

# picture of the drawn transconductor for the docs
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT) doc/nevlin_ota_layout.png 480

# bare triode pair at every corner
characterize:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) triode_pair --corner $$corner || exit 1; \
	done

# shortest benches at the supply crossings: fast and hot at 1.62 V, slow and cold at 1.98 V
CROSSING_BENCHES := gm_sweep ac wake cmfb_loop reg_loop
crossings:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner fast --at vdd=1.62 --out build/crossings/$$bench-fast-1v62; \
		signoff sim $(CONFIG) $$bench --corner slow --at vdd=1.98 --out build/crossings/$$bench-slow-1v98; \
	done 2>&1 | tee build/crossings/summary.txt

# datasheet curves from the last sign-off run
plots:
	python3 scripts/plot_datasheet.py

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build
