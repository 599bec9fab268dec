# gotjoule: benches, sign-off and recorded runs
SHELL := /bin/bash
CONFIG := signoff/gotjoule.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ test unit signoff corners mc matching records discontinuous balance crossings first_burst layout model datasheet clean

# Whole circuit at typical
typ: layout
	$(SIM) system --corner tt --samples 0
	$(PYTHON) -m harvest.plot build/signoff/gotjoule.sim.system/spec/system/tt/system.txt build/system_tt.png

# Unit tests, then every configuration whole, then the open items
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, since the drawn core's is short beside the whole circuit's. The logs
# are printed in turn once all have ended.
signoff: layout
	@mkdir -p build
	@git describe --always --dirty > build/signoff.commit 2>/dev/null || echo unknown > build/signoff.commit
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.code ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	  code=$$(cat build/$$name.signoff.code); \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Recorded sweeps, outside CI
corners: layout
	for corner in $(CORNERS); do $(SIM) system --corner $$corner --samples 0 || exit 1; done

# The whole circuit with mismatch takes three fixed seeds at tt, through the rows of benches/mc.toml.
mc: layout
	$(SIM) ldu1_levels --corner tt --samples 30
	$(SIM) ldu2_levels --corner tt --samples 30
	signoff sim benches/mc.toml system --corner tt --samples 3

matching: layout
	$(PYTHON) -m harvest.tune

RECORDS := signoff sim benches/records.toml
# rect_boost reads each device's threshold by its schematic name, which the extraction renumbers.
records: layout
	for corner in ss_cold ff_hot; do $(RECORDS) rect_boost --corner $$corner --schematic --samples 0 || exit 1; done
	for corner in $(CORNERS); do $(RECORDS) clamp_dc --corner $$corner --samples 0 || exit 1; done
	for corner in $(CORNERS); do $(RECORDS) vco_pump --corner $$corner --samples 0 || exit 1; done
	rm -f build/records/pce_sweep/commit
	$(MAKE) build/records/pce_sweep/commit

# Whole circuit at -14 dBm, storage from 0 V and from 2.9 V, one ngspice a run
discontinuous: layout
	$(RECORDS) discontinuous_empty discontinuous_full --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8

# Net charging current at -14 dBm just under the closing level, each corner at its own level
balance: layout
	@mkdir -p build
	for corner in $(CORNERS); do \
	  $(RECORDS) storage_balance_$$corner --corner $$corner --samples 0 --out build/balance/$$corner \
	    > build/balance_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CORNERS); do head -n 1 build/balance_$$corner.log; done

# Each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	signoff sim benches/crossings.toml pce vco_pump ldu1_levels ldu1_startup ldu1_ramp10 ldu2_levels ldu2_startup -j 2

# Drawn core. Magic stops a script at its first error, so the GDS exists only if the whole script ran.
layout:
	@mkdir -p build
	rm -f build/layout/rect_core.gds
	$(MAGIC) layout/rect_core.tcl </dev/null >build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s build/layout/rect_core.gds || { cat build/layout.log; echo "make layout: no GDS written" >&2; exit 1; }

# Whole circuit from an empty storage to its first burst, one ngspice for each corner
BURST_CORNERS := tt ss_cold ff_hot
first_burst:
	@mkdir -p build
	for corner in $(BURST_CORNERS); do \
	  $(RECORDS) first_burst --corner $$corner --samples 0 --out build/first_burst/$$corner \
	    > build/first_burst_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(BURST_CORNERS); do head -n 1 build/first_burst_$$corner.log; done
	$(PYTHON) -m harvest.plot build/first_burst/tt/spec/first_burst/tt/first_burst.txt build/first_burst_tt.png

# Model records: each corner's tables from the model bench, then the long model runs, into build/model
# A corner that fails leaves its reason in build/model/CORNER/failed.txt, and make model then fails.
model: layout
	$(PYTHON) -m pytest -q tests/test_model.py
	@mkdir -p build/model
	@status=0; $(PYTHON) -m harvest.model_records || status=$$?; \
	  git describe --always --dirty > build/model/commit 2>/dev/null || echo unknown > build/model/commit; \
	  exit $$status

# The datasheet reads the last sign-off run, the PCE sweep and the model records, and makes any that is
# missing first.
build/signoff.commit:
	$(MAKE) signoff || true
	@test -s build/signoff/gotjoule/spec/values.csv

build/records/pce_sweep/commit: | layout
	$(RECORDS) pce_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/pce_sweep
	@git describe --always --dirty > $@ 2>/dev/null || echo unknown > $@

# The datasheet reports a failed model corner with its reason.
build/model/commit:
	$(MAKE) model || test -s build/model/commit

datasheet: build/signoff.commit build/records/pce_sweep/commit build/model/commit
	$(PYTHON) -m harvest.datasheet

clean:
	rm -rf build
