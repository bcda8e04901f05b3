# Datasheet: the results table from the last signoff run, the curves and the
# yield table (make datasheet, make curves, make datasheet-yield; not part of CI)

SIGNOFF_RUN_DIR := build/signoff/cuyvel
DATASHEET       := doc/datasheet.md
CURVES_CONFIG   := signoff/curves/cuyvel.toml
CURVES_CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
CURVES_JOBS     ?= 2
CURVES_DIR      := build/datasheet

.PHONY: datasheet curves datasheet-yield

# results, project, low-power, low-gain, mismatch, model and IIP3 tables refreshed in place
datasheet:
	@test -s $(SIGNOFF_RUN_DIR)/spec/values.csv || { \
	  echo "datasheet: no $(SIGNOFF_RUN_DIR)/spec/values.csv; run 'signoff run signoff/cuyvel.toml' first" >&2; exit 1; }
	@test -s $(SIGNOFF_RUN_DIR)/report.json || { \
	  echo "datasheet: no $(SIGNOFF_RUN_DIR)/report.json; the last signoff run did not finish" >&2; exit 1; }
	@verdict=$$(sed -n 's/.*"verdict": *"\([A-Z]*\)".*/\1/p' $(SIGNOFF_RUN_DIR)/report.json | head -n 1); \
	test -n "$$verdict" || { echo "datasheet: no verdict in $(SIGNOFF_RUN_DIR)/report.json" >&2; exit 1; }; \
	$(TCLSH) doc/datasheet/table.tcl $(SIGNOFF_RUN_DIR)/spec/values.csv signoff/cuyvel.limits.toml signoff/pending \
	  "signoff run signoff/cuyvel.toml (SIGNOFF $$verdict)" \
	  --model $(SIGNOFF_RUN_DIR)/spec/model --iip3 doc/plots/iip3_tt.png --project signoff/cuyvel.toml --into $(DATASHEET)

# the table of make yield (YIELD_DIR/table.md, YIELD_DIR from the Makefile)
# copied between the yield markers; a missing table or marker fails
datasheet-yield:
	$(TCLSH) bench/lib/yield.tcl --fill $(YIELD_DIR)/table.md $(DATASHEET)

# curve benches at the five corners on the extracted core, two at a time,
# then the plots; each run's log is in build/datasheet/BENCH.CORNER.log
curves: check-pdk gnuplot
	@mkdir -p $(CURVES_DIR)
	@printf '%s\n' $(foreach corner,$(CURVES_CORNERS),curves.$(corner) p1db.$(corner)) | \
	xargs -P $(CURVES_JOBS) -n 1 sh -c ' \
	  job=$$1; bench=$${job%%.*}; corner=$${job#*.}; log=$(CURVES_DIR)/$$job.log; \
	  echo "== signoff sim $(CURVES_CONFIG) $$bench --corner $$corner"; \
	  $(SIGNOFF) sim $(CURVES_CONFIG) $$bench --corner $$corner --samples 0 -D run=$$job > $$log 2>&1 \
	    || { tail -n 20 $$log; echo "curves: $$job failed, see $$log" >&2; exit 1; }; \
	  grep -q "Configured netlists" $$log \
	    || { echo "curves: $$job did not simulate the extracted core, see $$log" >&2; exit 1; }; \
	  case $$bench in curves) data=curves.txt;; p1db) data=gains.txt;; esac; \
	  cp build/signoff/curves-$$job.sim.$$bench/spec/$$bench/$$corner/$$data $(CURVES_DIR)/$$job.txt \
	    || { echo "curves: $$job wrote no $$data" >&2; exit 1; }' sh
	gnuplot doc/plots/gain_frequency.gp
	gnuplot doc/plots/nf_frequency.gp
	gnuplot doc/plots/s11_frequency.gp
	gnuplot doc/plots/gain_level.gp
