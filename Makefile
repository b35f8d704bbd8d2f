PYTHON ?= python3
CONFIG := signoff/gayle.toml

.PHONY: all build lane review plots test pytest signoff clean

all: build

-include rtl/rtl.mk

build: cosim

lane: build
	signoff sim $(CONFIG) lane --corner tt --at wire_scale=1.0

# design-review decks too long for CI, at the slow and fast corners
review:
	for corner in ss ff; do \
		signoff sim $(CONFIG) demux_order --corner $$corner --at wire_scale=1.0 || exit 1; \
		signoff sim $(CONFIG) ring_tuning --corner $$corner --at wire_scale=1.0 || exit 1; \
	done

# committed plots, each from its generator
plots: build
	$(PYTHON) -m channel.plot_loss
	$(PYTHON) benches/plot_training.py
	$(PYTHON) benches/lane.py --corner tt --workdir build/plots/lane --eye-plot doc/plots/eye_tt.png

# spread over the cores; each test keeps its own run folder
pytest: build
	$(PYTHON) -m pytest -q -n auto tests

signoff: build
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
