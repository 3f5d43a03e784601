# zebdualrate: benches, tests and sign-off
CONFIG := signoff/zebdualrate.toml
CORNER ?= tt
PYTHON ?= python3
# The machine's cores, counted once. Command benches (model, agree) start their second and
# later simulations on spare cores, which are held back from signoff's own count, so that no
# more simulators run than there are cores. The agreement records, the longest work, have
# the first claim on them.
CORES := $(shell nproc)
SPARE := $(shell n=$$(( ($(CORES) - 2) / 2 )); [ $$n -gt 3 ] && n=3; [ $$n -lt 0 ] && n=0; echo $$n)
SIGNOFF_JOBS := $(shell echo $$(( $(CORES) - $(SPARE) )))
SPARE_DIR := $(CURDIR)/build/cores
SIGNOFF := ZEBDUALRATE_SPARE_CORES=$(SPARE_DIR) signoff

BENCHES := ota_ac ota_stb bias_start cmp_offset cmp_thresholds dac_match clocking_tb network_ac mod_dc_fast mod_dc_slow model agree

.PHONY: all setup run test pytest layout cores signoff pending mod_tone rate_change crossings logic flow $(BENCHES) clean
.PHONY: sweep_params delay_sweep swing_runs seed_spread sndr_level noise_estimate

all: run

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the whole modulator at the typical corner, 16 MS/s, half-scale DC input
run: setup layout
	signoff sim $(CONFIG) mod_dc_fast --corner tt

$(BENCHES): layout cores
	$(SIGNOFF) sim -j $(SIGNOFF_JOBS) $(CONFIG) $@ --corner $(CORNER)

# tone runs on transistors, outside CI: make mod_tone CORNER=ss_hot RATE=fast
RATE ?= fast
# PHASES takes a list (0,45,90,135), one run a phase; VIEW=--schematic runs the drawn blocks' schematics
PHASES ?= 0
VIEW ?=
mod_tone: layout
	signoff sim -j 4 benches/tone.toml mod_tone_$(RATE) --corner $(CORNER) --at phase=$(PHASES) $(VIEW)

# RATE and the clock changed together while running, outside CI: the cycles to discard
rate_change: layout
	signoff sim benches/tone.toml rate_change --corner $(CORNER)

CROSSINGS := ss_cold,ff_hot_low,ss_bcs_cold,ff_wcs_hot

# each block's shortest bench at the crossings of the ranges, and the supply ramps, outside CI
crossings: layout
	signoff sim -j 2 benches/crossings.toml bias_ramp --corner tt,ss_hot,ss_cold,ff_cold,$(CROSSINGS)
	signoff sim -j 2 benches/crossings.toml ota_ac ota_stb bias_start cmp_offset cmp_thresholds dac_match clocking_tb --corner $(CROSSINGS) --samples 0

SWEEP_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_bcs_cold

# the corners' own model parameter files for the sweeps, outside CI (about 45 minutes, two ngspice runs)
sweep_params: layout
	signoff sim -j 1 --out build/sweeps/blocks benches/crossings.toml model --corner $(SWEEP_CORNERS)

# model sweeps on the files of sweep_params, outside CI, recorded in doc/sweeps.md
delay_sweep:
	$(PYTHON) model/sweep.py delay

swing_runs:
	$(PYTHON) model/sweep.py swing

seed_spread:
	$(PYTHON) model/sweep.py seeds

sndr_level:
	$(PYTHON) model/sweep.py level

noise_estimate:
	$(PYTHON) model/sweep.py noise

# output logic: Icarus testbench, then the stock OpenROAD flow
logic:
	logic/tb/bench.sh

flow:
	flow/run_flow.sh

pytest: setup
	$(PYTHON) -m pytest -q

# build/ is not committed, so the drawn blocks are drawn before every sign-off run. The kit's
# deck in signoff's DRC passes an N+ active with one end near a tie, so LU.b is read part by
# part here (scripts/latchup.py), and a part out of reach stops the run.
layout: setup
	klayout -b -r layout/core.py
	klayout -b -r layout/comparator.py
	klayout -b -r layout/dac.py
	$(PYTHON) scripts/latchup.py build/gds/core.gds build/gds/comparator.gds build/gds/dac.gds

# one lock file a spare core, shared by every bench of the run
cores:
	@rm -rf $(SPARE_DIR); mkdir -p $(SPARE_DIR)
	@n=0; while [ $$n -lt $(SPARE) ]; do : > $(SPARE_DIR)/core$$n; n=$$((n + 1)); done
	@echo "== $(CORES) cores: signoff -j $(SIGNOFF_JOBS), $(SPARE) spare for the command benches"

signoff: layout cores
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config; \
	done

pending:
	@echo "== signoff/pending"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'

test: pytest signoff pending

clean:
	rm -rf build
