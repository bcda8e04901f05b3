# Cuyvel: 2.4 GHz LNA on sky130A

SIGNOFF   ?= signoff
PYTHON_EXE ?= python3
TCLSH     ?= tclsh
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := rf stability p1db startup power downconvert model mode

MAGIC_RC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/lna_core.tcl layout/common.tcl layout/rf_half.tcl layout/bias_half.tcl

.PHONY: all unit test lock tt-benches tt-run table pending check-pdk plots budget layout extract lef layout-plot crossings gnuplot s2p yield yield-run supply-split
.DEFAULT_GOAL := all

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "no sky130A models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

include synth/synth.mk
include doc/datasheet.mk
include model/iip3.mk

# main job: synthesis and every bench at tt
all: synth-tt tt-benches table

# the tt benches side by side, TT_JOBS at once, a run folder each (build/sim/BENCH);
# each bench's output is printed whole when it ends, and any failed bench fails
TT_JOBS ?= 4
SIM_DIR ?= build/sim
tt-benches: check-pdk extract
	@$(MAKE) --no-print-directory tt-run

tt-run:
	@mkdir -p $(SIM_DIR); start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory --keep-going --output-sync=target -j$(TT_JOBS) \
	  $(addprefix tt-sim-,$(TT_BENCHES)) || status=1; \
	echo "== tt benches ($(TT_BENCHES)) took $$(( $$(date +%s) - start )) s"; \
	test $$status -eq 0 || { echo "== tt benches: at least one failed (logs in $(SIM_DIR)/BENCH.log)"; exit 1; }

tt-sim-%:
	@rm -rf $(SIM_DIR)/$*; start=$$(date +%s); status=0; \
	$(SIGNOFF) sim signoff/cuyvel.toml $* --corner tt --samples 0 --out $(SIM_DIR)/$* \
	  > $(SIM_DIR)/$*.log 2>&1 || status=$$?; \
	echo "== signoff sim $* at tt ($$(( $$(date +%s) - start )) s)"; cat $(SIM_DIR)/$*.log; \
	test $$status -eq 0 || { echo "== signoff sim $* at tt failed (exit $$status)"; exit 1; }

table:
	@echo "== figures at tt (extracted lna_top)"
	@for bench in $(TT_BENCHES); do \
	  test -s $(SIM_DIR)/$$bench/spec/table.md || { echo "table: no $(SIM_DIR)/$$bench/spec/table.md"; exit 1; }; \
	done
	@cat $(addsuffix /spec/table.md,$(addprefix $(SIM_DIR)/,$(TT_BENCHES))) | grep -E '^[|]' | awk '!seen[$$0]++'

unit: check-pdk
	$(TCLSH) tests/all.tcl

# the locked rows, copied unchanged from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# the drawn core and lna_top around it, from the Magic scripts (never committed)
layout: build/layout/lna_core.gds build/layout/lna_top.gds

build/layout/lna_core.gds: $(LAYOUT_SOURCES) | check-pdk
	@mkdir -p build/layout; rm -f $@; echo "== layout: magic layout/lna_core.tcl"
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; tail -n 20 build/layout/magic.log; exit 1; }

build/layout/lna_top.gds: layout/lna_top.tcl layout/common.tcl build/layout/lna_core.gds | check-pdk
	@mkdir -p build/layout; rm -f $@; echo "== layout: magic layout/lna_top.tcl"
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_top.tcl > build/layout/magic-top.log 2>&1 \
	  || { tail -n 20 build/layout/magic-top.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; tail -n 20 build/layout/magic-top.log; exit 1; }
	@grep '^lna_top: ' build/layout/magic-top.log

# LEF abstract of lna_top for a chip's floorplan (never committed)
lef: build/lef/lna_top.lef

build/lef/lna_top.lef: build/layout/lna_top.gds layout/lef.tcl | check-pdk
	@mkdir -p build/lef; rm -f $@; echo "== lef: magic layout/lef.tcl"
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/lef/magic.log 2>&1 \
	  || { tail -n 20 build/lef/magic.log; exit 1; }
	@test -s $@ || { echo "lef: Magic wrote no $@"; tail -n 20 build/lef/magic.log; exit 1; }
	@grep '^lna_top.lef: ' build/lef/magic.log

# Magic's netlists of the drawn core and of lna_top, and the same with each
# device's fingers merged; the benches simulate lna_top's
extract: build/extracted/lna_core.merged.spice build/extracted/lna_top.merged.spice

build/extracted/lna_core.merged.spice: build/layout/lna_core.gds layout/merge.tcl
	@rm -f $@ build/extracted/lna_core.spice
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(TCLSH) layout/merge.tcl build/extracted/lna_core.spice $@

build/extracted/lna_top.merged.spice: build/layout/lna_top.gds layout/merge.tcl
	@rm -f $@ build/extracted/lna_top.spice
	$(SIGNOFF) extract signoff/lna_top.toml lna_top
	$(TCLSH) layout/merge.tcl build/extracted/lna_top.spice $@

test: unit extract lef
	@mkdir -p build; set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  $(SIGNOFF) run $$config > build/signoff-run.log 2>&1 || true; \
	  cat build/signoff-run.log; \
	  echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff run $$config ended: $$last"; exit 1;; esac; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# pictures of the drawn core and of lna_top for the docs
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lna_core.gds doc/plots/lna_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/lna_top.gds doc/plots/lna_top_layout.png

# crossed corners, outside CI: figures into build/crossings/table.md, and with
# CROSSINGS_LP=1 in the low-power setting into build/crossings/lp/table.md
CROSSINGS_VIEW ?= extracted
CROSSINGS_LP ?= 0
crossings: check-pdk extract
	tclsh bench/crossings.tcl $(CROSSINGS_VIEW) $(CROSSINGS_LP)

# datasheet plots (not part of CI); installs gnuplot where it can
gnuplot:
	@command -v gnuplot >/dev/null 2>&1 || { \
	  mkdir -p build; echo "plots: gnuplot is missing, installing gnuplot-nox"; \
	  { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; } > build/gnuplot-install.log 2>&1 \
	  && command -v gnuplot >/dev/null 2>&1 \
	  || { echo "plots: gnuplot is not installed and could not be installed (build/gnuplot-install.log); install it and run make plots again" >&2; exit 1; }; }

STARTUP_RUN := $(SIM_DIR)/startup/spec/startup/tt
MODE_RUN    := $(SIM_DIR)/mode/spec/mode/tt
plots: check-pdk gnuplot
	$(SIGNOFF) sim signoff/cuyvel.toml startup --corner tt --samples 0 --out $(SIM_DIR)/startup
	gnuplot -e "data='$(STARTUP_RUN)/settle_2.txt'" doc/plots/startup.gp
	$(SIGNOFF) sim signoff/cuyvel.toml mode --corner tt --samples 0 --out $(SIM_DIR)/mode
	gnuplot -e "data='$(MODE_RUN)/mode_1.txt'" doc/plots/wakeup.gp

# error budget at tt: the synthesis model against ngspice on the schematic and the
# extracted lna_top, at the design point in ip/, with lp low and with lp high
# (doc/error_budget.md)
budget: synth-tt extract
	$(TCLSH) bench/budget.tcl

# Touchstone files of lna at the five corners in both settings and both gains,
# from the extracted lna_top, into build/s2p/ (not part of CI): lna_CORNER.s2p
# with lp low and att low (high gain), lna_CORNER_lp.s2p with lp high,
# lna_CORNER_att.s2p with att high (low gain) and lna_CORNER_lp_att.s2p with both
# high; each run's file must be there, named by the setting and gain its deck ran
S2P_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
s2p: check-pdk extract
	@set -e; rm -f build/s2p/lna_*.s2p; for corner in $(S2P_CORNERS); do \
	  for run in ":" "_lp:--at lp=1" "_att:--at att=1" "_lp_att:--at lp=1 --at att=1"; do \
	    suffix=$${run%%:*}; at=$${run#*:}; \
	    $(SIGNOFF) sim signoff/s2p/cuyvel.toml s2p --corner $$corner --samples 0 $$at --out build/signoff/s2p.$$corner$$suffix; \
	    test -s build/s2p/lna_$$corner$$suffix.s2p || { echo "s2p: no build/s2p/lna_$$corner$$suffix.s2p"; exit 1; }; \
	  done; \
	done

# yield under mismatch at the worst corners (not part of CI): the rf bench with
# YIELD_SAMPLES samples at ss_hot and ff_hot, lp low and high, one signoff sim
# after another (each runs its samples side by side; --at lp=N --at att=0 runs
# the one setting in high gain, where the low-power and low-gain rows would
# otherwise add their own samples to the run) into YIELD_DIR/CORNER_lpN
# with its log beside it, then bench/lib/yield.tcl over the four into
# YIELD_DIR/table.md (make datasheet-yield copies it into the datasheet).
# signoff sim exits 1 both when a simulation fails and when a row misses at the
# corner it is given, and rows written for tt (idd_tt) miss at these corners,
# so exit 1 alone fails nothing here. A run fails when signoff sim ends with
# any other status, when its log does not name the extracted netlists, or when
# the reduction finds a sample without a value (a failed simulation leaves its
# row without samples) or a count other than YIELD_SAMPLES.
YIELD_SAMPLES ?= 200
YIELD_CORNERS := ss_hot ff_hot
YIELD_DIR     ?= build/yield
yield: check-pdk extract
	@$(MAKE) --no-print-directory yield-run

yield-run:
	@mkdir -p $(YIELD_DIR); rm -f $(YIELD_DIR)/table.md; runs=""; \
	for corner in $(YIELD_CORNERS); do for lp in 0 1; do \
	  out=$(YIELD_DIR)/$${corner}_lp$$lp; at="--at lp=$$lp --at att=0"; \
	  echo "== signoff sim signoff/cuyvel.toml rf --corner $$corner --samples $(YIELD_SAMPLES) $$at --out $$out"; \
	  start=$$(date +%s); status=0; \
	  $(SIGNOFF) sim signoff/cuyvel.toml rf --corner $$corner --samples $(YIELD_SAMPLES) $$at --out $$out \
	    > $$out.log 2>&1 || status=$$?; \
	  cat $$out.log; echo "== $$corner lp $$lp took $$(( $$(date +%s) - start )) s, exit $$status"; \
	  case $$status in 0|1) ;; *) echo "yield: signoff sim at $$corner lp $$lp ended with exit $$status ($$out.log)" >&2; exit 1;; esac; \
	  grep -q '^Not a sign-off\. Configured netlists' $$out.log \
	    || { echo "yield: $$out.log does not name the extracted netlists (Configured netlists)" >&2; exit 1; }; \
	  runs="$$runs $$corner:$$lp:$$out"; \
	done; done; \
	$(TCLSH) bench/lib/yield.tcl signoff/cuyvel.limits.toml $(YIELD_SAMPLES) $(YIELD_DIR)/table.md $$runs \
	  || { echo "yield: the runs could not be reduced; their logs are $(YIELD_DIR)/CORNER_lpN.log" >&2; exit 1; }

# M1's supply sensitivity taken apart into its terms (not part of CI): the
# split bench of signoff/supply_split/cuyvel.toml on the schematic core, whose
# analysis copies carry ammeters that the extracted netlist cannot take, at
# the five corners in both settings, one signoff sim after another into
# SUPPLY_SPLIT_DIR/CORNER_lpN with its output beside it in CORNER_lpN.log,
# then bench/lib/supply_split.tcl into SUPPLY_SPLIT_DIR/table.md. Any run
# that ends with a non-zero status fails, and so does a missing figure.
SUPPLY_SPLIT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SUPPLY_SPLIT_DIR     ?= build/supply_split
supply-split: check-pdk
	@mkdir -p $(SUPPLY_SPLIT_DIR); rm -f $(SUPPLY_SPLIT_DIR)/table.md; runs=""; \
	for corner in $(SUPPLY_SPLIT_CORNERS); do for lp in 0 1; do \
	  out=$(SUPPLY_SPLIT_DIR)/$${corner}_lp$$lp; at=""; test $$lp -eq 0 || at="--at lp=1"; rm -rf $$out; \
	  echo "== signoff sim signoff/supply_split/cuyvel.toml split --corner $$corner --schematic --samples 0 $$at --out $$out"; \
	  status=0; $(SIGNOFF) sim signoff/supply_split/cuyvel.toml split --corner $$corner --schematic --samples 0 $$at \
	    --out $$out > $$out.log 2>&1 || status=$$?; \
	  cat $$out.log; \
	  test $$status -eq 0 || { echo "supply-split: signoff sim at $$corner lp $$lp ended with exit $$status ($$out.log)" >&2; exit 1; }; \
	  runs="$$runs $$corner:$$lp:$$out"; \
	done; done; \
	$(TCLSH) bench/lib/supply_split.tcl --table $(SUPPLY_SPLIT_DIR)/table.md $$runs
