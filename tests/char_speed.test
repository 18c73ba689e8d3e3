# ============================================================================
# char_speed.test    table comparison of the char speed study
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study char_speed.tcl]

set scratch [file join $root build scratch char_speed]

# Two output folders, each with a device table and the mismatch table
proc folders {b_table b_mismatch} {
    global scratch
    file delete -force $scratch
    foreach {name table mismatch} [list a "id 1" "fit 1" b $b_table $b_mismatch] {
        file mkdir [file join $scratch $name nfet_01v8_lvt]
        if {$table ne ""} {
            set file [open [file join $scratch $name nfet_01v8_lvt tt.tsv] w]
            puts $file $table
            close $file
        }
        set file [open [file join $scratch $name mismatch.tsv] w]
        puts $file $mismatch
        close $file
    }
    return [list [file join $scratch a] [file join $scratch b]]
}

test differing-none {the same tables differ nowhere} -body {
    char_speed::differing {*}[folders "id 1" "fit 1"]
} -result {}

test differing-table {a device table with another word is listed} -body {
    char_speed::differing {*}[folders "id 2" "fit 1"]
} -result nfet_01v8_lvt/tt.tsv

test differing-mismatch {a mismatch table with another value is listed} -body {
    char_speed::differing {*}[folders "id 1" "fit 2"]
} -result mismatch.tsv

test differing-missing {a table the second folder lacks is listed} -body {
    char_speed::differing {*}[folders "" "fit 1"]
} -result nfet_01v8_lvt/tt.tsv

test differing-extra {a table only the second folder holds is listed} -body {
    lassign [folders "id 1" "fit 1"] a b
    file copy [file join $b nfet_01v8_lvt tt.tsv] [file join $b nfet_01v8_lvt ss_cold.tsv]
    char_speed::differing $a $b
} -result nfet_01v8_lvt/ss_cold.tsv

test differing-empty {a first folder without tables fails} -body {
    file delete -force [file join $scratch empty]
    file mkdir [file join $scratch empty]
    char_speed::differing [file join $scratch empty] [file join $scratch b]
} -returnCodes error -match glob -result {*empty: no tables}

# ----------------------------------------------------------------------------
# Agreement of two tables
# ----------------------------------------------------------------------------

proc pair {first second} {
    global scratch
    file mkdir $scratch
    foreach {name text} [list one.tsv $first two.tsv $second] {
        set file [open [file join $scratch $name] w]
        puts -nonewline $file $text
        close $file
    }
    list [char_speed::agree [file join $scratch one.tsv] [file join $scratch two.tsv]] \
        [char_speed::agree [file join $scratch two.tsv] [file join $scratch one.tsv]]
}

test agree-within {values 9 ppm apart agree, in both orders} -body {
    pair "# corner tt\nvdd\tw\tid\n1.2\t1\t1.000000e-04\n" "# corner tt\nvdd\tw\tid\n1.2\t1\t1.000009e-04\n"
} -result {1 1}

test agree-past {values 11 ppm apart disagree, in both orders} -body {
    pair "vdd\tw\tid\n1.2\t1\t1.000000e-04\n" "vdd\tw\tid\n1.2\t1\t1.000011e-04\n"
} -result {0 0}

test agree-floor {drain currents about zero that differ by less than 1e-18 A agree} -body {
    pair "vds\tid\n0\t-2.0e-41\n" "vds\tid\n0\t9.9e-19\n"
} -result {1 1}

test agree-floor-past {drain currents about zero that differ by just over 1e-18 A disagree} -body {
    pair "vds\tid\n0\t0\n" "vds\tid\n0\t1.1e-18\n"
} -result {0 0}

test agree-capacitance {capacitances take no floor, so 0.9 % apart disagree} -body {
    pair "vds\tcgg\n0\t1.000e-16\n" "vds\tcgg\n0\t1.009e-16\n"
} -result {0 0}

test agree-capacitance-within {capacitances 9 ppm apart agree} -body {
    pair "vds\tcgg\n0\t1.000000e-16\n" "vds\tcgg\n0\t1.000009e-16\n"
} -result {1 1}

test agree-columns {another column line disagrees} -body {
    pair "vds\tid\n0\t1\n" "vds\tcgg\n0\t1\n"
} -result {0 0}

test agree-header {another header line disagrees} -body {
    pair "# corner tt\nvds\n1\n" "# corner ss_cold\nvds\n1\n"
} -result {0 0}

test agree-short {a table a line short disagrees} -body {
    pair "vds\n1\n2\n" "vds\n1\n"
} -result {0 0}

test agree-word {another word that is no number disagrees} -body {
    pair "device\tw\nnfet_01v8_lvt\t1\n" "device\tw\npfet_01v8\t1\n"
} -result {0 0}

cleanupTests
