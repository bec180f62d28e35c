# int1_cds layout: the kit's PCells, made by KLayout one at a time (pcell.py), placed and wired by
# int1_cds.py with gdstk; plot.py draws the committed PNG with KLayout's Python module.
ROOT := $(abspath ..)
GDS := $(ROOT)/build/gds/int1_cds.gds
PNG := $(ROOT)/docs/int1_cds_layout.png
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SOURCES := int1_cds.py pcell.py $(addprefix $(ROOT)/spice/,int1_cds.spice ota_fc.spice dac1b.spice)

.PHONY: all png clean

all: $(GDS)

$(GDS): $(SOURCES)
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check \
		--root-user-action=ignore gdstk==1.0.3
	$(PYTHON) int1_cds.py

# the picture in docs/, committed; remade by hand after a change of the layout
png: $(GDS)
	$(KLAYOUT_PYTHON) plot.py $(GDS) $(PNG) --width 480

clean:
	rm -rf $(GDS) $(ROOT)/build/layout
