# Real-number model: the ideal loop's figures and count windows (the corner figures come from
# `signoff sim signoff/tisra_sigma.toml model --corner slow`)
ROOT := $(abspath ..)
PYTHON ?= python3

.PHONY: all ideal windows

all: ideal windows

ideal:
	cd $(ROOT) && $(PYTHON) -m model.run --ideal --vdd 3.3

windows:
	cd $(ROOT) && for window in 0 1 2 3; do printf 'window %s: ' $$window; \
		$(PYTHON) -m model.window --window $$window || exit 1; done
