# Nevlin biquad

SHELL := /bin/bash

CONFIG := signoff/nevlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := gm_sweep ac thd wake powerup idd cmfb_loop reg_loop tune local_loop cm_damping latch
CORNERS := typical slow fast
PYTHON_EXE ?= python3
LAYOUT := build/layout/nevlin_ota.gds
JOBS ?= $(shell nproc)
EXTRACTED := build/signoff/nevlin_ota/netlists/nevlin_ota.spice

.PHONY: all typical test pytest signoff symmetry harmonics layout layout-plot characterize crossings retune sheet model budget plots cases clean

all: typical

# run the typical benches side by side and print their figures; the table is
# printed whatever rows miss, and the target fails only on a run that did not
# simulate or a missed row that does not stand in signoff/pending
typical: layout
	@signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner typical -j $(JOBS) --out build/typical; \
	code=$$?; python3 scripts/results_table.py build/typical $(CONFIG) signoff/pending; \
	table=$$?; [ $$code -le 1 ] && [ $$table -eq 0 ]

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory symmetry

# paired wiring capacitances in the extraction that signoff run leaves for nevlin_ota
symmetry:
	@test $(EXTRACTED) -nt $(LAYOUT) || { echo "symmetry: $(EXTRACTED) is missing or older" \
		"than $(LAYOUT), so run signoff run signoff/nevlin_ota.toml first" >&2; exit 2; }
	python3 scripts/symmetry.py $(EXTRACTED)

# draw the transconductor from its netlist, every time since it takes a second
layout:
	$(PYTHON_EXE) layout/nevlin_ota.py spice/nevlin_ota.spice $(LAYOUT)

# picture of the drawn transconductor for the docs
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT) doc/nevlin_ota_layout.png 480

# second and third harmonics at 5 MHz, 300 mVpp, outside CI, two corners at a time
harmonics: layout
	@rm -rf build/harmonics && mkdir -p build/harmonics
	@status=0; jobs=""; \
	for corner in slow fast; do \
		signoff sim corners/harmonics.toml thd_5mhz --corner $$corner \
			--out build/harmonics/$$corner > build/harmonics/$$corner.log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	signoff sim corners/harmonics.toml thd_5mhz --corner typical \
		--out build/harmonics/typical > build/harmonics/typical.log 2>&1 || status=1; \
	for corner in typical slow fast; do \
		grep -h "^thd_5mhz $$corner:" build/harmonics/$$corner.log || echo "thd_5mhz $$corner: no figures"; \
	done; exit $$status

# bare triode pair at every corner
characterize:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) triode_pair --corner $$corner || exit 1; \
	done

# shortest benches at the crossings of the specification's ranges
# Each crossing is name:configuration:corner:setting. The summary keeps every
# figure and lists the rows missed there; a run that fails to simulate fails
# the target. pole_frequency is judged at typical alone in sign-off, so its
# misses here only show where the pole moves before the tuning loop acts.
CROSSING_BENCHES := gm_sweep ac wake cmfb_loop reg_loop latch
CROSSINGS := \
	fast-1v62:$(CONFIG):fast:vdd=1.62 \
	slow-1v98:$(CONFIG):slow:vdd=1.98 \
	slow-85c:$(CONFIG):slow:temp=85 \
	fast-0c:$(CONFIG):fast:temp=0 \
	slow-passives-low:corners/passives.toml:slow_passives_low:temp=0 \
	fast-passives-high:corners/passives.toml:fast_passives_high:temp=85 \
	fast-passives-high-1v62:corners/passives.toml:fast_passives_high:vdd=1.62

crossings: layout
	@mkdir -p build/crossings
	@set -o pipefail; ( status=0; \
	for bench in $(CROSSING_BENCHES); do \
		for crossing in $(CROSSINGS); do \
			IFS=: read -r name config corner setting <<< "$$crossing"; \
			signoff sim $$config $$bench --corner $$corner --at $$setting -j 2 \
				--out build/crossings/$$bench-$$name; \
			code=$$?; [ $$code -le 1 ] || status=1; \
		done; \
	done; exit $$status ) 2>&1 | tee build/crossings/summary.txt
	@echo "rows missed at the crossings:"
	@grep "missed" build/crossings/summary.txt || echo "none"

# Gm deviation and THD at the vtun that restores 63.0 Mrad/s
retune:
	@mkdir -p build
	set -o pipefail; python3 scripts/retune.py --jobs 4 | tee build/retune.txt

# every filter bench at each corner its rows are judged at, one run each,
# for the datasheet table and curves; the folder starts empty, so the table
# reads only these runs, and a run that fails to simulate fails the target
SHEET_RUNS := $(foreach bench,gm_sweep ac thd wake powerup cmfb_loop local_loop cm_damping latch reg_loop tune,\
	$(foreach corner,$(CORNERS),$(bench):$(corner))) idd:typical idd:fast mc:slow mc:fast
SHEET_PARALLEL ?= 3

# every bench at the corners of its rows, SHEET_PARALLEL runs at a time, each
# with two ngspice jobs; a run that did not simulate fails the target
sheet: layout
	@rm -rf build/sheet && mkdir -p build/sheet
	@printf '%s\n' $(SHEET_RUNS) | tr : ' ' | xargs -P $(SHEET_PARALLEL) -n 2 sh -c \
		'signoff sim $(CONFIG) $$0 --corner $$1 -j 2 --out build/sheet/$$0-$$1 > build/sheet/$$0-$$1.log 2>&1; \
		code=$$?; echo "$$0 $$1: exit $$code"; [ $$code -le 1 ]'
	set -o pipefail; python3 scripts/sheet_table.py build/sheet | tee build/sheet/table.md

# THD against amplitude and frequency, model beside transistors, at typical
# and at ss, 1.62 V, 85 C; MODEL_RECORD_JOBS tones run at once in each
model: layout
	@rm -rf build/model && mkdir -p build/model
	@status=0; \
	signoff sim corners/model_records.toml model_records --corner typical \
		--out build/model/typical > build/model/typical.log 2>&1 & typical=$$!; \
	signoff sim corners/model_records.toml model_records --corner slow --at temp=85 \
		--out build/model/slow-85c > build/model/slow-85c.log 2>&1 & slow=$$!; \
	wait $$typical || status=1; wait $$slow || status=1; \
	cat build/model/typical.log build/model/slow-85c.log; exit $$status
	set -o pipefail; python3 scripts/plot_model.py build/model | tee build/model/records.md

# datasheet curves from the runs of make sheet
# harmonic budget of the filter's THD run at four conditions, two at a time
# Each condition is name:corner:setting and leaves budget.md in its run folder.
BUDGET_PAIRS := typical:typical:,fast:fast: slow:slow:,slow-85c:slow:temp=85

budget: layout
	@rm -rf build/budget && mkdir -p build/budget
	@status=0; pids=""; \
	for pair in $(BUDGET_PAIRS); do \
		( code=0; for condition in $${pair//,/ }; do \
			IFS=: read -r name corner setting <<< "$$condition"; \
			signoff sim corners/budget.toml budget --corner $$corner $${setting:+--at $$setting} \
				--out build/budget/$$name > build/budget/$$name.log 2>&1 || code=1; \
		done; exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in typical slow fast slow-85c; do \
		table=$$(ls build/budget/$$name/spec/budget/*/budget.md 2>/dev/null | head -1); \
		if [ -n "$$table" ]; then cat "$$table"; else echo "$$name: no budget table"; tail -3 build/budget/$$name.log; status=1; fi; \
		echo; \
	done; exit $$status

plots:
	python3 scripts/plot_datasheet.py build/sheet

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build
