* test netlist: lna with known coils and estimates around lna_top
.subckt lna rfin rfout vdd vss en
xtop rfin in g s d vdd vss rfout en lna_top
xlg in gate coil l=9.1n
rgate gate g 1.5
lstrap s s_coil 3p
xls s_coil vss coil l=0.61n ; inline comment
xld vdd d coil
+ l=2.9n
.ends lna
