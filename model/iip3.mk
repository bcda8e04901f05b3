# Two-tone IIP3 outside CI: build/iip3/results.md and doc/plots/iip3_tt.png
IIP3_LEVELS ?= -35 -30 -25 -20

# The extracted lna_top must be there already; this target does not redraw or
# re-extract it (make extract does).
.PHONY: iip3
iip3: check-pdk gnuplot
	@test -s build/extracted/lna_top.merged.spice || { echo "iip3: no extracted lna_top; run make extract first"; exit 1; }
	$(TCLSH) bench/iip3.tcl $(IIP3_LEVELS)
