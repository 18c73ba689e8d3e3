#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    runs a study deck at the specification's corners
# ============================================================================
# Usage: tclsh study/run.tcl [-core N] DECK CORNER ...
#
# A deck names its netlists and the figures it must print in two comment
# lines, "* netlist: extracted" (the cells that signoff extract wrote) or
# "* netlist: schematic" (the committed netlists), and
# "* figures: NAME ...". Each corner runs in build/study/DECK/CORNER beside
# the start-up file benches/spiceinit, the corner header, the cells, the
# loop model and the bench parameters. The header is written as the
# sign-off writes it. A run that fails, prints an error, runs without the
# kit's compatibility mode or leaves a figure out fails the study. With
# -core, the runs go one after another on that core and print their CPU
# and wall seconds as cpu_s and wall_s.
#
# A deck with the line "* samples: N" runs N mismatched parts at each
# corner, each in its own run as the sign-off runs a sample: the kit's
# mismatch section and seed K for part K, in build/study/DECK/CORNER/K.
# Each figure F is then given as its mean F, its sample sigma F_sigma and
# its least and greatest F_least and F_greatest, beside the count samples.

namespace eval study {}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib brelo kit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib brelo ngspice.tcl]

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
# Whole files are read by brelo::text of the brelo package.

# Entries of every [TABLE] and [[TABLE]] of the TOML file at PATH, each a
# dict of its key = value lines with the quotes trimmed from the values.
# A line of such a table that is no key = value fails.
proc study::tables {path table what} {
    set entries {}
    set inside 0
    foreach line [split [brelo::text $path $what] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$inside} { lappend entries $entry }
            set inside [expr {$name eq $table}]
            set entry [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} { error "$path: unread $table line '$line'" }
        dict set entry $key [string trim $value \"]
    }
    if {$inside} { lappend entries $entry }
    return $entries
}

# ----------------------------------------------------------------------------
# Corners of the limits file
# ----------------------------------------------------------------------------

proc study::corners {path} {
    set corners [dict create]
    foreach corner [study::tables $path corner "limits file"] { study::add_corner corners $corner $path }
    if {[dict size $corners] == 0} { error "$path: no corners" }
    return $corners
}

proc study::add_corner {var corner path} {
    upvar $var corners
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
    }
    set name [dict get $corner name]
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} { error "$path: corner $name has $key '[dict get $corner $key]'" }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} { error "$path: corner $name has process '[dict get $corner process]'" }

    # The kit moves its resistors and capacitors together
    foreach key {res cap} {
        if {![dict exists $corner $key]} { dict set corner $key typ }
        if {[dict get $corner $key] ni {typ low high}} { error "$path: corner $name has $key '[dict get $corner $key]'" }
    }
    if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
        error "$path: corner $name sets one of res and cap alone"
    }
    dict set corners $name $corner
}

# ----------------------------------------------------------------------------
# Corner header and start-up
# ----------------------------------------------------------------------------

# Simulator options of the sign-off configuration, from its [spice] table
proc study::options {path} {
    set inside 0
    set options ""
    foreach line [split [brelo::text $path configuration] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            set inside [expr {$table eq "spice"}]
            continue
        }
        if {!$inside || ![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$key ne "options"} continue
        if {![regexp {^"([^"]*)"$} $value -> options]} { error "$path: unread spice options '$value'" }
    }
    return $options
}

# Cards of one section of the kit's combined library, whole paths, the
# sections that it calls written out
proc study::section {library name} {
    set cards {}
    foreach line [brelo::kit::section $library $name] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[study::section [file join [file dirname $library] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join [file dirname $library] [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend cards [string trimright $line]
        }
    }
    return $cards
}

# Models, options, temperature and supply of a corner, as the sign-off
# writes them. The kit pairs its passive corners with typical transistors
# only, so they are swapped into the process section. With a SEED, the
# header is that of one mismatched part: the process section with the
# kit's mismatch switch on, and that seed.
proc study::header {corner options {seed {}}} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} { error "seed '$seed' is no whole number from 1" }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set section [dict get $corner process][expr {$seed eq "" ? "" : "_mm"}]
    set cards [study::section $library $section]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ"} {
        set text [join $cards \n]
        if {[string first res_nom $text] < 0} { error "$library: section $section names no passive corner" }
        set cards [split [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text] \n]
    }
    set passive [expr {$res eq "typ" ? "" : ", res $res, cap $cap"}]
    set part [expr {$seed eq "" ? "" : ", part $seed"}]
    set lines [list "* [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C$passive$part"]
    lappend lines {*}$cards
    lappend lines [string trimright ".option seed=[expr {$seed eq "" ? 1 : $seed}] $options"] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------------

proc study::deck_settings {path} {
    set text [brelo::text $path deck]
    if {![regexp -line {^\* netlist: (extracted|schematic)\s*$} $text -> netlist]} { error "$path: no netlist line" }
    if {![regexp -line {^\* figures: (.+)$} $text -> figures]} { error "$path: no figures line" }
    set samples 0
    if {[regexp -line {^\* samples:(.*)$} $text -> count]} {
        set samples [string trim $count]
        if {![string is integer -strict $samples] || $samples < 2} { error "$path: samples '$samples' is no count from 2" }
    }
    return [dict create netlist $netlist figures [regexp -all -inline {\S+} $figures] samples $samples]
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

# Run folders of one corner: one, or one a mismatched part
proc study::prepare {root deck corner netlist {samples 0}} {
    set folder [file join $root build study [file rootname [file tail $deck]] [dict get $corner name]]
    set source [expr {$netlist eq "extracted" ? [file join $root build extracted] : [file join $root netlist]}]
    if {$samples == 0} {
        study::stage $root $folder $deck $corner $source
        return [list $folder]
    }
    file delete -force $folder
    set folders {}
    for {set part 1} {$part <= $samples} {incr part} {
        study::stage $root [file join $folder $part] $deck $corner $source $part
        lappend folders [file join $folder $part]
    }
    return $folders
}

# The cells of SOURCE in one file, ring and IDAC ahead of the top
proc study::cells {source path} {
    set out [open $path w]
    foreach cell {pill_ring pill_idac pill_uplink} {
        set file [file join $source $cell.spice]
        if {![file readable $file]} { close $out ; error "$file: no such netlist" }
        set in [open $file]
        puts $out [read $in]
        close $in
    }
    close $out
}

# Run folder of one corner: start-up, header, cells of SOURCE, loop,
# parameters, deck
proc study::stage {root folder deck corner source {seed {}}} {
    set text [study::header $corner [study::options [file join $root signoff pill_uplink.toml]] $seed]
    file delete -force $folder
    file mkdir $folder
    brelo::ngspice::startup $root $folder
    set header [open [file join $folder header.spice] w]
    puts -nonewline $header $text
    close $header
    study::cells $source [file join $folder cells.spice]
    file copy [file join $root benches loop.inc] [file join $root netlist design.inc] $folder

    # Other relative includes keep pointing where the deck lies
    set staged {header.spice cells.spice loop.inc design.inc}
    set file [open $deck]
    set lines [split [read $file] \n]
    close $file
    set out [open [file join $folder deck.sp] w]
    foreach line $lines {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && $name ni $staged && [file pathtype $name] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $deck] $name]]"
        }
        puts $out $line
    }
    close $out
}

# Mean, sample sigma, least and greatest of each figure over the parts
proc study::spread {parts wanted} {
    if {[llength $parts] < 2} { error "[llength $parts] part(s), a spread needs 2" }
    set table [dict create samples [llength $parts]]
    foreach name $wanted {
        set values [lmap part $parts {
            if {![dict exists $part $name]} { error "a part has no figure $name" }
            dict get $part $name
        }]
        set count [llength $values]
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares 0.0
        foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
        dict set table $name $mean
        dict set table ${name}_sigma [expr {sqrt($squares / ($count - 1))}]
        dict set table ${name}_least [tcl::mathfunc::min {*}$values]
        dict set table ${name}_greatest [tcl::mathfunc::max {*}$values]
    }
    return $table
}

proc study::run {root deck names {core {}}} {
    set settings [study::deck_settings $deck]
    set wrapper {}
    set slots [brelo::ngspice::cores]
    if {$core ne ""} {
        if {![string is integer -strict $core] || $core < 0} { error "core '$core' is no core number" }
        set wrapper "taskset -c $core /usr/bin/time -f 'cpu_s = %U\nwall_s = %e'"
        set slots 1
        dict lappend settings figures cpu_s wall_s
    }
    set corners  [study::corners [file join $root signoff pill_uplink.limits.toml]]
    set samples [dict get $settings samples]
    set folders {}
    set parts [dict create]
    foreach name $names {
        if {![dict exists $corners $name]} { error "no corner $name in the specification" }
        set staged [study::prepare $root $deck [dict get $corners $name] [dict get $settings netlist] $samples]
        dict set parts $name $staged
        foreach folder $staged { lappend folders $name $folder }
    }

    # As many runs as cores, or one at a time on the given core
    brelo::ngspice::batch [lmap {name folder} $folders {set folder}] $slots $wrapper

    set table [dict create]
    dict for {name staged} $parts {
        set rows {}
        foreach folder $staged {
            set where [expr {$samples == 0 ? $name : "$name, part [file tail $folder]"}]
            if {[catch {brelo::ngspice::log $folder} log]} { error "$where: $log" }
            if {[catch {study::figures $log [dict get $settings figures]} figures]} { error "$where: $figures" }
            lappend rows $figures
        }
        if {$samples == 0} {
            dict set table $name [lindex $rows 0]
        } else {
            dict set table $name [study::spread $rows [dict get $settings figures]]
        }
    }
    return $table
}

# A figure to the 6 significant digits that ngspice's echo prints
proc study::shown {value} {
    if {[string is integer -strict $value] || ![string is double -strict $value]} { return $value }
    return [format %.6g $value]
}

proc study::print {table} {
    set names [dict keys [dict get $table [lindex [dict keys $table] 0]]]
    set widths [lmap name $names {expr {max(14, [string length $name] + 2)}}]
    puts [format "%-10s %s" corner [join [lmap name $names width $widths {format %${width}s $name}] ""]]
    dict for {corner figures} $table {
        puts [format "%-10s %s" $corner [join [lmap name $names width $widths {
            format %${width}s [study::shown [dict get $figures $name]]
        }] ""]]
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set core {}
    if {[lindex $argv 0] eq "-core"} {
        set core [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh study/run.tcl \[-core N\] DECK CORNER ..."
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {study::run $root [file normalize [lindex $argv 0]] [lrange $argv 1 end] $core} table]} {
        puts stderr "study: $table"
        exit 1
    }
    study::print $table
}
