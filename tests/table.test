# ============================================================================
# table.test    device table writer, reader and interpolation
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

proc case {name} { return [file join $::root tests cases $name] }


set scratch [file join $root build scratch table]
file mkdir $scratch
set small [brelo::table::read [case table_small.tsv]]

# ----------------------------------------------------------------------------
# Writer and reader
# ----------------------------------------------------------------------------

test table-header {the header keys and notes read back} -body {
    list [dict get $small device] [dict get $small corner] [dict get $small temp] [llength [dict get $small notes]]
} -result {nfet_01v8_lvt tt 27 2}

test table-axes {supplies, widths and lengths of the table} -body {
    list [brelo::table::supplies $small] [brelo::table::widths $small] [brelo::table::lengths $small]
} -result {1.2 {1 2} 0.15}

test table-round-trip {a table written and read again gives the same values} -body {
    set rows {}
    foreach vgs {0 0.6} {
        foreach vds {0 0.6} { lappend rows [list 1.2 0.42 0.15 $vgs $vds [expr {1e-5 * ($vgs + $vds)}] 1.5e-15 2.5e-15] }
    }
    set path [file join $::scratch round.tsv]
    brelo::table::write $path [dict create device pfet_01v8 subckt sky130_fd_pr__pfet_01v8 corner ss_cold process ss temp 0] $rows
    set table [brelo::table::read $path]
    list [dict get $table corner] [format %.6g [brelo::table::value $table id 1.2 0.42 0.15 0.6 0.6]] \
        [format %.6g [brelo::table::value $table cdd 1.2 0.42 0.15 0 0.6]]
} -result {ss_cold 1.2e-05 2.5e-15}

test table-writer-short {the writer refuses a row of seven values} -body {
    brelo::table::write [file join $::scratch short.tsv] \
        [dict create device d subckt s corner c process tt temp 27] [list {1.2 1 0.15 0 0 0 0}]
} -returnCodes error -match glob -result {*has 7 values}

test table-writer-key {the writer refuses a header without its corner} -body {
    brelo::table::write [file join $::scratch key.tsv] [dict create device d subckt s process tt temp 27] {}
} -returnCodes error -match glob -result {*: no corner}

foreach {name pattern} {
    table_none.tsv      {*table_none.tsv: no such table}
    table_garbled.tsv   {*table_garbled.tsv:14: garbled row, 'O.6' is no number}
    table_short.tsv     {*table_short.tsv:16: garbled row}
    table_truncated.tsv {*table_truncated.tsv: no end line, the table is cut short}
    table_count.tsv     {*table_count.tsv: end line counts 19 rows, the file holds 18}
    table_columns.tsv   {*table_columns.tsv:10: column line is not vdd w l vgs vds id cgg cdd}
    table_grid.tsv      {*table_grid.tsv: block 1.2 1 0.15 is no full grid of gate and drain voltages}
} {
    test table-bad-[file rootname $name] "a missing, garbled or cut table fails: $name" -body {
        brelo::table::read [case $name]
    } -returnCodes error -match glob -result $pattern
}

# A copy of the small case with the string map EDIT applied
proc variant {name edit} {
    set text [brelo::text [case table_small.tsv] case]
    set changed [string map $edit $text]
    if {$changed eq $text} { error "the edit of $name changes nothing" }
    set path [file join $::scratch $name.tsv]
    set file [open $path w]
    puts -nonewline $file $changed
    close $file
    return $path
}

set units "# units V\tum\tum\tV\tV\tA\tF\tF\n"
set columns "vdd\tw\tl\tvgs\tvds\tid\tcgg\tcdd\n"

foreach {name edit pattern} [list \
    no_units   [list $units ""]                                 {no units line} \
    units      [list "\tA\tF\tF\n" "\tmA\tF\tF\n"]              {units are not*} \
    twice      [list "# corner tt\n" "# corner tt\n# corner ss_cold\n"] {header key corner given twice} \
    no_corner  [list "# corner tt\n" ""]                        {no corner in the header} \
    unknown    [list "# corner tt\n" "# corner tt\n# colour blue\n"] {unknown header key colour} \
] {
    test table-header-$name "a table with a garbled header fails: $name" -body {
        brelo::table::read [variant $name $edit]
    } -returnCodes error -match glob -result "*$name.tsv*: $pattern"
}

test table-no-columns {a table without its column line fails} -body {
    set lines [split [string trimright [brelo::text [case table_small.tsv] case] \n] \n]
    set path [file join $::scratch no_columns.tsv]
    set file [open $path w]
    puts $file [join [concat [lrange $lines 0 8] {{# end 0 rows}}] \n]
    close $file
    brelo::table::read $path
} -returnCodes error -match glob -result {*no_columns.tsv: no column line}

test table-no-rows {a table with its column line and no rows fails} -body {
    set lines [split [string trimright [brelo::text [case table_small.tsv] case] \n] \n]
    set path [file join $::scratch no_rows.tsv]
    set file [open $path w]
    puts $file [join [concat [lrange $lines 0 9] {{# end 0 rows}}] \n]
    close $file
    brelo::table::read $path
} -returnCodes error -match glob -result {*no_rows.tsv: no rows}

test table-charted-near {a supply 0.9 ppm off a charted one reads as it} -body {
    format %.6g [brelo::table::value $small id 1.2000011 1 0.15 0.6 0.3]
} -result 0.00012

test table-charted-past {a supply 1.1 ppm off a charted one fails} -body {
    brelo::table::value $small id 1.2000013 1 0.15 0.6 0.3
} -returnCodes error -match glob -result {*no supply 1.2000013 in the table}

test table-no-end {a table cut after a whole row, with no end line, fails} -body {
    set lines [split [string trimright [brelo::text [case table_small.tsv] case] \n] \n]
    set path [file join $::scratch cut.tsv]
    set file [open $path w]
    puts $file [join [lrange $lines 0 end-3] \n]
    close $file
    brelo::table::read $path
} -returnCodes error -match glob -result {*cut.tsv: no end line, the table is cut short}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# By the formulas of the case's notes. At 1.5 um the value per um lies 2/3
# of the way from 1 um to 2 um in 1 / W, so id = 1.5 (1 + 0.1 2/3) of its
# value at 1 um.

test table-entry {a grid entry reads as written} -body {
    format %.6g [brelo::table::value $small id 1.2 2 0.15 0.6 1.2]
} -result 0.00066

test table-bilinear {a capacitance between grid voltages interpolates in both} -body {
    format %.6g [brelo::table::value $small cgg 1.2 1 0.15 0.3 0.9]
} -result 4e-15

test table-log {a current positive at both gate voltages interpolates in its logarithm} -body {
    format %.6g [brelo::table::value $small id 1.2 1 0.15 0.3 0.6]
} -result [format %.6g [expr {sqrt(1.2e-4 * 1.8e-4)}]]

test table-linear {a current of zero at one gate voltage interpolates linearly} -body {
    format %.6g [brelo::table::value $small id 1.2 1 0.15 0.3 0]
} -result 3e-05

test table-width {a width between two charted widths goes linearly in 1 / W per um} -body {
    format %.6g [brelo::table::value $small id 1.2 1.5 0.15 0.6 0.3]
} -result [format %.6g [expr {1.5 * (1 + 0.1 * 2 / 3.0) * 1.2e-4}]]

test table-width-ends {the width interpolation is exact at both charted widths} -body {
    list [format %.6g [brelo::table::value $small cdd 1.2 1 0.15 0 1.2]] [format %.6g [brelo::table::value $small cdd 1.2 2 0.15 0 1.2]]
} -result {3.2e-15 6.4e-15}

# The three-width case holds its blocks widest first. At 3 um the value
# per um lies 2/3 of the way from 2 um to 4 um in 1 / W.

test table-width-neighbours {a width between the upper two of three picks those two, in any file order} -body {
    set three [brelo::table::read [case table_three.tsv]]
    format %.6g [brelo::table::value $three id 1.2 3 0.15 0.6 0.3]
} -result [format %.6g [expr {3 * (1.1 + 0.2 * 2 / 3.0) * 1.2e-4}]]

test table-width-lower {a width between the lower two of three picks those two} -body {
    set three [brelo::table::read [case table_three.tsv]]
    format %.6g [brelo::table::value $three id 1.2 1.5 0.15 0.6 0.3]
} -result [format %.6g [expr {1.5 * (1 + 0.1 * 2 / 3.0) * 1.2e-4}]]

test table-width-past {a width just past the widest charted one fails} -body {
    brelo::table::value $small id 1.2 2.001 0.15 0.6 0.6
} -returnCodes error -match glob -result {*width 2.001 lies outside the charted 1 to 2 um}

test table-width-below {a width just below the narrowest charted one fails} -body {
    brelo::table::value $small id 1.2 0.999 0.15 0.6 0.6
} -returnCodes error -match glob -result {*width 0.999 lies outside*}

test table-supply {a supply that is not charted fails} -body {
    brelo::table::value $small id 1.05 1 0.15 0.6 0.6
} -returnCodes error -match glob -result {*no supply 1.05 in the table}

test table-length {a length that is not charted fails} -body {
    brelo::table::value $small id 1.2 1 0.18 0.6 0.6
} -returnCodes error -match glob -result {*no length 0.18 in the table}

test table-gate-past {a gate voltage just past the supply fails} -body {
    brelo::table::value $small id 1.2 1 0.15 1.21 0.6
} -returnCodes error -match glob -result {gate voltage 1.21 lies outside the charted 0 to 1.2 V}

test table-drain-below {a drain voltage below zero fails} -body {
    brelo::table::value $small id 1.2 1 0.15 0.6 -0.01
} -returnCodes error -match glob -result {drain voltage -0.01 lies outside*}

test table-quantity {a quantity the table does not hold fails} -body {
    brelo::table::value $small gm 1.2 1 0.15 0.6 0.6
} -returnCodes error -result {no quantity gm in a table}

cleanupTests
