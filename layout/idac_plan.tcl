# ============================================================================
# idac_plan.tcl    row plan of the IDAC unit array
# ============================================================================
# Sourced by layout/pill_idac.tcl, which draws the rows, and by
# netlist/netlist.tcl, which gives each unit the junction areas of its place.

# A row lists the nets of its contact columns; "-" is an inner node of a
# diode string. Pairs of rows about the centre spread each group evenly to the
# edge; at a tie a bit goes inside the diode, whose offset is only gain.

namespace eval idac_plan {}

# Full rows
proc idac_plan::group_row {group series} {
    if {$group eq "diode"} {
        return [list iref {*}[lrepeat [expr {$series - 1}] -] vss]
    }
    set row vss
    for {set cell 0} {$cell < $series} {incr cell} {
        lappend row [expr {$cell % 2 ? "vss" : "drain_$group"}]
    }
    return $row
}

# Group of the unit cell between two contact columns; both on vss is a dummy
proc idac_plan::group {row cell} {
    lassign [lrange $row $cell [expr {$cell + 1}]] west east
    if {$west eq "vss" && $east eq "vss"} { return dummy }
    return [string map {drain_ ""} [expr {$west eq "vss" ? $east : $west}]]
}

# Pair order
proc idac_plan::spread {pairs} {
    set total [::tcl::mathop::+ {*}[dict values $pairs]]
    set slots {}
    set rank 0
    dict for {group count} $pairs {
        for {set pair 0} {$pair < $count} {incr pair} {
            lappend slots [list [expr {($pair + 0.5) * $total / $count + $rank * 1e-3}] $group]
        }
        incr rank
    }
    return [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
}

# Rows, bottom to top, checked against the design point
proc idac_plan::rows {design} {
    set idac   [dict get $design idac]
    set bits   [dict get $design bits]
    set series [dict get $idac diode series]

    # Rows next to the centre
    if {$series != 4} { error "the rows next to the centre are drawn for strings of four" }
    set below_row {vss drain_2 vss drain_1 vss}
    set above_row {drain_0 vss vss drain_2 vss}
    set dummy_row [lrepeat [expr {$series + 1}] vss]

    set pairs [dict create]
    for {set bit [expr {$bits - 1}]} {$bit >= 3} {incr bit -1} {
        dict set pairs $bit [expr {(1 << $bit) / $series / 2}]
    }
    if {[dict get $design B] % $series} { error "B = [dict get $design B] does not fill rows of $series units" }
    set base_rows [expr {[dict get $design B] / $series}]
    dict set pairs base  [expr {$base_rows / 2}]
    dict set pairs diode [expr {[dict get $idac diode strings] / 2}]
    set pair_groups [spread $pairs]

    set rows [list $dummy_row]
    foreach group [lreverse $pair_groups] { lappend rows [group_row $group $series] }
    lappend rows $below_row
    if {$base_rows % 2} { lappend rows [group_row base $series] }
    lappend rows $above_row
    foreach group $pair_groups { lappend rows [group_row $group $series] }
    lappend rows $dummy_row

    # Cell count check
    set held [dict create]
    foreach row $rows {
        if {[lindex $row 0] eq "iref"} { dict incr held diode ; continue }
        for {set cell 0} {$cell < $series} {incr cell} { dict incr held [idac_plan::group $row $cell] }
    }
    set wanted [dict create \
        diode [dict get $idac diode strings] \
        base  [dict get $design B] \
        dummy [expr {$series * [dict get $idac dummy_rows] + [dict get $idac spare]}]]
    for {set bit 0} {$bit < $bits} {incr bit} { dict set wanted $bit [expr {1 << $bit}] }
    dict for {group count} $wanted {
        set found [expr {[dict exists $held $group] ? [dict get $held $group] : 0}]
        if {$found != $count} { error "the floorplan holds $found cells of group $group, the design point $count" }
    }
    return $rows
}
