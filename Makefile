.PHONY: all test

all:
	signoff sim signoff/punbuf.toml function --corner tt

test:
	python3 -m pytest -q tests
	signoff run signoff/punbuf.toml
	cat signoff/pending

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SCRIPTS = $(wildcard layout/*.py)

.PHONY: layout blocks

layout: build/gds/punbuf.gds

blocks: build/gds/pb_bias.gds

build/gds/punbuf.gds: $(LAYOUT_SCRIPTS)
	$(KLAYOUT) -r layout/punbuf.py

build/gds/pb_%.gds: $(LAYOUT_SCRIPTS)
	$(KLAYOUT) -r layout/punbuf.py -rd block=pb_$*
