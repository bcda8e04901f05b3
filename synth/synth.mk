# Moderate-inversion synthesis: sweeps under build/synth, table in synth/results.txt

SYNTH_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SYNTH_SWEEPS := $(foreach corner,$(SYNTH_CORNERS),build/synth/$(corner)/sweep.dat)
SYNTH_SOURCES := synth/ekv.tcl synth/noise.tcl synth/dfp.tcl synth/extract.tcl synth/synth.tcl

.PHONY: synth synth-tt synth-pdk

synth-pdk:
	@test -n "$$PDK_ROOT" || { echo "synth: PDK_ROOT is not set" >&2; exit 1; }

build/synth/%/sweep.dat: synth/sweep.sp synth/sweep.tcl | synth-pdk
	tclsh synth/sweep.tcl $*

synth: $(SYNTH_SWEEPS) $(SYNTH_SOURCES) | synth-pdk
	tclsh synth/synth.tcl -cgs "ekv kit" -out synth/results.txt $(SYNTH_CORNERS)

synth-tt: build/synth/tt/sweep.dat $(SYNTH_SOURCES) | synth-pdk
	tclsh synth/synth.tcl -cgs "ekv kit" -out build/synth/results-tt.txt tt
