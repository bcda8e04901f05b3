# Two-tone IIP3 by Volterra series (command bench volterra, cell lna_top)

source [file join [file dirname [file normalize [info script]]] .. bench lib measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench lib deck.tcl]

namespace eval volterra {
    variable tones {2.410e9 2.415e9}
    variable source_ohm 50.0
    # products asked of the third order: lower, upper, and the tone f1 itself
    variable targets {{2 -1} {-1 2} {1 0}}
    # M1's and M2's nets by role: lna_top as extracted (flat: M1's gate on the port
    # gate, the core's inner nets as xcore_NET), then lna_core's own (its schematic
    # inside lna_top, or the core extracted alone)
    variable namings {
        {g gate c xcore_c vcas xcore_vcas s s d d vss vss}
        {g g c c vcas vcas s s d d vss vss}
    }
}

# Complex numbers as {re im}
proc volterra::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc volterra::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc volterra::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc volterra::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc volterra::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc volterra::cphase_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 45.0 / atan(1.0)}
}

# Spectra: dicts of {m n} -> complex
proc volterra::spectrum_add {a b} {
    dict for {key value} $b {
        if {[dict exists $a $key]} {
            dict set a $key [cadd [dict get $a $key] $value]
        } else {
            dict set a $key $value
        }
    }
    return $a
}
proc volterra::spectrum_scale {a k} {
    set result {}
    dict for {key value} $a {
        dict set result $key [cscale $value $k]
    }
    return $result
}
proc volterra::spectrum_product {a b} {
    set result {}
    dict for {key_a value_a} $a {
        dict for {key_b value_b} $b {
            set key [list [expr {[lindex $key_a 0] + [lindex $key_b 0]}] \
                [expr {[lindex $key_a 1] + [lindex $key_b 1]}]]
            set term [cmul $value_a $value_b]
            if {[dict exists $result $key]} {
                set term [cadd [dict get $result $key] $term]
            }
            dict set result $key $term
        }
    }
    return $result
}
proc volterra::spectrum_at {a key} {
    if {[dict exists $a $key]} {
        return [dict get $a $key]
    }
    return {0.0 0.0}
}

# Keeps only the lines whose frequency {m n} is in class: beat (f2 - f1),
# dc, or harmonic (2f1, 2f2, f1 + f2)
proc volterra::spectrum_class {a class} {
    set result {}
    dict for {key value} $a {
        lassign $key m n
        set kind harmonic
        if {$m == 0 && $n == 0} {
            set kind dc
        } elseif {$m + $n == 0} {
            set kind beat
        }
        if {$kind eq $class} {
            dict set result $key $value
        }
    }
    return $result
}

# Frequency of {m n} in Hz
proc volterra::frequency {key} {
    variable tones
    lassign $tones f1 f2
    expr {[lindex $key 0] * $f1 + [lindex $key 1] * $f2}
}

# The network's transfer from drive to quantity at {m n}. network is a dict
# frequency (Hz) -> drive -> quantity -> complex, at positive frequencies;
# a negative one is the conjugate, and 0 Hz is the lowest frequency there.
proc volterra::transfer {network key drive quantity} {
    set frequency [frequency $key]
    set conjugate [expr {$frequency < 0}]
    set frequency [expr {abs($frequency)}]
    set nearest {}
    set distance Inf
    foreach point [dict keys $network] {
        set gap [expr {abs($point - $frequency)}]
        if {$gap < $distance} {
            set distance $gap
            set nearest $point
        }
    }
    # within 1 kHz, or the lowest point standing in for DC
    if {$nearest eq {} || ($distance > 1e3 && !($frequency == 0 && $nearest <= 1e4))} {
        error "network: no point at [format %.6g $frequency] Hz"
    }
    if {![dict exists $network $nearest $drive $quantity]} {
        error "network: no $quantity for drive $drive at [format %.6g $nearest] Hz"
    }
    set value [dict get $network $nearest $drive $quantity]
    if {$conjugate} {
        set value [cconj $value]
    }
    return $value
}

# First-order spectrum of quantity for two tones of open-circuit amplitude 1
proc volterra::first_order {network quantity} {
    set result {}
    foreach key {{1 0} {0 1}} negative {{-1 0} {0 -1}} {
        dict set result $key [cscale [transfer $network $key source $quantity] 0.5]
        dict set result $negative [cscale [transfer $network $negative source $quantity] 0.5]
    }
    return $result
}

# Order-2 current of an element from the first-order spectra of its controls
proc volterra::current_2 {element first} {
    set controls [dict get $element controls]
    set result {}
    dict for {powers coefficient} [dict get $element coefficients] {
        if {[tcl::mathop::+ {*}$powers] != 2} continue
        set term {{0 0} {1.0 0.0}}
        foreach control $controls power $powers {
            for {set k 0} {$k < $power} {incr k} {
                set term [spectrum_product $term [dict get $first $control]]
            }
        }
        set result [spectrum_add $result [spectrum_scale $term $coefficient]]
    }
    return $result
}

# Order-3 current of an element: its cubic terms of the first-order voltages,
# and its quadratic terms of one first-order and one second-order voltage
proc volterra::current_3 {element first second} {
    set controls [dict get $element controls]
    set result {}
    dict for {powers coefficient} [dict get $element coefficients] {
        set order [tcl::mathop::+ {*}$powers]
        # the controls of the monomial, one a factor
        set factors {}
        foreach control $controls power $powers {
            for {set k 0} {$k < $power} {incr k} {
                lappend factors $control
            }
        }
        if {$order == 3} {
            set term {{0 0} {1.0 0.0}}
            foreach control $factors {
                set term [spectrum_product $term [dict get $first $control]]
            }
            set result [spectrum_add $result [spectrum_scale $term $coefficient]]
        } elseif {$order == 2} {
            lassign $factors a b
            set term [spectrum_add \
                [spectrum_product [dict get $first $a] [dict get $second $b]] \
                [spectrum_product [dict get $second $a] [dict get $first $b]]]
            set result [spectrum_add $result [spectrum_scale $term $coefficient]]
        }
    }
    return $result
}

# Order-2 voltages of every quantity from the elements' order-2 currents
proc volterra::voltages {network elements currents quantities} {
    set result {}
    foreach quantity $quantities {
        set spectrum {}
        foreach element $elements {
            set name [dict get $element name]
            dict for {key value} [dict get $currents $name] {
                set term [cmul [transfer $network $key $name $quantity] $value]
                set spectrum [spectrum_add $spectrum [dict create $key $term]]
            }
        }
        dict set result $quantity $spectrum
    }
    return $result
}

# Method of nonlinear currents. The network is linear (.ac at the operating
# point, every device in it); each element adds its order-2 and order-3
# Taylor terms as a current beside it. Signals are spectra, {m n} -> complex
# c of c exp(j (m w1 + n w2) t), so a tone of amplitude A has A / 2 at {1 0}.
# The whole analysis for two tones of open-circuit amplitude 1. elements: a
# list of dicts with name (the network's drive of its test current),
# controls (quantities of the network) and coefficients ({powers} ->
# A/V^order). output: the network's output quantity. Returns a dict:
# fundamental (complex output at f1), products ({m n} -> complex output,
# amplitude 1), parts (class -> {m n} -> complex: cubic, beat, dc, harmonic),
# second ({m n} -> quantity -> complex), currents_2.
proc volterra::analyse {network elements output} {
    variable targets
    set quantities [list $output]
    foreach element $elements {
        foreach control [dict get $element controls] {
            if {$control ni $quantities} {
                lappend quantities $control
            }
        }
    }
    lappend quantities {*}[network_quantities $network]
    set quantities [lsort -unique $quantities]

    # first order
    set first {}
    foreach quantity $quantities {
        dict set first $quantity [first_order $network $quantity]
    }

    # second order
    set currents_2 {}
    foreach element $elements {
        dict set currents_2 [dict get $element name] [current_2 $element $first]
    }
    set second [voltages $network $elements $currents_2 $quantities]

    # third order, whole and by the second-order lines it goes through
    set parts {}
    foreach class {all cubic beat dc harmonic} {
        set through {}
        foreach quantity $quantities {
            set spectrum [dict get $second $quantity]
            switch -- $class {
                all {}
                cubic {set spectrum {}}
                default {set spectrum [spectrum_class $spectrum $class]}
            }
            # an empty class still needs every control present
            dict set through $quantity $spectrum
        }
        set currents_3 {}
        foreach element $elements {
            switch -- $class {
                all {}
                cubic {set element [order_only $element 3]}
                default {set element [order_only $element 2]}
            }
            dict set currents_3 [dict get $element name] [current_3 $element $first $through]
        }
        foreach key $targets {
            set value {0.0 0.0}
            foreach element $elements {
                set name [dict get $element name]
                set term [cmul [transfer $network $key $name $output] \
                    [spectrum_at [dict get $currents_3 $name] $key]]
                set value [cadd $value $term]
            }
            dict set parts $class $key $value
        }
    }

    # second-order voltages at the beat and DC, for the transients' beat
    set second_lines {}
    foreach quantity $quantities {
        foreach key {{-1 1} {0 0}} {
            dict set second_lines $key $quantity [spectrum_at [dict get $second $quantity] $key]
        }
    }
    dict create \
        fundamental [cscale [transfer $network {1 0} source $output] 0.5] \
        products [dict get $parts all] \
        parts $parts \
        second $second_lines \
        currents_2 $currents_2
}

proc volterra::network_quantities {network} {
    set quantities {}
    dict for {frequency drives} $network {
        dict for {drive values} $drives {
            foreach quantity [dict keys $values] {
                if {$quantity ni $quantities} {
                    lappend quantities $quantity
                }
            }
        }
        break
    }
    return $quantities
}

# The element with only its coefficients of total order
proc volterra::order_only {element order} {
    set kept {}
    dict for {powers coefficient} [dict get $element coefficients] {
        if {[tcl::mathop::+ {*}$powers] == $order} {
            dict set kept $powers $coefficient
        }
    }
    dict set element coefficients $kept
    return $element
}

# Open-circuit tone amplitude (V) where a product of the given complex output
# (at amplitude 1, one-sided coefficient) equals the fundamental
proc volterra::intercept_amplitude {fundamental product} {
    set numerator [cabs $fundamental]
    set denominator [cabs $product]
    if {$denominator <= 0 || $numerator <= 0} {
        error "no third-order product: the intercept is undefined"
    }
    expr {sqrt($numerator / $denominator)}
}

# Available power (dBm) of a tone of open-circuit amplitude (V)
proc volterra::dbm {amplitude} {
    variable source_ohm
    expr {10.0 * log10($amplitude * $amplitude / (8.0 * $source_ohm) / 1e-3)}
}
proc volterra::amplitude {dbm} {
    variable source_ohm
    expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# IIP3 (dBm) of each product and the lower of the two
proc volterra::iip3 {result} {
    set fundamental [dict get $result fundamental]
    set low [dbm [intercept_amplitude $fundamental [dict get $result products {2 -1}]]]
    set high [dbm [intercept_amplitude $fundamental [dict get $result products {-1 2}]]]
    dict create low $low high $high worst [expr {min($low, $high)}]
}

# Worst (lowest) IIP3 of a dict corner -> dBm; ties keep the first
proc volterra::worst {figures} {
    if {[dict size $figures] == 0} {
        error "no corners"
    }
    set worst {}
    dict for {corner value} $figures {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "corner $corner: not a number: $value"
        }
        if {$worst eq {} || $value < [dict get $figures $worst]} {
            set worst $corner
        }
    }
    return $worst
}

# ---- Taylor coefficients from a DC sweep ----

# Rows of x y value; fits sum c_ab u^a w^b over a + b <= degree by least
# squares, u = (x - x0) / h, w = (y - y0) / h, and returns the Taylor
# coefficients {a b} -> c_ab / h^(a + b) for a + b <= 3. A sweep of one
# variable (every y equal) fits u alone and gives {a 0}.
proc volterra::taylor {rows x0 y0 {degree 5}} {
    if {[llength $rows] == 0} {
        error "sweep: no points"
    }
    set xs {}
    set ys {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "sweep: a row of [llength $row] values: $row"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "sweep: not a number: $value"
            }
        }
        lappend xs [lindex $row 0]
        lappend ys [lindex $row 1]
    }
    set xspan [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set yspan [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    if {$xspan <= 0} {
        error "sweep: the first variable does not move"
    }
    if {$x0 < [tcl::mathfunc::min {*}$xs] || $x0 > [tcl::mathfunc::max {*}$xs]} {
        error "sweep: the operating point $x0 lies outside the sweep"
    }
    set h [expr {$xspan / 2.0}]
    set two [expr {$yspan > 0}]
    if {$two && ($y0 < [tcl::mathfunc::min {*}$ys] || $y0 > [tcl::mathfunc::max {*}$ys])} {
        error "sweep: the operating point $y0 lies outside the sweep"
    }

    # monomials
    set monomials {}
    for {set order 0} {$order <= $degree} {incr order} {
        for {set b 0} {$b <= ($two ? $order : 0)} {incr b} {
            lappend monomials [list [expr {$order - $b}] $b]
        }
    }
    set count [llength $monomials]
    if {[llength $rows] < 2 * $count} {
        error "sweep: [llength $rows] points for $count coefficients"
    }

    # normal equations
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set vector [lrepeat $count 0.0]
    foreach row $rows {
        lassign $row x y value
        set u [expr {($x - $x0) / $h}]
        set w [expr {($y - $y0) / $h}]
        set basis {}
        foreach monomial $monomials {
            lassign $monomial a b
            lappend basis [expr {pow($u, $a) * pow($w, $b)}]
        }
        for {set i 0} {$i < $count} {incr i} {
            set bi [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $value}]
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    set solution [solve $matrix $vector]

    # fit residual against the spread of the data, which a garbled sweep breaks
    set residual 0.0
    foreach row $rows {
        lassign $row x y value
        set u [expr {($x - $x0) / $h}]
        set w [expr {($y - $y0) / $h}]
        set model 0.0
        foreach monomial $monomials c $solution {
            lassign $monomial a b
            set model [expr {$model + $c * pow($u, $a) * pow($w, $b)}]
        }
        set residual [expr {max($residual, abs($model - $value))}]
    }
    set values [lmap row $rows {lindex $row 2}]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$spread <= 0 || $residual > 1e-4 * $spread} {
        error "sweep: a polynomial of degree $degree misses the points by [format %.3g $residual] against a spread of [format %.3g $spread]"
    }

    set coefficients {}
    foreach monomial $monomials c $solution {
        lassign $monomial a b
        if {$a + $b <= 3} {
            dict set coefficients $monomial [expr {$c / pow($h, $a + $b)}]
        }
    }
    return $coefficients
}

# Gaussian elimination with partial pivoting
proc volterra::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular fit"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set top [lindex $matrix $column]
        set divisor [lindex $top $column]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / $divisor}]
            if {$factor == 0} continue
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $n} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset matrix $row $line
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# ---- Reading the decks' files ----

# The sweep deck's sweep.txt (scale, V_G, V_D, V_S, I_D) as rows of
# V_GS V_DS I_D
proc volterra::read_sweep {path} {
    set rows {}
    foreach row [measure::table $path 5] {
        lassign $row scale gate drain source current
        lappend rows [list [expr {$gate - $source}] [expr {$drain - $source}] $current]
    }
    if {[llength $rows] < 100} {
        error "$path: [llength $rows] points, a grid of 21 x 21 expected"
    }
    return $rows
}

# The network deck's network.txt: frequency, drive, then Re and Im of each
# quantity, as frequency -> drive -> quantity -> complex
proc volterra::read_network {path} {
    set quantities {vgs1 vds1 vgs2 vds2 out gate source}
    set drives {0 source 1 m1 2 m2}
    set network {}
    foreach row [measure::table $path [expr {2 + 2 * [llength $quantities]}]] {
        set frequency [lindex $row 0]
        set index [expr {int([lindex $row 1])}]
        if {![dict exists $drives $index]} {
            error "$path: drive $index unknown"
        }
        set drive [dict get $drives $index]
        foreach quantity $quantities {re im} [lrange $row 2 end] {
            dict set network $frequency $drive $quantity [list $re $im]
        }
    }
    # every frequency with every drive
    dict for {frequency values} $network {
        foreach drive {source m1 m2} {
            if {![dict exists $values $drive]} {
                error "$path: no drive $drive at $frequency Hz"
            }
        }
    }
    return $network
}

# The instance of the netlist whose gate is on role gate and whose channel joins
# the roles of channel, under one of volterra::namings: {drain source bulk model
# parameters}, terminals by role, with the drain at the higher voltage (voltages
# by role) and junction areas following their terminals
proc volterra::find_device {netlist gate channel voltages} {
    variable namings
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    # joins continuation lines
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase {[xm]*} [lindex $words 0]]} continue
        lassign $words name drain device_gate source bulk model
        if {![string match -nocase *nfet_01v8 $model]} continue
        foreach naming $namings {
            set nets [lmap role [concat $gate $channel] {dict get $naming $role}]
            if {$device_gate ne [lindex $nets 0]
                    || [lsort [list $drain $source]] ne [lsort [lrange $nets 1 end]]} continue
            # nets back to roles
            set roles {}
            foreach net [list $drain $source $bulk] {
                set role $net
                dict for {key value} $naming {
                    if {$value eq $net} {
                        set role $key
                    }
                }
                lappend roles $role
            }
            lappend found [list {*}$roles $model [lrange $words 6 end]]
        }
    }
    if {[llength $found] != 1} {
        error "$netlist: [llength $found] devices with gate $gate between $channel, expected one"
    }
    lassign [lindex $found 0] drain source bulk model parameters
    if {[dict get $voltages $drain] < [dict get $voltages $source]} {
        # the drain is the higher terminal: swap the junctions with it
        lassign [list $source $drain] drain source
        set swapped {}
        foreach parameter $parameters {
            regsub {^ad=} $parameter {AS=} parameter
            regsub {^as=} $parameter {AD=} parameter
            regsub {^pd=} $parameter {PS=} parameter
            regsub {^ps=} $parameter {PD=} parameter
            lappend swapped [string tolower $parameter]
        }
        set parameters $swapped
    }
    list $drain $source $bulk $model $parameters
}

# M1 and M2, each copied from the netlist and swept about its operating
# point (voltages: node -> V at g, s, c, vcas, d, vss), as elements of the
# analysis: name, controls and Taylor coefficients. tag goes into the names
# of the sweeps' files.
proc volterra::swept_elements {directory header netlist voltages {tag ""}} {
    variable bench
    set elements {}
    foreach name {m1 m2} gate {g vcas} channel {{c s} {c d}} controls {{vgs1 vds1} {vgs2 vds2}} {
        lassign [find_device $netlist $gate $channel $voltages] drain source bulk model parameters
        if {$bulk ne "vss"} {
            error "$name: bulk on $bulk, the sweep holds it at vss"
        }
        set subcircuit [file join $directory swept_$tag$name.sp]
        set handle [open $subcircuit w]
        puts $handle ".subckt swept d g s b"
        puts $handle "xdevice d g s b $model $parameters"
        puts $handle ".ends swept"
        close $handle
        deck::run sweep_$tag$name $directory \
            [list $header $subcircuit [file join $bench iip3_sweep.sp]] \
            [dict create vg0 [dict get $voltages $gate] vd0 [dict get $voltages $drain] \
                vs0 [dict get $voltages $source]]
        file rename -force [file join $directory sweep.txt] [file join $directory sweep_$tag$name.txt]
        set vgs [expr {[dict get $voltages $gate] - [dict get $voltages $source]}]
        set vds [expr {[dict get $voltages $drain] - [dict get $voltages $source]}]
        set coefficients [taylor [read_sweep [file join $directory sweep_$tag$name.txt]] $vgs $vds]
        lappend elements [dict create name $name controls $controls coefficients $coefficients]
    }
    return $elements
}

# ---- The command bench ----

proc volterra::main {} {
    global env
    variable tones
    variable bench
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    # mixer port alone
    set port [deck::mixer_port $directory $header]
    set resistance [dict get $port mixer_r]
    set capacitance [dict get $port mixer_c]

    # operating point and network
    set run [deck::run network $directory \
        [list $header $netlist [file join $bench iip3_network.sp]] \
        [dict create mixer_r $resistance mixer_c $capacitance]]
    deck::require network $run {idd_ma id_m1_ma gate_v source_v cascode_source_v cascode_gate_v drain_v}
    set network [read_network [file join $directory network.txt]]
    set idd [dict get $run idd_ma]
    measure::figure idd_ma $idd
    measure::figure id_m1_ma [dict get $run id_m1_ma]
    if {![measure::in_window $idd [deck::setting]]} {
        return
    }
    set voltages [dict create \
        g [dict get $run gate_v] s [dict get $run source_v] \
        c [dict get $run cascode_source_v] vcas [dict get $run cascode_gate_v] \
        d [dict get $run drain_v] vss 0.0]

    # M1 and M2 swept about their operating points
    set elements [swept_elements $directory $header $netlist $voltages]
    foreach element $elements {
        set name [dict get $element name]
        set coefficients [dict get $element coefficients]
        foreach {powers label} {{1 0} g1 {2 0} g2 {3 0} g3 {0 1} gds {0 2} gds2 {0 3} gds3
                {1 1} x11 {2 1} x21 {1 2} x12} {
            measure::figure ${label}_$name [dict get $coefficients $powers]
        }
    }

    # the port, the network at the tones, and the analysis
    measure::figure mixer_r_ohm $resistance
    measure::figure mixer_c_ff [dict get $port mixer_c_ff]
    report $network $elements $directory
}

# Figures of the analysis, and volterra.txt in directory for the driver
proc volterra::report {network elements directory} {
    set result [analyse $network $elements out]
    set iip3 [iip3 $result]
    set fundamental [dict get $result fundamental]
    measure::figure gain_db [expr {20.0 * log10(2.0 * [cabs $fundamental] / 0.5)}]
    measure::figure iip3_dbm [dict get $iip3 worst]
    measure::figure iip3_low_dbm [dict get $iip3 low]
    measure::figure iip3_high_dbm [dict get $iip3 high]

    # each path alone, and M1's V_GS terms alone
    foreach class {cubic beat dc harmonic} {
        set product [dict get $result parts $class {2 -1}]
        set share [expr {[cabs $product] / [cabs [dict get $result products {2 -1}]]}]
        measure::figure share_${class}_low $share
        measure::figure phase_${class}_low_deg [cphase_deg $product]
    }
    set gate_only {}
    foreach element $elements {
        if {[dict get $element name] eq "m1"} {
            set kept {}
            foreach powers {{2 0} {3 0}} {
                dict set kept $powers [dict get $element coefficients $powers]
            }
            dict set element coefficients $kept
            lappend gate_only $element
        }
    }
    set alone [iip3 [analyse $network $gate_only out]]
    measure::figure iip3_m1_vgs_only_dbm [dict get $alone worst]
    set m1_only [iip3 [analyse $network [lrange $elements 0 0] out]]
    measure::figure iip3_m1_only_dbm [dict get $m1_only worst]

    # the tone's own third-order change: gain change (dB) per mW of each tone
    set change [dict get $result products {1 0}]
    set relative [expr {([lindex [cmul $change [cconj $fundamental]] 0]) / pow([cabs $fundamental], 2)}]
    set per_volt2 $relative
    measure::figure gain_change_db_per_mw [expr {20.0 / log(10.0) * $per_volt2 * [amplitude 0.0] ** 2}]

    # the beat (f2 - f1) and DC at M1 per tone amplitude squared (V / V^2)
    foreach quantity {vgs1 gate source} {
        measure::figure beat_${quantity}_per_v2 [expr {2.0 * [cabs [dict get $result second {-1 1} $quantity]]}]
    }
    set m1 [dict get [lindex $elements 0] coefficients]
    set dc_m1 [spectrum_at [dict get $result currents_2 m1] {0 0}]
    set dc_m1 [cadd $dc_m1 [cscale [dict get $result second {0 0} vgs1] [dict get $m1 {1 0}]]]
    set dc_m1 [cadd $dc_m1 [cscale [dict get $result second {0 0} vds1] [dict get $m1 {0 1}]]]
    measure::figure dc_m1_per_v2 [lindex $dc_m1 0]

    # impedances the second order goes through: V_GS1 per ampere of M1's current
    foreach key {{-1 1} {2 0} {1 1} {0 0} {2 -1}} label {beat 2f1 sum dc low} {
        set value [transfer $network $key m1 vgs1]
        measure::figure z_${label}_re [lindex $value 0]
        measure::figure z_${label}_im [lindex $value 1]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set volterra::bench [file normalize [file join [file dirname [info script]] .. bench]]
    measure::main {
        volterra::main
    }
}
