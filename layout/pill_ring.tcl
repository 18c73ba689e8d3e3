# ============================================================================
# pill_ring.tcl    Magic layout of the ring oscillator
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pill_ring.tcl

source layout/common.tcl
set design [source sizes/pill_uplink.tcl]
set ring   [dict get $design ring]

load pill_ring

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc via1 {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::via1_draw
}

proc via2 {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::via2_draw
}

proc range {from to {step 1}} {
    set found {}
    for {set k $from} {$k <= $to} {incr k $step} { lappend found $k }
    return $found
}

# Up to the 5 nm grid
proc on_grid {value} {
    return [expr {ceil($value * 200 - 1e-6) / 200.0}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The generator spaces the fingers of gates under 0.185 um as if they were
# 0.19 um long, and puts their poly contacts alternately below (even
# fingers) and above (odd fingers); longer gates get both.

set devices [dict create]

# Generated device by first column and diffusion bottom, each column with
# its own contacts. The generator calls even columns drains; even and odd
# set the metal1 share of each column, anchored at the bottom (+) or at the
# top (-).
proc place {name device finger l nf x0 y0 {even 100} {odd 100} {extra {}}} {
    global devices
    set pitch [expr {max($l, 0.19) + 0.29}]

    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    set parameters [dict replace $parameters w $finger l $l nf $nf guard 0 viagate 0 \
        viadrn $even viasrc $odd {*}$extra]
    # The well is drawn once for the whole row; the generator's own well
    # would reach into the nfet row, which sits closer than it allows.
    if {[string match p* $device]} { dict set parameters dev_sub_type "" }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]

    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {$x0 + $nf * $pitch / 2.0}]] \
        [format %.3fum [expr {$y0 + $finger / 2.0}]]
    identify ${name}_0
    set pfet [string match p* $device]
    dict set devices $name [dict create x0 $x0 pitch $pitch nf $nf \
        bottom $y0 top [expr {$y0 + $finger}] \
        diffusion [expr {$pfet ? "pdiff" : "ndiff"}] contact [expr {$pfet ? "pdc" : "ndc"}]]
}

proc device_value {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Column k and finger k of a painted row or a generated device
proc column {name k} {
    global devices
    if {[dict exists $devices $name columns]} { return [lindex [device_value $name columns] $k] }
    return [expr {[device_value $name x0] + $k * [device_value $name pitch]}]
}

proc finger {name k} {
    global devices
    if {[dict exists $devices $name fingers]} { return [lindex [device_value $name fingers] $k] }
    return [expr {[device_value $name x0] + ($k + 0.5) * [device_value $name pitch]}]
}

proc sources {name} {
    return [range 0 [device_value $name nf] 2]
}

proc drains {name} {
    return [range 1 [device_value $name nf] 2]
}

proc finger_width {spec} {
    return [expr {double([dict get $spec w]) / [dict get $spec nf]}]
}

# ----------------------------------------------------------------------------
# Painted rows
# ----------------------------------------------------------------------------
# The three stages are painted rather than generated. The generator puts a
# poly contact on every finger at alternate ends, and those pads outside the
# gate row load fb, n1 and n2. Each stage runs its poly straight from the
# nfet row through the gate row into the pfet row.

set gate_types {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt}

# Row of fingers, column 0 at x0, diffusion from y0 up by height. Each
# column is W (two contact strips 0.34 um apart), N (one strip) or X (bare
# diffusion between two gates of a stack, as wide as N). A strip sits
# 0.08 um from its gate and 0.04 um inside the diffusion end.
proc paint_row {name device l x0 y0 height kinds} {
    global devices gate_types
    set pfet  [string match p* $device]
    set diffusion [expr {$pfet ? "pdiff" : "ndiff"}]
    set contact   [expr {$pfet ? "pdc" : "ndc"}]
    set top [expr {$y0 + $height}]
    set half  {W 0.335 N 0.165 X 0.165}
    set reach {W 0.295 N 0.125}

    # Column centres and gate centres
    set columns [list $x0]
    set fingers {}
    foreach kind [lrange $kinds 0 end-1] next [lrange $kinds 1 end] {
        set gate [expr {[lindex $columns end] + [dict get $half $kind] + $l / 2.0}]
        lappend fingers $gate
        lappend columns [expr {$gate + $l / 2.0 + [dict get $half $next]}]
    }

    rect $diffusion [expr {$x0 - [dict get $reach [lindex $kinds 0]]}] $y0 \
        [expr {[lindex $columns end] + [dict get $reach [lindex $kinds end]]}] $top
    foreach x $fingers {
        rect [dict get $gate_types $device] [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $top
    }
    foreach x $columns kind $kinds {
        if {$kind eq "X"} continue
        set strips [expr {$kind eq "W" ? [list [expr {$x - 0.17}] [expr {$x + 0.17}]] : [list $x]}]
        foreach strip $strips {
            rect $contact [expr {$strip - 0.085}] [expr {$y0 + 0.06}] [expr {$strip + 0.085}] [expr {$top - 0.06}]
        }
        set edge [expr {$kind eq "W" ? 0.265 : 0.085}]
        rect locali [expr {$x - $edge}] [expr {$y0 - 0.02}] [expr {$x + $edge}] [expr {$top + 0.02}]
    }
    dict set devices $name [dict create x0 $x0 nf [llength $fingers] bottom $y0 top $top columns $columns \
        fingers $fingers kinds $kinds diffusion $diffusion contact $contact l $l]
}

# Kinds of an inverter row: sources on even columns, drains on odd ones
proc inverter_kinds {nf} {
    return [lmap k [range 0 $nf] {expr {$k % 2 ? "N" : "W"}}]
}

# Poly of a stage from the nfet row through the gate row into the pfet
# row, with the endcaps beyond
proc stage_poly {n_name p_name} {
    set l [device_value $n_name l]
    foreach x [device_value $n_name fingers] {
        rect poly [expr {$x - $l / 2.0}] [expr {[device_value $n_name bottom] - 0.13}] \
                  [expr {$x + $l / 2.0}] [device_value $n_name bottom]
        rect poly [expr {$x - $l / 2.0}] [device_value $n_name top] \
                  [expr {$x + $l / 2.0}] [device_value $p_name bottom]
        rect poly [expr {$x - $l / 2.0}] [device_value $p_name top] \
                  [expr {$x + $l / 2.0}] [expr {[device_value $p_name top] + 0.13}]
    }
}

# Gate bar in the gate row from column 0 to the last finger, a poly
# contact on column 0 and on every finger, local interconnect over it, and
# a metal1 landing on column 0 for the wire that drives the stage
proc gate_bar {name n_top p_bottom} {
    set x0   [column $name 0]
    set last [finger $name [expr {[device_value $name nf] - 1}]]
    set l    [device_value $name l]
    rect poly   [expr {$x0 - 0.165}] [expr {$n_top + 0.11}] [expr {$last + 0.165}] [expr {$p_bottom - 0.13}]
    rect locali [expr {$x0 - 0.165}] [expr {$n_top + 0.19}] [expr {$last + 0.165}] [expr {$p_bottom - 0.19}]
    foreach x [list $x0 {*}[lmap k [range 0 [expr {[device_value $name nf] - 1}]] {finger $name $k}]] {
        rect pc [expr {$x - 0.085}] [expr {$n_top + 0.19}] [expr {$x + 0.085}] [expr {$n_top + 0.36}]
    }
    rect mcon [expr {$x0 - 0.085}] [expr {$n_top + 0.215}] [expr {$x0 + 0.085}] [expr {$n_top + 0.385}]
}

# Metal1 on columns over a share of the finger from one end, with mcon
# along it, and on to y. A source keeps one strip of metal1 in its middle,
# because metal beside the gates adds to their fringe capacitance.
proc column_metal {name columns share anchor {y {}}} {
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    set reach  [expr {max(0.4, $share * ($top - $bottom))}]
    foreach k $columns {
        set x [column $name $k]
        if {$anchor eq "bottom"} {
            set low $bottom
            set high [expr {$bottom + $reach}]
        } else {
            set low [expr {$top - $reach}]
            set high $top
        }
        if {[lindex [device_value $name kinds] $k] eq "X"} { error "$name: column $k has no contact" }
        rect mcon [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
        if {$y ne ""} {
            set low  [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    }
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

set column_half 0.115

# Columns to y. Start inside the diffusion: an anchored partial strap from
# the generator stops 0.085 um short of its edge.
proc extend {name columns y} {
    global column_half
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    foreach k $columns {
        set x    [column $name $k]
        set edge [expr {$y < $bottom ? $bottom + 0.2 : $top - 0.2}]
        rect metal1 [expr {$x - $column_half}] [expr {min($y, $edge)}] [expr {$x + $column_half}] [expr {max($y, $edge)}]
    }
}

proc column_vias {name columns y0 y1} {
    foreach k $columns {
        set x [column $name $k]
        via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
    }
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

foreach name {nand_n nand_p stage2_n stage2_p stage3_n stage3_p tail tail_diode steer reservoir} {
    set spec($name)          [dict get $ring $name]
    set finger_height($name) [finger_width $spec($name)]
    set finger_count($name)  [dict get $spec($name) nf]
}
foreach stage {nand stage2 stage3} {
    foreach side {n p} {
        if {[dict get $spec(${stage}_$side) l] != 0.15} { error "${stage}_$side: the painted rows are spaced for L = 0.15 um" }
    }
    if {$finger_count(${stage}_p) != $finger_count(${stage}_n)} { error "$stage: the poly runs straight, so both rows need one finger count" }
}
foreach stage {stage2 stage3} {
    if {$finger_count(${stage}_n) % 2} { error "$stage: sources at both ends need an even finger count" }
}
if {$finger_count(nand_n) != 4} { error "nand: drawn as two units of en fb fb en, four fingers a device" }
foreach key {device l} {
    if {[dict get $spec(tail) $key] ne [dict get $spec(tail_diode) $key]} { error "tail and tail_diode differ in $key" }
}
if {$finger_height(tail) != $finger_height(tail_diode)} { error "tail and tail_diode fingers differ" }
if {$finger_height(stage2_p) > $finger_height(tail)} { error "stage2_p: the tail strap needs the mirror at least as tall" }

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# West to east: NAND, stage 2, stage 3, tail mirror. All three stages share
# one gate row. The reservoir under the mirror sets how high the rows sit.

set rail          1.0
set reservoir_y   [expr {$rail + 0.8}]
set n_top         [on_grid [expr {max($rail + 1.25 + $finger_height(nand_n), \
    $rail + 0.6 + max($finger_height(stage2_n), $finger_height(stage3_n)), \
    $reservoir_y + $finger_height(reservoir) + 0.1 + 0.905 - 0.595)}]]
set p_bottom      [expr {$n_top + 0.595}]
set row_low       [expr {$n_top + 0.15}]
set row_high      [expr {$p_bottom - 0.155}]

# Drain bands run along the foot of the pfet rows, under the sources' metal
set band [list [expr {$p_bottom + 0.1}] [expr {$p_bottom + 0.45}]]

# The tail strap runs across the top of the stage-2 pfets, over the vdd
# plate of stage 3 and across the mirror
set strap_top     [expr {$p_bottom + $finger_height(stage2_p) - 0.3}]
set tail_strap    [list [expr {$strap_top - 0.5}] $strap_top]
set mirror_bottom $p_bottom
set vdd_rail      [on_grid [expr {max($p_bottom + $finger_height(nand_p), $p_bottom + $finger_height(stage2_p), \
    $p_bottom + $finger_height(stage3_p), $mirror_bottom + $finger_height(tail)) + 0.8}]]
set height        [expr {$vdd_rail + $rail}]
set well_edge     [expr {$n_top + 0.38}]

# Metal1 shares: drains near the gate row, sources from the rails, so no
# drain metal runs beside source metal
set drain_share  0.25
set source_share 0.6

set nand_x0      1.5
set nand_kinds_n {W X N X W X N X W}
set nand_kinds_p {W N N N W N N N W}
paint_row nand_n [dict get $spec(nand_n) device] 0.15 $nand_x0 [expr {$n_top - $finger_height(nand_n)}] \
    $finger_height(nand_n) $nand_kinds_n
paint_row nand_p [dict get $spec(nand_p) device] 0.15 $nand_x0 $p_bottom $finger_height(nand_p) $nand_kinds_p

set nand_end     [column nand_n 8]
set stage2_x0    [expr {$nand_end + 1.3}]
set stage3_x0    [expr {$stage2_x0 + $finger_count(stage2_n) / 2 * 1.3 + 1.3}]
set stage3_end   [expr {$stage3_x0 + $finger_count(stage3_n) / 2 * 1.3}]
set mirror_x0    [expr {$stage3_end + 1.0}]
foreach {name x0} [list stage2_n $stage2_x0 stage2_p $stage2_x0 stage3_n $stage3_x0 stage3_p $stage3_x0] {
    set y0 [expr {[string match *_n $name] ? $n_top - $finger_height($name) : $p_bottom}]
    paint_row $name [dict get $spec($name) device] 0.15 $x0 $y0 $finger_height($name) [inverter_kinds $finger_count($name)]
}

# Tail and diode in one diffusion
set mirror_nf [expr {$finger_count(tail) + $finger_count(tail_diode)}]
place mirror [dict get $spec(tail) device] $finger_height(tail) [dict get $spec(tail) l] $mirror_nf $mirror_x0 $mirror_bottom

# vss plate under the stages, vdd plate over stage 3
rect metal1 [expr {$stage2_x0 - 0.295}] $rail [expr {$stage3_end + 0.295}] [expr {[device_value stage3_n bottom] - 0.3}]
rect metal1 [expr {$stage3_x0 - 0.295}] [expr {[device_value stage3_p top] + 0.3}] [expr {$stage3_end + 0.295}] $vdd_rail

# ----------------------------------------------------------------------------
# Stage 1, NAND2
# ----------------------------------------------------------------------------
# Two units of gates en fb fb en over nfet columns vss x n1 x vss and pfet
# columns vdd n1 vdd n1 vdd. Each x is the bare diffusion between the two
# gates of one series pair. Each pair of fb gates is joined by a bar in the
# gate row, and the en gates by a bar under the nfet row.

stage_poly nand_n nand_p
set n_bottom [device_value nand_n bottom]
set fingers  [device_value nand_n fingers]

# fb: bars about columns 2 and 6, a local interconnect strip between them,
# and the pin on metal3 over column 4
foreach k {2 6} {
    set west [lindex $fingers [expr {$k - 1}]]
    set east [lindex $fingers $k]
    set x    [column nand_n $k]
    rect poly [expr {$west - 0.075}] [expr {$n_top + 0.11}] [expr {$east + 0.075}] [expr {$p_bottom - 0.13}]
    rect pc   [expr {$x - 0.085}]    [expr {$n_top + 0.19}] [expr {$x + 0.085}]    [expr {$n_top + 0.36}]
}
set fb_x [column nand_n 4]
rect locali [expr {[column nand_n 2] - 0.165}] [expr {$n_top + 0.19}] [expr {[column nand_n 6] + 0.165}] [expr {$p_bottom - 0.19}]
rect mcon   [expr {$fb_x - 0.085}] [expr {$n_top + 0.215}]  [expr {$fb_x + 0.085}] [expr {$n_top + 0.385}]
rect metal1 [expr {$fb_x - 0.16}]  [expr {$n_top + 0.1375}] [expr {$fb_x + 0.16}]  [expr {$p_bottom - 0.1375}]
via1        [expr {$fb_x - 0.13}]  [expr {$n_top + 0.1375}] [expr {$fb_x + 0.13}]  [expr {$p_bottom - 0.1375}]
set fb_y [expr {($n_top + $p_bottom) / 2.0}]
rect metal2 [expr {$fb_x - 0.2}]  [expr {$fb_y - 0.25}]  [expr {$fb_x + 0.2}]  [expr {$fb_y + 0.25}]
via2        [expr {$fb_x - 0.14}] [expr {$fb_y - 0.185}] [expr {$fb_x + 0.14}] [expr {$fb_y + 0.185}]
rect metal3 [expr {$fb_x - 0.2}]  [expr {$fb_y - 0.3}]   [expr {$fb_x + 0.2}]  [expr {$fb_y + 0.3}]

# en: the outer gates of each unit reach a bar under the nfet row, whose
# contact lies west of the vss column
set en_low  [expr {$n_bottom - 0.61}]
set en_high [expr {$n_bottom - 0.34}]
set en_x    [expr {$nand_x0 - 0.6}]
foreach k {0 3 4 7} {
    set x [lindex $fingers $k]
    rect poly [expr {$x - 0.075}] $en_low [expr {$x + 0.075}] $n_bottom
}
rect poly   [expr {$en_x - 0.165}] $en_low [expr {[lindex $fingers 7] + 0.075}] $en_high
rect pc     [expr {$en_x - 0.085}] [expr {$en_low + 0.05}] [expr {$en_x + 0.085}] [expr {$en_high - 0.05}]
rect locali [expr {$en_x - 0.165}] [expr {$en_low + 0.05}] [expr {$en_x + 0.165}] [expr {$en_high - 0.05}]
rect mcon   [expr {$en_x - 0.085}] [expr {$en_low + 0.05}] [expr {$en_x + 0.085}] [expr {$en_high - 0.05}]
rect metal1 0                      [expr {$en_low - 0.01}] [expr {$en_x + 0.16}]  [expr {$en_high + 0.01}]

# Supplies
column_metal nand_n {0 4 8}       $source_share bottom $rail
column_metal nand_p {0 2 4 6 8}   $source_share top    $vdd_rail

# n1: the nfet drains cross the gate row, the pfet drains meet a band at
# the foot of the pfet row, which drops into the gate row east of the NAND
column_metal nand_n {2 6}     $drain_share top [lindex $band 1]
column_metal nand_p {1 3 5 7} $drain_share bottom
set n1_drop [expr {$nand_end + 0.65}]
rect metal1 [expr {[column nand_p 1] - 0.115}] [lindex $band 0] [expr {$n1_drop + 0.115}] [lindex $band 1]
rect metal1 [expr {$n1_drop - 0.115}] $row_low [expr {$n1_drop + 0.115}] [lindex $band 1]
rect metal1 [expr {$n1_drop - 0.115}] $row_low [expr {$stage2_x0 + 0.145}] $row_high

# ----------------------------------------------------------------------------
# Stages 2 and 3
# ----------------------------------------------------------------------------
# Each stage is an inverter with straight poly and a gate bar in the gate
# row, driven at its west end. The nfet drains cross the gate row over the
# bar and meet the pfet drains on a band at the foot of the pfet row.
# Sources leave for the rails, and stage 2's pfet sources for the tail
# strap.

foreach stage {stage2 stage3} {
    stage_poly ${stage}_n ${stage}_p
    gate_bar ${stage}_n $n_top $p_bottom
    set drains  [drains ${stage}_n]
    column_metal ${stage}_n $drains $drain_share top [lindex $band 1]
    column_metal ${stage}_p $drains $drain_share bottom
    rect metal1 [expr {[column ${stage}_p 1] - 0.115}] [lindex $band 0] \
                [expr {[column ${stage}_p [lindex $drains end]] + 0.115}] [lindex $band 1]
    column_metal ${stage}_n [sources ${stage}_n] $source_share bottom $rail
}
column_metal stage3_p [sources stage3_p] $source_share top $vdd_rail
column_metal stage2_p [sources stage2_p] $source_share top

# n2: the band drops into the gate row east of stage 2
set n2_drop [expr {[column stage2_p $finger_count(stage2_p)] + 0.65}]
rect metal1 [expr {[column stage2_p 1] - 0.115}] [lindex $band 0] [expr {$n2_drop + 0.115}] [lindex $band 1]
rect metal1 [expr {$n2_drop - 0.115}] $row_low [expr {$n2_drop + 0.115}] [lindex $band 1]
rect metal1 [expr {$n2_drop - 0.115}] $row_low [expr {$stage3_x0 + 0.145}] $row_high

# tx: pin on metal3 over the middle of the band
set tx_x [column stage3_p [expr {$finger_count(stage3_p) / 2}]]
set tx_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
via1        [expr {$tx_x - 0.13}] [expr {$tx_y - 0.16}]  [expr {$tx_x + 0.13}] [expr {$tx_y + 0.16}]
rect metal2 [expr {$tx_x - 0.2}]  [expr {$tx_y - 0.25}]  [expr {$tx_x + 0.2}]  [expr {$tx_y + 0.25}]
via2        [expr {$tx_x - 0.14}] [expr {$tx_y - 0.185}] [expr {$tx_x + 0.14}] [expr {$tx_y + 0.185}]
rect metal3 [expr {$tx_x - 0.2}]  [expr {$tx_y - 0.3}]   [expr {$tx_x + 0.2}]  [expr {$tx_y + 0.3}]

# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------
# The column where the diode begins carries vdd, which fixes the parity of
# the tail columns.

set tail_first [expr {1 - $finger_count(tail) % 2}]
set tail_cols  [range $tail_first [expr {$finger_count(tail) - 1}] 2]
set vdd_cols   [range [expr {1 - $tail_first}] $mirror_nf 2]
set diode_cols [range [expr {$finger_count(tail) + 1}] $mirror_nf 2]

extend mirror $vdd_cols $vdd_rail

# Tail strap
column_vias stage2_p [sources stage2_p] {*}$tail_strap
column_vias mirror   $tail_cols        {*}$tail_strap
rect metal2 [expr {$stage2_x0 - 0.18}] [lindex $tail_strap 0] \
            [expr {[column mirror [lindex $tail_cols end]] + 0.18}] [lindex $tail_strap 1]

# pbias bar
set mirror_end [column mirror $mirror_nf]
set bar_low    [expr {$mirror_bottom - 0.405}]
set bar_high   [expr {$mirror_bottom - 0.235}]
rect locali [expr {$mirror_x0 + 0.145}] $bar_low                [expr {$mirror_end - 0.145}] $bar_high
rect mcon   [expr {$mirror_x0 + 0.2}]   $bar_low                [expr {$mirror_end - 0.2}]   $bar_high
rect metal1 [expr {$mirror_x0 + 0.14}]  [expr {$bar_low - 0.06}] [expr {$mirror_end + 0.115}] [expr {$bar_high + 0.06}]
extend mirror $diode_cols [expr {$bar_low - 0.06}]

set pbias_x [expr {round(($mirror_x0 + $mirror_end) * 10) / 20.0}]
set pbias_y [expr {$mirror_bottom - 0.32}]
via1 [expr {$pbias_x - 0.13}] [expr {$pbias_y - 0.13}] [expr {$pbias_x + 0.13}] [expr {$pbias_y + 0.13}]
via2 [expr {$pbias_x - 0.14}] [expr {$pbias_y - 0.14}] [expr {$pbias_x + 0.14}] [expr {$pbias_y + 0.14}]
rect metal3 [expr {$pbias_x - 0.2}] 0 [expr {$pbias_x + 0.2}] [expr {$pbias_y + 0.165}]

# ----------------------------------------------------------------------------
# Tail reservoir and steer
# ----------------------------------------------------------------------------
# Both sit in an n-well island under the mirror. The reservoir is a pfet
# whose inverted channel holds the tail node against vss, so the stage-2
# edges draw their charge from it. The steer carries the tail current into
# vss while en is low, so the reservoir and the tail stay near their running
# state and the carrier starts in band. Gate contacts of both are at the
# bottom; the tail bar above them meets the tail strap through metal2.

set island_x0   [expr {$stage3_end + 1.105}]
set island_low  1.25
set steer_y     2.0
set tail_bar    [list [expr {$mirror_bottom - 0.905}] [expr {$mirror_bottom - 0.605}]]
foreach name {steer reservoir} {
    if {[dict get $spec($name) nf] != [expr {$name eq "steer" ? 1 : $finger_count($name)}]} { error "$name: finger count" }
}
if {$reservoir_y + $finger_height(reservoir) > [lindex $tail_bar 0] - 0.1} { error "reservoir fingers reach the tail bar" }
if {$steer_y + $finger_height(steer) > [lindex $tail_bar 0] - 0.1} { error "steer fingers reach the tail bar" }

# Reservoir, gates on vss through a contact strip under the fingers
set reservoir_x0 [expr {$mirror_x0 + 0.5}]
set reservoir_l  [dict get $spec(reservoir) l]
place reservoir [dict get $spec(reservoir) device] $finger_height(reservoir) $reservoir_l \
    $finger_count(reservoir) $reservoir_x0 $reservoir_y 100 100 {topc 0 botc 0}
set first_gate [expr {[finger reservoir 0] - $reservoir_l / 2.0}]
set last_gate  [expr {[finger reservoir [expr {$finger_count(reservoir) - 1}]] + $reservoir_l / 2.0}]
set gate_pads {}
for {set k 0} {$k < $finger_count(reservoir)} {incr k} {
    set left [expr {[finger reservoir $k] - $reservoir_l / 2.0}]
    lappend gate_pads [list $left [expr {$left + $reservoir_l}]]
    rect poly $left [expr {$reservoir_y - 0.52}] [expr {$left + $reservoir_l}] [expr {$reservoir_y - 0.13}]
}
rect locali $first_gate [expr {$reservoir_y - 0.78}] $last_gate [expr {$reservoir_y - 0.27}]
foreach pad $gate_pads {
    lassign $pad left right
    rect polycont [expr {$left + 0.08}] [expr {$reservoir_y - 0.44}] [expr {$right - 0.08}] [expr {$reservoir_y - 0.27}]
    rect mcon     [expr {$left + 0.08}] [expr {$reservoir_y - 0.78}] [expr {$right - 0.08}] [expr {$reservoir_y - 0.61}]
}
rect metal1 $first_gate $rail $last_gate [expr {$reservoir_y - 0.55}]
extend reservoir [range 0 $finger_count(reservoir)] [lindex $tail_bar 0]

# Steer: tail on the west column, vss on the east one, gate from the en line
set reservoir_end [column reservoir $finger_count(reservoir)]
set steer_x0 [expr {$reservoir_end + 1.0}]
place steer [dict get $spec(steer) device] $finger_height(steer) [dict get $spec(steer) l] 1 \
    $steer_x0 $steer_y 100 100 {topc 0 botc 0}
set steer_gate [finger steer 0]
set steer_vss  [column steer 1]
extend steer {0} [lindex $tail_bar 0]
rect metal1 [expr {$steer_vss - 0.115}] $steer_y [expr {$steer_vss + 0.6}] [expr {$steer_y + 0.3}]
rect metal1 [expr {$steer_vss + 0.3}]   $rail    [expr {$steer_vss + 0.6}] [expr {$steer_y + 0.3}]
set en_y [expr {$steer_y - 0.515}]
rect poly     [expr {$steer_gate - 0.165}] [expr {$steer_y - 0.485}] [expr {$steer_gate + 0.165}] [expr {$steer_y - 0.1}]
rect locali   [expr {$steer_gate - 0.165}] [expr {$steer_y - 0.6}]   [expr {$steer_gate + 0.165}] [expr {$steer_y - 0.235}]
rect polycont [expr {$steer_gate - 0.085}] [expr {$steer_y - 0.405}] [expr {$steer_gate + 0.085}] [expr {$steer_y - 0.235}]
rect mcon     [expr {$steer_gate - 0.085}] [expr {$en_y - 0.085}]   [expr {$steer_gate + 0.085}] [expr {$en_y + 0.085}]
via1 [expr {$steer_gate - 0.16}] [expr {$en_y - 0.16}] [expr {$steer_gate + 0.16}] [expr {$en_y + 0.16}]

# ----------------------------------------------------------------------------
# Cell width, rails, taps and wells
# ----------------------------------------------------------------------------
# The cell reaches past the mirror or past the steer, whichever ends
# further east.

set width [expr {max(45.0, ceil([column mirror $mirror_nf] + 1.0), ceil([column steer 1] + 1.5))}]
rect nwell $island_x0 $island_low $width $well_edge
rect nwell 0 $well_edge $width $height

foreach {y0 diffusion contact} [list 0 psd psc $vdd_rail nsd nsc] {
    set y1     [expr {$y0 + $rail}]
    set middle [expr {($y0 + $y1) / 2.0}]
    rect metal1     0    $y0                      $width                 $y1
    rect metal2     0    $y0                      $width                 $y1
    rect $diffusion 0.25 [expr {$middle - 0.25}]  [expr {$width - 0.25}] [expr {$middle + 0.25}]
    rect $contact   0.4  [expr {$middle - 0.085}] [expr {$width - 0.4}]  [expr {$middle + 0.085}]
    rect locali     0.32 [expr {$middle - 0.17}]  [expr {$width - 0.32}] [expr {$middle + 0.17}]
    rect mcon       0.4  [expr {$middle - 0.085}] [expr {$width - 0.4}]  [expr {$middle + 0.085}]
    via1            0.3  [expr {$y0 + 0.1}]       [expr {$width - 0.3}]  [expr {$y0 + 0.36}]
    via1            0.3  [expr {$y1 - 0.36}]      [expr {$width - 0.3}]  [expr {$y1 - 0.1}]
}

# Tail bar and its drop from the tail strap, over the pbias bar, at the
# first tail column over the bar
foreach col $tail_cols {
    set drop_x [column mirror $col]
    if {$drop_x - 0.13 >= $reservoir_x0 - 0.115} break
}
rect metal1 [expr {$reservoir_x0 - 0.115}] [lindex $tail_bar 0] [expr {[column steer 0] + 0.115}] [lindex $tail_bar 1]
via1 [expr {$drop_x - 0.13}] [lindex $tail_bar 0] [expr {$drop_x + 0.13}] [lindex $tail_bar 1]
rect metal2 [expr {$drop_x - 0.15}] [lindex $tail_bar 0] [expr {$drop_x + 0.15}] [lindex $tail_strap 1]

# en line on metal2 from the port
set en_pin [list 0.1 [expr {$en_low + 0.005}] 0.45 [expr {$en_high - 0.005}]]
via1 {*}$en_pin
rect metal2 0.1 [expr {$en_y - 0.15}] [expr {$steer_gate + 0.16}] [expr {$en_y + 0.15}]
rect metal2 0.1 [expr {$en_y - 0.15}] 0.45 [lindex $en_pin 3]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd   metal1 0                        $vdd_rail                   $width                   $height
pin vss   metal1 0                        0                           $width                   $rail
pin en    metal1 0                        [expr {$en_low - 0.01}]    0.4                      [expr {$en_high + 0.01}]
pin fb    metal3 [expr {$fb_x - 0.2}]     [expr {$fb_y - 0.3}]       [expr {$fb_x + 0.2}]     [expr {$fb_y + 0.3}]
pin tx    metal3 [expr {$tx_x - 0.2}]     [expr {$tx_y - 0.3}]       [expr {$tx_x + 0.2}]     [expr {$tx_y + 0.3}]
pin pbias metal3 [expr {$pbias_x - 0.2}] 0                           [expr {$pbias_x + 0.2}] 0.4

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/pill_ring.gds
quit -noprompt
