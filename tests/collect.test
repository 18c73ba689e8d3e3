# ============================================================================
# collect.test    char and mismatch results from raw files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

set scratch [file join $root build scratch collect]
set omega [expr {2 * acos(-1) * 1e6}]

# ----------------------------------------------------------------------------
# Raw files as ngspice writes them
# ----------------------------------------------------------------------------
# PLOTS is a list of {flags names points}, each point a list of values, a
# complex value as {re im}.

proc raw {path plots} {
    set lines {}
    foreach plot $plots {
        lassign $plot flags names points
        lappend lines "Title: * collect case" "Date: none" "Plotname: case" "Flags: $flags" \
            "No. Variables: [llength $names]" "No. Points: [llength $points]" "Variables:"
        set k 0
        foreach name $names { lappend lines "\t$k\t$name\tvoltage" ; incr k }
        lappend lines "Values:"
        set k 0
        foreach point $points {
            set first 1
            foreach value $point {
                set text [join $value ,]
                lappend lines [expr {$first ? " $k\t$text" : "\t$text"}]
                set first 0
            }
            lappend lines ""
            incr k
        }
    }
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file [join $lines \n]
    close $file
}

# ----------------------------------------------------------------------------
# Process sweep
# ----------------------------------------------------------------------------
# One n-channel and one p-channel finger on a grid of 0, 50 and 100 mV for
# supplies of 50 and 100 mV. At point k the n finger carries k uA and the p
# finger -2k uA, and the driven ammeters read (1 + k) fF and 2 fF, the
# n finger's with the positive sign and the p finger's with the negative.

proc plan {} {
    return [dict create supplies {0.05 0.1} step 50 out [file join $::scratch out] devices [dict create \
        nch {polarity n subckt sky130_fd_pr__n widths 1 lengths 0.15 notes {}} \
        pch {polarity p subckt sky130_fd_pr__p widths 2 lengths 0.15 notes {}}]]
}

proc sweep_files {folder {shift 0} {plots 9}} {
    global omega
    set grid {0 0.05 0.1}
    set points {}
    set k 0
    foreach vg $grid {
        foreach vd $grid {
            lappend points [list $k [expr {$vg + ($k == 4 ? $shift : 0)}] $vd 0 [expr {1e-6 * $k}] 0 [expr {-2e-6 * $k}]]
            incr k
        }
    }
    raw [file join $folder s1.dc.raw] [list [list real {v(v-sweep) v(g) v(d) i(vga1) i(vda1) i(vga2) i(vda2)} $points]]
    foreach {driven} {gate drain} {
        set list {}
        for {set k 0} {$k < $plots} {incr k} {
            set n [expr {$omega * 1e-15 * (1 + $k)}]
            set p [expr {-$omega * 2e-15}]
            set values [expr {$driven eq "gate" ? [list "0 $n" {0 0} "0 $p" {0 0}] : [list {0 0} "0 $n" {0 0} "0 $p"]}]
            lappend list [list complex {frequency i(vga1) i(vda1) i(vga2) i(vda2)} [list [list {1e6 0} {*}$values]]]
        }
        raw [file join $folder s1.$driven.raw] $list
    }
    return $folder
}

set sweeps [list [dict create temp 27 names {tt tt_low}]]

test collect-tables {each device gets one table a corner name} -body {
    set tables [brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch good]]]
    lsort [dict keys $tables]
} -result {{nch tt 27} {nch tt_low 27} {pch tt 27} {pch tt_low 27}}

test collect-supplies {the lower supply holds the grid up to it, the higher one all of it} -body {
    set tables [brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch good]]]
    set rows [dict get $tables {nch tt 27}]
    list [llength [lsearch -all -index 0 $rows 0.05]] [llength [lsearch -all -index 0 $rows 0.1]]
} -result {4 9}

test collect-values {the n finger reads its current and capacitances at a grid point} -body {
    set tables [brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch good]]]
    set row [lindex [dict get $tables {nch tt 27}] end]
    lmap value $row {format %.4g $value}
} -result {0.1 1 0.15 0.1 0.1 8e-06 9e-15 9e-15}

test collect-sign {the p finger's current and capacitances read as magnitudes} -body {
    set tables [brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch good]]]
    set row [lindex [dict get $tables {pch tt 27}] end]
    lmap value [lrange $row 5 7] {format %.4g $value}
} -result {1.6e-05 2e-15 2e-15}

test collect-off-grid {a DC point off the grid fails} -body {
    brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch shifted] 0.001]
} -returnCodes error -match glob -result {*s1.dc.raw: point 4 is off the grid at 0.05, 0.05 V}

test collect-grid-near {a DC point 0.5 uV off the grid passes} -body {
    dict size [brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch near] 5e-7]]
} -result 4

test collect-grid-past {a DC point 2 uV off the grid fails} -body {
    brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch past] 2e-6]
} -returnCodes error -match glob -result {*s1.dc.raw: point 4 is off the grid at 0.05, 0.05 V}

test collect-dc-points {a DC sweep a point short fails} -body {
    set folder [sweep_files [file join $scratch dc_short]]
    set plot [lindex [brelo::ngspice::raw [file join $folder s1.dc.raw]] 0]
    set names [dict keys $plot]
    set points {}
    for {set k 0} {$k < 8} {incr k} { lappend points [lmap name $names {lindex [dict get $plot $name] $k}] }
    raw [file join $folder s1.dc.raw] [list [list real $names $points]]
    brelo::char::collect [plan] tt $sweeps $folder
} -returnCodes error -match glob -result {*s1.dc.raw: 8 points, not 9}

test collect-dc-plots {a DC file of two plots fails} -body {
    set folder [sweep_files [file join $scratch dc_twice]]
    set file [open [file join $folder s1.dc.raw]]
    set text [read $file]
    close $file
    set file [open [file join $folder s1.dc.raw] w]
    puts -nonewline $file "$text\n$text"
    close $file
    brelo::char::collect [plan] tt $sweeps $folder
} -returnCodes error -match glob -result {*s1.dc.raw: 2 plots, not one}

test collect-plots {an AC file one plot short fails} -body {
    brelo::char::collect [plan] tt $sweeps [sweep_files [file join $scratch short] 0 8]
} -returnCodes error -match glob -result {*s1.gate.raw: 8 plots, not 9}

test collect-missing {a sweep without its drain file fails} -body {
    set folder [sweep_files [file join $scratch missing]]
    file delete [file join $folder s1.drain.raw]
    brelo::char::collect [plan] tt $sweeps $folder
} -returnCodes error -match glob -result {*s1.drain.raw: no such raw file}

test collect-write {tables are written one file a device and corner} -body {
    set plan [plan]
    set tables [brelo::char::collect $plan tt $sweeps [sweep_files [file join $scratch good]]]
    brelo::char::write $plan tt $tables
    set table [brelo::table::read [file join $scratch out pch tt_low.tsv]]
    list [dict get $table corner] [dict get $table process] [format %.4g [brelo::table::value $table id 0.1 2 0.15 0.1 0.05]] \
        [expr {"capacitances at 0 V on the drain are taken at 1 mV" in [dict get $table notes]}]
} -result {tt_low tt 1.4e-05 1}

# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------
# One size of three parts over the 49 gate voltages of the mismatch sweep,
# with threshold shifts of -4, 0 and 4 mV. Each follows the interpolation
# I = 1e-6 ln(1 + exp((V - 0.4 - dVT) / 0.052))^2, exponential below
# threshold and square above.

proc mismatch_files {folder {points 49}} {
    set sizes [list [dict create device nch w 1 l 1 first 1 samples 3]]
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        set v [expr {1.2 * $k / 48.0}]
        set row [list $v $v]
        foreach shift {-0.004 0 0.004} { lappend row [expr {1e-6 * log(1 + exp(($v - 0.4 - $shift) / 0.052)) ** 2}] }
        lappend rows $row
    }
    raw [file join $folder mismatch.raw] [list [list real {v(v-sweep) v(g) i(vm1) i(vm2) i(vm3)} $rows]]
    return $sizes
}

test mismatch-collect {the sigma of the parts' shifts comes back in mV, within 3 %} -body {
    set sizes [mismatch_files [file join $scratch mismatch]]
    set row [lindex [brelo::mismatch::collect $sizes [file join $scratch mismatch] 3 1.2] 0]
    list [expr {abs([dict get $row sigma_vt] / 4.0 - 1) < 0.03}] [expr {[dict get $row sigma_beta] < 0.1}] \
        [dict get $row seed] [dict get $row samples]
} -result {1 1 3 3}

test mismatch-plots {a mismatch file of two plots fails} -body {
    set sizes [mismatch_files [file join $scratch mismatch_twice]]
    set path [file join $scratch mismatch_twice mismatch.raw]
    set file [open $path]
    set text [read $file]
    close $file
    set file [open $path w]
    puts -nonewline $file "$text\n$text"
    close $file
    brelo::mismatch::collect $sizes [file join $scratch mismatch_twice] 3 1.2
} -returnCodes error -match glob -result {*mismatch.raw: 2 plots, not one}

test mismatch-points {a sweep with a gate voltage missing fails} -body {
    set sizes [mismatch_files [file join $scratch mismatch_short] 48]
    brelo::mismatch::collect $sizes [file join $scratch mismatch_short] 3 1.2
} -returnCodes error -match glob -result {*mismatch.raw: 48 gate voltages, not 49}

cleanupTests
