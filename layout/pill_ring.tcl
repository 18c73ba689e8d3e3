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

# Device by first column and diffusion bottom, in blocks whose end sources
# share one diffusion 0.36 um apart, each column with its own contacts. The
# generator calls even columns drains; even and odd set the metal1 share of
# each column, anchored at the bottom (+) or at the top (-).
proc place {name device finger l nf x0 y0 {even 100} {odd 100} {blocks 1} {extra {}}} {
    global devices
    set pitch [expr {max($l, 0.19) + 0.29}]
    set block [expr {$nf / $blocks}]
    set step  [expr {$block * $pitch + 0.36}]

    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    set parameters [dict replace $parameters w $finger l $l nf $block guard 0 viagate 0 \
        viadrn $even viasrc $odd {*}$extra]
    # The well is drawn once for the whole row; the generator's own well
    # would reach into the nfet row, which sits closer than it allows.
    if {[string match p* $device]} { dict set parameters dev_sub_type "" }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]

    for {set b 0} {$b < $blocks} {incr b} {
        box 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum [expr {$x0 + $b * $step + $block * $pitch / 2.0}]] \
            [format %.3fum [expr {$y0 + $finger / 2.0}]]
        identify ${name}_$b
    }
    set pfet [string match p* $device]
    dict set devices $name [dict create x0 $x0 pitch $pitch nf $nf block $block step $step \
        bottom $y0 top [expr {$y0 + $finger}] strap [list $even $odd] \
        diffusion [expr {$pfet ? "pdiff" : "ndiff"}] contact [expr {$pfet ? "pdc" : "ndc"}]]
}

proc device_value {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Column k, later block at joints
proc column {name k} {
    set block [device_value $name block]
    set b     [expr {min($k / $block, [device_value $name nf] / $block - 1)}]
    return [expr {[device_value $name x0] + $b * [device_value $name step] + ($k - $b * $block) * [device_value $name pitch]}]
}

proc finger {name k} {
    set block [device_value $name block]
    set b     [expr {$k / $block}]
    return [expr {[device_value $name x0] + $b * [device_value $name step] + ($k - $b * $block + 0.5) * [device_value $name pitch]}]
}

# Generator metal1 span, padded
proc strap_extent {name k} {
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    set share  [lindex [device_value $name strap] [expr {$k % 2}]]
    set reach  [expr {0.255 + abs($share) / 100.0 * ($top - $bottom - 0.12)}]
    switch -- [string index $share 0] {
        - { return [list [expr {$top - $reach}] $top] }
        + { return [list $bottom [expr {$bottom + $reach}]] }
    }
    return [list $bottom $top]
}

# Metal1 from device edge to y
proc lead {name x0 x1 y} {
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    if {$y > $top}    { rect metal1 $x0 $top $x1 $y }
    if {$y < $bottom} { rect metal1 $x0 $y $x1 $bottom }
}

proc span {nf blocks} {
    return [expr {$nf * 0.48 + ($blocks - 1) * 0.36}]
}

# Source pairs at block joints
proc joints {name y} {
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    set block  [device_value $name block]
    for {set k $block} {$k < [device_value $name nf]} {incr k $block} {
        set x [column $name $k]
        rect [device_value $name diffusion] [expr {$x - 0.36}] $bottom $x $top
        lassign [strap_extent $name $k] low high
        rect metal1 [expr {$x - 0.475}] $low [expr {$x + 0.115}] $high
        lead $name [expr {$x - 0.475}] [expr {$x + 0.115}] $y
    }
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

# Source diffusion widened past an end column up to outer, with its own
# contacts under a metal1 plate that runs on to y. Magic extracts a lone
# end column at about three times the resistance of an inner one. The plate
# meets the column only over the generator's strap, so the column keeps its
# short metal1 beside the next drain.
proc apron {name k outer y} {
    set x      [column $name $k]
    set side   [expr {$outer > $x ? 1 : -1}]
    set bottom [device_value $name bottom]
    set top    [device_value $name top]
    set near   [expr {$x + $side * 0.285}]
    set far    [expr {$outer + $side * 0.06}]
    set inner  [expr {$x - $side * 0.115}]
    set gap    [expr {$x + $side * 0.225}]
    lassign [strap_extent $name $k] low high

    rect [device_value $name diffusion] [expr {min($x, $far)}] $bottom [expr {max($x, $far)}] $top
    rect locali [expr {min($x, $outer)}] [expr {$bottom - 0.02}] [expr {max($x, $outer)}] [expr {$top + 0.02}]
    rect [device_value $name contact] [expr {min($near, $outer)}] [expr {$bottom + 0.06}] [expr {max($near, $outer)}] [expr {$top - 0.06}]
    rect mcon   [expr {min($near, $outer)}] [expr {$bottom + 0.06}] [expr {max($near, $outer)}] [expr {$top - 0.06}]
    rect metal1 [expr {min($gap, $far)}]   $bottom [expr {max($gap, $far)}]   $top
    rect metal1 [expr {min($inner, $far)}] $low    [expr {max($inner, $far)}] $high
    lead $name [expr {min($inner, $far)}] [expr {max($inner, $far)}] $y
}

# Aprons on end sources
proc end_aprons {name y {sides {west east}}} {
    global apron_width
    set last [device_value $name nf]
    if {"west" in $sides} { apron $name 0 [expr {[column $name 0] - $apron_width}] $y }
    if {"east" in $sides && $last % 2 == 0} { apron $name $last [expr {[column $name $last] + $apron_width}] $y }
}

# Gate row between an nfet row and a pfet row 0.595 um above it. Every
# finger of both rows reaches the same poly bar, which carries a licon over
# each finger, where the generator puts its own pads.
proc gate_row {name x1 n_top strap} {
    set x0       [device_value $name x0]
    set p_bottom [expr {$n_top + 0.595}]
    rect poly   [expr {$x0 + 0.075}] [expr {$n_top + 0.11}] [expr {$x1 - 0.075}] [expr {$p_bottom - 0.13}]
    rect locali [expr {$x0 + 0.075}] [expr {$n_top + 0.19}] [expr {$x1 - 0.075}] [expr {$p_bottom - 0.19}]
    for {set k 0} {$k < [device_value $name nf]} {incr k} {
        set x [finger $name $k]
        rect pc [expr {$x - 0.085}] [expr {$n_top + 0.19}] [expr {$x + 0.085}] [expr {$n_top + 0.36}]
    }
    if {$strap} {
        rect mcon   [expr {$x0 + 0.155}] [expr {$n_top + 0.21}] [expr {$x1 - 0.155}] [expr {$n_top + 0.38}]
        rect metal1 [expr {$x0 + 0.095}] [expr {$n_top + 0.15}] [expr {$x1 - 0.095}] [expr {$p_bottom - 0.155}]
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
foreach name {nand_n nand_p stage2_n stage2_p stage3_n stage3_p} {
    if {[dict get $spec($name) l] > 0.19} { error "$name: the floorplan assumes the 0.48 um finger pitch" }
}
if {$finger_count(nand_n) != 2} { error "nand_n: the series stack is drawn for two fingers a device" }
if {$finger_count(nand_p) < $finger_count(nand_n)} { error "nand_p: fewer fingers than nand_n" }
foreach stage {stage2 stage3} {
    if {$finger_count(${stage}_p) < $finger_count(${stage}_n)} { error "$stage: the gate row follows the pfet fingers" }
}
foreach key {device l} {
    if {[dict get $spec(tail) $key] ne [dict get $spec(tail_diode) $key]} { error "tail and tail_diode differ in $key" }
}
if {$finger_height(tail) != $finger_height(tail_diode)} { error "tail and tail_diode fingers differ" }

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# West to east: NAND, stage 2, stage 3, tail mirror. The three stages share
# one gate row, so n1 and n2 never leave it. The NAND rows sit 0.5 um
# further apart, as its gate row carries fb and en side by side.

set rail          1.0
set n_top         [on_grid [expr {max($rail + 1.25 + $finger_height(nand_n), $rail + 0.6 + max($finger_height(stage2_n), $finger_height(stage3_n)))}]]
set p_bottom      [expr {$n_top + 0.595}]
set nand_n_top    [expr {$n_top - 0.25}]
set nand_p_bottom [expr {$p_bottom + 0.255}]
set row_low       [expr {$n_top + 0.15}]
set row_high      [expr {$p_bottom - 0.155}]

# The tail strap crosses stage 3 over the upper part of its pfets, where
# the tx columns carry local interconnect only.
set inverter_top  [expr {$p_bottom + max($finger_height(stage2_p), $finger_height(stage3_p))}]
set strap_top     [expr {$p_bottom + min($finger_height(stage2_p), $finger_height(stage3_p)) - 0.3}]
set tail_strap    [list [expr {$strap_top - 0.5}] $strap_top]
set mirror_bottom $p_bottom
set vdd_rail      [on_grid [expr {max($nand_p_bottom + $finger_height(nand_p), $inverter_top, $mirror_bottom + $finger_height(tail)) + 0.8}]]
set height        [expr {$vdd_rail + $rail}]
set well_edge     [expr {$n_top + 0.38}]

# Metal1 share of columns
set source_metal 60
set drain_metal  25

# Devices stand 1.3 um apart, column to column: two aprons and the space
# that metal1 wider than 3 um asks for.
set apron_width  0.445
set nand_x0      1.5
set stage2_x0    [expr {$nand_x0 + 2 * $finger_count(nand_p) * 0.48 + 1.3}]
foreach name {stage2_n stage2_p stage3_n stage3_p} {
    set blocks($name) [expr {$finger_count($name) % 2 ? 1 : $finger_count($name) / 2}]
}
set stage3_x0    [expr {$stage2_x0 + [span $finger_count(stage2_p) $blocks(stage2_p)] + 1.3}]
set mirror_x0    [expr {$stage3_x0 + [span $finger_count(stage3_p) $blocks(stage3_p)] + 1.0}]

place nand_n [dict get $spec(nand_n) device] $finger_height(nand_n) [dict get $spec(nand_n) l] 4 \
    $nand_x0 [expr {$nand_n_top - $finger_height(nand_n)}] 100 +$drain_metal
place nand_p [dict get $spec(nand_p) device] $finger_height(nand_p) [dict get $spec(nand_p) l] \
    [expr {2 * $finger_count(nand_p)}] $nand_x0 $nand_p_bottom -$source_metal +$drain_metal

foreach {name x0 even odd} [list \
        stage2_n $stage2_x0 +$source_metal -$drain_metal \
        stage2_p $stage2_x0 -$source_metal +$drain_metal \
        stage3_n $stage3_x0 +$source_metal -$drain_metal \
        stage3_p $stage3_x0 -$source_metal +$drain_metal] {
    set y0 [expr {[string match *_n $name] ? $n_top - $finger_height($name) : $p_bottom}]
    place $name [dict get $spec($name) device] $finger_height($name) [dict get $spec($name) l] $finger_count($name) \
        $x0 $y0 $even $odd $blocks($name)
}

# Tail and diode in one diffusion
set mirror_nf [expr {$finger_count(tail) + $finger_count(tail_diode)}]
place mirror [dict get $spec(tail) device] $finger_height(tail) [dict get $spec(tail) l] $mirror_nf $mirror_x0 $mirror_bottom

set width [expr {max(45.0, ceil([column mirror $mirror_nf] + 1.0))}]

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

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

# Rails widened under stages
set stage3_end [column stage3_p $finger_count(stage3_p)]
rect metal1 [expr {$stage2_x0 - 0.115}] $rail [expr {$stage3_end + 0.115}] [expr {[device_value stage3_n bottom] - 0.5}]
rect metal1 [expr {$stage3_x0 - 0.115}] [expr {[device_value stage3_p top] + 0.55}] [expr {$stage3_end + 0.115}] $vdd_rail

# ----------------------------------------------------------------------------
# Stage 1, NAND2
# ----------------------------------------------------------------------------
# pfet columns alternate vdd and n1 under gates fb en fb en ...; nfet
# columns vss x n1 x vss under gates en fb fb en. With alternating pads, fb
# sits in the gate row on both rows and en on the outer sides, where poly
# carries it round.

set f0 [finger nand_n 0]
set f1 [finger nand_n 1]
set f2 [finger nand_n 2]
set f3 [finger nand_n 3]
set n_bottom [device_value nand_n bottom]
set p_top    [device_value nand_p top]
set pad_low  [expr {$nand_p_bottom - 0.405}]
set pad_high [expr {$nand_p_bottom - 0.235}]
set last_fb  [finger nand_p [expr {2 * $finger_count(nand_p) - 2}]]
set last_en  [finger nand_p [expr {2 * $finger_count(nand_p) - 1}]]

# fb
rect poly   [expr {$f2 - 0.075}] [expr {$nand_n_top + 0.1}]  [expr {$f2 + 0.075}]      [expr {$nand_p_bottom - 0.45}]
rect locali 0.25                 $pad_low                    [expr {$last_fb + 0.165}] $pad_high
rect locali [expr {$f1 - 0.085}] [expr {$nand_n_top + 0.19}] [expr {$f1 + 0.085}]      $pad_high
rect mcon   0.3                  $pad_low                    0.47                      $pad_high
rect metal1 0                    [expr {$pad_low - 0.06}]    0.53                      [expr {$pad_high + 0.06}]

# en
rect poly   [expr {$f3 - 0.075}]      [expr {$nand_n_top + 0.4}] [expr {$f3 + 0.075}]      [expr {$nand_p_bottom - 0.1}]
rect poly   [expr {$f0 - 0.165}]      [expr {$n_bottom - 0.85}]  [expr {$f3 + 0.075}]      [expr {$n_bottom - 0.67}]
rect poly   [expr {$f0 - 0.165}]      [expr {$n_bottom - 0.85}]  [expr {$f0 + 0.165}]      [expr {$n_bottom - 0.44}]
rect poly   [expr {$f3 - 0.075}]      [expr {$n_bottom - 0.85}]  [expr {$f3 + 0.075}]      [expr {$n_bottom - 0.1}]
rect poly   [expr {$f1 - 0.165}]      [expr {$p_top + 0.35}]     [expr {$last_en + 0.165}] [expr {$p_top + 0.52}]
rect locali 0.25                      [expr {$n_bottom - 0.36}]  [expr {$f0 + 0.165}]      [expr {$n_bottom - 0.19}]
rect mcon   0.3                       [expr {$n_bottom - 0.36}]  0.47                      [expr {$n_bottom - 0.19}]
rect metal1 0                         [expr {$n_bottom - 0.42}]  0.53                      [expr {$n_bottom - 0.13}]

# Supplies
extend nand_n {0 4}            $rail
extend nand_p [sources nand_p] $vdd_rail
end_aprons nand_n $rail
end_aprons nand_p $vdd_rail

# Series node
extend nand_n {1 3} [expr {$n_bottom - 0.6}]
rect metal1 [expr {[column nand_n 1] - 0.115}] [expr {$n_bottom - 0.6}] \
            [expr {[column nand_n 3] + 0.115}] [expr {$n_bottom - 0.37}]

# n1 to stage 2
extend nand_p [drains nand_p] $row_low
extend nand_n {2}             $row_high
rect metal1 [expr {[column nand_p 1] - 0.115}] $row_low [expr {$stage2_x0 - 0.12}] $row_high

# ----------------------------------------------------------------------------
# Stage 2
# ----------------------------------------------------------------------------
# pfet columns alternate tail and n2, nfet columns vss and n2. The gate row
# stays on licon and local interconnect, under the n2 strap.

set stage2_end [column stage2_p $finger_count(stage2_p)]
gate_row stage2_p $stage2_end $n_top 0
rect locali [expr {$stage2_x0 - 0.4}]  [expr {$n_top + 0.19}] [expr {$stage2_x0 + 0.1}]  [expr {$p_bottom - 0.19}]
rect mcon   [expr {$stage2_x0 - 0.35}] [expr {$n_top + 0.21}] [expr {$stage2_x0 - 0.18}] [expr {$n_top + 0.38}]

# n2 to stage 3
extend stage2_p [drains stage2_p] $row_low
extend stage2_n [drains stage2_n] $row_high
rect metal1 [expr {[column stage2_p 1] - 0.115}] $row_low [expr {$stage3_x0 + 0.1}] $row_high

extend stage2_n [sources stage2_n] $rail
joints stage2_n $rail
end_aprons stage2_n $rail west

# ----------------------------------------------------------------------------
# Stage 3
# ----------------------------------------------------------------------------

gate_row stage3_p $stage3_end $n_top 1

extend stage3_n [sources stage3_n] $rail
extend stage3_p [sources stage3_p] $vdd_rail
joints stage3_n $rail
joints stage3_p $vdd_rail
end_aprons stage3_n $rail east
end_aprons stage3_p $vdd_rail

# Shared vss diffusion
set stage2_n_last $finger_count(stage2_n)
if {$stage2_n_last % 2 == 0 && $finger_height(stage2_n) == $finger_height(stage3_n)} {
    apron stage2_n $stage2_n_last [expr {$stage3_x0 - 0.285}] $rail
    rect [device_value stage3_n diffusion] [expr {$stage3_x0 - 0.3}] [device_value stage3_n bottom] $stage3_x0 [device_value stage3_n top]
    lassign [strap_extent stage3_n 0] low high
    rect metal1 [expr {$stage3_x0 - 0.3}] $low [expr {$stage3_x0 + 0.115}] $high
    lead stage3_n [expr {$stage3_x0 - 0.3}] [expr {$stage3_x0 + 0.115}] $rail
} else {
    end_aprons stage2_n $rail east
    end_aprons stage3_n $rail west
}

# tx straps and links
set p_strap [list [expr {$p_bottom + 0.12}] [expr {$p_bottom + 0.66}]]
set n_strap [list [expr {$n_top - 0.66}] [expr {$n_top - 0.12}]]
column_vias stage3_p [drains stage3_p] {*}$p_strap
column_vias stage3_n [drains stage3_n] {*}$n_strap
foreach {name strap} [list stage3_p $p_strap stage3_n $n_strap] {
    set last [lindex [drains $name] end]
    rect metal2 [expr {[column $name 1] - 0.18}] [lindex $strap 0] [expr {[column $name $last] + 0.18}] [lindex $strap 1]
}
set shared [range 1 [expr {min($finger_count(stage3_p), $finger_count(stage3_n))}] 2]
foreach k [lsort -unique [list [lindex $shared 0] [lindex $shared end]]] {
    set x [column stage3_n $k]
    rect metal2 [expr {$x - 0.15}] [lindex $n_strap 0] [expr {$x + 0.15}] [lindex $p_strap 1]
}

# tx west over vss rail
set tx_x [column stage3_n 1]
set tx_y [expr {([lindex $n_strap 0] + [lindex $n_strap 1]) / 2.0}]
via2 [expr {$tx_x - 0.14}] [expr {$tx_y - 0.14}] [expr {$tx_x + 0.14}] [expr {$tx_y + 0.14}]
rect metal3 [expr {$tx_x - 0.2}] 0.2 [expr {$tx_x + 0.2}] [expr {$tx_y + 0.165}]
rect metal3 0                    0.2 [expr {$tx_x + 0.2}] 0.8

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
joints stage2_p [device_value stage2_p top]
end_aprons stage2_p [device_value stage2_p top]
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

set island_x0   [expr {[device_value stage3_n x0] + [span $finger_count(stage3_n) $blocks(stage3_n)] + 0.505 + 0.6}]
set island_low  1.25
set reservoir_y [expr {$rail + 0.8}]
set steer_y     2.0
set tail_bar    [list [expr {$mirror_bottom - 0.905}] [expr {$mirror_bottom - 0.605}]]
foreach name {steer reservoir} {
    if {[dict get $spec($name) nf] != [expr {$name eq "steer" ? 1 : $finger_count($name)}]} { error "$name: finger count" }
}
if {$reservoir_y + $finger_height(reservoir) > [lindex $tail_bar 0] - 0.1} { error "reservoir fingers reach the tail bar" }
if {$steer_y + $finger_height(steer) > [lindex $tail_bar 0] - 0.1} { error "steer fingers reach the tail bar" }

rect nwell $island_x0 $island_low $width $well_edge

# Reservoir, gates on vss through a contact strip under the fingers
set reservoir_x0 [expr {$mirror_x0 + 0.5}]
set reservoir_l  [dict get $spec(reservoir) l]
place reservoir [dict get $spec(reservoir) device] $finger_height(reservoir) $reservoir_l \
    $finger_count(reservoir) $reservoir_x0 $reservoir_y 100 100 1 {topc 0 botc 0}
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
    $steer_x0 $steer_y 100 100 1 {topc 0 botc 0}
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

# Tail bar and its drop from the tail strap, over the pbias bar
set drop_x [column mirror [lindex $tail_cols 0]]
rect metal1 [expr {$reservoir_x0 - 0.115}] [lindex $tail_bar 0] [expr {[column steer 0] + 0.115}] [lindex $tail_bar 1]
via1 [expr {$drop_x - 0.13}] [lindex $tail_bar 0] [expr {$drop_x + 0.13}] [lindex $tail_bar 1]
rect metal2 [expr {$drop_x - 0.15}] [lindex $tail_bar 0] [expr {$drop_x + 0.15}] [lindex $tail_strap 1]

# en line on metal2 from the port
set en_pin [list 0.1 [expr {$n_bottom - 0.42}] 0.45 [expr {$n_bottom - 0.13}]]
via1 {*}$en_pin
rect metal2 0.1 [expr {$en_y - 0.15}] [expr {$steer_gate + 0.16}] [expr {$en_y + 0.15}]
rect metal2 0.1 [expr {$en_y - 0.15}] 0.45 [lindex $en_pin 3]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd   metal1 0                        $vdd_rail                   $width                   $height
pin vss   metal1 0                        0                           $width                   $rail
pin en    metal1 0                        [expr {$n_bottom - 0.42}]   0.4                      [expr {$n_bottom - 0.13}]
pin fb    metal1 0                        [expr {$pad_low - 0.06}]    0.4                      [expr {$pad_high + 0.06}]
pin tx    metal3 0                        0.2                         0.4                      0.8
pin pbias metal3 [expr {$pbias_x - 0.2}] 0                           [expr {$pbias_x + 0.2}] 0.4

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/pill_ring.gds
quit -noprompt
