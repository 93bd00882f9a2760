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
include flow/flow.mk

.PHONY: setup tables model bench cal test model-test gds extracted layout layout-png crossings datasheet compression drift cal-mismatch check-corner clean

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
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0

model-test: $(SETUP) extracted
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
# Every bench runs even when an earlier one misses a row; the target fails at the end if any did.
bench: $(SETUP) check-corner extracted
	@status=0; for name in sparam noise nodes; do \
	  echo "$(SIGNOFF) sim $(CONFIG) $$name --corner $(CORNER)"; \
	  $(SIGNOFF) sim $(CONFIG) $$name --corner $(CORNER) || status=1; done; \
	  [ $$status -eq 0 ] || { echo "bench: a bench at $(CORNER) missed a row or did not finish, see above" >&2; exit 1; }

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

# Reads the last signoff run only. The sparam and cal benches write the files that it plots.
datasheet: $(SETUP)
	$(PYTHON) doc/datasheet.py build/signoff/vband

clean:
	rm -rf build

# CROSSINGS
# The shortest bench of each block, and the chain's own code search, at the corners that the
# ranges allow beyond the five, run by hand outside CI. Results go in doc/design_notes.md.
CROSSINGS := ff_hot_low ss_fast_passives ff_slow_passives
BLOCK_BENCHES := cell trim bias detector comparator sparam

crossings: extracted
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim tests/cases/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: no result"; \
	  grep -E '^row ' build/crossings/$$bench.$$corner.log; done; done

# RECORDS
# Runs too long for CI, by hand, from their own configuration. Each writes its figures to
# build/records/NAME.txt, or the reason that it has none, and fails without a result.
RECORDS := tests/cases/records.toml
RECORD_JOBS ?= 1

compression: $(SETUP) extracted
	@mkdir -p build/records && : > build/records/compression.txt
	$(SIGNOFF) sim $(RECORDS) compression --corner tt --samples 0 --out build/records/compression \
	  > build/records/compression.log 2>&1 || echo "signoff sim failed, see build/records/compression.log" >> build/records/compression.txt
	@grep -s -E '^(code|small_signal_db|level|ip1db_dbm|op1db_dbm|drift_at_p1db_db_ns) ' \
	  build/records/compression/spec/compression/tt/run.log >> build/records/compression.txt; true
	@cat build/records/compression.txt
	@grep -q '^op1db_dbm = ' build/records/compression.txt || \
	  { echo "compression: no 1 dB compression point" | tee -a build/records/compression.txt >&2; exit 1; }

drift: $(SETUP) extracted
	@mkdir -p build/records && : > build/records/drift.txt
	$(SIGNOFF) sim $(RECORDS) drift --corner tt,ss,ff,ss_cold,ff_hot --samples 0 -j $(RECORD_JOBS) --out build/records/drift \
	  > build/records/drift.log 2>&1 || echo "signoff sim failed, see build/records/drift.log" >> build/records/drift.txt
	@for corner in tt ss ff ss_cold ff_hot; do \
	  log=build/records/drift/spec/drift/$$corner/run.log; \
	  echo "$$corner code $$(sed -n 's/^code = //p' $$log 2>/dev/null | tail -1) drift_mv $$(sed -n 's/^drift_mv = //p' $$log 2>/dev/null)"; \
	  done >> build/records/drift.txt
	@cat build/records/drift.txt
	@! grep -q -e 'drift_mv $$' -e 'failed' build/records/drift.txt

cal-mismatch: $(SETUP) cosim extracted
	@mkdir -p build/records && : > build/records/cal_mismatch.txt
	$(SIGNOFF) sim $(RECORDS) cal --corner tt --samples 30 -j $(RECORD_JOBS) --out build/records/cal_mismatch \
	  > build/records/cal_mismatch.log 2>&1 || echo "signoff sim failed, see build/records/cal_mismatch.log" >> build/records/cal_mismatch.txt
	@for sample in $$(seq 1 30); do \
	  log=build/records/cal_mismatch/spec/cal/tt_sample_$$sample/run.log; \
	  gain=$$(sed -n 's/^gain_db = //p' $$log 2>/dev/null); loss=$$(sed -n 's/^loss_db = //p' $$log 2>/dev/null); \
	  code=$$(sed -n 's/^code = //p' $$log 2>/dev/null); best=$$(sed -n 's/^best_code = //p' $$log 2>/dev/null); \
	  misses=$$(sed -n 's/^decision_misses = //p' $$log 2>/dev/null); \
	  echo "sample $$sample gain_db $${gain:-none} loss_db $${loss:-none} code $${code:-none} best_slot $${best:-none} decision_misses $${misses:-none}"; \
	  done >> build/records/cal_mismatch.txt
	@awk '$$1 != "sample" { next } $$4 == "none" || $$6 == "none" { missing++; next } \
	  { n++; gain += $$4; gain2 += $$4*$$4; loss += $$6; loss2 += $$6*$$6; \
	    if (n == 1 || $$4 < gmin) gmin = $$4; if (n == 1 || $$4 > gmax) gmax = $$4; \
	    if (n == 1 || $$6 < lmin) lmin = $$6; if (n == 1 || $$6 > lmax) lmax = $$6; \
	    atbest += $$8 == $$10; missed += $$12 != 0 } \
	  END { if (n) { gvar = gain2/n - (gain/n)^2; lvar = loss2/n - (loss/n)^2; \
	    printf "tone gain %.2f to %.2f dB, mean %.2f, sigma %.2f; search loss %.2f to %.2f dB, mean %.2f, sigma %.2f; %d samples\n", \
	    gmin, gmax, gain/n, sqrt(gvar > 0 ? gvar : 0), lmin, lmax, loss/n, sqrt(lvar > 0 ? lvar : 0), n }; \
	    if (n) printf "%d of %d searches ended at their best slot, %d had a decision miss\n", atbest, n, missed; \
	    if (missing) printf "%d samples gave no result\n", missing }' \
	  build/records/cal_mismatch.txt > build/records/cal_mismatch.spread
	@cat build/records/cal_mismatch.spread >> build/records/cal_mismatch.txt && rm build/records/cal_mismatch.spread
	@cat build/records/cal_mismatch.txt
	@! grep -q -e ' none' -e 'no result' -e 'failed' build/records/cal_mismatch.txt
