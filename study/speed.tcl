#!/usr/bin/env tclsh
# ============================================================================
# speed.tcl    simulation time of two extracted netlists
# ============================================================================
# Usage: tclsh study/speed.tcl BEFORE AFTER [CORE CORE]
#
# BEFORE and AFTER each hold the three extracted cells. Both run the same
# code 63 transient at ss_cold, each on one core with one thread, at the
# same time, in three rounds, and the table sets their wiring beside the
# mean of their runs. The wiring figures are those of pill_uplink, the flat
# cell that the deck simulates. Then each side runs its own commit's code
# 63 tune transient at ss_cold, paired the same way: BEFORE lies in
# build/extracted of a tree of the base commit, whose benches/tune.sp is
# run with the code 0 pass left out, and AFTER runs the tune_high bench of
# this tree (study/speed_bench.sp).

namespace eval speed {}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib brelo parasitics.tcl]

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

# SPICE number with an optional scale suffix
proc speed::value {text} {
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $number $text -> mantissa suffix]} { error "'$text' is no number" }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    # scan, because expr reads a leading 0 as octal
    return [expr {[scan $mantissa %f] * $scale}]
}

proc speed::net {node} {
    return [regsub {__.*$} $node ""]
}

# Resistors as {name first second ohms} and device terminals as node lists
proc speed::netlist {path} {
    set lines [split [brelo::text $path netlist] \n]

    set resistors {}
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            r* {
                lassign $fields name first second text
                if {[llength $fields] < 4} { error "$path line $number: resistor $name has fewer than four fields" }
                if {[catch {speed::value $text} ohms] || $ohms <= 0} { error "$path line $number: resistor $name has value '$text'" }
                if {[speed::net $first] ne [speed::net $second]} {
                    error "$path line $number: resistor $name joins nets [speed::net $first] and [speed::net $second]"
                }
                lappend resistors [list $name $first $second $ohms]
            }
            x* {
                if {[llength $fields] < 6} { error "$path line $number: device [lindex $fields 0] has fewer than four terminals and a model" }
                lappend devices [lrange $fields 1 4]
            }
        }
    }
    return [dict create resistors $resistors devices $devices]
}

proc speed::count {path} {
    set counts [dict create]
    foreach resistor [dict get [speed::netlist $path] resistors] {
        dict incr counts [speed::net [lindex $resistor 1]]
    }
    if {[dict size $counts] == 0} { error "$path: no resistor" }
    return $counts
}

# ----------------------------------------------------------------------------
# Port to terminal resistance
# ----------------------------------------------------------------------------
# The conductance matrix is symmetric and positive definite once the port is
# ground, so it is factored as L D L' without pivoting, least connected node
# first to keep the fill small. The resistance to node t is then y' D^-1 y
# with L y = e_t.

proc speed::resistance {path net {roles {d g s b}}} {
    set netlist [speed::netlist $path]

    set terminals {}
    foreach nodes [dict get $netlist devices] {
        foreach node $nodes role {d g s b} {
            if {$role in $roles && [speed::net $node] eq $net} { lappend terminals $node }
        }
    }

    # Matrix with the port as ground
    set found [expr {$net in $terminals}]
    array set diagonal {}
    array set links {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor name first second ohms
        if {[speed::net $first] ne $net || $first eq $second} continue
        set conductance [expr {1.0 / $ohms}]
        foreach {node other} [list $first $second $second $first] {
            if {$node eq $net} { set found 1 ; continue }
            if {![info exists diagonal($node)]} { set diagonal($node) 0.0 ; set links($node) {} }
            set diagonal($node) [expr {$diagonal($node) + $conductance}]
            if {$other eq $net} continue
            set old [expr {[dict exists $links($node) $other] ? [dict get $links($node) $other] : 0.0}]
            dict set links($node) $other [expr {$old - $conductance}]
        }
    }
    if {!$found} { error "$path: no port node $net" }
    if {[llength $terminals] == 0} { error "$path: no device terminal on net $net of role [join $roles {, }]" }
    foreach node $terminals {
        if {$node ne $net && ![info exists diagonal($node)]} { set diagonal($node) 0.0 ; set links($node) {} }
    }

    # Factor
    try {
        set factors [brelo::parasitics::eliminate [array get diagonal] [array get links] {}]
    } trap {BRELO ISOLATED} {message options} {
        error "$path: node [lindex [dict get $options -errorcode] end] of net $net is not connected to the port"
    }
    set order  [dict get $factors order]
    set pivots [dict get $factors pivots]
    set lower  [dict get $factors lower]

    # Solve for each terminal node
    set distance($net) 0.0
    foreach target [lsort -unique $terminals] {
        if {$target eq $net} continue
        set y [dict create $target 1.0]
        set sum 0.0
        foreach node [lrange $order [lsearch -exact $order $target] end] {
            if {![dict exists $y $node]} continue
            set value [dict get $y $node]
            set sum [expr {$sum + $value * $value / [dict get $pivots $node]}]
            dict for {other factor} [dict get $lower $node] {
                set old [expr {[dict exists $y $other] ? [dict get $y $other] : 0.0}]
                dict set y $other [expr {$old - $factor * $value}]
            }
        }
        set distance($target) $sum
    }

    set worst 0.0
    set total 0.0
    foreach node $terminals {
        set worst [expr {max($worst, $distance($node))}]
        set total [expr {$total + $distance($node)}]
    }
    return [dict create worst $worst mean [expr {$total / [llength $terminals]}] terminals [llength $terminals]]
}

# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

proc speed::timing {log} {
    set patterns {
        cpu      {cpu_s}
        analysis {Transient analysis time}
        load     {Matrix load time}
        factor   {Matrix factor time}
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        f_mhz    {f_(?:high_)?mhz}
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y} $line]} { error "ngspice: [string trim $line]" }
        dict for {name label} $patterns {
            if {[regexp "^\\s*$label\\s*=(.*)\$" $line -> value]} { dict set found $name [string trim $value] }
        }
    }
    set timing [dict create]
    foreach name [dict keys $patterns] {
        if {![dict exists $found $name]} { error "$name was not printed" }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$name reads '$value'"
        }
        dict set timing $name $value
    }
    return $timing
}

# ----------------------------------------------------------------------------
# Tune deck of the base commit
# ----------------------------------------------------------------------------
# The code 63 transient of the base commit's own tune bench: its deck as
# the sign-off ran it, with the header and cells before it, the code 0
# pass left out and ngspice's resource report after it. Each edit must
# find its line once, or the deck is not the one this was written for.

proc speed::base_deck {tune path} {
    set text [brelo::text $tune "tune bench"]
    set edits [list \
        {set pass = 0} {set pass = 1} \
        {echo "f_low_mhz = $f_low"} {} \
        {.endc} "rusage all\n.endc"]
    set lines [split $text \n]
    foreach {old new} $edits {
        set at [lsearch -all -exact $lines $old]
        if {[llength $at] != 1} { error "$tune: [llength $at] lines read '$old', not one" }
        set lines [lreplace $lines $at $at {*}[expr {$new eq "" ? {} : [list $new]}]]
    }
    set out [open $path w]
    puts $out [join [list ".include header.spice" ".include cells.spice" {*}$lines] \n]
    close $out
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc speed::figures {source} {
    set path [file join $source pill_uplink.spice]
    set figures [dict create counts [speed::count $path]]
    dict set figures devices [llength [dict get [speed::netlist $path] devices]]
    foreach net {vss vdd} {
        dict set figures $net supply [speed::resistance $path $net {d s}]
        dict set figures $net body [speed::resistance $path $net b]
    }
    return $figures
}

# Log of one run, once it has finished
proc speed::finish {folder} {
    while {![brelo::ngspice::finished $folder]} { after 500 }
    set log [brelo::ngspice::log $folder]
    if {[catch {speed::timing $log} timing]} { error "$timing, see [file join $folder run.log]" }
    return $timing
}

# Timings {before RUNS after RUNS} of DECKS {before DECK after DECK} on
# SOURCES {before CELLS after CELLS}. Both sides run at once, one on each
# core, so that the load of the machine weighs on both alike, in three
# rounds that swap the cores. The factor time of one netlist was seen to
# move by a factor of 2 between runs with the same time points.
proc speed::rounds {root name decks corner sources first second} {
    set timings [dict create before {} after {}]
    foreach round {1 2 3} cores [list [list $first $second] [list $second $first] [list $first $second]] {
        foreach side {before after} core $cores {
            set folder [file join $root build study speed ${name}_${side}_$round]
            study::stage $root $folder [dict get $decks $side] $corner [dict get $sources $side]
            brelo::ngspice::launch $folder "taskset -c $core /usr/bin/time -f 'cpu_s = %U'"
        }
        foreach side {before after} {
            set folder [file join $root build study speed ${name}_${side}_$round]
            if {[catch {speed::finish $folder} timing]} { error "$name $side, round $round: $timing" }
            dict lappend timings $side $timing
        }
    }
    return $timings
}

# Mean of the rounds, item by item
proc speed::mean {timings} {
    set mean [dict create]
    foreach name [dict keys [lindex $timings 0]] {
        set total 0.0
        foreach timing $timings { set total [expr {$total + [dict get $timing $name]}] }
        dict set mean $name [expr {$total / [llength $timings]}]
    }
    return $mean
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Nets of 10 resistors or more in either netlist, most resistors after first
proc speed::nets {before after} {
    set nets {}
    foreach net [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        set old [expr {[dict exists $before $net] ? [dict get $before $net] : 0}]
        set new [expr {[dict exists $after $net] ? [dict get $after $net] : 0}]
        if {max($old, $new) >= 10} { lappend nets [list $net $new] }
    }
    return [lmap pair [lsort -integer -decreasing -index 1 $nets] {lindex $pair 0}]
}

proc speed::print {before after} {
    set rows {}
    set old [dict get $before counts]
    set new [dict get $after counts]
    foreach net [speed::nets $old $new] {
        lappend rows "resistors $net" \
            [expr {[dict exists $old $net] ? [dict get $old $net] : 0}] \
            [expr {[dict exists $new $net] ? [dict get $new $net] : 0}]
    }
    lappend rows "resistors total" \
        [tcl::mathop::+ {*}[dict values $old]] [tcl::mathop::+ {*}[dict values $new]]
    lappend rows devices [dict get $before devices] [dict get $after devices]
    foreach net {vss vdd} {
        foreach {role words} {supply "source and drain" body body} {
            foreach figure {worst mean} {
                lappend rows "$net $words $figure ohm" \
                    [format %.2f [dict get $before $net $role $figure]] [format %.2f [dict get $after $net $role $figure]]
            }
        }
    }
    foreach {name label format} {
        cpu       "ngspice cpu s, mean"  %.2f
        cpu_least "ngspice cpu s, least" %.2f
        cpu_most  "ngspice cpu s, most"  %.2f
        analysis "analysis s"  %.2f
        load     "load s"      %.2f
        factor   "factor s"    %.2f
        accepted "accepted"    %.0f
        rejected "rejected"    %.0f
        f_mhz    "f_mhz"       %.2f
    } {
        lappend rows $label \
            [format $format [dict get $before timing $name]] [format $format [dict get $after timing $name]]
    }
    if {[dict exists $before bench] && [dict exists $after bench]} {
        foreach {name label format} {
            cpu      "tune cpu s, mean" %.2f
            analysis "tune analysis s"  %.2f
            accepted "tune accepted"    %.0f
            f_mhz    "tune f_mhz"       %.3f
        } {
            lappend rows $label \
                [format $format [dict get $before bench $name]] [format $format [dict get $after bench $name]]
        }
    }

    set width 20
    foreach {item old_value new_value} $rows {
        set width [expr {max($width, [string length $item] + 2)}]
    }
    puts [format "%-${width}s %14s %14s" item before after]
    foreach {item old_value new_value} $rows {
        puts [format "%-${width}s %14s %14s" $item $old_value $new_value]
    }
    puts [format "cpu ratio, before over after: frozen deck %.2f" \
        [expr {[dict get $before timing cpu] / [dict get $after timing cpu]}]]
    if {[dict exists $before bench] && [dict exists $after bench]} {
        puts [format "cpu ratio, before over after: each commit's own code 63 tune transient %.2f" \
            [expr {[dict get $before bench cpu] / [dict get $after bench cpu]}]]
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2 && [llength $argv] != 4} {
        puts stderr "usage: tclsh study/speed.tcl BEFORE AFTER \[CORE CORE\]"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root study run.tcl]
    lassign $argv before_source after_source first second
    if {$first eq ""} { lassign {0 1} first second }

    set status [catch {
        set corners [study::corners [file join $root signoff pill_uplink.limits.toml]]
        if {![dict exists $corners ss_cold]} { error "no corner ss_cold in the specification" }
        set sources [dict create before [file normalize $before_source] after [file normalize $after_source]]
        set results [dict create]
        dict for {side source} $sources {
            if {[catch {speed::figures $source} figures]} { error "$side: $figures" }
            dict set results $side $figures
        }
        set frozen [file join $root study speed.sp]
        set timings [speed::rounds $root frozen [dict create before $frozen after $frozen] \
            [dict get $corners ss_cold] $sources $first $second]
        foreach side {before after} {
            set runs [dict get $timings $side]
            set timing [speed::mean $runs]
            set cpu [lmap run $runs {dict get $run cpu}]
            dict set timing cpu_least [tcl::mathfunc::min {*}$cpu]
            dict set timing cpu_most [tcl::mathfunc::max {*}$cpu]
            dict set results $side timing $timing
        }

        # Each commit's own code 63 tune transient at ss_cold, paired the
        # same way: the base commit's bench beside its extraction, which
        # BEFORE holds, and the tune_high bench of this tree
        set base [file dirname [file dirname [dict get $sources before]]]
        set decks [dict create \
            before [speed::base_deck [file join $base benches tune.sp] [file join $base benches speed_tune.sp]] \
            after  [file join $root study speed_bench.sp]]
        set benches [speed::rounds $root tune $decks [dict get $corners ss_cold] $sources $first $second]
        foreach side {before after} {
            dict set results $side bench [speed::mean [dict get $benches $side]]
        }
    } message]
    if {$status} {
        puts stderr "speed: [lindex [split $message \n] 0]"
        exit 1
    }
    speed::print [dict get $results before] [dict get $results after]
}
