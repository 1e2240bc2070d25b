# needle-guard
PYTHON ?= python3
CONFIG := signoff/needle_guard.toml
JOBS ?= $(shell nproc)

.PHONY: all powerup layout sizing test pytest signoff corners clean

all: powerup

# Whole monitor at typical, with its power-up plot
powerup:
	signoff sim $(CONFIG) ramp10 --corner tt --samples 0 --out build/powerup
	$(PYTHON) doc/plot_powerup.py build/powerup build/powerup.png

# Drawn leaf cells, written to build/gds/
layout:
	$(PYTHON) layout/bg_pnp.py
	$(PYTHON) layout/bg_res.py
	$(PYTHON) layout/bg_ota.py
	$(PYTHON) layout/bg_start.py

sizing:
	$(PYTHON) sizing/sweep.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test: layout sizing pytest signoff

clean:
	rm -rf build
