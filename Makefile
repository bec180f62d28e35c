# tisra-sigma: build, tests, sign-off and the recorded runs
PYTHON ?= python3
CONFIG := signoff/tisra_sigma.toml

.PHONY: all rtl sizing layout test main signoff cm-recovery flow datasheet clean

all: rtl layout

rtl:
	$(MAKE) -C rtl

sizing:
	$(MAKE) -C sizing

# build/gds/int1_cds.gds, the drawn first integrator (signoff/int1_core.toml)
layout:
	$(MAKE) -C layout

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole modulator in test mode at typical: prints the counts of the four windows
main: rtl layout
	signoff sim $(CONFIG) count --corner tt -j 4

signoff: rtl layout
	signoff run $(CONFIG)

# DR-2: common-mode recovery of the first integrator from either rail after a stopped clock
cm-recovery:
	signoff sim $(CONFIG) cmrec --corner fast

# the sequencer through the stock OpenROAD flow (build/flow): prints its slack and violations
flow:
	$(PYTHON) -m flow.run

# the datasheet's plots (docs/plots.py, needs matplotlib) from a finished sign-off run: the model run
# at slow and every count window under SPEC; MODEL_RUN and COUNT_RUNS take them from other runs.
# It also prints y's delays after clk from the count windows' records.
SPEC ?= build/signoff/tisra_sigma/spec
MODEL_RUN ?= $(SPEC)/model/slow
COUNT_RUNS ?= $(SPEC)/count
datasheet:
	$(PYTHON) -m docs.plots --model $(MODEL_RUN) --count $(COUNT_RUNS)

clean:
	rm -rf build
