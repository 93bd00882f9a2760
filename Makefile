CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vband.toml
CORE_CONFIG := signoff/vband_core.toml
DRAWN := vband_gain_cell vband_trim_bank
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/vband.limits.toml','rb'))['corner']))")
SETUP := build/.setup

export PYTHONPATH := $(CURDIR)/model

include tb/logic.mk

.PHONY: setup tables model bench cal test model-test gds extracted layout layout-png crossings datasheet check-corner clean

# SET-UP
$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

setup: $(SETUP)

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# DEVICE TABLES
tables: $(SETUP)
	$(PYTHON) benches/tables/make_tables.py

# MODEL
model: $(SETUP) check-corner extracted
	$(PYTHON) -m vband_model.sizing --corner $(CORNER) --plot doc/lumped_vs_wave.png

model-test: $(SETUP) extracted
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
bench: $(SETUP) check-corner extracted
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) nodes --corner $(CORNER)

cal: $(SETUP) check-corner cosim extracted
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER) --samples 0

# LAYOUT
# One KLayout script a drawn cell. The gds target only draws, which is all that the layout
# fault rebuilds. The layout target adds DRC, LVS, extraction and the core benches.
build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd out=$@

gds: $(GDS)

# Magic's extraction of the drawn cells, which the model simulates. Magic gives every finger
# of the bank's switches as a device of its own, 120 a bank, which slows the cal transient
# several times over, so the benches take the bank with its fingers merged back.
extracted: gds
	$(SIGNOFF) extract $(CORE_CONFIG) -D trim_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/vband_trim_bank.spice build/extracted/merged/vband_trim_bank.spice

layout: extracted
	$(SIGNOFF) run $(CORE_CONFIG)

layout-png: gds
	for cell in $(DRAWN); do $(KLAYOUT) -r layout/$$cell.py -rd out=build/gds/$$cell.gds -rd png=doc/$$cell.png; done

# TESTS AND SIGN-OFF
test: $(SETUP) cosim extracted
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build

# CROSSINGS
# The shortest bench of each block at the corners that the ranges allow beyond the five,
# run by hand outside CI. Results go in doc/design_notes.md.
CROSSINGS := ff_hot_low ss_fast_passives ff_slow_passives
BLOCK_BENCHES := cell trim bias detector comparator

crossings: extracted
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: no result"; \
	  grep -E '^row ' build/crossings/$$bench.$$corner.log; done; done
