# lna's symbol netlisted an empty subcircuit

A first ip/lna.sym of type subcircuit with no definition made xschem descend into a missing
ip/lna.sch, and the netlist carried an empty `.subckt lna rfin rfout vdd vss` / `.ends` after the
call. In a deck that also includes ip/lna.sp, that empty body would shadow or clash with the real
one. We set `spice_sym_def` on the symbol to a comment naming ip/lna.sp, so the netlist holds only
the call. Note that xschem 3.4.7 in batch (`-n -s -q -x`) exits with status 10 also when it wrote
the netlist, so tests/symbol.test judges the run by the netlist file and its call line, never by
the exit status.
