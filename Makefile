# Cuyvel: 2.4 GHz LNA on sky130A

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := rf stability p1db startup power downconvert

.PHONY: all unit test lock tt-benches table pending check-pdk plots budget
.DEFAULT_GOAL := all

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "no sky130A models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

include synth/synth.mk

# main job: synthesis and every bench at tt
all: synth-tt tt-benches table

tt-benches: check-pdk
	@mkdir -p build; set -e; for bench in $(TT_BENCHES); do \
	  echo "== signoff sim $$bench at tt"; \
	  $(SIGNOFF) sim signoff/cuyvel.toml $$bench --corner tt --samples 0 | tee build/sim.$$bench.log; \
	done

table:
	@echo "== figures at tt (schematic)"
	@cat build/signoff/cuyvel.sim.*/spec/table.md | grep -E '^[|]' | awk '!seen[$$0]++'

unit: check-pdk
	$(TCLSH) tests/all.tcl

# the locked rows, copied unchanged from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: unit
	@mkdir -p build; set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff-run.log 2>&1 || true; \
	  cat build/signoff-run.log; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff run $$config ended: $$last"; exit 1;; esac; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# datasheet plots (not part of CI)
STARTUP_RUN := build/signoff/cuyvel.sim.startup/spec/startup/tt
plots: check-pdk
	$(SIGNOFF) sim signoff/cuyvel.toml startup --corner tt --samples 0
	gnuplot -e "data='$(STARTUP_RUN)/settle_2.txt'" doc/plots/startup.gp

# error budget at tt: schematic (ngspice) and synthesis model, doc/error_budget.md
budget: synth-tt
	ngspice -b bench/budget.sp | grep -E '^[a-z0-9_]+ = '
	$(TCLSH) synth/budget.tcl
