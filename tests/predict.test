# ============================================================================
# predict.test    frequency error figures of the predict bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root benches predict_post.tcl]
source [file join $root study run.tcl]

# ----------------------------------------------------------------------------
# Bounds of row 6
# ----------------------------------------------------------------------------

set limits [file join $root signoff pill_uplink.limits.toml]
foreach row [study::tables $limits spec "limits file"] {
    if {[dict get $row name] eq "model_error"} {
        set low  [dict get $row min]
        set high [dict get $row max]
    }
}

proc inside {value} {
    global low high
    return [expr {$value >= $low && $value <= $high}]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6}]
}

# ----------------------------------------------------------------------------
# Post script as the sign-off runs it
# ----------------------------------------------------------------------------
# The case log LOG is put into the run folder as run.log, and the script
# reads the case table TABLE. SETTINGS go over a run at tt and 1.2 V, and
# a setting given as {} is left unset. The result holds the exit status,
# the figures printed and the lines on stderr.

proc post {table log args} {
    global root cases script
    set folder [makeDirectory predict_run]
    file delete -force [file join $folder run.log]
    if {$log ne ""} { file copy [file join $cases $log] [file join $folder run.log] }

    set settings [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER tt SIGNOFF_VDD 1.2] $args]
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_VDD]
    dict for {name value} $settings {
        if {$value ne ""} { lappend command $name=$value }
    }
    set output [file join $folder post.out]
    set errors [file join $folder post.err]
    set status 0
    if {[catch {exec {*}$command [info nameofexecutable] $script [file join $cases $table] > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} { error $message }
    }

    set figures {}
    foreach line [split [string trim [brelo::text $output "script output"]] \n] {
        if {![regexp {^freq_error_pct = (\S+)$} $line -> value]} { error "unexpected output line '$line'" }
        lappend figures $value
    }
    set lines [split [string trim [brelo::text $errors "script errors"]] \n]
    return [dict create status $status figures $figures errors [lsearch -all -inline -not $lines {}]]
}

# A failed run exits non-zero with one line on stderr and prints no figure
proc failed {result} {
    if {[dict get $result status] == 0 || [llength [dict get $result figures]] > 0
            || [llength [dict get $result errors]] != 1} {
        return "not failed: $result"
    }
    return [lindex [dict get $result errors] 0]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test predict-inside {errors of 9.9 % either way lie inside the row} -body {
    set result [post predict_inside.tsv predict_run.txt]
    set figures [dict get $result figures]
    list [dict get $result status] [lmap value $figures { inside $value }] \
        [lmap value $figures expected {9.9 -9.9 2 -2 0} { near $value $expected }]
} -result {0 {1 1 1 1 1} {1 1 1 1 1}}

test predict-high {a prediction 10.1 % above the simulation falls just past the row's max} -body {
    set result [post predict_high.tsv predict_run.txt]
    set error [lindex [dict get $result figures] 2]
    list [dict get $result status] [llength [dict get $result figures]] \
        [expr {$error > $high && $error < $high + 1}] [near $error 10.1]
} -result {0 5 1 1}

test predict-low {a prediction 10.1 % below the simulation falls just past the row's min} -body {
    set result [post predict_low.tsv predict_run.txt]
    set error [lindex [dict get $result figures] 2]
    list [dict get $result status] [llength [dict get $result figures]] \
        [expr {$error < $low && $error > $low - 1}] [near $error -10.1]
} -result {0 5 1 1}

test predict-corner-rows {the run's corner picks its own rows} -body {
    set result [post predict_inside.tsv predict_run.txt SIGNOFF_CORNER ss_cold]
    near [lindex [dict get $result figures] end] -25
} -result 1

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test predict-missing-corner {a corner that the table does not hold fails} -body {
    failed [post predict_inside.tsv predict_run.txt SIGNOFF_CORNER ff_hot]
} -match glob -result {predict_post: *predict_inside.tsv: no rows at corner ff_hot}

test predict-unset-corner {a run without SIGNOFF_CORNER fails} -body {
    failed [post predict_inside.tsv predict_run.txt SIGNOFF_CORNER {}]
} -result {predict_post: SIGNOFF_CORNER is not set}

test predict-missing-table {a missing table fails} -body {
    failed [post predict_none.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_none.tsv: no such prediction table}

test predict-columns {a column line with blanks for tabs fails} -body {
    failed [post predict_columns.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_columns.tsv:3: column line is not 'corner vdd code f_mhz idd_ua'}

test predict-text {a frequency that is no number fails} -body {
    failed [post predict_text.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_text.tsv:5: f_mhz reads '6B4.7600'}

test predict-fields {a row short of a field fails} -body {
    failed [post predict_fields.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_fields.tsv:5: 4 fields, not 5}

test predict-twice {a corner and code given twice fail} -body {
    failed [post predict_twice.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_twice.tsv:6: corner tt, code 0 given twice}

test predict-missing-code {a table without one of the five codes fails} -body {
    failed [post predict_no_code.tsv predict_run.txt]
} -match glob -result {predict_post: *predict_no_code.tsv: no row at corner tt, code 48}

test predict-supply {a table predicted at another supply fails} -body {
    failed [post predict_inside.tsv predict_run.txt SIGNOFF_VDD 1.05]
} -match glob -result {predict_post: *: corner tt is predicted at 1.2 V, the run is at 1.05 V}

test predict-missing-frequency {a code that the run did not print fails} -body {
    failed [post predict_inside.tsv predict_missing.txt]
} -match glob -result {predict_post: *run.log: f_code48_mhz was not printed}

test predict-unreadable-frequency {a simulated frequency that is no number fails} -body {
    failed [post predict_inside.tsv predict_unreadable.txt]
} -match glob -result {predict_post: *run.log: f_code16_mhz reads '7b0'}

test predict-stopped {a ring stopped at one code fails the run} -body {
    failed [post predict_inside.tsv predict_stopped.txt]
} -result {predict_post: ring stopped at code 63}

test predict-no-log {a run folder without its log fails} -body {
    failed [post predict_inside.tsv {}]
} -match glob -result {predict_post: *run.log: no such run log}

cleanupTests
