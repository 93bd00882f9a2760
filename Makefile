CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vband.toml
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/vband.limits.toml','rb'))['corner']))")
SETUP := build/.setup

export PYTHONPATH := $(CURDIR)/model

include tb/logic.mk

.PHONY: setup tables model bench cal test model-test layout datasheet check-corner clean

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
model: $(SETUP) check-corner
	$(PYTHON) -m vband_model.sizing --corner $(CORNER) --plot doc/lumped_vs_wave.png

model-test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
bench: $(SETUP) check-corner
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) nodes --corner $(CORNER)

cal: $(SETUP) check-corner cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER) --samples 0

# TESTS AND SIGN-OFF
test: $(SETUP) cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test
	$(SIGNOFF) run $(CONFIG)

layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
