* Four-phase 25% LO, 2.39 GHz

.subckt lo4 lo0 lo1 lo2 lo3 vss
.param period = {1 / 2.39e9}
.param edge = 20p
.param high = {1.8 + 0}
* each phase is high for a quarter period measured at half swing, so the
* phases touch at mid-rail and never overlap above it
.param width = {period / 4 - edge}

vphase0 src0 vss pulse(0 {high} {0 * period / 4} {edge} {edge} {width} {period})
vphase1 src1 vss pulse(0 {high} {1 * period / 4} {edge} {edge} {width} {period})
vphase2 src2 vss pulse(0 {high} {2 * period / 4} {edge} {edge} {width} {period})
vphase3 src3 vss pulse(0 {high} {3 * period / 4} {edge} {edge} {width} {period})

* driver output resistance
rsource0 src0 lo0 25
rsource1 src1 lo1 25
rsource2 src2 lo2 25
rsource3 src3 lo3 25

.ends lo4
