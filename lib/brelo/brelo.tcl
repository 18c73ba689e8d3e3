# ============================================================================
# brelo.tcl    commands, options and help of brelo
# ============================================================================

package require Tcl 8.6
package require cmdline
package provide brelo 0.1

namespace eval brelo {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable commands [dict create]
}

foreach part {kit target ngspice table mismatch char parasitics ring size} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
# A usage error exits 2 before anything is written, a sizing that leaves a
# constraint unmet exits 3 after writing its point, and any other error
# exits 1.

proc brelo::usage {message} {
    return -code error -errorcode {BRELO USAGE} $message
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
# Each option is {name default summary}. A default of {} is worked out by
# the command from the targets.

proc brelo::command {name summary options} {
    variable commands
    dict set commands $name [dict create summary $summary options $options]
}

brelo::command char "device tables over width, length, bias, supply and corner, and the Pelgrom fit" {
    {dev    {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_03v3_nvt} "devices, by the kit's name less sky130_fd_pr__"}
    {vdd    {}  "supplies in V, by default the targets' corner supplies and supply ranges"}
    {temp   {}  "temperatures in C, by default those of the targets' corners"}
    {target {}  "targets in targets/ whose corners are charted, by default all"}
    {cores  {}  "ngspice processes at once, by default the cores this process may use"}
    {seed   1   "seed of the mismatch samples"}
    {out    build/char "folder of the tables, under the project root when relative, emptied first"}
}

brelo::command size "brelo size ro: ring, tail and IDAC sized from the tables for a target" {
    {target    {}          "target in targets/, required"}
    {char      build/char  "folder of the device tables"}
    {fit       run         "run: fit runs of the committed design point's schematic; or a fit table to read"}
    {model     {}          "coefficients of a former fit to read in place of the fit"}
    {extracted {}          "extracted top whose wiring is back-annotated, by default build/extracted/TARGET.spice where it exists"}
    {search    yes         "yes: search the grid; no: judge and predict the committed design point"}
    {out       {}          "output folder, by default build/TARGET"}
}

proc brelo::help {{name {}}} {
    variable commands
    if {$name eq ""} {
        set lines [list "usage: brelo COMMAND \[options\]" "" "commands:"]
        lappend lines [format "  %-8s %s" help "this list, or the options of a command"]
        dict for {command entry} $commands {
            lappend lines [format "  %-8s %s" $command [dict get $entry summary]]
        }
        lappend lines "" "brelo COMMAND -help lists the options of COMMAND."
        return [join $lines \n]
    }
    if {![dict exists $commands $name]} { brelo::usage "unknown command '$name'" }
    set lines [list "usage: brelo $name \[options\]" "" [dict get $commands $name summary] "" "options:"]
    foreach option [dict get $commands $name options] {
        lassign $option option default summary
        set shown [expr {$default eq "" ? "" : " (default: $default)"}]
        lappend lines [format "  -%-7s %s%s" $option $summary $shown]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
# Every option of a command takes a value, and -help takes none. The result
# is a dict of every option, with the defaults filled in, or {} after -help.

proc brelo::options {name arguments} {
    variable commands
    set arguments [brelo::braced $name $arguments]
    set known {}
    set values [dict create]
    foreach option [dict get $commands $name options] {
        lassign $option option default
        lappend known $option.arg
        dict set values $option $default
    }
    lappend known help
    set given {}
    while {[set status [cmdline::getopt arguments $known option value]] > 0} {
        if {$option eq "help"} { return {} }
        if {$option in $given} { brelo::usage "$name: option -$option given twice" }
        lappend given $option
        dict set values $option $value
    }
    if {$status < 0} {
        if {[regexp {^Illegal option "(.*)"$} $value -> bad]} { brelo::usage "$name: unknown option $bad" }
        if {[regexp {^Option "(.*)" requires an argument$} $value -> bad]} { brelo::usage "$name: option -$bad needs a value" }
        brelo::usage "$name: $value"
    }
    if {[llength $arguments] > 0} { brelo::usage "$name: unexpected argument '[lindex $arguments 0]'" }
    return $values
}

# A shell splits a braced list such as -vdd {1.05 1.2 1.4} into words, so
# words are joined again until the braces balance, and one braced list
# stands for its contents.
proc brelo::braced {name arguments} {
    set joined {}
    set open ""
    foreach word $arguments {
        if {$open ne ""} {
            append open " " $word
        } elseif {[string index $word 0] eq "\{"} {
            set open $word
        } else {
            lappend joined $word
            continue
        }
        if {[info complete $open]} {
            if {[catch {llength $open} count] || $count != 1} { brelo::usage "$name: '$open' is no braced list" }
            lappend joined [lindex $open 0]
            set open ""
        }
    }
    if {$open ne ""} { brelo::usage "$name: '$open' has no closing brace" }
    return $joined
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

proc brelo::main {arguments} {
    variable commands
    set status [catch {brelo::dispatch $arguments} result options]
    if {$status == 0} {
        if {$result ne ""} { puts $result }
        return 0
    }
    set message [lindex [split $result \n] 0]
    puts stderr "brelo: $message"
    switch -- [dict get $options -errorcode] {
        {BRELO USAGE}      { return 2 }
        {BRELO INFEASIBLE} { return 3 }
    }
    return 1
}

proc brelo::size {options} {
    if {[dict get $options out] eq ""} { dict set options out [file join build [dict get $options target]] }
    return [brelo::size::command $options]
}

proc brelo::dispatch {arguments} {
    variable commands
    if {[llength $arguments] == 0} { brelo::usage "no command; brelo help lists them" }
    set arguments [lassign $arguments name]
    if {$name in {help -help --help}} {
        if {[llength $arguments] > 1} { brelo::usage "help: one command at most" }
        return [brelo::help [lindex $arguments 0]]
    }
    if {![dict exists $commands $name]} { brelo::usage "unknown command '$name'; brelo help lists them" }
    if {$name eq "size"} {
        set arguments [lassign $arguments kind]
        if {$kind in {-help --help}} { return [brelo::help size] }
        if {$kind eq "relax"} { brelo::usage "size relax is not built" }
        if {$kind ne "ro"} { brelo::usage "size: kind is ro or relax, not '$kind'" }
    }
    set values [brelo::options $name $arguments]
    if {$values eq ""} { return [brelo::help $name] }
    return [brelo::$name $values]
}
