.PHONY: all test

all: layout
	signoff sim signoff/punbuf.toml function --corner tt

test:
	python3 -m pytest -q tests
	$(MAKE) -B layout
	python3 layout/rules.py build/gds/punbuf.gds --cell punbuf
	signoff run signoff/punbuf.toml
	signoff run signoff/punbuf_drawn.toml
	cat signoff/pending

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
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
