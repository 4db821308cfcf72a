# make variables
PYTHON ?= python3
B ?= ac
C ?= tt
BENCHES ?= thd railsw ac loop startup cmrr xtalk iref
CORNERS ?=
N ?= 300
MISMATCH_CORNER ?= ss_cold
CROSSING_N ?= 30
MISMATCH_CROSSINGS ?=
MISMATCH_JOBS ?= 6
JOBS ?= 3
RUN ?= build/signoff/rsb
RUN_LABEL ?= the run in $(RUN)

GDS = build/gds/rsb_core.gds
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the core's configuration first; each runs whatever the verdict of the one before
CONFIGS = signoff/rsb_core.toml $(filter-out signoff/rsb_core.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test setup pytest signoff pending bench gds layout-png crossings mismatch linearity thd-check ctrl flow ctrl-sp plots datasheet

# main job
sim: setup gds
	signoff sim signoff/rsb.toml main --corner tt

test: setup pytest gds flow ctrl-sp signoff

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	rc=0; for c in $(CONFIGS); do echo "signoff run $$c"; signoff run $$c || rc=1; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "signoff/pending: rows not met and parts not built yet"
	@cat signoff/pending

bench: setup gds
	signoff sim signoff/rsb.toml $(B) --corner $(C)

# core layout
gds:
	$(KLAYOUT_ENV) klayout -zz -r layout/rsb_core.py
	$(PYTHON) layout/rules.py $(GDS)

layout-png: gds
	$(KLAYOUT_ENV) klayout -zz -r layout/plot_png.py

# review runs outside CI
crossings: setup gds
	$(PYTHON) review/crossings.py config
	rm -rf build/crossings && mkdir -p build/crossings
	$(PYTHON) review/crossings.py jobs "$(BENCHES)" "$(CORNERS)" | xargs -P$(JOBS) -L1 $(PYTHON) review/crossings.py run
	$(PYTHON) review/crossings.py report "$(BENCHES)" "$(CORNERS)"

mismatch: setup gds
	$(PYTHON) review/crossings.py config
	rm -rf build/mismatch
	$(PYTHON) review/mismatch.py --tail-corner $(MISMATCH_CORNER) --tail $(N) --samples $(CROSSING_N) \
		--crossings "$(MISMATCH_CROSSINGS)" --jobs $(MISMATCH_JOBS)

linearity: setup gds
	$(PYTHON) review/linearity.py

# thd bench against its predecessor
thd-check: setup gds
	$(PYTHON) review/crossings.py config
	$(PYTHON) review/thd_check.py --jobs $(JOBS)

# decoder logic
ctrl:
	sh tb/ctrl.sh

flow:
	sh flow/flow.sh

ctrl-sp:
	$(PYTHON) flow/rsb_ctrl_sp.py build/ctrl/rsb_ctrl.sp

# datasheet plots and table
plots: setup
	$(PYTHON) doc/plots.py $(RUN) --label "$(RUN_LABEL)" $(if $(wildcard $(RUN)/spec/model),--model)
	$(PYTHON) doc/datasheet_table.py $(RUN) --label "$(RUN_LABEL)"

# datasheet runs
# the benches that no row names, at every corner, psrr and cmrr with their 30 samples, and the input
# range's bisection; doc/integrator.toml is written from them and `make plots RUN=build/datasheet` reads them
DATASHEET_RUN ?= build/datasheet

datasheet: setup gds
	rm -rf $(DATASHEET_RUN)
	$(PYTHON) doc/integrator.py run --out $(DATASHEET_RUN) --jobs $(JOBS)
