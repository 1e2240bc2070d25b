# needle-guard
PYTHON ?= python3
CONFIG := signoff/needle_guard.toml
JOBS ?= $(shell nproc)

.PHONY: all powerup layout sizing test pytest signoff account crossings plots clean

all: powerup

# Whole monitor at typical, with its power-up plot, on the drawn core (so the layouts come first)
# A missed row is printed and does not stop the plot; a run that wrote no waveform does.
powerup: layout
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

# Reset logic: the Icarus benches (build/logic) and the ORFS flow with its timing (build/flow)
.PHONY: logic flow
logic:
	$(PYTHON) bench/logic.py build/logic

flow:
	$(PYTHON) bench/flow.py build/flow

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

# Datasheet plots and table, outside CI: ramp10 at the three corners and tempco at tt, two
# runs at a time, each in its own folder under build/plots/; then doc/plots/*.png and
# doc/datasheet_table.rst, whose spread and table read $(VALUES)/values.csv (a full sign-off
# run). A run whose rows miss still leaves its waveform; a run that left none stops its plot.
VALUES ?= build/signoff/needle_guard/spec
VALUES_LABEL ?= signoff run of $(shell date -r $(VALUES)/values.csv '+%F %H:%M' 2>/dev/null)
PLOTS_LABEL ?= commit $(shell git describe --always --dirty), $(shell date +%F)
TEMPCO_MODEL ?=
plots: layout
	mkdir -p build/plots doc/plots
	printf '%s\n' ramp10:tt ramp10:ss_cold ramp10:ff_hot tempco:tt | xargs -P 2 -I{} sh -c \
	  'bench=$${1%%:*}; corner=$${1#*:}; out=build/plots/$${bench}_$$corner; \
	   signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out $$out > $$out.log 2>&1 \
	   || echo "plots: signoff sim $$1 exited $$? (a missed row or a failed run), see $$out.log"' _ {}
	$(PYTHON) doc/plot_corners.py doc/plots/powerup_corners.png build/plots/ramp10_tt \
	  build/plots/ramp10_ss_cold build/plots/ramp10_ff_hot --label "make plots: ramp10, $(PLOTS_LABEL)"
	$(PYTHON) doc/plot_tempco.py build/plots/tempco_tt doc/plots/tap_temperature.png \
	  $(if $(TEMPCO_MODEL),--model $(TEMPCO_MODEL)) --label "make plots: tempco, $(PLOTS_LABEL)"
	$(PYTHON) doc/plot_spread.py $(VALUES) doc/plots/threshold_spread.png \
	  --label "$(VALUES)/values.csv, $(VALUES_LABEL)"
	$(PYTHON) doc/plot_core_layout.py doc/plots/core_layout.png
	$(PYTHON) doc/datasheet_table.py $(VALUES) "$(VALUES_LABEL)"

# Mismatch spread of the tap and the VDD_OK falling threshold, outside CI (about 30 minutes on
# 8 cores at 200 samples); compare build/mc/summary.txt with the model's sigmas
.PHONY: mc
MC_SAMPLES ?= 200
mc: layout
	for bench in ramp10 vddok_ramp; do for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples $(MC_SAMPLES) -j $(JOBS) \
	    --out build/mc/$${bench}_$$corner || true; done; done
	$(PYTHON) model/mc_summary.py build/mc build/mc/summary.txt

# CI's simulation account: runs and time of each bench in units of one ramp10 run at tt
# (doc/ci_account.py), from the sign-off runs and, where `make` ran first, its power-up run
account:
	$(PYTHON) doc/ci_account.py build/signoff $(wildcard build/powerup) > build/ci_account.md
	cat build/ci_account.md

test: layout sizing pytest signoff account

clean:
	rm -rf build
