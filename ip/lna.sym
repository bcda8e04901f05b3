v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** lna: ip/lna.sp"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 50 0 60 {}
L 4 -80 20 -60 20 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rfin dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=rfout dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=lp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=att dir=in}
T {rfin} -55 -6 0 0 0.2 0.2 {}
T {rfout} 55 -6 0 1 0.2 0.2 {}
T {vdd} 4 -38 0 0 0.2 0.2 {}
T {vss} 4 36 0 0 0.2 0.2 {}
T {en} -55 14 0 0 0.2 0.2 {}
T {lp} -55 24 0 0 0.2 0.2 {}
T {att} -55 34 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 62 -56 0 0 0.2 0.2 {}
