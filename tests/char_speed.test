# ============================================================================
# char_speed.test    table comparison of the char speed study
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study char_speed.tcl]

set scratch [file join $root build tests char_speed]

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

test differing-table {a device table with another value is listed} -body {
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

cleanupTests
