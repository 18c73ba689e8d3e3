# ============================================================================
# pill_ring.tcl    Magic layout of the ring oscillator
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pill_ring.tcl

set design [source sizes/pill_uplink.tcl]
set ring   [dict get $design ring]

load pill_ring

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc area {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Kit contact procedures
proc mcon {x0 y0 x1 y1 {direction default}} {
    area $x0 $y0 $x1 $y1
    sky130::mcon_draw $direction
}

proc via1 {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::via1_draw
}

proc via2 {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::via2_draw
}

proc via_stack {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc range {from to {step 1}} {
    set found {}
    for {set k $from} {$k <= $to} {incr k $step} { lappend found $k }
    return $found
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The generator spaces the fingers of gates under 0.185 um as if they were
# 0.19 um long, and puts their poly contacts alternately below (even
# fingers) and above (odd fingers); longer gates get both.

set devices [dict create]

# Device by first column and diffusion bottom
proc place {name spec x0 y0 {nf {}} {first_source 0}} {
    global devices
    set device [dict get $spec device]
    set l      [dict get $spec l]
    set finger [expr {double([dict get $spec w]) / [dict get $spec nf]}]
    set pitch  [expr {max($l, 0.19) + 0.29}]
    if {$nf eq ""} { set nf [dict get $spec nf] }

    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    dict set parameters w       $finger
    dict set parameters l       $l
    dict set parameters nf      $nf
    dict set parameters guard   0
    dict set parameters viagate 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]

    set middle_x [expr {$x0 + $nf * $pitch / 2.0}]
    set middle_y [expr {$y0 + $finger / 2.0}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $middle_x] [format %.3fum $middle_y]
    identify $name

    dict set devices $name [dict create x0 $x0 pitch $pitch nf $nf l $l first_source $first_source \
        bottom $y0 top [expr {$y0 + $finger}] pfet [string match p* $device]]
}

proc device_value {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc column {name k} {
    return [expr {[device_value $name x0] + $k * [device_value $name pitch]}]
}

proc sources {name} {
    return [range [device_value $name first_source] [device_value $name nf] 2]
}

proc drains {name} {
    return [range [expr {1 - [device_value $name first_source]}] [device_value $name nf] 2]
}

proc last_column {name} {
    return [column $name [device_value $name nf]]
}

# Pad centres along one side
proc pads {name side} {
    set found {}
    for {set i 0} {$i < [device_value $name nf]} {incr i} {
        if {[device_value $name l] >= 0.26 || ($side eq "top") == ($i % 2 == 1)} {
            lappend found [expr {[column $name $i] + [device_value $name pitch] / 2.0}]
        }
    }
    return $found
}

proc pad_extent {name side} {
    set found [pads $name $side]
    return [list [expr {[tcl::mathfunc::min {*}$found] - 0.165}] \
                 [expr {[tcl::mathfunc::max {*}$found] + 0.165}]]
}

# Pad contacts sit 0.275 um (nfet) or 0.32 um (pfet) beyond the channel,
# centre to edge.
proc pad_row {name side} {
    set gap [expr {[device_value $name pfet] ? 0.235 : 0.19}]
    if {$side eq "top"} {
        set y [expr {[device_value $name top] + $gap}]
        return [list $y [expr {$y + 0.17}]]
    }
    set y [expr {[device_value $name bottom] - $gap}]
    return [list [expr {$y - 0.17}] $y]
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

set bar_width   0.34
set column_half 0.115

proc bar_edge {name side} {
    global bar_width
    lassign [pad_row $name $side] y0 y1
    return [expr {$side eq "top" ? $y0 + $bar_width : $y1 - $bar_width}]
}

# Gate bar along a row of pads. Give it metal1 only where no source column
# crosses it on the way to a rail, or the source shorts to the gate.
proc gate_bar {name side x0 x1 metal} {
    lassign [pad_row $name $side] y0 y1
    set outer [bar_edge $name $side]
    rect locali $x0 [expr {min($y0, $outer)}] $x1 [expr {max($y1, $outer)}]
    if {$metal} {
        mcon $x0 $y0 $x1 $y1
        rect metal1 $x0 [expr {min($y0 - 0.03, $outer)}] $x1 [expr {max($y1 + 0.03, $outer)}]
    }
}

# Side bar joining the gate bars
proc side_bar {x0 x1 y0 y1 metal_top} {
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $metal_top
    set middle [expr {($x0 + $x1) / 2.0}]
    mcon [expr {$middle - 0.085}] [expr {$y0 + 0.06}] [expr {$middle + 0.085}] [expr {$metal_top - 0.06}] vert
}

# Columns to a rail
proc to_rail {name columns y} {
    global column_half
    foreach k $columns {
        set x [column $name $k]
        if {$y < [device_value $name bottom]} {
            rect metal1 [expr {$x - $column_half}] $y [expr {$x + $column_half}] [device_value $name bottom]
        } else {
            rect metal1 [expr {$x - $column_half}] [device_value $name top] [expr {$x + $column_half}] $y
        }
    }
}

# Columns up to a metal2 strap
proc strap {name columns y0 y1} {
    foreach k $columns {
        set x [column $name $k]
        via1 [expr {$x - 0.13}] [expr {$y0 + 0.06}] [expr {$x + 0.13}] [expr {$y1 - 0.06}]
    }
}

proc strap_metal {name first last y0 y1} {
    rect metal2 [expr {[column $name $first] - 0.18}] $y0 [expr {[column $name $last] + 0.18}] $y1
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set height      12.0
set rail        1.2
set n_bottom    2.0
set p_bottom    6.3
set well_bottom 5.6
set side_gap    0.36
set side_width  0.40
set side_space  0.30
set mirror_gap  1.6
set spine       1.2
set band        1.0

# Stage 3
set stage3_west [expr {$spine + 0.1}]
set stage3_x0   [expr {$stage3_west + $side_width + $side_gap}]
place stage3_p [dict get $ring stage3_p] $stage3_x0 $p_bottom
place stage3_n [dict get $ring stage3_n] $stage3_x0 $n_bottom
set stage3_east [expr {[last_column stage3_p] + $side_gap}]

# NAND
set nand_west [expr {$stage3_east + $side_width + $side_space}]
set nand_x0   [expr {$nand_west + $side_width + $side_gap}]
place nand_pen [dict get $ring nand_p] $nand_x0 $p_bottom
place nand_pfb [dict get $ring nand_p] [last_column nand_pen] $p_bottom
place nand_en  [dict get $ring nand_n] $nand_x0 $n_bottom
place nand_fb  [dict get $ring nand_n] [last_column nand_pfb] $n_bottom
set nand_east [expr {max([last_column nand_fb], [last_column nand_pfb]) + $side_gap}]

# Stage 2
set stage2_west [expr {$nand_east + $side_width + $side_space}]
set stage2_x0   [expr {$stage2_west + $side_width + $side_gap}]
place stage2_p [dict get $ring stage2_p] $stage2_x0 $p_bottom
place stage2_n [dict get $ring stage2_n] $stage2_x0 $n_bottom

# The mirror is one diffusion whose parts share vdd columns. An even tail
# takes half of the diode on either side; an odd one ends in a tail column,
# so all of the diode goes west of it.
set diode    [dict get $ring tail_diode]
set diode_nf [dict get $diode nf]
set tail_nf  [dict get $ring tail nf]
set west_nf  [expr {$tail_nf % 2 ? $diode_nf : ($diode_nf + 1) / 2}]
set east_nf  [expr {$diode_nf - $west_nf}]

set mirror_x0 [expr {[last_column stage2_p] + $mirror_gap}]
place tail_diode_west $diode $mirror_x0 $p_bottom $west_nf [expr {$west_nf % 2}]
place tail [dict get $ring tail] [last_column tail_diode_west] $p_bottom
set mirror [list tail_diode_west tail]
if {$east_nf > 0} {
    place tail_diode_east $diode [last_column tail] $p_bottom $east_nf
    lappend mirror tail_diode_east
}
set mirror_end [last_column [lindex $mirror end]]
set width      [expr {ceil(($mirror_end + 0.6) * 10) / 10.0}]

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

rect nwell 0 $well_bottom $width $height

set vdd_rail [expr {$height - $rail}]
foreach {y0 diffusion contact} [list 0 psd psc $vdd_rail nsd nsc] {
    set y1     [expr {$y0 + $rail}]
    set middle [expr {($y0 + $y1) / 2.0}]
    rect metal1     0    $y0                      $width                 $y1
    rect metal2     0    $y0                      $width                 $y1
    rect $diffusion 0.25 [expr {$middle - 0.25}]  [expr {$width - 0.25}] [expr {$middle + 0.25}]
    rect $contact   0.4  [expr {$middle - 0.085}] [expr {$width - 0.4}]  [expr {$middle + 0.085}]
    rect locali     0.32 [expr {$middle - 0.17}]  [expr {$width - 0.32}] [expr {$middle + 0.17}]
    mcon            0.4  [expr {$middle - 0.085}] [expr {$width - 0.4}]  [expr {$middle + 0.085}]
    via1            0.3  [expr {$y0 + 0.15}]      [expr {$width - 0.3}]  [expr {$y0 + 0.41}]
    via1            0.3  [expr {$y1 - 0.41}]      [expr {$width - 0.3}]  [expr {$y1 - 0.15}]
}

# ----------------------------------------------------------------------------
# Stage 3
# ----------------------------------------------------------------------------

# Gate ladder
set west_end [expr {$stage3_west + $side_width}]
set east_end [expr {$stage3_east + $side_width}]
gate_bar stage3_n bottom $stage3_west $east_end 0
gate_bar stage3_n top    $stage3_west $east_end 1
gate_bar stage3_p bottom $stage3_west $east_end 1
gate_bar stage3_p top    $stage3_west $east_end 0

set ladder_bottom [bar_edge stage3_n bottom]
set ladder_top    [bar_edge stage3_p top]
set metal_top     [lindex [pad_row stage3_p top] 0]
side_bar $stage3_west $west_end $ladder_bottom $ladder_top $metal_top
side_bar $stage3_east $east_end $ladder_bottom $ladder_top $metal_top

# Sources
to_rail stage3_n [sources stage3_n] $rail
to_rail stage3_p [sources stage3_p] $vdd_rail

# tx straps and spine
set tx_low  [list [expr {$n_bottom + 0.2}] [expr {[device_value stage3_n top] - 0.2}]]
set tx_high [list [expr {$p_bottom + 0.2}] [expr {[device_value stage3_p top] - 0.2}]]
strap stage3_n [drains stage3_n] {*}$tx_low
strap stage3_p [drains stage3_p] {*}$tx_high
rect metal2 0 [lindex $tx_low 0]  [expr {[column stage3_n [lindex [drains stage3_n] end]] + 0.18}] [lindex $tx_low 1]
rect metal2 0 [lindex $tx_high 0] [expr {[column stage3_p [lindex [drains stage3_p] end]] + 0.18}] [lindex $tx_high 1]
rect metal2 0 [lindex $tx_low 0]  $spine [lindex $tx_high 1]

# ----------------------------------------------------------------------------
# Stage 1, NAND2
# ----------------------------------------------------------------------------

# en ladder west, fb ladder east
set en_end [expr {$nand_west + $side_width}]
set fb_end [expr {$nand_east + $side_width}]
foreach {name side metal} {nand_en bottom 0 nand_en top 1 nand_pen bottom 1 nand_pen top 0} {
    gate_bar $name $side $nand_west [lindex [pad_extent $name $side] 1] $metal
}
foreach {name side metal} {nand_fb bottom 0 nand_fb top 1 nand_pfb bottom 1 nand_pfb top 0} {
    gate_bar $name $side [lindex [pad_extent $name $side] 0] $fb_end $metal
}

set ladder_bottom [bar_edge nand_en bottom]
set ladder_top    [bar_edge nand_pen top]
set metal_top     [lindex [pad_row nand_pen top] 0]
side_bar $nand_west $en_end $ladder_bottom $ladder_top $metal_top
side_bar $nand_east $fb_end $ladder_bottom $ladder_top $metal_top

# Sources
to_rail nand_en  [sources nand_en]  $rail
to_rail nand_pen [sources nand_pen] $vdd_rail
to_rail nand_pfb [sources nand_pfb] $vdd_rail

# Series node
set series_band [list [expr {$n_bottom + 0.2}] [expr {$n_bottom + 0.2 + $band}]]
strap nand_en [drains nand_en]  {*}$series_band
strap nand_fb [sources nand_fb] {*}$series_band
rect metal2 [expr {[column nand_en 1] - 0.18}] [lindex $series_band 0] \
            [expr {[last_column nand_fb] + 0.18}] [lindex $series_band 1]

# n1 to stage 2
set n1_low     [list [expr {[device_value nand_fb top] - 0.2 - $band}] [expr {[device_value nand_fb top] - 0.2}]]
set p_low_band [list [expr {$p_bottom + 0.2}] [expr {$p_bottom + 0.2 + $band}]]
set n1_x       [column nand_fb 1]
strap nand_fb  [drains nand_fb]  {*}$n1_low
strap nand_pen [drains nand_pen] {*}$p_low_band
strap nand_pfb [drains nand_pfb] {*}$p_low_band
strap_metal nand_fb 1 [lindex [drains nand_fb] end] {*}$n1_low
rect metal2 [expr {$n1_x - 0.2}] [lindex $n1_low 0] [expr {$n1_x + 0.2}] [lindex $p_low_band 1]
rect metal2 [expr {[column nand_pen 1] - 0.18}] [lindex $p_low_band 0] \
            [expr {$stage2_west + $side_width}] [lindex $p_low_band 1]
via1 [expr {$stage2_west + 0.07}] [expr {[lindex $p_low_band 0] + 0.1}] \
     [expr {$stage2_west + 0.33}] [expr {[lindex $p_low_band 1] - 0.1}]

# ----------------------------------------------------------------------------
# Stage 2
# ----------------------------------------------------------------------------

# Gate ladder
set west_end [expr {$stage2_west + $side_width}]
foreach {name side metal} {stage2_n bottom 0 stage2_n top 1 stage2_p bottom 1 stage2_p top 0} {
    gate_bar $name $side $stage2_west [lindex [pad_extent $name $side] 1] $metal
}
side_bar $stage2_west $west_end [bar_edge stage2_n bottom] [bar_edge stage2_p top] \
    [lindex [pad_row stage2_p top] 0]

# Sources
to_rail stage2_n [sources stage2_n] $rail

# n2 to stage 3
set n2_low [list [expr {$n_bottom + 0.2}] [expr {[device_value stage2_n top] - 0.2}]]
set n2_x   [column stage2_n 1]
strap stage2_n [drains stage2_n] {*}$n2_low
strap stage2_p [drains stage2_p] {*}$p_low_band
strap_metal stage2_n 1 [lindex [drains stage2_n] end] {*}$n2_low
strap_metal stage2_p 1 [lindex [drains stage2_p] end] {*}$p_low_band
rect metal2 [expr {$n2_x - 0.2}] [lindex $n2_low 0] [expr {$n2_x + 0.2}] [lindex $p_low_band 1]

set n2_y [expr {($well_bottom + $p_bottom) / 2.0 - 0.4}]
via2 [expr {$n2_x - 0.14}] [expr {$n2_y - 0.14}] [expr {$n2_x + 0.14}] [expr {$n2_y + 0.14}]
via_stack [expr {$stage3_east + $side_width / 2.0}] $n2_y
rect metal3 [expr {$stage3_east + 0.02}] [expr {$n2_y - 0.2}] [expr {$n2_x + 0.2}] [expr {$n2_y + 0.2}]

# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------

# Tail node
set tail_band [list [expr {$p_bottom + 1.7}] [expr {$p_bottom + 1.7 + $band}]]
strap stage2_p [sources stage2_p] {*}$tail_band
strap tail     [drains tail]      {*}$tail_band
rect metal2 [expr {[column stage2_p 0] - 0.18}] [lindex $tail_band 0] \
            [expr {[column tail [lindex [drains tail] end]] + 0.18}] [lindex $tail_band 1]

# Sources
foreach name $mirror {
    to_rail $name [sources $name] $vdd_rail
}

# pbias
gate_bar tail bottom [expr {$mirror_x0 - $column_half}] [expr {$mirror_end + $column_half}] 1
set pbias_bar [bar_edge tail bottom]
foreach name [lsearch -all -inline $mirror tail_diode*] {
    foreach k [drains $name] {
        set x [column $name $k]
        rect metal1 [expr {$x - $column_half}] $pbias_bar [expr {$x + $column_half}] $p_bottom
    }
}

set pbias_x [expr {round(($mirror_x0 + $mirror_end) * 50) / 100.0}]
set pbias_y [expr {[lindex [pad_row tail bottom] 1] - 0.185}]
via_stack $pbias_x $pbias_y
rect metal3 [expr {$pbias_x - 0.2}] 0 [expr {$pbias_x + 0.2}] [expr {$pbias_y + 0.165}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set en_y [expr {$n_bottom + 1.2}]
set fb_y [expr {$p_bottom + 2.3}]
via_stack [expr {$nand_west + $side_width / 2.0}] $en_y
via_stack [expr {$nand_east + $side_width / 2.0}] $fb_y
rect metal3 0 [expr {$en_y - 0.2}] [expr {$en_end - 0.02}] [expr {$en_y + 0.2}]
rect metal3 0 [expr {$fb_y - 0.2}] [expr {$fb_end - 0.02}] [expr {$fb_y + 0.2}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd   metal1 0                        $vdd_rail            $width                   $height
pin vss   metal1 0                        0                    $width                   $rail
pin en    metal3 0                        [expr {$en_y - 0.2}] 0.4                      [expr {$en_y + 0.2}]
pin fb    metal3 0                        [expr {$fb_y - 0.2}] 0.4                      [expr {$fb_y + 0.2}]
pin tx    metal2 0                        [lindex $tx_low 0]   $spine                   [lindex $tx_high 1]
pin pbias metal3 [expr {$pbias_x - 0.2}] 0                    [expr {$pbias_x + 0.2}] 0.4

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/pill_ring.gds
quit -noprompt
