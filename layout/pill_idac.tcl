# ============================================================================
# pill_idac.tcl    Magic layout of the binary current DAC
# ============================================================================
# Usage, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pill_idac.tcl
# Writes build/gds/pill_idac.gds.

source layout/common.tcl
set design [source sizes/pill_uplink.tcl]
set idac   [dict get $design idac]
set unit   [dict get $idac unit]
set switch [dict get $idac switch]
set bits   [dict get $design bits]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
# contact and gate_extension follow the kit's generator; every unit cell is
# checked against them.

set contact        0.29
set gate_extension 0.13
set diff_space     0.27
set cut            0.17
set pad            0.32
set via_size       0.26
set via_reach      0.16
set via2_size      0.28
set via2_reach     0.185
set poly_surround  0.05
set end_surround   0.08
set metal_inset    0.03
set strip_overlap  0.10
set m1_space       0.14
set track_width    0.26
set track_pitch    0.40
set track_offset   0.45
set stub_height    0.26
set gate_strip     {0.19 0.36}
set gate_poly      0.44
set strap_width    1.00
set dummy_length   0.50
set ring_width     0.29
set ring_gap       0.30
set ring_end       0.12
set cut_space      0.17
set switch_pitch   1.20
set switch_via     0.25
set gate_drop      0.40
set vdd_strap      {0.30 0.78}
set bus_width      0.40
set pin_depth      0.26

set unit_w   [dict get $unit w]
set unit_l   [dict get $unit l]
set series   [dict get $idac diode series]
set pitch    [expr {$unit_l + $contact}]
set row_step [expr {$unit_w + $diff_space}]
set middle_column [expr {$series / 2}]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

source layout/idac_plan.tcl
set rows [idac_plan::rows $design]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc fet {device w l args} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    foreach {key value} {nf 1 guard 0 topc 0 botc 0} { dict set params $key $value }
    return [list $device [dict merge $params $args]]
}

# Kit generator device
proc generate {name x y device} {
    lassign $device kind params
    area $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    set bounds [lmap value [box values] {expr {$value * [cif scale out]}}]
    select clear
    return $bounds
}

# Via1 and its pads
proc via1 {x y} {
    global via_size via_reach
    rect metal1 [expr {$x - $via_reach}] [expr {$y - $via_size / 2}] [expr {$x + $via_reach}] [expr {$y + $via_size / 2}]
    rect metal2 [expr {$x - $via_size / 2}] [expr {$y - $via_reach}] [expr {$x + $via_size / 2}] [expr {$y + $via_reach}]
    square via1 $x $y $via_size
}

proc via2 {x y} {
    global via2_size via2_reach bus_width
    rect metal2 [expr {$x - $via2_size / 2}] [expr {$y - $via2_reach}] [expr {$x + $via2_size / 2}] [expr {$y + $via2_reach}]
    square metal3 $x $y $bus_width
    square via2 $x $y $via2_size
}

# li to metal2
proc li_via {x y} {
    global pad cut
    square metal1 $x $y $pad
    square viali $x $y $cut
    via1 $x $y
}

proc gate_contact {x y} {
    global cut poly_surround end_surround
    set side [expr {$cut / 2 + $poly_surround}]
    set end  [expr {$cut / 2 + $end_surround}]
    rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    rect locali [expr {$x - $cut / 2}] [expr {$y - $end}] [expr {$x + $cut / 2}] [expr {$y + $end}]
    square polycont $x $y $cut
    li_via $x $y
}

proc track {x y1 y2} {
    global track_width
    rect metal2 [expr {$x - $track_width / 2}] $y1 [expr {$x + $track_width / 2}] $y2
}

proc stub {x1 x2 y} {
    global stub_height
    rect metal1 $x1 [expr {$y - $stub_height / 2}] $x2 [expr {$y + $stub_height / 2}]
}

# ----------------------------------------------------------------------------
# Track plan
# ----------------------------------------------------------------------------
# Each net of a contact column gets a metal2 track over the gates to its
# right; a net with two tracks joins below the ring.

set dummy_width  [expr {$dummy_length + 2 * $contact}]
set array_width  [expr {$series * $pitch + $contact}]
set array_height [expr {([llength $rows] - 1) * $row_step + $unit_w}]
set x0 [expr {$ring_width + $diff_space + $dummy_width + $diff_space}]

proc column_x {column} {
    global x0 contact pitch
    return [expr {$x0 + $contact / 2 + $column * $pitch}]
}

set tracks [dict create]
foreach row $rows {
    foreach net $row column [lsearch -all $row *] {
        if {$net in {vss -}} { continue }
        if {$column == $middle_column || $column == $series} { error "net $net in column $column has no track" }
        if {![dict exists $tracks $column $net]} {
            set taken [expr {[dict exists $tracks $column] ? [dict size [dict get $tracks $column]] : 0}]
            dict set tracks $column $net [expr {[column_x $column] + $track_offset + $taken * $track_pitch}]
        }
    }
}

# Nets to join
set net_tracks [dict create]
dict for {column nets} $tracks {
    dict for {net x} $nets { dict lappend net_tracks $net $x }
}
set join_nets [lsort -dictionary [dict keys [dict filter $net_tracks script {net xs} {expr {[llength $xs] > 1}}]]]

# Switch positions
set middle [column_x $middle_column]
set switch_x [dict create]
foreach net $join_nets index [lsearch -all $join_nets *] {
    set offset [expr {$index - ([llength $join_nets] - 1) / 2.0}]
    dict set switch_x [string map {drain_ ""} $net] [expr {$middle + $offset * $switch_pitch}]
}
dict for {net xs} $net_tracks {
    if {$net ni $join_nets && $net ne "iref"} { dict set switch_x [string map {drain_ ""} $net] [lindex $xs 0] }
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

# Pins, switches, join lines
set widest [tcl::mathfunc::max {*}[dict values [dict get $switch w]]]
set gate_y     [expr {[lindex $vdd_strap 1] + $m1_space + $pad / 2}]
set switch_y   [expr {$gate_y + $gate_drop}]
set switch_mid [expr {$switch_y + $switch_via}]
set join_y [dict create]
foreach net $join_nets index [lsearch -all $join_nets *] {
    dict set join_y $net [expr {$switch_y + $widest + $m1_space + $stub_height / 2 + $index * $track_pitch}]
}

# Ring and array
set ring_y0     [expr {[tcl::mathfunc::max {*}[dict values $join_y]] + $stub_height / 2 + $m1_space}]
set diff_bottom [expr {$ring_y0 + $ring_width + $ring_gap + $gate_poly}]
set diff_top    [expr {$diff_bottom + $array_height}]
set ring_inner  [list [expr {$ring_y0 + $ring_width}] [expr {$diff_top + $gate_poly + $ring_gap}]]
set x_top [expr {$x0 + $array_width + $diff_space + $dummy_width + $diff_space + $ring_width}]
set y_top [expr {[lindex $ring_inner 1] + $ring_width}]

proc row_y {row} {
    global diff_bottom row_step unit_w
    return [expr {$diff_bottom + $row * $row_step + $unit_w / 2}]
}

load pill_idac
drc off

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
# The generator's drain is the left contact of a single finger, so viadrn
# and viasrc set the metal of the left and right contact.

proc unit_cell {name x y left right} {
    global unit unit_w unit_l contact gate_extension
    set metal [lmap net [list $left $right] {expr {$net eq "-" ? 0 : 100}}]
    lassign [generate $name $x $y [fet [dict get $unit device] $unit_w $unit_l \
        viadrn [lindex $metal 0] viasrc [lindex $metal 1]]] x1 y1 x2 y2
    set expected [list [expr {$unit_l + 2 * $contact}] [expr {$unit_w + 2 * $gate_extension}]]
    set drawn    [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach want $expected got $drawn {
        if {abs($got - $want) > 0.001} { error "the generator drew a unit cell of [join $drawn { x }] um" }
    }
}

proc array_row {index row} {
    global series x0 pitch unit_w gate_extension
    set y [expr {[row_y $index] - $unit_w / 2 - $gate_extension}]
    for {set cell 0} {$cell < $series} {incr cell} {
        unit_cell cell_${index}_$cell [expr {$x0 + $cell * $pitch}] $y \
            [lindex $row $cell] [lindex $row [expr {$cell + 1}]]
    }
}

# Unit cells
foreach row $rows index [lsearch -all $rows *] { array_row $index $row }

# Gate plates
# The cells' poly stops 0.01 um short of the next row; the fill makes each
# column of gates one plate.
for {set cell 0} {$cell < $series} {incr cell} {
    set left  [expr {[column_x $cell] + $contact / 2}]
    set right [expr {$left + $unit_l}]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set gap [expr {[row_y $index] - $unit_w / 2}]
        rect poly $left [expr {$gap - $diff_space}] $right $gap
    }
}

# Gate strips
foreach {edge sign} [list $diff_top 1 $diff_bottom -1] {
    set near [expr {$edge + $sign * [lindex $gate_strip 0]}]
    set far  [expr {$edge + $sign * [lindex $gate_strip 1]}]
    rect locali [expr {[column_x 0] + $contact / 2}] $near [expr {[column_x $series] - $contact / 2}] $far
    for {set cell 0} {$cell < $series} {incr cell} {
        set left  [expr {[column_x $cell] + $contact / 2}]
        set right [expr {$left + $unit_l}]
        rect poly $left $edge $right [expr {$edge + $sign * $gate_poly}]
        rect polycont [expr {$left + $end_surround}] $near [expr {$right - $end_surround}] $far
    }
}

# ----------------------------------------------------------------------------
# vss straps
# ----------------------------------------------------------------------------
# Each dummy column is one tall device with every terminal on vss, which LVS
# drops as a shorted dummy; its contact strips take vss from the row ends.

# Middle strap
rect metal1 [expr {$middle - $strap_width / 2}] [lindex $ring_inner 0] [expr {$middle + $strap_width / 2}] [lindex $ring_inner 1]

# Dummy columns
set dummy_left  [expr {$x0 - $diff_space - $dummy_width}]
set dummy_right [expr {$x0 + $array_width + $diff_space}]
foreach x [list $dummy_left $dummy_right] side {left right} {
    generate dummy_$side $x [expr {$diff_bottom - $gate_extension}] \
        [fet [dict get $unit device] $array_height $dummy_length topc 1]
    set left  [expr {$x + $metal_inset}]
    set right [expr {$x + $dummy_width - $metal_inset}]
    rect metal1 $left [expr {$diff_top - $strip_overlap}] $right [lindex $ring_inner 1]
    rect metal1 $left [lindex $ring_inner 0] $right [expr {$diff_bottom + $strip_overlap}]
}

# Ring joins
rect metal1 $ring_width [lindex $ring_inner 0] [expr {$dummy_left + $contact - $metal_inset}] [lindex $ring_inner 1]
rect metal1 [expr {$dummy_right + $dummy_width - $contact + $metal_inset}] [lindex $ring_inner 0] \
    [expr {$x_top - $ring_width}] [lindex $ring_inner 1]

# Row ends and inner vss contacts
foreach row $rows index [lsearch -all $rows *] {
    set y [row_y $index]
    foreach net $row column [lsearch -all $row *] {
        if {$net ne "vss" || $column == $middle_column} { continue }
        set x [column_x $column]
        if {$column == 0} {
            rect metal1 [expr {$dummy_left + $dummy_width - $contact / 2}] [expr {$y - $unit_w / 2}] $x [expr {$y + $unit_w / 2}]
        } elseif {$column == $series} {
            rect metal1 $x [expr {$y - $unit_w / 2}] [expr {$dummy_right + $contact / 2}] [expr {$y + $unit_w / 2}]
        } else {
            stub $x $middle $y
        }
    }
}

# ----------------------------------------------------------------------------
# Drain and iref tracks
# ----------------------------------------------------------------------------

set strip_y [expr {[::tcl::mathop::+ {*}$gate_strip] / 2}]
dict for {column nets} $tracks {
    dict for {net x} $nets {
        set top 0
        foreach row $rows index [lsearch -all $rows *] {
            if {[lindex $row $column] ne $net} { continue }
            stub [column_x $column] [expr {$x + $via_reach}] [row_y $index]
            via1 $x [row_y $index]
            set top [expr {max($top, [row_y $index] + $via_reach)}]
        }
        if {$net eq "iref"} {
            li_via $x [expr {$diff_top + $strip_y}]
            li_via $x [expr {$diff_bottom - $strip_y}]
            track $x 0 [expr {$diff_top + $strip_y + $via_reach}]
            set iref_x $x
        } elseif {$net in $join_nets} {
            track $x [expr {[dict get $join_y $net] - $via_reach}] $top
        } else {
            track $x [expr {$switch_mid - $via_reach}] $top
        }
    }
}

# Join lines
foreach net $join_nets {
    set y  [dict get $join_y $net]
    set xs [list {*}[dict get $net_tracks $net] [dict get $switch_x [string map {drain_ ""} $net]]]
    stub [expr {[tcl::mathfunc::min {*}$xs] - $via_reach}] [expr {[tcl::mathfunc::max {*}$xs] + $via_reach}] $y
    foreach x $xs { via1 $x $y }
    track [lindex $xs end] [expr {$switch_mid - $via_reach}] [expr {$y + $via_reach}]
}

# ----------------------------------------------------------------------------
# Switches and iout
# ----------------------------------------------------------------------------

set gates [dict create base vdd]
for {set bit 0} {$bit < $bits} {incr bit} { dict set gates $bit code$bit }

# vdd strap
rect metal1 0 [lindex $vdd_strap 0] $x_top [lindex $vdd_strap 1]
set vdd_y [expr {[::tcl::mathop::+ {*}$vdd_strap] / 2}]

# Switches
set drains {}
dict for {group gate} $gates {
    set x_source [dict get $switch_x $group]
    set bounds [generate switch_$group [expr {$x_source - $contact / 2}] [expr {$switch_y - $gate_extension}] \
        [fet [dict get $switch device] [dict get $switch w $group] [dict get $switch l]]]
    set x_drain [expr {[lindex $bounds 2] - $contact / 2}]
    set x_gate  [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]

    via1 $x_source $switch_mid
    rect metal1 [expr {$x_drain - $via_size / 2}] [expr {$switch_mid - $via_reach}] \
        [expr {$x_drain + $via_size / 2}] [expr {$switch_mid + $via_reach}]
    square via1 $x_drain $switch_mid $via_size
    via2 $x_drain $switch_mid
    lappend drains $x_drain

    rect poly [expr {$x_gate - [dict get $switch l] / 2}] $gate_y [expr {$x_gate + [dict get $switch l] / 2}] $switch_y
    gate_contact $x_gate $gate_y
    if {$gate eq "vdd"} {
        track $x_gate [expr {$vdd_y - $via_reach}] $gate_y
        via1 $x_gate $vdd_y
    } else {
        track $x_gate 0 $gate_y
        dict set pin_x $gate $x_gate
    }
}

# iout bus and riser
rect metal3 [expr {[tcl::mathfunc::min {*}$drains $middle] - $bus_width / 2}] [expr {$switch_mid - $bus_width / 2}] \
    [expr {[tcl::mathfunc::max {*}$drains $middle] + $bus_width / 2}] [expr {$switch_mid + $bus_width / 2}]
rect metal3 [expr {$middle - $bus_width / 2}] [expr {$switch_mid - $bus_width / 2}] [expr {$middle + $bus_width / 2}] $y_top

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# Contact strips stop short of the corners: a cut needs 0.12 um of tap and
# 0.08 um of li beyond it along the strip.

set inset  [expr {($ring_width - $cut) / 2}]
set corner [expr {$ring_width - $inset + $cut_space}]
set sides [list \
    [list 0 $ring_y0 $x_top [lindex $ring_inner 0] $ring_end 0] \
    [list 0 [lindex $ring_inner 1] $x_top $y_top $ring_end 0] \
    [list 0 $ring_y0 $ring_width $y_top 0 $corner] \
    [list [expr {$x_top - $ring_width}] $ring_y0 $x_top $y_top 0 $corner]]

# Tap, li and metal1
foreach side $sides {
    lassign $side x1 y1 x2 y2
    foreach layer {psubdiff locali metal1} { rect $layer $x1 $y1 $x2 $y2 }
}

# Contact strips
foreach side $sides {
    lassign $side x1 y1 x2 y2 end_x end_y
    set strip [list [expr {$x1 + max($inset, $end_x)}] [expr {$y1 + max($inset, $end_y)}] \
                    [expr {$x2 - max($inset, $end_x)}] [expr {$y2 - max($inset, $end_y)}]]
    rect psubdiffcont {*}$strip
    rect viali {*}$strip
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin vdd  metal1 0 [lindex $vdd_strap 0] $x_top [lindex $vdd_strap 1]
pin vss  metal1 0 [lindex $ring_inner 1] $x_top $y_top
pin iref metal2 [expr {$iref_x - $track_width / 2}] 0 [expr {$iref_x + $track_width / 2}] $pin_depth
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [dict get $pin_x code$bit]
    pin code$bit metal2 [expr {$x - $track_width / 2}] 0 [expr {$x + $track_width / 2}] $pin_depth
}
pin iout metal3 [expr {$middle - $bus_width / 2}] [expr {$y_top - $pin_depth}] [expr {$middle + $bus_width / 2}] $y_top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

puts [format "pill_idac: %.2f x %.2f um, %d rows" $x_top $y_top [llength $rows]]
file mkdir build/gds
gds write build/gds/pill_idac.gds
quit -noprompt
