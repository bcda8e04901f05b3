# Shared by the lna_core script and its halves

namespace eval layout {}

# Box over a rectangle in um, offset by (x0, y0) and snapped to Magic's 5 nm grid.
# Magic's commands are called by their plain names: ::box fails in Magic.
proc layout::frame {x0 y0 xl yl xh yh} {
    set coords {}
    foreach v [list [expr {$x0 + $xl}] [expr {$y0 + $yl}] [expr {$x0 + $xh}] [expr {$y0 + $yh}]] {
        lappend coords [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$coords
}
