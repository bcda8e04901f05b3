# Cuyvel supply_split: M1's supply sensitivity from vdd to 0.9 vdd taken apart
# into its terms, on analysis copies of the schematic core (command bench of
# signoff/supply_split/cuyvel.toml, cell lna_core; make supply-split).
#
# bench/supply_split.tcl writes four copies of lna_core from the netlist that
# signoff gives (SIGNOFF_NETLIST, the schematic ip/lna_core.sp under
# --schematic): a with ammeters, b with an ideal cascode on the 4x side, c with
# an ideal PMOS mirror, d with both. Each runs bench/supply_split.sp in a
# folder of its own; bench/lib/supply_split.tcl reduces it. b and d hold the
# 4x side's drains (nb) at the voltage that a settled to at vdd. Each copy
# runs twice: a transient from zero supply through the start-up
# (bench/supply_split_start.ctl), whose end state becomes a nodeset on every
# node but the driven supplies, then the DC sweeps from that state
# (bench/supply_split_sweep.ctl). Figures are
# printed as COPY_NAME (a_s_all, ...). The extracted netlist has no place for
# the ammeters, so this bench runs only on the schematic: on any other netlist
# the generator finds no xmpc1 and the run fails.

set bench [file dirname [file normalize [info script]]]
set root [file dirname $bench]
source [file join $bench lib measure.tcl]
source [file join $bench lib deck.tcl]
source [file join $bench lib supply_split.tcl]
source [file join $bench supply_split.tcl]
source [file join $root synth netlist.tcl]

measure::main {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    puts "note: schematic core only: analysis copies of lna_core from $netlist with ammeters, which the extracted netlist cannot take"

    # Ld and Ls as ip/lna.sp has them, for the tank's and the source's DC paths
    set point [netlist::design_point [file join $root ip lna.sp] [file join $root ip lna_top.sp] \
        [file join $root ip lna_core.sp]]
    set parameters [dict create ld [dict get $point ld] ls [dict get $point ls] nb_hold 0]

    set copies [split::generate $netlist [file join $directory copies]]
    set figures {}
    foreach copy {a b c d} {
        set folder [file join $directory $copy]
        file mkdir $folder
        set circuit [list $header [dict get $copies $copy] [file join $bench supply_split.sp]]
        deck::run start $folder [concat $circuit [list [file join $bench supply_split_start.ctl]]] $parameters
        supply_split::nodesets [file join $folder state.ic] [file join $folder nodeset.sp] \
            {sweep core_fixed tank_fixed lp_fixed vdd tank vdd_lp en lp}
        deck::run sweep $folder [concat $circuit [list [file join $folder nodeset.sp] \
            [file join $bench supply_split_sweep.ctl]]] $parameters
        set result [supply_split::reduce $folder]
        if {$copy eq "a"} {
            # b and d hold nb where a's cascode put it at vdd
            dict set parameters nb_hold [format %.9g [dict get $result nb_v]]
        }
        dict for {name value} $result {
            dict set figures ${copy}_$name $value
        }
    }
    dict for {name value} $figures {
        measure::figure $name $value
    }
}
