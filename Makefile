# =============================================================================================
# Makefile: build, benches, tests and sign-off of the TX DAC
# =============================================================================================

PYTHON ?= python3
BUILD  ?= build
CORNER ?= tt_1v20_27C

include rtl/rules.mk

.PHONY: all tables netlists sim test signoff pending clean

all: tables cosim netlists

# ---------------------------------------------------------------------------------------------
# Sizing tables and generated netlists
# ---------------------------------------------------------------------------------------------

tables: $(BUILD)/tables/nmos_tt_1v20_27C.csv

$(BUILD)/tables/nmos_tt_1v20_27C.csv: txdac/tables.py txdac/spice.py signoff/txdac.limits.toml
	$(PYTHON) -m txdac.tables --out $(BUILD)/tables

netlists: spice/txdac_array.sp spice/txdac_analog.sp rtl/txdac_cell_map.svh

spice/txdac_array.sp: txdac/arraynet.py
	$(PYTHON) -m txdac.arraynet --out $@

spice/txdac_analog.sp: txdac/analognet.py
	$(PYTHON) -m txdac.analognet --out $@

# ---------------------------------------------------------------------------------------------
# Main job: SFDR and power at the typical corner, with the spectrum
# ---------------------------------------------------------------------------------------------

sim: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m txdac.benches sfdr --plot $(BUILD)/sfdr_$(CORNER).png

# ---------------------------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/txdac.toml

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
