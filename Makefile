# ==============================================================================
# Makefile    Build, simulate and sign off the leprect front end
# ==============================================================================

CONFIG  := signoff/leprect.toml
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG) --samples 0
OUT     := build/signoff
RUNS    := build/runs
CORNERS := tt slow fast

.PHONY: all chain test pytest signoff tables match dr dr-ldo-dc dr-ldo-loop \
        dr-cold-start dr-lim-leak dr-ldo-step dr-chain-t0 dr-timing clean

# ---------------------------------------------------------------- main job

all: chain

chain:
	mkdir -p $(RUNS) plots
	$(SIM) chain --corner tt --out $(OUT)/chain | tee $(RUNS)/chain_tt.log
	$(PYTHON) -m leprect.plots chain $(OUT)/chain/spec/chain/tt plots/chain_startup.png

# ---------------------------------------------------------------- tests

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $(OUT)-$$(basename $$config .toml).log; \
	  tail -n 1 $(OUT)-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

# ---------------------------------------------------------------- sizing

tables:
	$(PYTHON) -m leprect.tables build/tables

match:
	$(PYTHON) -m leprect.match

# ---------------------------------------------------------------- design-review runs

dr: dr-ldo-dc dr-ldo-loop dr-cold-start dr-lim-leak dr-ldo-step dr-chain-t0 dr-timing

dr-ldo-dc:
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  $(SIM) ldo_dc --corner $$corner --out $(OUT)/ldo_dc_$$corner > $(RUNS)/ldo_dc_$$corner.log || exit 1; \
	done

dr-ldo-loop:
	mkdir -p $(RUNS)
	for corner in tt fast; do \
	  $(SIM) ldo_loop --corner $$corner --at iload=1e-4 --out $(OUT)/ldo_loop_$$corner > $(RUNS)/ldo_loop_$$corner.log || exit 1; \
	done

dr-cold-start:
	mkdir -p $(RUNS) plots
	for corner in $(CORNERS); do \
	  $(SIM) cold_start --corner $$corner --out $(OUT)/cold_start_$$corner > $(RUNS)/cold_start_$$corner.log || exit 1; \
	done
	$(PYTHON) -m leprect.plots cold_start $(OUT)/cold_start_tt/spec/cold_start/tt plots/cold_start_tt.png

dr-lim-leak:
	mkdir -p $(RUNS)
	$(SIM) lim_leak --corner fast --out $(OUT)/lim_leak > $(RUNS)/lim_leak_fast.log

dr-ldo-step:
	mkdir -p $(RUNS)
	$(SIM) ldo_step --corner slow --out $(OUT)/ldo_step_slow > $(RUNS)/ldo_step_slow.log

dr-chain-t0:
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  $(SIM) chain --corner $$corner --out $(OUT)/chain_$$corner > $(RUNS)/chain_$$corner.log || exit 1; \
	done

dr-timing:
	mkdir -p $(RUNS)
	for bench in chain pce por; do \
	  /usr/bin/time -f "$$bench %e s wall %U s user" $(SIM) $$bench --corner tt -j 1 --out $(OUT)/time_$$bench \
	    > $(RUNS)/time_$$bench.log 2>> $(RUNS)/timing.log || exit 1; \
	done
	/usr/bin/time -f "signoff run %e s wall %U s user" signoff run $(CONFIG) --out $(OUT)/time_run \
	  > $(RUNS)/time_run.log 2>> $(RUNS)/timing.log || true
	cat $(RUNS)/timing.log

clean:
	rm -rf build
