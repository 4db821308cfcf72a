# rowsensebuffer
#   make sim    the main bench (whole circuit with its logic) at the typical corner
#   make test   what CI runs: the Python tests, the core's GDS, the decoder's flow and netlist,
#               then `signoff run` on every configuration in signoff/ (rsb_core: DRC, LVS,
#               extracted row, layout fault; rsb: every row on the extracted core, the model,
#               the decoder's benches, the rebuilt decoder netlist, three faults); prints the
#               pending list; fails if any run fails
#   make bench B=ac C=ss_cold   one bench at one corner while designing
#   make gds    the core's layout, build/gds/rsb_core.gds, from layout/rsb_core.py (prints its
#               centroid table; signoff/rsb_core.toml judges it)
#   make layout-png   docs/rsb_core_layout.png from the built GDS
#   make crossings  review, outside CI: ac, thd, loop, startup at the lock's five corners and the
#               crossings (review/crossings.toml), three runs at a time; writes docs/crossings.md.
#               A subset: make crossings CORNERS="tt ss_bcs_lv_hot" BENCHES="loop startup"
#   make mismatch   review, outside CI: cmrr with N (300) fixed-seed samples at MISMATCH_CORNER
#               (ss_cold, the worst sample of the last whole run), three cores; writes docs/mismatch.md
#   make linearity  review, outside CI: the model bench at tt and ss_cold, then the model's THD over amplitude and frequency; docs/linearity.md, .png
#   make ctrl   the decoder's Icarus benches (RTL and gate level against the reference)
#   make flow   the decoder through the kit's stock OpenROAD flow, into build/flow
#   make ctrl-sp    ip/rsb_ctrl.sp regenerated from the flow's netlist (after make flow), into
#               build/ctrl/rsb_ctrl.sp; sign-off compares the two
#   make plots  the datasheet's PNGs and electrical table from a run folder (RUN=build/signoff/rsb)

PYTHON ?= python3
B ?= ac
C ?= tt
BENCHES ?= thd ac loop startup
CORNERS ?=
N ?= 300
MISMATCH_CORNER ?= ss_cold
RUN ?= build/signoff/rsb
RUN_LABEL ?= the run in $(RUN)

.PHONY: sim test pytest signoff pending bench gds layout-png crossings mismatch linearity ctrl flow ctrl-sp plots

sim:
	signoff sim signoff/rsb.toml main --corner tt

test: pytest gds flow ctrl-sp signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (not the included limits file), the core's first: each runs
# whatever the verdict of the one before; the pending list is printed; any failure fails
CONFIGS = signoff/rsb_core.toml $(filter-out signoff/rsb_core.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	rc=0; for c in $(CONFIGS); do echo "==== signoff run $$c"; signoff run $$c || rc=1; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@cat signoff/pending

bench:
	signoff sim signoff/rsb.toml $(B) --corner $(C)

# each run in its own folder on one core, three at a time; the report counts a missing run as a failure
crossings:
	$(PYTHON) review/crossings.py config
	rm -rf build/crossings && mkdir -p build/crossings
	$(PYTHON) review/crossings.py jobs "$(BENCHES)" "$(CORNERS)" | xargs -P3 -L1 $(PYTHON) review/crossings.py run
	$(PYTHON) review/crossings.py report "$(BENCHES)" "$(CORNERS)"

mismatch:
	$(PYTHON) review/mismatch.py $(MISMATCH_CORNER) $(N)

# the kit's PCells load from KLAYOUT_PATH; the script writes build/gds/rsb_core.gds
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	$(KLAYOUT_ENV) klayout -zz -r layout/rsb_core.py

layout-png: gds
	$(KLAYOUT_ENV) klayout -zz -r layout/plot_png.py

linearity:
	$(PYTHON) review/linearity.py

ctrl:
	sh tb/ctrl.sh

flow:
	sh flow/flow.sh

ctrl-sp:
	$(PYTHON) flow/rsb_ctrl_sp.py build/ctrl/rsb_ctrl.sp

plots:
	$(PYTHON) docs/plots.py $(RUN) --label "$(RUN_LABEL)" $(if $(wildcard $(RUN)/spec/model),--model)
	$(PYTHON) docs/datasheet_table.py $(RUN) --label "$(RUN_LABEL)"
