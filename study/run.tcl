#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    runs a study deck at the specification's corners
# ============================================================================
# Usage: tclsh study/run.tcl DECK CORNER ...
#
# A deck names its netlists and the figures it must print in two comment
# lines, "* netlist: extracted" (the cells that signoff extract wrote) or
# "* netlist: schematic" (the committed netlists), and
# "* figures: NAME ...". Each corner runs in build/study/DECK/CORNER with
# one ngspice thread, beside copies of the corner header, the cells, the
# loop model and the bench parameters. A run that fails, prints an error or
# leaves a figure out fails the study.

namespace eval study {}

# ----------------------------------------------------------------------------
# Corners of the limits file
# ----------------------------------------------------------------------------

proc study::corners {path} {
    if {![file readable $path]} { error "$path: no such limits file" }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set corners [dict create]
    set current {}
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> table]} {
            if {$current ne ""} { study::add_corner corners $current $path }
            set current [expr {$table eq "corner" ? [dict create] : ""}]
            set inside [expr {$table eq "corner"}]
            continue
        }
        if {![info exists inside] || !$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} { error "$path: unread corner line '$line'" }
        dict set current $key [string trim $value \"]
    }
    if {$current ne ""} { study::add_corner corners $current $path }
    if {[dict size $corners] == 0} { error "$path: no corners" }
    return $corners
}

proc study::add_corner {var corner path} {
    upvar $var corners
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} { error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'" }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} { error "$path: corner [dict get $corner name] has process '[dict get $corner process]'" }
    dict set corners [dict get $corner name] $corner
}

# ----------------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------------

proc study::deck_settings {path} {
    if {![file readable $path]} { error "$path: no such deck" }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^\* netlist: (extracted|schematic)\s*$} $text -> netlist]} { error "$path: no netlist line" }
    if {![regexp -line {^\* figures: (.+)$} $text -> figures]} { error "$path: no figures line" }
    return [dict create netlist $netlist figures [regexp -all -inline {\S+} $figures]]
}

# Figures printed as "name = number"; an error line or a missing or
# unreadable figure fails
proc study::figures {log wanted} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y} $line]} { error "ngspice: [string trim $line]" }
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "figure $name reads '$value'" }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} { error "figure $name was not printed" }
    }
    return [dict filter $found key {*}$wanted]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc study::prepare {root deck corner netlist} {
    set folder [file join $root build study [file rootname [file tail $deck]] [dict get $corner name]]
    set source [expr {$netlist eq "extracted" ? [file join $root build extracted] : [file join $root netlist]}]
    study::stage $root $folder $deck $corner $source
    return $folder
}

# Run folder of one corner: header, cells of SOURCE, loop, parameters, deck
proc study::stage {root folder deck corner source} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    file delete -force $folder
    file mkdir $folder
    set header [open [file join $folder header.spice] w]
    puts $header "* [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    puts $header ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    puts $header ".temp [dict get $corner temp]"
    puts $header ".param vdd=[dict get $corner vdd]"
    close $header
    set out [open [file join $folder cells.spice] w]
    foreach cell {pill_ring pill_idac pill_uplink} {
        set path [file join $source $cell.spice]
        if {![file readable $path]} { close $out ; error "$path: no such netlist" }
        set in [open $path]
        puts $out [read $in]
        close $in
    }
    close $out
    file copy [file join $root benches loop.inc] [file join $root netlist design.inc] $folder
    file copy $deck [file join $folder deck.sp]
}

# One ngspice run in FOLDER with one thread, in the background. WRAPPER,
# such as taskset, goes before ngspice. The run leaves run.log and status.
proc study::launch {folder {wrapper {}}} {
    file delete -force [file join $folder status]
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 $wrapper ngspice -b deck.sp >run.log 2>&1; echo \$? >status" &
}

proc study::finished {folder} {
    set status [file join $folder status]
    return [expr {[file exists $status] && [file size $status] > 0}]
}

# Log of a finished run; a run that ngspice failed fails
proc study::log {folder} {
    set file [open [file join $folder status]]
    set status [string trim [read $file]]
    close $file
    if {$status ne "0"} { error "ngspice exited with $status (see $folder/run.log)" }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    return $log
}

proc study::run {root deck names} {
    set settings [study::deck_settings $deck]
    set corners  [study::corners [file join $root signoff pill_uplink.limits.toml]]
    set folders {}
    foreach name $names {
        if {![dict exists $corners $name]} { error "no corner $name in the specification" }
        lappend folders $name [study::prepare $root $deck [dict get $corners $name] [dict get $settings netlist]]
    }

    # As many runs as cores
    set slots [expr {max(1, [exec nproc])}]
    set pending $folders
    set running 0
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $slots && [llength $pending] > 0} {
            set pending [lassign $pending name folder]
            study::launch $folder
            incr running
        }
        after 500
        set running 0
        foreach {name folder} $folders {
            if {[lsearch -exact $pending $folder] < 0 && ![study::finished $folder]} { incr running }
        }
    }

    set table [dict create]
    foreach {name folder} $folders {
        if {[catch {study::log $folder} log]} { error "$name: $log" }
        if {[catch {study::figures $log [dict get $settings figures]} figures]} { error "$name: $figures" }
        dict set table $name $figures
    }
    return $table
}

proc study::print {table} {
    set names [dict keys [dict get $table [lindex [dict keys $table] 0]]]
    set widths [lmap name $names {expr {max(14, [string length $name] + 2)}}]
    puts [format "%-10s %s" corner [join [lmap name $names width $widths {format %${width}s $name}] ""]]
    dict for {corner figures} $table {
        puts [format "%-10s %s" $corner [join [lmap name $names width $widths {format %${width}s [dict get $figures $name]}] ""]]
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh study/run.tcl DECK CORNER ..."
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {study::run $root [file normalize [lindex $argv 0]] [lrange $argv 1 end]} table]} {
        puts stderr "study: $table"
        exit 1
    }
    study::print $table
}
