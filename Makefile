.PHONY: all test

all: layout
	signoff sim signoff/punbuf.toml function --corner tt

test:
	python3 -m pytest -q tests
	$(MAKE) model-test
	$(MAKE) -B layout
	python3 layout/rules.py build/gds/punbuf.gds --cell punbuf
	signoff run signoff/punbuf.toml
	signoff run signoff/punbuf_drawn.toml
	cat signoff/pending

# Model testbench: bounds from the tt parameters and from a hand-set file whose drive slopes
# both ways, then the closed forms of two hand-set files. Every run writes its log, and
# model-test fails unless each log ends in PASS.
MODEL_RUNS = tt sloped slew exponential

.PHONY: model-test

model-test: $(foreach run,$(MODEL_RUNS),build/model_test/$(run).log)
	@status=0; for run in $(MODEL_RUNS); do \
	  result=$$(tail -n 1 build/model_test/$$run.log); \
	  echo "model-test $$run: $$result"; \
	  [ "$$result" = PASS ] || status=1; \
	done; exit $$status

define model_run
build/model_test/$(1).log: FORCE
	@mkdir -p build/model_test
	rm -f build/model_test/$(1).vvp
	{ iverilog -g2012 -DPUNBUF_PARAMS='"$(2)"' -o build/model_test/$(1).vvp model/punbuf.sv model/tb_punbuf.sv && \
	  vvp -n build/model_test/$(1).vvp +check=$(3); } > $$@ 2>&1 || true
endef

$(eval $(call model_run,tt,model/params_tt.svh,bounds))
$(eval $(call model_run,sloped,tests/cases/model/sloped.svh,bounds))
$(eval $(call model_run,slew,tests/cases/model/slew.svh,slew))
$(eval $(call model_run,exponential,tests/cases/model/exponential.svh,exponential))

# The kit's PCell library writes its preprocessed modules under fixed names in the
# temporary folder, so builds that run side by side (the faults) each get their own.
KLAYOUT_TMP = $(CURDIR)/build/tmp
KLAYOUT = mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SCRIPTS = $(filter-out layout/rules.py,$(wildcard layout/*.py))

.PHONY: layout blocks

layout: build/gds/punbuf.gds

blocks: build/gds/pb_bias.gds build/gds/pb_out.gds build/gds/pb_input.gds build/gds/pb_comp.gds

build/gds/punbuf.gds: $(LAYOUT_SCRIPTS)
	$(KLAYOUT) -r layout/punbuf.py

build/gds/pb_%.gds: $(LAYOUT_SCRIPTS)
	$(KLAYOUT) -r layout/punbuf.py -rd block=pb_$*

# Crossing corners, run outside CI, one signoff sim a bench and corner (make -j2 crossings)
CROSSING_BENCHES = function settle_fast settle_eco settle_steps_fast settle_steps_eco mode_change loop idle startup
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/punbuf.toml)
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)_$(corner).log))

.PHONY: crossings FORCE

crossings: $(CROSSING_LOGS)
	python3 crossings/report.py --config crossings/punbuf.toml --runs build/crossings --out doc/crossings.rst $(CROSSING_BENCHES)

# A run that fails still makes its log, so that the report lists it. The exit status closes the log.
define crossing_run
build/crossings/$(1)_$(2).log: FORCE
	@mkdir -p build/crossings
	rm -rf build/crossings/$(1)_$(2)
	{ signoff sim crossings/punbuf.toml $(1) --corner $(2) --out build/crossings/$(1)_$(2); echo "signoff sim exit status $$$$?"; } > $$@ 2>&1
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(eval $(call crossing_run,$(bench),$(corner)))))

FORCE:

# Panel example of the model: 480 columns for 64 lines in each mode, outside CI
.PHONY: panel

panel:
	python3 model/panel.py

# Datasheet plots under doc/ from signoff sim runs of the extracted buffer, outside CI. Runs go one
# after another with two simulations each at most. A run that misses a row exits 1 but keeps its
# files, so it does not stop the target, and doc/plots.py fails on any file that a run left out.
DATASHEET_SIM = signoff sim signoff/punbuf.toml -j 2
DATASHEET_VALUES = build/signoff/punbuf/spec/values.csv

.PHONY: datasheet

datasheet: layout
	$(DATASHEET_SIM) settle_fast --corner tt --out build/datasheet/settle_fast || true
	$(DATASHEET_SIM) settle_eco --corner tt --out build/datasheet/settle_eco || true
	$(DATASHEET_SIM) settle_steps_fast --corner tt --out build/datasheet/settle_steps_fast || true
	$(DATASHEET_SIM) settle_steps_eco --corner tt --out build/datasheet/settle_steps_eco || true
	$(DATASHEET_SIM) loop --corner tt --at cload=100p,1n --at fast=1 --out build/datasheet/loop || true
	$(DATASHEET_SIM) dc_lin --corner tt --samples 0 --out build/datasheet/dc_lin || true
	$(DATASHEET_SIM) offset --corner tt --samples 30 --out build/datasheet/offset || true
	$(DATASHEET_SIM) idle --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/datasheet/idle || true
	@if [ -f $(DATASHEET_VALUES) ]; then \
	  echo "python3 doc/plots.py --values $(DATASHEET_VALUES)"; \
	  python3 doc/plots.py --values $(DATASHEET_VALUES); \
	else \
	  echo "datasheet: no $(DATASHEET_VALUES), so doc/datasheet_table.rst is not written (signoff run signoff/punbuf.toml leaves it)"; \
	  echo "python3 doc/plots.py"; \
	  python3 doc/plots.py; \
	fi

# Model parameters of the typical corner, characterised on the extracted buffer and committed.
# The run's drift figure is taken against the old file, so its verdict is not what counts
# here; the copy fails if the characterisation wrote no file.
.PHONY: params

params: layout
	rm -rf build/params
	-signoff sim signoff/punbuf.toml model --corner tt --out build/params
	cp build/params/spec/model/tt/params_tt.svh model/params_tt.svh
