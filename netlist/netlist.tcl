#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl    cell netlists from the design point, finger by finger
# ============================================================================
# Usage: tclsh netlist/netlist.tcl [sizes/pill_uplink.tcl] [outdir]

set root   [file dirname [file dirname [file normalize [info script]]]]
set sizes  [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/sizes/pill_uplink.tcl"}]
set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/netlist"}]
set design [source $sizes]
source [file join $root layout idac_plan.tcl]

# ----------------------------------------------------------------------------
# Finger strips
# ----------------------------------------------------------------------------
# Every finger is its own instance at the finger width, because the kit's
# models carry width terms. A strip lists the diffusion regions of one row
# and the gates between them, west to east, as the layout draws it. A region
# is {net length gates}: its length runs from gate edge to gate edge or to
# the diffusion end, and its area and full perimeter are split equally among
# the gates it borders, which is how Magic assigns them. A gate is
# {instance gate_net}.

proc fmt {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc instance {name drain gate source body kind w l ad as pd ps} {
    return [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
        $name $drain $gate $source $body $kind [fmt $w] [fmt $l] [fmt $ad] [fmt $as] [fmt $pd] [fmt $ps]]
}

proc strip {spec items} {
    set kind [dict get $spec device]
    set l    [dict get $spec l]
    set w    [expr {double([dict get $spec w]) / [dict get $spec nf]}]
    set lines {}
    for {set k 1} {$k < [llength $items] - 1} {incr k 2} {
        lassign [lindex $items $k] name gate
        set sides {}
        foreach region [list [lindex $items [expr {$k - 1}]] [lindex $items [expr {$k + 1}]]] {
            lassign $region net length shares
            lappend sides $net [expr {$length * $w / $shares}] [expr {2 * ($length + $w) / $shares}]
        }
        lassign $sides drain ad pd source as ps
        if {$drain eq $source} { set as 0 ; set ps 0 }
        lappend lines [instance $name $drain $gate $source [expr {[string match n* $kind] ? "vss" : "vdd"}] \
            $kind $w $l $ad $as $pd $ps]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------------
# Region lengths of layout/pill_ring.tcl. A gate under 0.185 um is spaced as
# if it were 0.19 um long. An apron widens an end source 0.445 um past its
# column with 0.06 um of diffusion beyond, a joint fills 0.36 um between two
# blocks, the stage-2 and stage-3 pull-downs share one vss region, and a
# bare end is one contact column, 0.29 um.

set ring [dict get $design ring]
foreach name [dict keys $ring] { set spec($name) [dict get $ring $name] }

proc inner {name} {
    global spec
    set l [dict get $spec($name) l]
    return [expr {max($l, 0.19) + 0.29 - $l}]
}
proc apron {name} { return [expr {[inner $name] / 2 + 0.505}] }
proc joint {name} { return [expr {[inner $name] + 0.36}] }
proc bare  {name} { return 0.29 }

# Painted rows: a source with two contact strips is 0.34 um wider than a
# column of one, and an end source reaches 0.125 um past its outer strip
proc wide     {name} { return [expr {[inner $name] + 0.34}] }
proc end_wide {name} { return [expr {[inner $name] / 2 + 0.465}] }
proc pitch {name} {
    global spec
    return [expr {max([dict get $spec($name) l], 0.19) + 0.29}]
}
proc blocks {name} {
    global spec
    set nf [dict get $spec($name) nf]
    return [expr {$nf % 2 ? 1 : $nf / 2}]
}
proc span {name} {
    global spec
    return [expr {[dict get $spec($name) nf] * [pitch $name] + ([blocks $name] - 1) * 0.36}]
}

# Fingers of a row of blocks: columns alternate the two nets, a joint between blocks
proc block_row {name gate first second west east} {
    global spec
    set nf    [dict get $spec($name) nf]
    set block [expr {$nf / [blocks $name]}]
    set items [list [list $first {*}$west]]
    for {set k 0} {$k < $nf} {incr k} {
        lappend items [list ${name}_$k $gate]
        set net [expr {($k % $block) % 2 ? $first : $second}]
        if {$k == $nf - 1} {
            lappend items [list $net {*}$east]
        } elseif {($k + 1) % $block == 0} {
            lappend items [list $net [joint $name] 2]
        } else {
            lappend items [list $net [inner $name] 2]
        }
    }
    return $items
}

# ----------------------------------------------------------------------------
# pill_ring
# ----------------------------------------------------------------------------

proc header {name ports} {
    return [list \
        "* ============================================================================" \
        "* $name.spice    generated by netlist/netlist.tcl from the design point" \
        "* ============================================================================" \
        "" ".subckt $name $ports"]
}

proc write_cell {outdir name lines} {
    set file [open [file join $outdir $name.spice] w]
    puts $file [join $lines \n]
    close $file
}

set lines [header pill_ring "vdd vss en fb tx pbias"]

# Stage 1: two units of gates en fb fb en on both rows. The nfet columns
# are vss x n1 x vss, each x the bare diffusion of one series pair, and the
# pfet columns vdd n1 vdd n1 vdd.
foreach name {nand_n nand_p} {
    if {[dict get $spec($name) nf] != 4} { error "$name: drawn as two units, four fingers a device" }
}
lappend lines "* stage 1, NAND2 of en and fb"
set row_n [list [list vss [end_wide nand_n] 1]]
set row_p [list [list vdd [end_wide nand_p] 1]]
foreach unit {0 1} {
    set a [expr {2 * $unit}]
    set b [expr {2 * $unit + 1}]
    set last [expr {$unit == 1}]
    lappend row_n [list nand_en_$a en] [list nand_x_$a [inner nand_n] 2] [list nand_fb_$a fb] [list n1 [inner nand_n] 2] \
        [list nand_fb_$b fb] [list nand_x_$b [inner nand_n] 2] [list nand_en_$b en] \
        [expr {$last ? [list vss [end_wide nand_n] 1] : [list vss [wide nand_n] 2]}]
    lappend row_p [list nand_pen_$a en] [list n1 [inner nand_p] 2] [list nand_pfb_$a fb] [list vdd [inner nand_p] 2] \
        [list nand_pfb_$b fb] [list n1 [inner nand_p] 2] [list nand_pen_$b en] \
        [expr {$last ? [list vdd [end_wide nand_p] 1] : [list vdd [wide nand_p] 2]}]
}
set spec_n [dict replace $spec(nand_n) w [expr {2 * [dict get $spec(nand_n) w]}] nf 8]
set spec_p [dict replace $spec(nand_p) w [expr {2 * [dict get $spec(nand_p) w]}] nf 8]
lappend lines {*}[strip $spec_n $row_n]
lappend lines {*}[strip $spec_p $row_p]

# Stages 2 and 3: painted rows of one diffusion each, sources on even columns
proc painted_row {name gate source drain} {
    global spec
    set nf    [dict get $spec($name) nf]
    set items [list [list $source [end_wide $name] 1]]
    for {set k 0} {$k < $nf} {incr k} {
        lappend items [list ${name}_$k $gate]
        if {$k == $nf - 1} {
            lappend items [list $source [end_wide $name] 1]
        } elseif {$k % 2} {
            lappend items [list $source [wide $name] 2]
        } else {
            lappend items [list $drain [inner $name] 2]
        }
    }
    return $items
}

lappend lines "* stage 2, pull-up starved by the tail"
lappend lines {*}[strip $spec(stage2_n) [painted_row stage2_n n1 vss n2]]
lappend lines {*}[strip $spec(stage2_p) [painted_row stage2_p n1 tail n2]]

# Tail and diode in one diffusion, vss on even columns, diode last
set tail_nf  [dict get $spec(tail) nf]
set diode_nf [dict get $spec(tail_diode) nf]
set mirror_spec [dict replace $spec(tail) w [expr {[dict get $spec(tail) w] + [dict get $spec(tail_diode) w]}] \
    nf [expr {$tail_nf + $diode_nf}]]
set first [expr {$tail_nf % 2}]
set items {}
for {set k 0} {$k < $tail_nf + $diode_nf} {incr k} {
    set column [expr {$k < $tail_nf ? (($k + $first) % 2 ? "tail" : "vdd") : (($k - $tail_nf) % 2 ? "pbias" : "vdd")}]
    lappend items [list $column [expr {$k == 0 ? [bare tail] : [inner tail]}] [expr {$k == 0 ? 1 : 2}]]
    lappend items [expr {$k < $tail_nf ? [list tail_$k pbias] : [list tail_diode_[expr {$k - $tail_nf}] pbias]}]
}
lappend items [list [expr {$diode_nf % 2 ? "pbias" : "vdd"}] [bare tail] 1]
lappend lines {*}[strip $mirror_spec $items]

lappend lines "* stage 3, drives tx and the loop"
lappend lines {*}[strip $spec(stage3_n) [painted_row stage3_n n2 vss tx]]
lappend lines {*}[strip $spec(stage3_p) [painted_row stage3_p n2 vdd tx]]

# Key-on: the steer carries the tail current while en is low, and the
# reservoir holds the tail node for the edges of stage 2
lappend lines "* tail steer and reservoir"
if {[dict get $spec(steer) nf] != 1} { error "steer: drawn as one finger" }
lappend lines {*}[strip $spec(steer) [list [list tail [bare steer] 1] {steer en} [list vss [bare steer] 1]]]
set items [list [list tail [bare reservoir] 1]]
set nf [dict get $spec(reservoir) nf]
for {set k 0} {$k < $nf} {incr k} {
    lappend items [list reservoir_$k vss] [list tail [expr {$k == $nf - 1 ? [bare reservoir] : [inner reservoir]}] [expr {$k == $nf - 1 ? 1 : 2}]]
}
lappend lines {*}[strip $spec(reservoir) $items]
lappend lines ".ends pill_ring"
write_cell $outdir pill_ring $lines

# ----------------------------------------------------------------------------
# pill_idac
# ----------------------------------------------------------------------------
# The units follow the row plan of layout/idac_plan.tcl. A contact column
# is 0.29 um wide: shared between two cells inside a row and whole at a
# row end. Shorted dummies carry the area of their west column only, as
# Magic writes them, and LVS drops them.

set idac   [dict get $design idac]
set unit   [dict get $idac unit]
set switch [dict get $idac switch]
set bits   [dict get $design bits]
set codes  [lmap k [lrange {0 1 2 3 4 5 6 7} 0 [expr {$bits - 1}]] {string cat code$k}]
set lines  [header pill_idac "vdd vss iref [join $codes] iout"]
set rows   [idac_plan::rows $design]
set series [dict get $idac diode series]
set unit_w [dict get $unit w]

proc column_area {column} {
    global series unit_w
    set shares [expr {$column == 0 || $column == $series ? 1 : 2}]
    return [list [expr {0.29 * $unit_w / $shares}] [expr {2 * (0.29 + $unit_w) / $shares}]]
}

set units {}
set count [dict create]
set string 0
foreach row $rows index [lsearch -all $rows *] {
    if {[lindex $row 0] eq "iref"} {
        for {set cell 0} {$cell < $series} {incr cell} {
            set top    [expr {$cell == 0 ? "iref" : "diode${string}_[expr {$cell - 1}]"}]
            set bottom [expr {$cell == $series - 1 ? "vss" : "diode${string}_$cell"}]
            lappend units [list diode${string}_$cell $top $bottom $index $cell]
        }
        incr string
        continue
    }
    for {set cell 0} {$cell < $series} {incr cell} {
        lassign [lrange $row $cell [expr {$cell + 1}]] west east
        set group [idac_plan::group $row $cell]
        set n [expr {[dict exists $count $group] ? [dict get $count $group] : 0}]
        dict set count $group [expr {$n + 1}]
        lappend units [list [expr {$group eq "dummy" ? "dummy_$n" : "unit_${group}_$n"}] $west $east $index $cell]
    }
}

lappend lines "* reference diode strings and units, row by row"
foreach entry $units {
    lassign $entry name west east index cell
    lassign [column_area $cell] aw pw
    lassign [column_area [expr {$cell + 1}]] ae pe
    if {$west eq "vss" && $east eq "vss"} { set ae 0 ; set pe 0 }
    lappend lines [instance $name $west iref $east vss [dict get $unit device] $unit_w [dict get $unit l] $aw $ae $pw $pe]
}

# Switches, one finger each with its own diffusion
set groups [list base]
for {set bit 0} {$bit < $bits} {incr bit} { lappend groups $bit }
lappend lines "* switches"
foreach group $groups {
    set gate [expr {$group eq "base" ? "vdd" : "code$group"}]
    set w    [dict get $switch w $group]
    set area      [expr {0.29 * $w}]
    set perimeter [expr {2 * (0.29 + $w)}]
    lappend lines [instance switch_$group iout $gate drain_$group vss [dict get $switch device] \
        $w [dict get $switch l] $area $area $perimeter $perimeter]
}
lappend lines ".ends pill_idac"
write_cell $outdir pill_idac $lines

# ----------------------------------------------------------------------------
# pill_uplink
# ----------------------------------------------------------------------------
set lines [header pill_uplink "vdd vss en [join $codes] iref tx fb"]
lappend lines "xring vdd vss en fb tx pbias pill_ring"
lappend lines "xidac vdd vss iref [join $codes] pbias pill_idac"
lappend lines ".ends pill_uplink"
write_cell $outdir pill_uplink $lines

# ----------------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------------
set file [open [file join $outdir design.inc] w]
puts $file "* ============================================================================"
puts $file "* design.inc    generated by netlist/netlist.tcl from the design point"
puts $file "* ============================================================================"
puts $file ".param iref=[dict get $design iref_ua]u"
puts $file ".param lsb=[dict get $design lsb_ua]u"
close $file
