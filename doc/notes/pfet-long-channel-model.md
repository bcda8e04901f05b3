# pfet_01v8 at W 0.42, L 20 um fails at ss_cold

The start-up pull-up was first a pfet_01v8 of W = 0.42 um, L = 20 um. At the ss corner and -40 C
ngspice stops with "Fatal: Pclm = -0.001 is not positive" for that geometry, before the operating
point. The kit's model bin gives a negative Pclm there. The pull-up is now W = 0.42 um,
L = 8 um, which runs at every corner and still draws well under 1 uA.
