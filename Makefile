# ==============================================================================
# Makefile    Build, simulate and sign off the leprect front end
# ==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG  := signoff/leprect.toml
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG) --samples 0
OUT     := build/signoff
RUNS    := build/runs
CORNERS := tt slow fast
JOBS    ?= 3

.PHONY: all deps chain gds extract model test pytest signoff tables match range stress brownout rf-gap crossings gate-resistance model-records \
        dr dr-ldo-dc dr-ldo-loop dr-cold-start dr-lim-leak dr-ldo-step dr-chain-t0 dr-timing clean

# ---------------------------------------------------------------- main job

all: chain

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

# A missed row is the sign-off's to judge (make test); the plot needs the
# run's waveform and fails without it.
chain: deps extract
	mkdir -p $(RUNS) plots
	$(SIM) chain --corner tt --out $(OUT)/chain | tee $(RUNS)/chain_tt.log || echo "chain: a row is missed at tt, see $(RUNS)/chain_tt.log"
	$(PYTHON) -m leprect.plots chain $(OUT)/chain/spec/chain/tt plots/chain_startup.png

# ---------------------------------------------------------------- layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	python3 -m pip install -q --disable-pip-version-check gdstk
	mkdir -p build/gds plots
	rm -rf build/gds/devices
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl > build/gds/devices.log 2>&1
	python3 layout/core.py build/gds/core.gds
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds plots/core_layout.png 700

# Magic's netlist of the core, and the same with each transistor's fingers
# as one device, which the whole-circuit rows simulate.
extract: gds
	signoff extract signoff/core.toml core
	$(PYTHON) -m leprect.merge build/extracted/core.spice build/extracted/core_merged.spice

# ---------------------------------------------------------------- model

MODELS := core ldo por

model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- tests

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: extract model
	mkdir -p build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

# ---------------------------------------------------------------- sizing

tables:
	$(PYTHON) -m leprect.tables build/tables

match: extract
	$(PYTHON) -m leprect.match build/extracted/core.spice

# ---------------------------------------------------------------- recorded runs outside CI

# The chain at three input powers and a +6 dBm cold start, at each corner.
# One corner a call, as in dr-cold-start.
range: extract
	mkdir -p $(RUNS)
	pids=""; for corner in $(CORNERS); do \
	  $(SIM) chain --corner $$corner --at prf_dbm=0,3,6 -j 3 --out $(OUT)/range_chain_$$corner > $(RUNS)/range_chain_$$corner.log & pids="$$pids $$!"; \
	  $(SIM) cold_start --corner $$corner --at prf_dbm=6 --out $(OUT)/range_cold_$$corner > $(RUNS)/range_cold_$$corner.log & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	cat $(RUNS)/range_chain_*.log $(RUNS)/range_cold_*.log

# The model fitted at each corner, then rail and vout against input power
# and a 100 us RF fade at 100 uA on it. A corner whose fit fails stops here.
model-records: extract model
	mkdir -p $(RUNS) plots
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 3 --out $(OUT)/model_records > $(RUNS)/model_records.log || true
	for corner in $(CORNERS); do \
	  cards=$(OUT)/model_records/spec/model/$$corner/model_cards.spice; \
	  [ -f $$cards ] || { echo "no fitted model at $$corner"; exit 1; }; \
	  echo "== $$corner"; \
	  $(PYTHON) -m leprect.records sweep $$cards build/records/$$corner build/records/sweep_$$corner.png; \
	  $(PYTHON) -m leprect.records fade $$cards build/records/$$corner build/records/fade_$$corner.png; \
	done | tee $(RUNS)/model_records_figures.log
	$(PYTHON) -m leprect.records pce $(OUT)/model_records plots/pce_power.png | tee -a $(RUNS)/model_records_figures.log
	$(PYTHON) -m leprect.records load $(OUT)/model_records plots/vout_load.png | tee -a $(RUNS)/model_records_figures.log
	$(PYTHON) -m leprect.records por $(OUT)/model_records plots/por_thresholds.png
	cp build/records/sweep_tt.png plots/model_power_sweep.png
	cp build/records/fade_tt.png plots/model_rf_fade.png

# The rail falling at 100 uA, at 1.1 V/us and at 1 mV/us, at each corner.
brownout: extract
	mkdir -p $(RUNS)
	pids=""; for corner in $(CORNERS); do \
	  $(SIM) brownout --corner $$corner --at slope=1.1e6,1e3 -j 2 --out $(OUT)/brownout_$$corner > $(RUNS)/brownout_$$corner.log & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	cat $(RUNS)/brownout_*.log

# The chain's start at 0 dBm and 100 uA, then the RF lost for 5 us and back,
# at each corner.
rf-gap: extract
	mkdir -p $(RUNS)
	pids=""; for corner in $(CORNERS); do \
	  $(SIM) rf_gap --corner $$corner --out $(OUT)/rf_gap_$$corner > $(RUNS)/rf_gap_$$corner.log & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	cat $(RUNS)/rf_gap_*.log

# Device voltages in rect and lim during the +6 dBm start of the clamp bench.
stress: extract
	mkdir -p $(RUNS)
	pids=""; for corner in $(CORNERS); do \
	  $(SIM) stress --corner $$corner --out $(OUT)/stress_$$corner > $(RUNS)/stress_$$corner.log & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	for corner in $(CORNERS); do \
	  cat $(RUNS)/stress_$$corner.log; \
	  grep worst $(OUT)/stress_$$corner/spec/stress/$$corner/post.log | sed "s/^/$$corner: /"; \
	done | tee $(RUNS)/stress.log

# pce_core on the extracted core with and without estimated gate resistors
# on the rectifier, which extraction leaves out.
gate-resistance: extract
	mkdir -p $(RUNS)
	$(SIM) gate_resistance --corner tt --out $(OUT)/gate_resistance | tee $(RUNS)/gate_resistance.log

# Each block's shortest benches at the crossings of the ranges, judged by
# their rows; a configuration of its own, so CI does not run it.
crossings: extract
	mkdir -p $(RUNS)
	signoff run crossings/crossings.toml -j $(JOBS) --out $(OUT)/crossings | tee $(RUNS)/crossings.log

# ---------------------------------------------------------------- design-review runs

dr: dr-ldo-dc dr-ldo-loop dr-cold-start dr-lim-leak dr-ldo-step dr-chain-t0 dr-timing

dr-ldo-dc: extract
	mkdir -p $(RUNS)
	$(SIM) ldo_dc --corner tt,slow,fast --out $(OUT)/ldo_dc -j 3 | tee $(RUNS)/ldo_dc.log

dr-ldo-loop: extract
	mkdir -p $(RUNS)
	$(SIM) ldo_loop --corner tt,fast --at iload=1e-4 --out $(OUT)/ldo_loop -j 2 | tee $(RUNS)/ldo_loop.log

# One corner a call: the rail comes from the RF input, so the corners' vdd
# does not reach this deck, and sign-off takes several corners of it only
# where a row says so.
dr-cold-start: extract
	mkdir -p $(RUNS) plots
	pids=""; for corner in $(CORNERS); do \
	  $(SIM) cold_start --corner $$corner --out $(OUT)/cold_start_$$corner > $(RUNS)/cold_start_$$corner.log & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	cat $(RUNS)/cold_start_*.log
	$(PYTHON) -m leprect.plots cold_start $(OUT)/cold_start_tt/spec/cold_start/tt plots/cold_start_tt.png

dr-lim-leak: extract
	mkdir -p $(RUNS)
	$(SIM) lim_leak --corner fast --out $(OUT)/lim_leak | tee $(RUNS)/lim_leak_fast.log

dr-ldo-step: extract
	mkdir -p $(RUNS)
	$(SIM) ldo_step --corner slow --out $(OUT)/ldo_step_slow | tee $(RUNS)/ldo_step_slow.log

dr-chain-t0: extract
	mkdir -p $(RUNS)
	$(SIM) chain --corner tt,slow,fast --out $(OUT)/chain_t0 -j 3 | tee $(RUNS)/chain_t0.log

dr-timing: extract
	mkdir -p $(RUNS)
	for bench in chain pce por; do \
	  /usr/bin/time -f "$$bench %e s wall %U s user" $(SIM) $$bench --corner tt -j 1 --out $(OUT)/time_$$bench \
	    > $(RUNS)/time_$$bench.log 2>> $(RUNS)/timing.log || exit 1; \
	done
	/usr/bin/time -f "signoff run %e s wall %U s user" signoff run $(CONFIG) --out $(OUT)/time_run \
	  > $(RUNS)/time_run.log 2>> $(RUNS)/timing.log
	cat $(RUNS)/timing.log

clean:
	rm -rf build
