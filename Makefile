PYTHON ?= python3
CONFIG := signoff/gayle.toml

.PHONY: all build lane test pytest signoff clean

all: build

-include rtl/rtl.mk

build: cosim

lane: build
	signoff sim $(CONFIG) lane --corner tt --at wire_scale=1.0

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
