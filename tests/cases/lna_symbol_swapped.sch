v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lna.sym} 0 0 0 0 {name=xlna}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=rfout}
C {lab_pin.sym} 80 0 0 1 {name=p2 lab=rfin}
C {lab_pin.sym} 0 -60 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -80 20 0 0 {name=p5 lab=en}
C {lab_pin.sym} -80 30 0 0 {name=p6 lab=lp}
C {lab_pin.sym} -80 40 0 0 {name=p7 lab=att}
