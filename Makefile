.PHONY: all test

all:
	signoff sim signoff/punbuf.toml function --corner tt

test:
	python3 -m pytest -q tests
	signoff run signoff/punbuf.toml
	cat signoff/pending
