#!/usr/bin/env tclsh
# ============================================================================
# char_speed.tcl    brelo char against one library load a sweep
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

namespace eval char_speed {}

# Tables of a char output folder, relative to it
proc char_speed::tables {folder} {
    set paths [concat [glob -nocomplain -directory $folder */*.tsv] [glob -nocomplain -directory $folder *.tsv]]
    return [lsort [lmap path $paths {string range $path [string length $folder]+1 end}]]
}

# Tables that one folder lacks or whose values disagree. A first folder
# without tables fails.
proc char_speed::differing {a b} {
    set tables [char_speed::tables $a]
    if {[llength $tables] == 0} { error "$a: no tables" }
    set differ {}
    foreach table [lsort -unique [concat $tables [char_speed::tables $b]]] {
        set first [file join $a $table]
        set second [file join $b $table]
        if {![file exists $first] || ![file exists $second] || ![char_speed::agree $first $second]} {
            lappend differ $table
        }
    }
    return $differ
}

# Two tables agree when their lines pair up, words that are no numbers are
# the same, and numbers lie within 10 ppm of the larger. Runs of one deck
# in a larger or smaller netlist converge to slightly other points, so the
# last digits may differ. A drain current, in the column id, also agrees
# within 1e-18 A, where an off finger reads noise about zero.
proc char_speed::agree {first second} {
    set lines [split [brelo::text $first table] \n]
    set others [split [brelo::text $second table] \n]
    if {[llength $lines] != [llength $others]} { return 0 }
    set columns {}
    foreach line $lines other $others {
        if {[string match "#*" $line] || [string match "#*" $other]} {
            if {$line ne $other} { return 0 }
            continue
        }
        set words [split $line \t]
        set values [split $other \t]
        if {[llength $words] != [llength $values]} { return 0 }
        if {$columns eq ""} {
            if {$words ne $values} { return 0 }
            set columns $words
            continue
        }
        foreach word $words value $values column $columns {
            if {[string is double -strict $word] && [string is double -strict $value]} {
                set floor [expr {$column eq "id" ? 1e-18 : 0}]
                if {abs($word - $value) > max(1e-5 * max(abs($word), abs($value)), $floor)} { return 0 }
            } elseif {$word ne $value} {
                return 0
            }
        }
    }
    return 1
}


if {[info script] ne $::argv0} return

set cores   [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set devices {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_03v3_nvt}
set vdd     {1.05 1.2 1.4}
set folder  [file join $root build char_speed]
file delete -force $folder

# ----------------------------------------------------------------------------
# brelo char as typed
# ----------------------------------------------------------------------------

set start [clock milliseconds]
exec tclsh [file join $root bin brelo] char -dev $devices -vdd $vdd -cores $cores -out [file join $folder typed] >@ stdout 2>@ stderr
set typed [expr {([clock milliseconds] - $start) / 1000.0}]

# ----------------------------------------------------------------------------
# One library load a sweep
# ----------------------------------------------------------------------------
# A sweep is one device at one temperature over the shared bias grid, with
# its own deck and ngspice process; the mismatch run is the same as above.
# Each gives the whole table of its device and corner, so the tables must
# come out the same.

set start [clock milliseconds]
set options [dict create dev $devices vdd $vdd temp {} target {} cores $cores seed 1 out [file join $folder split]]
set plan [brelo::char::plan $options]
set parts {}
set folders {}
dict for {process runs} [dict get $plan runs] {
    foreach run $runs {
        dict for {name device} [dict get $plan devices] {
            set part [dict replace $plan devices [dict create $name $device] runs [dict create $process [list $run]]]
            set sweeps [brelo::char::sweeps $part $process]
            set run_folder [file join $folder split run [format %s_%s_%s $process [lindex $run 0] $name]]
            brelo::ngspice::stage $run_folder [brelo::char::deck $part $process $sweeps]
            lappend parts [list $part $process $sweeps $run_folder]
            lappend folders $run_folder
        }
    }
}
set mismatch [file join $folder split run mismatch]
set sizes [brelo::mismatch::plan [dict get $plan devices]]
brelo::ngspice::stage $mismatch [brelo::mismatch::deck $sizes 1 [dict get $plan mismatch_vdd]]
brelo::ngspice::run [list $mismatch {*}$folders] $cores

foreach entry $parts {
    lassign $entry part process sweeps run_folder
    brelo::char::write $part $process [brelo::char::collect $part $process $sweeps $run_folder]
}
brelo::mismatch::write [file join $folder split mismatch.tsv] \
    [brelo::mismatch::collect $sizes $mismatch 1 [dict get $plan mismatch_vdd]]
set split [expr {([clock milliseconds] - $start) / 1000.0}]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set differ [char_speed::differing [file join $folder typed] [file join $folder split]]
set count [llength [char_speed::tables [file join $folder typed]]]
puts "cores = $cores"
puts "typed_processes = [expr {[dict size [dict get $plan runs]] + 1}]"
puts "split_processes = [expr {[llength $folders] + 1}]"
puts [format "typed_wall_s = %.1f" $typed]
puts [format "split_wall_s = %.1f" $split]
puts [format "ratio = %.2f" [expr {$split / $typed}]]
puts "tables_compared = $count"
puts "tables_disagreeing = [llength $differ]"
if {[llength $differ] > 0} {
    puts "disagreeing: [join $differ {, }]"
    exit 1
}
