# ============================================================================
# common.tcl    drawing helpers shared by the layout scripts
# ============================================================================

# Box on the 5 nm grid, corners in any order
proc area {x0 y0 x1 y1} {
    set corners {}
    foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box {*}$corners
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Port label on metal already drawn, numbered in call order unless given
proc pin {name layer x0 y0 x1 y1 {index {}}} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make {*}$index
}
