# needle-guard
PYTHON ?= python3
CONFIG := signoff/needle_guard.toml
JOBS ?= $(shell nproc)

.PHONY: all powerup layout sizing test pytest signoff crossings clean

all: powerup

# Whole monitor at typical, with its power-up plot
# A missed row is printed and does not stop the plot; a run that wrote no waveform does.
powerup:
	signoff sim $(CONFIG) ramp10 --corner tt --samples 0 --out build/powerup || echo "powerup: some rows missed at tt, see above"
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

# Every configuration in signoff/: the whole monitor, then each drawn cell
signoff:
	status=0; for config in $(CONFIG) $(filter-out $(CONFIG),$(wildcard signoff/*.toml)); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# Corner crossings, outside CI; writes doc/crossings.rst from the run's table
crossings: layout
	signoff run crossings/crossings.toml -j $(JOBS) || true
	$(PYTHON) doc/crossings_table.py build/signoff/crossings doc/crossings.rst

test: layout sizing pytest signoff

clean:
	rm -rf build
