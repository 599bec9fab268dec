# gotjoule: benches, sign-off and recorded runs
SHELL := /bin/bash
CONFIG := signoff/gotjoule.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: typ test unit signoff corners mc matching records first_burst layout model datasheet clean

# Whole circuit at typical
typ:
	$(SIM) system --corner tt --schematic --samples 0
	$(PYTHON) -m harvest.plot build/signoff/gotjoule.sim.system/spec/system/tt/system.txt build/system_tt.png

# Unit tests, then every configuration whole, then the open items
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  code=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Recorded sweeps, outside CI
corners:
	for corner in $(CORNERS); do $(SIM) system --corner $$corner --schematic --samples 0 || exit 1; done

mc:
	$(SIM) ldu1_levels --corner tt --samples 30 --schematic
	$(SIM) ldu2_levels --corner tt --samples 30 --schematic

matching:
	$(PYTHON) -m harvest.tune

RECORDS := signoff sim benches/records.toml
records:
	for corner in ss_cold ff_hot; do $(RECORDS) rect_boost --corner $$corner --schematic --samples 0 || exit 1; done
	for corner in $(CORNERS); do $(RECORDS) clamp_dc --corner $$corner --schematic --samples 0 || exit 1; done
	for corner in $(CORNERS); do $(RECORDS) vco_pump --corner $$corner --schematic --samples 0 || exit 1; done

# Whole circuit from an empty storage to its first burst, one ngspice for each corner
BURST_CORNERS := tt ss_cold ff_hot
first_burst:
	@mkdir -p build
	for corner in $(BURST_CORNERS); do \
	  $(RECORDS) first_burst --corner $$corner --schematic --samples 0 --out build/first_burst/$$corner \
	    > build/first_burst_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(BURST_CORNERS); do head -n 1 build/first_burst_$$corner.log; done
	$(PYTHON) -m harvest.plot build/first_burst/tt/spec/first_burst/tt/first_burst.txt build/first_burst_tt.png

layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
