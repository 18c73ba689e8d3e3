# ============================================================================
# mismatch.test    threshold and gain of each part and the Pelgrom fit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

proc case {name} { return [file join $::root tests cases $name] }


set scratch [file join $root build scratch mismatch]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# Square-law parts I = (1 + dB) (V - 0.2 - dVT)^2 from 0.3 to 1.2 V, with
# ten fixed pairs of dVT and dB, so the recovered sigmas are known.

set shifts {0.004 -0.006 0.002 0.009 -0.003 -0.008 0.001 0.005 -0.001 -0.003}
set gains  {0.001 -0.002 0.003 0.000 -0.001 0.002 -0.003 0.001 0.002 -0.003}
set gates  {}
for {set k 0} {$k <= 36} {incr k} { lappend gates [expr {0.3 + 0.025 * $k}] }

proc square {shifts gains} {
    global gates
    lmap shift $shifts gain $gains {
        lmap v $gates { expr {(1 + $gain) * ($v - 0.2 - $shift) ** 2} }
    }
}

test parts-threshold {recovered threshold shifts have the sigma of those put in} -body {
    lassign [brelo::mismatch::parts $gates [square $shifts $gains]] thresholds
    set ratio [expr {[brelo::mismatch::sigma $thresholds] / [brelo::mismatch::sigma $shifts]}]
    expr {abs($ratio - 1) < 0.03 ? "within 3 %" : $ratio}
} -result {within 3 %}

test parts-gain {recovered gain errors have the sigma of those put in} -body {
    lassign [brelo::mismatch::parts $gates [square $shifts $gains]] - recovered
    set ratio [expr {[brelo::mismatch::sigma $recovered] / [brelo::mismatch::sigma $gains]}]
    expr {abs($ratio - 1) < 0.1 ? "within 10 %" : $ratio}
} -result {within 10 %}

test parts-sense {a part with a higher threshold reads a positive shift} -body {
    lassign [brelo::mismatch::parts $gates [square {0.01 -0.01} {0 0}]] thresholds
    list [expr {[lindex $thresholds 0] > 0.009}] [expr {[lindex $thresholds 1] < -0.009}]
} -result {1 1}

test parts-one {one part fails} -body {
    brelo::mismatch::parts $gates [square {0.01} {0}]
} -returnCodes error -result {mismatch: fewer than two parts}

test parts-short {a part with a current missing fails} -body {
    set currents [square {0.01 0} {0 0}]
    lset currents 1 [lrange [lindex $currents 1] 1 end]
    brelo::mismatch::parts $gates $currents
} -returnCodes error -result {mismatch: a part has 36 currents, not 37}

test parts-garbled {a current that is no number fails} -body {
    set currents [square {0.01 0} {0 0}]
    lset currents 0 5 nan1
    brelo::mismatch::parts $gates $currents
} -returnCodes error -result {mismatch: current 'nan1' is no number}

test parts-floor {currents just below 1 nA everywhere fail} -body {
    set low [lmap v $gates {expr {0.99e-9}}]
    brelo::mismatch::parts $gates [list $low $low]
} -returnCodes error -result {mismatch: fewer than three gate voltages above 1e-09 A}

test parts-one-slope {a pure exponential gives one slope and fails} -body {
    set part [lmap v $gates {expr {1e-6 * exp(20 * $v)}}]
    brelo::mismatch::parts $gates [list $part [lmap current $part {expr {1.01 * $current}}]]
} -returnCodes error -result {mismatch: the gate voltages give one slope only}

# A gate voltage counts where the nominal current and both its neighbours
# lie above the floor, so five points in a row above it give three
set seven {0.3 0.4 0.5 0.6 0.7 0.8 0.9}

test parts-three {three gate voltages that count are enough} -body {
    set parts [lmap shift {0.004 -0.004} {lmap v $seven {expr {$v < 0.35 || $v > 0.85 ? 1e-12 : ($v - 0.2 - $shift) ** 2}}}]
    llength [lindex [brelo::mismatch::parts $seven $parts] 0]
} -result 2

test parts-two {two gate voltages that count fail} -body {
    set parts [lmap shift {0.004 -0.004} {lmap v $seven {expr {$v < 0.35 || $v > 0.75 ? 1e-12 : ($v - 0.2 - $shift) ** 2}}}]
    brelo::mismatch::parts $seven $parts
} -returnCodes error -result {mismatch: fewer than three gate voltages above 1e-09 A}

test parts-near-one-slope {slopes that spread just over the one-slope limit pass} -body {
    set part [lmap v $gates {expr {1e-6 * exp(20 * $v + 0.05 * $v * $v)}}]
    llength [lindex [brelo::mismatch::parts $gates [list $part [lmap current $part {expr {1.01 * $current}}]]] 0]
} -result 2

test sigma-hand {sample sigma of 1 2 3 4} -body {
    format %.5f [brelo::mismatch::sigma {1 2 3 4}]
} -result 1.29099

# ----------------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------------
# By hand: x = 1 / sqrt(W L) is 1 and 0.5 for sigmas 2 and 1, so
# A = (2 + 0.5) / (1 + 0.25) = 2.

test pelgrom-hand {the fit through the origin of two sizes} -body {
    brelo::mismatch::pelgrom {{1 1 2} {4 1 1}}
} -result 2.0

test pelgrom-order {the fit does not depend on the order of the sizes} -body {
    brelo::mismatch::pelgrom {{4 1 1} {1 1 2}}
} -result 2.0

test pelgrom-empty {no size fails} -body {
    brelo::mismatch::pelgrom {}
} -returnCodes error -result {mismatch: no size to fit}

test pelgrom-garbled {a size with a width of zero fails} -body {
    brelo::mismatch::pelgrom {{1 1 2} {0 1 1}}
} -returnCodes error -result {mismatch: size '0 1 1' is garbled}

test fit-devices {each device gets its own coefficients} -body {
    set rows [list \
        [dict create device a w 1 l 1 samples 200 seed 1 vdd 1.2 sigma_vt 2 sigma_beta 0.2] \
        [dict create device b w 1 l 4 samples 200 seed 1 vdd 1.2 sigma_vt 3 sigma_beta 0.1] \
        [dict create device a w 4 l 1 samples 200 seed 1 vdd 1.2 sigma_vt 1 sigma_beta 0.1]]
    dict map {name entry} [brelo::mismatch::coefficients [brelo::mismatch::fit $rows]] {
        list [dict get $entry a_vt] [dict get $entry a_beta]
    }
} -result {a {2.0 0.2} b {6.0 0.2}}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

test file-read {the case reads, one row a size} -body {
    set rows [brelo::mismatch::read [case mismatch_small.tsv]]
    list [llength $rows] [dict get [lindex $rows 2] device] [dict get [lindex $rows 2] a_vt]
} -result {3 pfet_01v8_lvt 10.0000}

test file-round-trip {rows written read back} -body {
    set path [file join $::scratch round.tsv]
    brelo::mismatch::write $path [brelo::mismatch::read [case mismatch_small.tsv]]
    dict get [lindex [brelo::mismatch::read $path] 1] sigma_vt
} -result 1.0000

test file-predict {the prediction of a size is A / sqrt(W L)} -body {
    lmap value [brelo::mismatch::predict [brelo::mismatch::read [case mismatch_small.tsv]] nfet_01v8_lvt 0.5 8] {format %.4f $value}
} -result {2.5000 0.1000}

test file-predict-device {the prediction of a device without a fit fails} -body {
    brelo::mismatch::predict [brelo::mismatch::read [case mismatch_small.tsv]] nokit 1 1
} -returnCodes error -result {no mismatch fit of nokit}

test file-no-columns {a mismatch table whose column line is garbled fails} -body {
    set text [string map [list "sigma_vt_mv" "sigma_mv"] [brelo::text [case mismatch_small.tsv] case]]
    set path [file join $::scratch columns.tsv]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    brelo::mismatch::read $path
} -returnCodes error -match glob -result {*columns.tsv:3: column line is not*}

test file-no-rows {a mismatch table with no rows fails} -body {
    set lines [split [string trimright [brelo::text [case mismatch_small.tsv] case] \n] \n]
    set path [file join $::scratch no_rows.tsv]
    set file [open $path w]
    puts $file [join [concat [lrange $lines 0 2] {{# end 0 rows}}] \n]
    close $file
    brelo::mismatch::read $path
} -returnCodes error -match glob -result {*no_rows.tsv: no rows}

foreach {name pattern} {
    mismatch_none.tsv      {*mismatch_none.tsv: no such mismatch table}
    mismatch_garbled.tsv   {*mismatch_garbled.tsv:6: garbled row, 'many' is no number}
    mismatch_truncated.tsv {*mismatch_truncated.tsv: no end line, the table is cut short}
    mismatch_count.tsv     {*mismatch_count.tsv: end line counts 4 rows, the file holds 3}
} {
    test file-bad-[file rootname $name] "a missing, garbled or cut mismatch table fails: $name" -body {
        brelo::mismatch::read [case $name]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
