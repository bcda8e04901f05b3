# EKV charge-based expressions for nfet_01v8 in moderate inversion

namespace eval ekv {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable epsilon0 8.8541878128e-12

    # Gate oxide from the kit's nfet_01v8 model card (toxe = 4.148 nm, epsrox = 3.9).
    variable tox 4.148e-9
    variable epsrox 3.9

    # Intrinsic charge sits over the channel length less both CV offsets (dlc = 9.879 nm
    # in the model card's bin for W 3 to 5 um, L 0.15 to 0.18 um).
    variable dlc 9.87908e-9

    # gm in (9) carries n: the channel noise is written on the source transconductance
    # n gm, which gives the shot-noise limit 2 q I_D in weak inversion. Set to 0 for plain gm.
    variable noise_gm_carries_n 1

    # delta of (10), its strong-inversion value, used across moderate inversion
    variable delta [expr {4.0 / 3.0}]
}

proc ekv::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

proc ekv::oxide_capacitance {} {
    variable epsilon0
    variable epsrox
    variable tox
    expr {$epsrox * $epsilon0 / $tox}
}

# (2)
proc ekv::ispec {n mobility cox width length ut} {
    expr {2.0 * $n * $mobility * $cox * $width / $length * $ut * $ut}
}

# Ispec of a device from the specific current per square
proc ekv::ispec_scaled {ispec_square width length} {
    expr {$ispec_square * $width / $length}
}

# (1)
proc ekv::inversion {drain_current ispec} {
    expr {double($drain_current) / $ispec}
}

# (3)
proc ekv::G {inversion} {
    expr {1.0 / (0.5 + sqrt($inversion + 0.25))}
}

proc ekv::gm {drain_current n ut inversion} {
    expr {$drain_current / ($n * $ut) * [G $inversion]}
}

# (4), with sqrt(i_F + 1/4) where the printed text has sqrt(i_F - 1/4)
proc ekv::charge_density {inversion} {
    expr {sqrt($inversion + 0.25) - 0.5}
}

proc ekv::cgs {width length cox cgso inversion} {
    variable dlc
    set qs [charge_density $inversion]
    set length_cv [expr {$length - 2.0 * $dlc}]
    set intrinsic [expr {2.0 / 3.0 * $width * $length_cv * $cox
                         * $qs * ($qs + 1.5) / (($qs + 1.0) ** 2)}]
    expr {$intrinsic + $cgso * $width}
}

# (5)
proc ekv::cgd {width cgdo} {
    expr {$cgdo * $width}
}

# (9)
proc ekv::channel_noise_conductance {gm n inversion} {
    variable noise_gm_carries_n
    set transconductance [expr {$noise_gm_carries_n ? $n * $gm : $gm}]
    expr {(0.5 + 2.0 / 3.0 * $inversion) / (1.0 + $inversion) * $transconductance}
}

# (10)
proc ekv::gate_noise_conductance {omega cgs gm n} {
    variable delta
    set beta [expr {$delta / (5.0 * $n)}]
    expr {$beta * ($omega * $cgs) ** 2 / $gm}
}
