# Block benches of clkgen, cmp_sa, the level shifters, int2's sampling (FC-2) and the sequencer, outside signoff
ROOT := $(abspath ../..)
RUNS ?= $(ROOT)/build/blocks
CORNERS ?= tt slow fast
CROSSINGS := sf_cold fs_cold ss_hot ff_hot_low
DECKS := clkgen cmp_sa ls chain int2_sample

.PHONY: all crossings seq $(DECKS)

all: $(DECKS) seq

$(DECKS):
	@for corner in $(CORNERS); do \
	  echo "== $@ $$corner"; \
	  python3 run.py $@.sp $$corner --out $(RUNS)/$@_$$corner || exit 1; \
	done

crossings:
	$(MAKE) $(DECKS) CORNERS="$(CROSSINGS)"

seq:
	$(MAKE) -C $(ROOT)/rtl
	@for corner in $(CORNERS); do \
	  echo "== seq_cosim $$corner"; \
	  python3 run.py seq_cosim.sp $$corner --out $(RUNS)/seq_cosim_$$corner || exit 1; \
	done
