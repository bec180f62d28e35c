# tisra-sigma: build, tests, sign-off and the recorded runs
PYTHON ?= python3
CONFIG := signoff/tisra_sigma.toml

.PHONY: all rtl sizing test main signoff cm-recovery clean

all: rtl

rtl:
	$(MAKE) -C rtl

sizing:
	$(MAKE) -C sizing

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole modulator in test mode at typical: prints the counts of the four windows
main: rtl
	signoff sim $(CONFIG) count --corner tt

signoff: rtl
	signoff run $(CONFIG)

# DR-2: common-mode recovery of the first integrator from either rail after a stopped clock
cm-recovery:
	signoff sim $(CONFIG) cmrec --corner fast

clean:
	rm -rf build
