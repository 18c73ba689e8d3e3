#!/usr/bin/env tclsh
# ============================================================================
# loss.tcl    code 63 frequency lost to each part of the extraction
# ============================================================================
# Usage: tclsh study/loss.tcl
#
# Every variant edits the last sign-off run's own tune deck and extracted
# top at ss_cold. signoff extract writes one of two netlists of the same
# layout from run to run, so a fresh extraction would not compare with
# the sign-off's figure.

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] speed.tcl]

namespace eval loss {
    variable nets {tx fb en xring_n1 xring_n2 xring_tail pbias vdd vss}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc loss::save {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Lines of TEXT and its elements, each a dict of its line index, kind (r,
# c, device or instance), name, subcircuit and nodes. A line that is no
# comment, subcircuit card, R, C or X element fails.
proc loss::parse {text where} {
    set lines [split $text \n]
    set cells [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            dict set cells $name [regexp -all -inline {\S+} $ports]
        }
    }

    set elements {}
    set cell {}
    set index -1
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        set at "$where line [expr {$index + 1}]"
        if {$first eq "" || [string index $first 0] eq "*" || $first eq ".end"} continue
        if {$first eq ".subckt"} { set cell [lindex $fields 1] ; continue }
        if {$first eq ".ends"} { set cell {} ; continue }
        set element [dict create line $index name [lindex $fields 0] cell $cell]

        switch -- [string index $first 0] {
            r - c {
                if {[llength $fields] < 4} { error "$at: '$line' needs two nodes and a value" }
                if {[catch {speed::value [lindex $fields 3]}]} { error "$at: '$line' has no numeric value" }
                dict set element kind [string index $first 0]
                dict set element nodes [lrange $fields 1 2]
            }
            x {
                set nodes {}
                set params [dict create]
                foreach word [lrange $fields 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict set element model $model
                dict set element nodes $nodes
                if {[dict exists $cells $model]} {
                    if {[llength $nodes] != [llength [dict get $cells $model]]} {
                        error "$at: instance '$line' has [llength $nodes] nodes for [llength [dict get $cells $model]] ports"
                    }
                    dict set element kind instance
                } else {
                    if {[llength $nodes] != 4} { error "$at: device '$line' has [llength $nodes] terminals, not 4" }
                    foreach key {w l ad as pd ps} {
                        if {![dict exists $params $key] || [catch {speed::value [dict get $params $key]}]} {
                            error "$at: device '$line' has no number for $key"
                        }
                    }
                    dict set element kind device
                    dict set element params $params
                }
            }
            default { error "$at: unread line '$line'" }
        }
        lappend elements $element
    }
    if {[llength $elements] == 0} { error "$where: no element lines" }
    return [dict create lines $lines elements $elements cells $cells]
}

# ----------------------------------------------------------------------------
# Wiring edits
# ----------------------------------------------------------------------------

proc loss::value_at {line value} {
    regexp -indices {^\s*\S+\s+\S+\s+\S+\s+(\S+)} $line -> range
    return [string replace $line {*}$range $value]
}

# Every resistor with both ends on NET at 1 milliohm, or every resistor
# when NET is empty
proc loss::short {netlist {net {}}} {
    set lines [dict get $netlist lines]
    set count 0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "r"} continue
        lassign [dict get $element nodes] first second
        if {$net ne "" && ([speed::net $first] ne $net || [speed::net $second] ne $net)} continue
        set index [dict get $element line]
        lset lines $index [loss::value_at [lindex $lines $index] 1m]
        incr count
    }
    if {$count == 0} { error [expr {$net eq "" ? "no resistor to short" : "no resistor lies on net $net"}] }
    return [join $lines \n]
}

# Every capacitor with a terminal on NET removed
proc loss::uncap {netlist net} {
    set lines [dict get $netlist lines]
    set removed {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "c"} continue
        lassign [dict get $element nodes] first second
        if {[speed::net $first] eq $net || [speed::net $second] eq $net} { lappend removed [dict get $element line] }
    }
    if {[llength $removed] == 0} { error "no capacitor has a terminal on net $net" }
    foreach index [lsort -integer -decreasing $removed] {
        set lines [lreplace $lines $index $index]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Junction areas of the schematic
# ----------------------------------------------------------------------------

# Devices of CELL with every instance opened. Inner nets are named as the
# extraction names them, instance and net joined by an underscore
# (xring_n2).
proc loss::flatten {netlist cell {map {}} {prefix {}}} {
    if {![dict exists $netlist cells $cell]} { error "no subcircuit $cell in the schematic" }
    set devices {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element cell] ne $cell} continue
        set nodes [lmap node [dict get $element nodes] {
            if {[dict exists $map $node]} { dict get $map $node } else { string cat $prefix $node }
        }]
        switch -- [dict get $element kind] {
            device {
                dict set element nodes $nodes
                lappend devices $element
            }
            instance {
                set model [dict get $element model]
                set inner [dict create]
                foreach port [dict get $netlist cells $model] node $nodes { dict set inner $port $node }
                lappend devices {*}[loss::flatten $netlist $model $inner "$prefix[dict get $element name]_"]
            }
        }
    }
    return $devices
}

# Fingers with both diffusions on vss are shorted dummies, which LVS
# drops, and keep their extracted areas
proc loss::dummy {device} {
    lassign [dict get $device nodes] drain gate source
    return [expr {[speed::net $drain] eq "vss" && [speed::net $source] eq "vss"}]
}

# Model, width, length, gate net and the two diffusion nets in either
# order. Nets that only one side names read '?'. The body carries no area
# and is left out.
proc loss::class {device known} {
    set nets [lmap node [lrange [dict get $device nodes] 0 2] {
        set net [speed::net $node]
        if {[dict exists $known $net]} { set net } else { string cat ? }
    }]
    lassign $nets drain gate source
    set params [dict get $device params]
    return [list [dict get $device model] [format %.4f [speed::value [dict get $params w]]] \
        [format %.4f [speed::value [dict get $params l]]] $gate [lsort [list $drain $source]]]
}

proc loss::param_at {line key value} {
    regsub -nocase "(\\s$key=)\\S+" $line "\\1$value"
}

# The extracted netlist with the ad, as, pd and ps of each finger taken
# from the schematic finger of its class. Fingers of one class share every
# net, so they are in parallel and are paired in file order. Any pairing
# keeps each net's junction total, but an end finger's wider diffusion can
# land on another node of the net's wiring. A diffusion takes the values
# of the schematic diffusion on its net, or the drain's where both lie on
# one net or on unnamed nets.
proc loss::areas {extracted schematic top} {
    set ours [loss::flatten $schematic $top]
    set theirs [lmap element [dict get $extracted elements] {
        if {[dict get $element kind] ne "device"} continue
        set element
    }]
    if {[llength $theirs] == 0} { error "the extracted netlist has no devices" }

    # Nets that both sides name
    set named [dict create]
    foreach device $ours {
        foreach node [lrange [dict get $device nodes] 0 2] { dict set named [speed::net $node] 1 }
    }
    set known [dict create]
    foreach device $theirs {
        foreach node [lrange [dict get $device nodes] 0 2] {
            set net [speed::net $node]
            if {[dict exists $named $net]} { dict set known $net 1 }
        }
    }

    set queues [dict create]
    foreach device $ours {
        if {[loss::dummy $device]} continue
        dict lappend queues [loss::class $device $known] $device
    }

    set lines [dict get $extracted lines]
    foreach device $theirs {
        if {[loss::dummy $device]} continue
        set class [loss::class $device $known]
        set index [dict get $device line]
        set at "line [expr {$index + 1}], [dict get $device name]"
        if {![dict exists $queues $class]} { error "$at: device class {$class} is not in the schematic" }
        set queue [dict get $queues $class]
        if {[llength $queue] == 0} { error "$at: more fingers of class {$class} than the schematic has" }
        dict set queues $class [lassign $queue match]

        set params [dict get $match params]
        set ours_drain [speed::net [lindex [dict get $match nodes] 0]]
        set theirs_drain [speed::net [lindex [dict get $device nodes] 0]]
        if {![dict exists $known $ours_drain]} { set ours_drain ? }
        if {![dict exists $known $theirs_drain]} { set theirs_drain ? }
        if {$ours_drain eq $theirs_drain} {
            set values [list ad [dict get $params ad] pd [dict get $params pd] as [dict get $params as] ps [dict get $params ps]]
        } else {
            set values [list ad [dict get $params as] pd [dict get $params ps] as [dict get $params ad] ps [dict get $params pd]]
        }
        set line [lindex $lines $index]
        foreach {key value} $values { set line [loss::param_at $line $key $value] }
        lset lines $index $line
    }
    dict for {class queue} $queues {
        if {[llength $queue] > 0} { error "[llength $queue] schematic finger(s) of class {$class} have no extracted finger" }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Deck and sign-off figure
# ----------------------------------------------------------------------------

# The deck with its code 0 pass left out, as the tune_high bench runs
proc loss::pass {text where} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\.param\s+pass_from=0\s+pass_to=1\s*$}]
    if {[llength $found] != 1} { error "$where: [llength $found] lines read '.param pass_from=0 pass_to=1', not one" }
    lset lines [lindex $found 0] ".param pass_from=1 pass_to=1"
    return [join $lines \n]
}

# Every variant lies in its own folder beside the deck, so the deck must
# take its cells from there
proc loss::included {text where} {
    set found [lsearch -all -regexp [split $text \n] {^\.include\s+"?cells\.spice"?\s*$}]
    if {[llength $found] != 1} { error "$where: [llength $found] lines include cells.spice, not one" }
}

# Rows of the limits file that judge FIGURE at the specification's supply
proc loss::rows {limits figure} {
    set rows {}
    foreach row [study::tables $limits spec "limits file"] {
        if {[dict exists $row name] && [dict exists $row figure]
                && [dict get $row figure] eq $figure && ![dict exists $row at]} {
            lappend rows [dict get $row name]
        }
    }
    if {[llength $rows] == 0} { error "$limits: no row judges $figure" }
    return $rows
}

# The figure of ROWS at CORNER as the sign-off printed it in its values
# file. Lines starting with # are skipped.
proc loss::signed {values rows corner} {
    package require csv
    set found {}
    foreach line [split [brelo::text $values "values file, run the sign-off first (make)"] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lassign [csv::split $line] row where value
        if {$row in $rows && $where eq $corner} { lappend found $value }
    }
    if {[llength $found] == 0} { error "$values: no figure of [join $rows {, }] at $corner" }
    if {[llength [lsort -unique $found]] > 1} { error "$values: [join $rows {, }] at $corner reads [join $found {, }]" }
    set value [lindex $found 0]
    if {[catch {loss::place $value}]} { error "$values: the figure at $corner reads '$value'" }
    return $value
}

# One unit of the last printed digit of a figure
proc loss::place {text} {
    if {![string is double -strict $text]
            || ![regexp -nocase {^[-+]?[0-9]*(?:\.([0-9]*))?(?:e([-+]?[0-9]+))?$} $text -> decimals exponent]} {
        error "'$text' is no figure"
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {10.0 ** ($exponent - [string length $decimals])}]
}

# The study's figure may differ from the sign-off's by one unit of its
# last printed digit
proc loss::held {value signed} {
    set place [loss::place $signed]
    if {![string is double -strict $value]} { error "the study's figure reads '$value'" }
    if {abs($value - $signed) > $place * (1 + 1e-9)} {
        error "the extracted top reads $value MHz, the sign-off $signed MHz, more than $place MHz apart"
    }
    return $place
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc loss::stage {root folder deck} {
    file delete -force $folder
    file mkdir $folder
    brelo::ngspice::startup $root $folder
    loss::save [file join $folder deck.sp] $deck
}

proc loss::study {root} {
    variable nets
    set run    [file join $root build signoff pill_uplink spec tune ss_cold]
    set values [file join $root build signoff pill_uplink spec values.csv]
    set sources [list [file join $run run.sp] [file join $run cells.spice] $values]
    foreach path $sources {
        if {![file readable $path]} { error "$path: no such file, run the sign-off first (make)" }
    }
    lassign $sources deck_path cells_path

    set deck   [loss::pass [brelo::text $deck_path deck] $deck_path]
    loss::included $deck $deck_path
    set signed [loss::signed $values [loss::rows [file join $root signoff pill_uplink.limits.toml] tune.f_high_mhz] ss_cold]
    set text   [brelo::text $cells_path netlist]
    set extracted [loss::parse $text $cells_path]

    set base [file join $root build loss]
    file delete -force $base
    set folders [dict create]
    foreach name [list schematic extracted short_all {*}[lmap net $nets {string cat short_ $net}] \
            {*}[lmap net $nets {string cat uncap_ $net}] areas] {
        dict set folders $name [file join $base $name]
        loss::stage $root [dict get $folders $name] $deck
    }

    # Cells of each variant
    set schematic [file join [dict get $folders schematic] cells.spice]
    study::cells [file join $root netlist] $schematic
    set cells [dict create extracted $text short_all [loss::short $extracted]]
    foreach net $nets {
        if {[catch {loss::short $extracted $net} edited]} { error "short_$net: $edited" }
        dict set cells short_$net $edited
    }
    foreach net $nets {
        if {[catch {loss::uncap $extracted $net} edited]} { error "uncap_$net: $edited" }
        dict set cells uncap_$net $edited
    }
    if {[catch {loss::areas $extracted [loss::parse [brelo::text $schematic netlist] $schematic] pill_uplink} edited]} {
        error "areas: $edited"
    }
    dict set cells areas $edited
    dict for {name edited} $cells {
        loss::save [file join [dict get $folders $name] cells.spice] $edited
    }

    brelo::ngspice::batch [dict values $folders] [brelo::ngspice::cores]

    set figures [dict create]
    dict for {name folder} $folders {
        if {[catch {brelo::ngspice::log $folder} log]} { error "$name: $log" }
        if {[catch {study::figures $log f_high_mhz} found]} { error "$name: $found (see $folder/run.log)" }
        dict set figures $name [dict get $found f_high_mhz]
    }
    loss::held [dict get $figures extracted] $signed
    return [dict create run $run sources [lrange $sources 0 1] signed $signed figures $figures]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Three decimals, without a minus sign on zero
proc loss::fixed {value} {
    return [regsub {^-(0\.0+)$} [format %.3f $value] {\1}]
}

proc loss::print {result} {
    puts "sign-off run  [dict get $result run]"
    foreach path [dict get $result sources] {
        puts [format "  %-12s modified %s" [file tail $path] [clock format [file mtime $path] -format "%Y-%m-%d %H:%M:%S %Z"]]
    }
    set figures [dict get $result figures]
    puts "f_high_mhz at ss_cold, code 63: sign-off [dict get $result signed], extracted top here [study::shown [dict get $figures extracted]]"
    puts ""

    set extracted [dict get $figures extracted]
    set schematic [dict get $figures schematic]
    puts [format "%-20s %12s %12s %12s %14s" variant f_high_mhz change_mhz change_pct schematic_pct]
    dict for {name value} $figures {
        puts [format "%-20s %12s %12s %12s %14s" $name [study::shown $value] [loss::fixed [expr {$value - $extracted}]] \
            [loss::fixed [expr {100 * ($value / $extracted - 1)}]] [loss::fixed [expr {100 * ($value / $schematic - 1)}]]]
    }
    puts ""
    puts "change_mhz and change_pct are against the extracted top, schematic_pct is 100 (f / f_schematic - 1)."
    puts "uncap_vdd and uncap_vss also remove the signal nets' capacitance to that supply,"
    puts "so those two rows overlap the other uncap rows."
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {loss::study $root} result]} {
        puts stderr "loss: $result"
        exit 1
    }
    loss::print $result
}
