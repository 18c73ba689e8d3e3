# ============================================================================
# areas.test    finger junction areas of the netlists against the layout
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests areas.tcl]

proc case {name} {
    global cases
    return [file join $cases $name.spice]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test areas-equal {the same fingers in Magic's form agree, dummies and wires aside} -body {
    areas::compare [case areas_schematic] [case areas_extracted]
} -result {}

test areas-off {a drain area 0.0001 um2 off is a difference} -body {
    llength [areas::compare [case areas_schematic] [case areas_off]]
} -result 2

test areas-swapped {a drain on another net is a difference} -body {
    llength [areas::compare [case areas_schematic] [case areas_swapped]]
} -result 2

test areas-garbled {a device line without a perimeter fails} -body {
    areas::compare [case areas_schematic] [case areas_garbled]
} -returnCodes error -match glob -result {*has no number for ps}

test areas-missing {a missing netlist fails} -body {
    areas::compare [case areas_schematic] [case areas_none]
} -returnCodes error -match glob -result {*no such netlist}

test areas-reversed {the comparison fails the same way with the files swapped} -body {
    llength [areas::compare [case areas_off] [case areas_schematic]]
} -result 2

# ----------------------------------------------------------------------------
# The cells as drawn
# ----------------------------------------------------------------------------
# signoff extract matches the layout built by `make layout` to the committed
# netlists and writes them with the schematic's net names.

set extracted [catch {exec signoff extract [file join $root signoff pill_uplink.toml] pill_ring pill_idac 2>@1} output]

foreach cell {pill_ring pill_idac} {
    test areas-$cell "every finger of $cell carries its drawn junction areas" -body {
        if {$extracted} { error "signoff extract failed: $output" }
        areas::compare [file join $root netlist $cell.spice] [file join $root build extracted $cell.spice]
    } -result {}
}

cleanupTests
