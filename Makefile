# zebdualrate: benches, tests and sign-off
CONFIG := signoff/zebdualrate.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := ota_ac ota_stb bias_start cmp_offset dac_match clocking_tb network_ac mod_dc_fast mod_dc_slow

.PHONY: all setup run test pytest layout signoff pending $(BENCHES) clean

all: run

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the whole modulator at the typical corner, 16 MS/s, half-scale DC input
run: setup layout
	signoff sim $(CONFIG) mod_dc_fast --corner tt

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pytest: setup
	$(PYTHON) -m pytest -q

# build/ is not committed, so the core is drawn before every sign-off run
layout:
	klayout -b -r layout/core.py

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'

test: pytest signoff pending

clean:
	rm -rf build
