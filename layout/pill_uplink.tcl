# ============================================================================
# pill_uplink.tcl    Magic layout of the uplink top cell
# ============================================================================

source layout/common.tcl

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set stack_gap    0.40
set strap_width  1.50
set strap_clear  0.50
set rail_overlap 0.50
set via_inset    0.10

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Kit via across a band
proc via {kind height x0 y0 x1 y1} {
    set middle [expr {($y0 + $y1) / 2.0}]
    area $x0 [expr {$middle - $height / 2.0}] $x1 [expr {$middle + $height / 2.0}]
    sky130::${kind}_draw
}

# metal1 to metal4
proc via_stack {x0 y0 x1 y1} {
    global via_inset
    set x0 [expr {$x0 + $via_inset}]
    set x1 [expr {$x1 - $via_inset}]
    via via1 0.26 $x0 $y0 $x1 $y1
    via via2 0.28 $x0 $y0 $x1 $y1
    via via3 0.32 $x0 $y0 $x1 $y1
}

# Painted pin, numbered in the schematic's port order
proc top_pin {name layer x0 y0 x1 y1} {
    global ports
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer $x0 $y0 $x1 $y1 [expr {[lsearch -exact $ports $name] + 1}]
}

# ----------------------------------------------------------------------------
# Sub-cells
# ----------------------------------------------------------------------------
# The sub-cells are read as paint, not read-only: Magic writes a broken GDS
# record for a read-only cell that gds unique renamed. The device cells are
# flattened into them, because a pfet whose n-well lies in the parent reads
# back as a p-tap.

gds unique yes
gds flatglob sky130_fd_pr__*
foreach cell {pill_ring pill_idac} {
    gds read build/gds/$cell.gds
    if {[cellname list exists $cell] eq 0} { error "build/gds/$cell.gds holds no cell $cell" }
}

proc microns {values} {
    return [lmap value $values {magic::i2u $value}]
}

proc cell_bounds {cell} {
    load $cell
    select top cell
    return [microns [box values]]
}

# Layer and rectangle of a port label. Magic 8.3 lists the text of each
# selected label twice, so the texts are paired to layers by their stride.
proc cell_pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    set rect [microns [box values]]
    select area label
    set layers [setlabel layer]
    set texts  [setlabel text]
    select clear
    set stride [expr {max(1, [llength $texts] / max(1, [llength $layers]))}]
    foreach layer $layers index [lsearch -all $layers *] {
        if {[lindex $texts [expr {$index * $stride}]] eq $name} {
            return [list $layer {*}$rect]
        }
    }
    error "$cell has no port label $name"
}

proc shifted {pin x y} {
    lassign $pin layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

# Ring above the IDAC, flush west
lassign [cell_bounds pill_idac] idac_x0 idac_y0 idac_x1 idac_y1
lassign [cell_bounds pill_ring] ring_x0 ring_y0 ring_x1 ring_y1
set ring_x    [expr {$idac_x0 - $ring_x0}]
set ring_y    [expr {$idac_y1 + $stack_gap - $ring_y0}]
set ring_east [expr {$ring_x1 + $ring_x}]

# Pins in top-cell coordinates
set pins [dict create]
foreach name {vdd vss en fb tx pbias} {
    dict set pins ring_$name [shifted [cell_pin pill_ring $name] $ring_x $ring_y]
}
foreach name {vdd vss iref code0 code1 code2 code3 code4 code5 iout} {
    dict set pins idac_$name [cell_pin pill_idac $name]
}

proc pin_layer {name} {
    global pins
    return [lindex [dict get $pins $name] 0]
}

proc pin_rect {name} {
    global pins
    return [lrange [dict get $pins $name] 1 end]
}

foreach name {ring_vdd ring_vss idac_vdd idac_vss} {
    if {[pin_layer $name] ne "metal1"} { error "$name is on [pin_layer $name]; the straps join metal1" }
}
if {[pin_layer ring_pbias] ne [pin_layer idac_iout] || [pin_layer ring_pbias] eq "metal1"} {
    error "pbias on [pin_layer ring_pbias] and iout on [pin_layer idac_iout] need one layer above metal1"
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load pill_uplink
drc off

box 0 0 0 0
getcell pill_idac child 0 0 parent 0um 0um
identify xidac

box 0 0 0 0
getcell pill_ring child 0 0 parent [format %.3fum $ring_x] [format %.3fum $ring_y]
identify xring

# ----------------------------------------------------------------------------
# pbias
# ----------------------------------------------------------------------------

# Jog in the gap
lassign [pin_rect idac_iout]  iout_x0  iout_y0  iout_x1  iout_y1
lassign [pin_rect ring_pbias] pbias_x0 pbias_y0 pbias_x1 pbias_y1
set pbias_layer [pin_layer ring_pbias]

rect $pbias_layer $iout_x0  $iout_y0 $iout_x1  $pbias_y0
rect $pbias_layer $pbias_x0 $iout_y1 $pbias_x1 $pbias_y1
rect $pbias_layer [expr {min($iout_x0, $pbias_x0)}] $iout_y1 [expr {max($iout_x1, $pbias_x1)}] $pbias_y0

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------
# The vdd strap crosses the IDAC on metal4, which neither sub-cell uses, and
# meets the ring's rail beside the ring.

# vss bridge
lassign [pin_rect idac_vss] idac_vss_x0 idac_vss_y0 idac_vss_x1 idac_vss_y1
lassign [pin_rect ring_vss] ring_vss_x0 ring_vss_y0 ring_vss_x1 ring_vss_y1
set vss_bridge [list [expr {min($idac_vss_x0, $ring_vss_x0)}] $idac_vss_y0 \
                     [expr {max($idac_vss_x1, $ring_vss_x1)}] $ring_vss_y1]
rect metal1 {*}$vss_bridge

# vdd strap
lassign [pin_rect idac_vdd] idac_vdd_x0 idac_vdd_y0 idac_vdd_x1 idac_vdd_y1
lassign [pin_rect ring_vdd] ring_vdd_x0 ring_vdd_y0 ring_vdd_x1 ring_vdd_y1
set strap_x0  [expr {max($idac_vdd_x1 - $strap_width, $ring_east + $strap_clear)}]
set strap_x1  [expr {$strap_x0 + $strap_width}]
set vdd_strap [list $strap_x0 $idac_vdd_y0 $strap_x1 $ring_vdd_y1]
rect metal4 {*}$vdd_strap

rect metal1 $strap_x0 $idac_vdd_y0 $strap_x1 $idac_vdd_y1
via_stack   $strap_x0 $idac_vdd_y0 $strap_x1 $idac_vdd_y1

# Ring rail to the strap
rect metal1 [expr {$ring_vdd_x1 - $rail_overlap}] $ring_vdd_y0 $strap_x1 $ring_vdd_y1
via_stack   $strap_x0 $ring_vdd_y0 $strap_x1 $ring_vdd_y1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Schematic order
set ports {vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb}

top_pin vdd metal4 {*}$vdd_strap
top_pin vss metal1 {*}$vss_bridge
foreach name {en fb tx} {
    top_pin $name {*}[dict get $pins ring_$name]
}
foreach name {iref code0 code1 code2 code3 code4 code5} {
    top_pin $name {*}[dict get $pins idac_$name]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [microns [box values]] x0 y0 x1 y1
puts [format "pill_uplink: %.2f x %.2f um, %.1f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
file mkdir build/gds
gds write build/gds/pill_uplink.gds
quit -noprompt
