# gm/ID tables of the kit's sg13_hv devices and the OTA and bias sizes drawn from them

BUILD := ../build/sizing
TABLES := $(BUILD)/gmid_nmos.csv $(BUILD)/gmid_pmos.csv

.PHONY: all tables clean
all: $(TABLES)
	python3 size_ota.py --tables $(BUILD)

tables: $(TABLES)

$(TABLES) &: gmid.py
	python3 gmid.py --out $(BUILD)

clean:
	rm -rf $(BUILD)
