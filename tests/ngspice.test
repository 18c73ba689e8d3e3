# ============================================================================
# ngspice.test    run logs and raw files of brelo's ngspice runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

proc case {name} { return [file join $::root tests cases $name] }

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

set clean "Note: Compatibility modes selected: hs a\nCircuit: * deck\nNo. of Data Rows : 625\nNote: Simulation executed from .control section"

test log-clean {a log of a clean run passes} -body {
    brelo::ngspice::check $clean
} -result {}

test log-mode {a log of a run without the start-up file fails} -body {
    brelo::ngspice::check "Note: No compatibility mode selected!\n$clean"
} -returnCodes error -result {ngspice ran without the start-up file}

test log-error {a log with an error line fails} -body {
    brelo::ngspice::check "$clean\nError: RHS \"k + 1\" invalid"
} -returnCodes error -result {ngspice: Error: RHS "k + 1" invalid}

test log-save {a log with the save command's complaint fails} -body {
    brelo::ngspice::check "$clean\nsave: too many args."
} -returnCodes error -result {ngspice: save: too many args.}

test log-vector {a log that names a missing vector fails} -body {
    brelo::ngspice::check "$clean\nwrite: no such vector i(vm9)"
} -returnCodes error -match glob -result {ngspice: write: no such vector*}

test saves-lines {save commands take 100 vectors a line} -body {
    set lines [brelo::ngspice::saves [lmap k [brelo::char::indices 249] {format i(v%d) $k}]]
    list [llength $lines] [llength [lindex $lines 0]] [llength [lindex $lines 2]] [lindex $lines 2 1]
} -result {3 101 51 i(v200)}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Small decks without the kit, each in its own folder.

set scratch [file join $root build scratch ngspice]

proc staged {name deck} {
    set folder [file join $::scratch $name]
    brelo::ngspice::stage $folder $deck
    return $folder
}

set rc "* rc\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"

test run-clean {two clean runs on one core both end and keep their logs} -body {
    set folders [list [staged first $rc] [staged second $rc]]
    set logs [brelo::ngspice::run $folders 1]
    list [dict size $logs] [file exists [file join [lindex $folders 1] ngspice.log]] \
        [file exists [file join [lindex $folders 0] .spiceinit]]
} -result {2 1 1}

test run-error {a run whose control script fails fails the batch} -body {
    set bad "* bad\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet k = k + 1\n.endc\n.end\n"
    brelo::ngspice::run [list [staged good $rc] [staged bad $bad]] 2
} -returnCodes error -match glob -result {*bad: ngspice: *}

test run-no-ngspice {ngspice missing from PATH fails and does not hang} -setup {
    set kept $::env(PATH)
    set ::env(PATH) [file join $::scratch nothing]
} -body {
    brelo::ngspice::run [list [staged alone $rc]] 1
} -cleanup {
    set ::env(PATH) $kept
} -returnCodes error -match glob -result {*alone: ngspice does not start*}

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
# Written by ngspice from tests/cases/raw_deck.sp: a DC sweep of an RC and
# two AC points of it appended to one file.

test raw-real {a real plot reads one list a vector} -body {
    set plots [brelo::ngspice::raw [case raw_real.raw]]
    list [llength $plots] [dict get [lindex $plots 0] v(b)]
} -result {1 {0.000000000000000e+00 5.000000000000000e-01 1.000000000000000e+00}}

test raw-complex {appended AC plots read one plot each, values as re im} -body {
    set plots [brelo::ngspice::raw [case raw_complex.raw]]
    list [llength $plots] [dict get [lindex $plots 1] i(v1)]
} -result {2 {{-2.830431996751022e-04 -4.504772433683886e-04}}}

test raw-capacitance {minus the imaginary current of the driven node over omega is its capacitance} -body {
    set plot [lindex [brelo::ngspice::raw [case raw_complex.raw]] 0]
    format %.4g [expr {-[lindex [dict get $plot i(v1)] 0 1] / (2 * acos(-1) * 1e6)}]
} -result 1e-12

test raw-vector {a vector the plot does not hold fails} -body {
    brelo::ngspice::vector x.raw [lindex [brelo::ngspice::raw [case raw_real.raw]] 0] v(c)
} -returnCodes error -result {x.raw: no vector v(c)}

foreach {name pattern} {
    raw_none.raw        {*raw_none.raw: no such raw file}
    raw_short.raw       {*raw_short.raw: plot 1 holds 8 values, not 12}
    raw_garbled.raw     {*raw_garbled.raw: '5.000000000000000e-01x' is no number}
    raw_order.raw       {*raw_order.raw: variable list of plot 1 is out of order*}
    raw_count.raw       {*raw_count.raw: plot 1 announces 4 variables and lists 3}
    raw_halfcomplex.raw {*raw_halfcomplex.raw: '7.169568003248978e-01' does not fit a complex plot}
} {
    test raw-bad-[file rootname $name] "a missing, short or garbled raw file fails: $name" -body {
        brelo::ngspice::raw [case $name]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
