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

test log-clean {a log of a clean run passes and comes back} -body {
    expr {[brelo::ngspice::check $clean] eq $clean}
} -result 1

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
    list [dict size $logs] [file exists [file join [lindex $folders 1] run.log]] \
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
# ngspice writes them here from tests/cases/raw_deck.sp, a DC sweep of an
# RC and two AC points of it appended to one file. The bad files are those
# two with one edit each.

set deck [file join $scratch raw_deck]
brelo::ngspice::stage $deck [brelo::text [case raw_deck.sp] deck]
brelo::ngspice::run [list $deck] 1
set real [file join $deck raw_real.raw]
set complex [file join $deck raw_complex.raw]

proc edited {name source pattern replacement} {
    set text [brelo::text $source "raw file"]
    if {[regsub -line $pattern $text $replacement changed] == 0} { error "the edit of $name changes nothing" }
    set path [file join $::scratch $name.raw]
    set file [open $path w]
    puts -nonewline $file $changed
    close $file
    return $path
}

test raw-real {a real plot reads one list a vector} -body {
    set plots [brelo::ngspice::raw $real]
    list [llength $plots] [lmap value [dict get [lindex $plots 0] v(b)] {format %.4g $value}]
} -result {1 {0 0.5 1}}

test raw-complex {appended AC plots read one plot each, values as re im} -body {
    set plots [brelo::ngspice::raw $complex]
    list [llength $plots] [lmap value [lindex [dict get [lindex $plots 1] i(v1)] 0] {format %.4g $value}]
} -result {2 {-0.000283 -0.0004505}}

test raw-capacitance {minus the imaginary current of the driven node over omega is its capacitance} -body {
    set plot [lindex [brelo::ngspice::raw $complex] 0]
    format %.4g [expr {-[lindex [dict get $plot i(v1)] 0 1] / (2 * acos(-1) * 1e6)}]
} -result 1e-12

test raw-vector {a vector the plot does not hold fails} -body {
    brelo::ngspice::vector x.raw [lindex [brelo::ngspice::raw $real] 0] v(c)
} -returnCodes error -result {x.raw: no vector v(c)}

test raw-none {a missing raw file fails} -body {
    brelo::ngspice::raw [file join $scratch raw_none.raw]
} -returnCodes error -match glob -result {*raw_none.raw: no such raw file}

foreach {name source pattern replacement result} [list \
    raw_short       $real    {^ 2\t[^\n]*\n\t[^\n]*\n\t[^\n]*$} ""          {plot 1 holds 8 values, not 12} \
    raw_garbled     $real    {^\t5\.0+e-01$}                    "&x"        {'5.000000000000000e-01x' is no number} \
    raw_order       $real    {^\t1\tv\(a\)}                     "\t2\tv(a)" {variable list of plot 1 is out of order*} \
    raw_count       $real    {^No. Variables: 3$}               "No. Variables: 4" {plot 1 announces 4 variables and lists 3} \
    raw_halfcomplex $complex {^(\t[-0-9.e+]+),[-0-9.e+]+$}      {\1}        {* does not fit a complex plot} \
] {
    test raw-bad-$name "a short or garbled raw file fails: $name" -body {
        brelo::ngspice::raw [edited $name $source $pattern $replacement]
    } -returnCodes error -match glob -result "*$name.raw: $result"
}

cleanupTests
