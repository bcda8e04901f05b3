Known tones for the two-tone reduction (bench/iip3_tones.ctl)

* 3 mA from the supply, 2.6 mA in the source coil
vdd vdd 0 1.8
rbias vdd 0 600
* -31.0 dBm available: 17.8 mV open circuit
vtone1 source 0 dc 0 sin(0 17.8m 2.410G)
rsource source 0 50
xlna rfout stub

.subckt stub rfout
* 100 mV at f1, 90 mV at f2 (30 degrees), 100 uV at 2f1 - f2, 200 uV at
* 2f2 - f1, a 0.1 V square LO at 2.39 GHz and 0.5 V DC
vf1 rfout n1 dc 0 sin(0 0.1 2.410G)
vf2 n1 n2 dc 0 sin(0 0.09 2.415G 0 0 30)
vlow n2 n3 dc 0 sin(0 100u 2.405G)
vhigh n3 n4 dc 0 sin(0 200u 2.420G)
vlo n4 n5 dc 0 pulse(0 0.1 0 20p 20p {1 / 2.39e9 / 2 - 20p} {1 / 2.39e9})
vdc n5 0 dc 0.5
* the 5 MHz beat: 1 mV on the gate, 0.5 mV on the source
vgate g 0 dc 0.75 sin(0.75 1m 5e6)
vsource s 0 dc 0 sin(0 0.5m 5e6)
ibias 0 coil 2.6m
xls coil 0 coil_stub
.ends stub

.subckt coil_stub a b
lcoil a b 1n
.ends coil_stub

.control
set num_threads=1
save v(rfout) v(xlna.g) v(xlna.s) i(vdd) l.xlna.xls.lcoil#branch
tran 2p 500n 90n 2p
.include ../../bench/iip3_tones.ctl
.endc

.end
