# ============================================================================
# tune.test    frequency measurement of the tune and predict benches
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study run.tcl]

# ----------------------------------------------------------------------------
# Bench with a stimulus in place of the cell
# ----------------------------------------------------------------------------
# The deck is benches/tune.sp as signoff runs it, less the cell and the loop;
# the case file drives tx instead.

# Lines of the deck PATH with each include of a file named in NAMES
# written out in its place, at any depth, relative to the including file
proc inlined {path names} {
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name] && $name in $names} {
            lappend lines {*}[inlined [file join [file dirname $path] $name] $names]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc tune_run {case {deck tune} {wanted {f_low_mhz f_high_mhz}}} {
    global root

    # The body of the deck is inlined, so that its cell can be left out
    set kept {}
    foreach line [inlined [file join $root benches $deck.sp] {tune.inc frequency.inc tune_circuit.inc}] {
        if {[regexp -nocase {^\s*(xdut|xloop)\s} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            set line ".include [file join $root benches $name]"
        }
        lappend kept $line
    }
    return [stub_run ${deck}_$case $kept {} $case $wanted]
}

# Runs the deck lines KEPT with the lines EXTRA and the case file CASE put
# before its control block, in a scratch folder NAME, and gives the
# figures WANTED that it printed as numbers, beside the count of its error
# lines. ngspice writes model warnings into its working folder, so it runs
# in the scratch folder and leaves the tree clean.
proc stub_run {name kept extra case wanted} {
    global root
    set file [open [file join $root tests cases $case.sp]]
    set lines [split [read $file] \n]
    close $file
    set at [lsearch -regexp $kept {^\.control}]
    set kept [linsert $kept $at {*}$extra {*}$lines]

    set folder [makeDirectory $name]
    brelo::ngspice::startup $root $folder
    set file [open [file join $folder deck.sp] w]
    puts $file [join $kept \n]
    close $file
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} output
    cd $here
    brelo::ngspice::started $output
    set figures [dict create errors [regexp -line -nocase {^\s*error} $output]]
    foreach name $wanted {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * $expected}]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test tune-square {500 MHz and 1 GHz square waves give their frequencies} -body {
    set figures [tune_run tune_square]
    list [near [dict get $figures f_low_mhz] 500 0.001] [near [dict get $figures f_high_mhz] 1000 0.001] \
        [dict get $figures errors]
} -result {1 1 0}

test tune-flat {a ring that never starts reads 0} -body {
    set figures [tune_run tune_flat]
    list [dict get $figures f_low_mhz] [dict get $figures f_high_mhz] [dict get $figures errors]
} -result {0 0 0}

test tune-stuck-high {a ring stopped with tx high reads 0} -body {
    set figures [tune_run tune_stuck_high]
    list [dict get $figures f_low_mhz] [dict get $figures f_high_mhz]
} -result {0 0}

test tune-12-crossings {at code 0, one crossing short of two periods after settling reads 0} -body {
    set figures [tune_run tune_12_crossings]
    list [dict get $figures f_low_mhz] [near [dict get $figures f_high_mhz] 1000 0.002]
} -result {0 1}

test tune-13-crossings {at code 0, two periods after settling give the frequency} -body {
    set figures [tune_run tune_13_crossings]
    list [near [dict get $figures f_low_mhz] 1000 0.002] [near [dict get $figures f_high_mhz] 1000 0.002]
} -result {1 1}

test tune-10-crossings {at code 63, one crossing short of two periods after settling reads 0} -body {
    set figures [tune_run tune_10_crossings]
    list [dict get $figures f_low_mhz] [dict get $figures f_high_mhz]
} -result {0 0}

test tune-11-crossings {at code 63, two periods after settling give the frequency} -body {
    set figures [tune_run tune_11_crossings]
    list [dict get $figures f_low_mhz] [near [dict get $figures f_high_mhz] 1000 0.002]
} -result {0 1}

test tune-slow {a slow ring is judged on the periods that it gives} -body {
    set figures [tune_run tune_slow]
    near [dict get $figures f_low_mhz] 350 0.001
} -result 1

test tune-no-tx {a deck without tx fails with an ngspice error} -body {
    set figures [tune_run tune_no_tx]
    dict get $figures errors
} -result 1

test tune-high-alone {the code-63 deck runs code 63 alone} -body {
    set figures [tune_run tune_square tune_high]
    list [dict exists $figures f_low_mhz] [near [dict get $figures f_high_mhz] 1000 0.001] [dict get $figures errors]
} -result {0 1 0}

test tune-low-alone {the code-0 deck runs code 0 alone} -body {
    set figures [tune_run tune_square tune_low]
    list [near [dict get $figures f_low_mhz] 500 0.001] [dict exists $figures f_high_mhz] [dict get $figures errors]
} -result {1 0 0}

test tune-garbled {a tx source that cannot be read fails with an ngspice error} -body {
    set figures [tune_run tune_garbled]
    dict get $figures errors
} -result 1

# ----------------------------------------------------------------------------
# Predict bench with a stimulus in place of the cell
# ----------------------------------------------------------------------------

set codes {0 16 32 48 63}

proc predict_run {case} {
    global codes
    set wanted [lmap code $codes { string cat f_code$code _mhz }]
    return [tune_run $case predict $wanted]
}

test predict-bits {each code drives its own bits, read back as 500 MHz plus 5 MHz a step} -body {
    set figures [predict_run predict_bits]
    list {*}[lmap code $codes { near [dict get $figures f_code${code}_mhz] [expr {500 + 5 * $code}] 0.001 }] \
        [dict get $figures errors]
} -result {1 1 1 1 1 0}

test predict-flat {a ring that never starts reads 0 at every code} -body {
    set figures [predict_run tune_flat]
    list {*}[lmap code $codes { dict get $figures f_code${code}_mhz }] [dict get $figures errors]
} -result {0 0 0 0 0 0}

test predict-11-crossings {code 0 takes the long window and every other code the short one} -body {
    set figures [predict_run tune_11_crossings]
    list [dict get $figures f_code0_mhz] \
        {*}[lmap code [lrange $codes 1 end] { near [dict get $figures f_code${code}_mhz] 1000 0.002 }]
} -result {0 1 1 1 1}

# ----------------------------------------------------------------------------
# Window study with a stimulus in place of the cell
# ----------------------------------------------------------------------------
# study/tune_window.sp and its samples deck as the study runner stages
# them, less the header, the cells, the cell and the loop.

proc window_run {case deck} {
    global root
    set kept {}
    set names {tune_window.inc ../benches/tune_circuit.inc}
    foreach line [inlined [file join $root study $deck.sp] $names] {
        if {[regexp {^\.include\s+(header|cells)\.spice} $line]} continue
        if {[regexp -nocase {^\s*(xdut|xloop)\s} $line]} continue
        if {[regexp {^\.include\s+loop\.inc} $line]} { set line ".include [file join $root benches loop.inc]" }
        if {[regexp {^\.include\s+design\.inc} $line]} { set line ".include [file join $root netlist design.inc]" }
        lappend kept $line
    }
    return [stub_run ${deck}_$case $kept {{.param vdd=1.2}} $case \
        {f_long_mhz f_short_mhz short_pct f_long_lowbat_mhz f_short_lowbat_mhz short_lowbat_pct}]
}

test tune-window {a 1 GHz square gives both windows and no change, at both supplies} -body {
    set figures [window_run tune_square tune_window]
    list [near [dict get $figures f_long_mhz] 1000 0.001] [near [dict get $figures f_short_mhz] 1000 0.001] \
        [expr {abs([dict get $figures short_pct]) < 0.01}] [near [dict get $figures f_long_lowbat_mhz] 1000 0.001] \
        [near [dict get $figures f_short_lowbat_mhz] 1000 0.001] [dict get $figures errors]
} -result {1 1 1 1 1 0}

test tune-window-samples {the samples deck runs the corner's supply alone} -body {
    set figures [window_run tune_square tune_window_samples]
    list [near [dict get $figures f_long_mhz] 1000 0.001] [dict exists $figures f_long_lowbat_mhz] [dict get $figures errors]
} -result {1 0 0}

test tune-window-short {a ring that stops before the 31st crossing fails the study} -body {
    dict get [window_run tune_13_crossings tune_window_samples] errors
} -result 1

cleanupTests
