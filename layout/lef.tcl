# Cuyvel lna_top: LEF abstract for a chip's floorplan, from the drawn GDS
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
#
# Pins are lna_top's ports as the GDS carries them (make layout labels them);
# -hide leaves each pin's label rectangle and one obstruction a layer over the
# rest of the block, cut out around the pins.

set gds build/layout/lna_top.gds
set lef build/lef/lna_top.lef

# A script error must fail make lef: Magic itself exits 0 after one.
if {[catch {
    if {![file readable $gds]} {
        error "no $gds (make layout draws it first)"
    }
    file delete -force $lef
    file mkdir [file dirname $lef]
    gds read $gds
    load lna_top
    select top cell
    set pins {}
    for {set i [port first]} {$i != -1} {set i [port $i next]} {
        lappend pins [port $i name]
    }
    if {[llength $pins] == 0} {
        error "no ports in lna_top"
    }
    lef write $lef -hide
    if {![file size $lef]} {
        error "Magic wrote no $lef"
    }
    puts "lna_top.lef: pins $pins"
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
