# Moderate-inversion synthesis: sweeps under build/synth, table in synth/results.txt

SYNTH_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SYNTH_SWEEPS := $(foreach corner,$(SYNTH_CORNERS),build/synth/$(corner)/sweep.dat)
SYNTH_SOURCES := synth/ekv.tcl synth/noise.tcl synth/dfp.tcl synth/extract.tcl synth/design.tcl \
  synth/netlist.tcl synth/synth.tcl
SYNTH_EXTRACTED := build/extracted/lna_top.merged.spice
# M2's groups: -m2_width is checked against the groups on in high gain, and the low
# gain is evaluated at each answer with their x
SYNTH_CORE := ip/lna_core.sp

# M1's current after the cut, and the drawn block around the input stage at tt (make
# budget prints Rsh, Cin, Ct, Cc and the port from bench/budget.sp): gain to the port,
# with the wiring of the extracted lna_top at the pad, Cin's coil side, g, c, s, d and
# rfout (d to rfout beside Cc, rfout to ground beside the port's C)
SYNTH_CURRENT := 2.3e-3
SYNTH_CIRCUIT := -current $(SYNTH_CURRENT) -rgate 2.05 -lstrap 2e-12 -cin 3.925e-12 \
  -m2_width 144e-6 -rsh 162.41 -ld 3e-9 -ct 1.114e-12 -cc 1.962e-12 \
  -rport 1107.7 -cport 36.45e-15 -extracted $(SYNTH_EXTRACTED) -core $(SYNTH_CORE)

.PHONY: synth synth-tt synth-pdk

synth-pdk:
	@test -n "$$PDK_ROOT" || { echo "synth: PDK_ROOT is not set" >&2; exit 1; }

build/synth/%/sweep.dat: synth/sweep.sp synth/sweep.tcl | synth-pdk
	tclsh synth/sweep.tcl $*

synth: $(SYNTH_SWEEPS) $(SYNTH_SOURCES) $(SYNTH_EXTRACTED) $(SYNTH_CORE) | synth-pdk
	tclsh synth/synth.tcl -cgs "ekv kit" $(SYNTH_CIRCUIT) -out synth/results.txt $(SYNTH_CORNERS)

synth-tt: build/synth/tt/sweep.dat $(SYNTH_SOURCES) $(SYNTH_EXTRACTED) $(SYNTH_CORE) | synth-pdk
	tclsh synth/synth.tcl -cgs "ekv kit" $(SYNTH_CIRCUIT) -out build/synth/results-tt.txt tt
