# ============================================================================
# handcheck.test    char tables against second simulations and the kit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

set tables  [file join $root build char]
set scratch [file join $root build scratch handcheck]

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
# A comparison named here is known to miss its tolerance. Its test prints
# the figures and passes while it still misses, and fails once it meets,
# so that the list is kept true. Reasons are in doc/char.md, section 5.

set misses {
    avt-pfet_01v8
}

proc compare {name measured expected tolerance} {
    global misses
    set error [expr {($measured - $expected) / double($expected)}]
    set met [expr {abs($error) <= $tolerance}]
    set line [format "%s: %.6g against %.6g, %+.2f %% (tolerance %.1f %%)" $name $measured $expected \
        [expr {100 * $error}] [expr {100 * $tolerance}]]
    puts [expr {$name in $misses ? "listed miss $line" : $line}]
    if {$name in $misses} {
        return [expr {$met ? "met, take it off the list" : "listed miss"}]
    }
    return [expr {$met ? "met" : "missed $line"}]
}

proc expected {name} {
    global misses
    return [expr {$name in $misses ? "listed miss" : "met"}]
}

# ----------------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------------
# Each deck runs in its own folder from the project's start-up file and
# prints its figures as "name = value".

proc simulate {name lines} {
    global scratch
    set folder [file join $scratch $name]
    brelo::ngspice::stage $folder [join $lines \n]\n
    set logs [brelo::ngspice::run [list $folder] 1]
    set figures [dict create]
    foreach line [split [dict get $logs $folder] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc finger {subckt w l} {
    lassign [brelo::kit::inner_finger $w $l] ad as pd ps
    return [format "sky130_fd_pr__%s w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $subckt $w $l $ad $as $pd $ps]
}

proc table {device corner} {
    global tables
    return [brelo::table::read [file join $tables $device $corner.tsv]]
}

# Drain current of one finger at one bias, by .op. A p-channel finger has
# its source and body at the supply, as in the ring, and its drain current
# flows into vd.
proc op_current {process temp device w l vgs vds vdd} {
    set lines [list "* handcheck: .op of $device" ".lib [brelo::kit::library] $process" ".temp $temp"]
    if {[string match p* $device]} {
        lappend lines "vs s 0 $vdd" "vg g 0 [expr {$vdd - $vgs}]" "vd d 0 [expr {$vdd - $vds}]" "x1 d g s s [finger $device $w $l]"
        set probe "i(vd)"
    } else {
        lappend lines "vg g 0 $vgs" "vd d 0 $vds" "x1 d g 0 0 [finger $device $w $l]"
        set probe "-i(vd)"
    }
    lappend lines ".control" "op" "let id = $probe" "print id" ".endc" ".end"
    return [dict get [simulate op_${device}_$w $lines] id]
}

# ----------------------------------------------------------------------------
# Drain current against .op
# ----------------------------------------------------------------------------

test handcheck-id-nfet {an entry of nfet_01v8_lvt at tt against .op, gate and drain unequal} -body {
    set entry [brelo::table::value [table nfet_01v8_lvt tt] id 1.2 1.44 0.15 0.8 0.3]
    compare id-nfet $entry [op_current tt 27 nfet_01v8_lvt 1.44 0.15 0.8 0.3 1.2] 0.001
} -result met

test handcheck-id-pfet {an entry of pfet_01v8_lvt at ss_cold against .op, source at the supply} -body {
    set entry [brelo::table::value [table pfet_01v8_lvt ss_cold] id 1.2 3 0.5 0.9 0.45]
    compare id-pfet $entry [op_current ss 0 pfet_01v8_lvt 3 0.5 0.9 0.45 1.2] 0.001
} -result met

test handcheck-id-width {a width between two charted widths against .op at that width} -body {
    set entry [brelo::table::value [table nfet_01v8_lvt tt] id 1.2 1.2 0.15 0.8 0.6]
    compare id-width $entry [op_current tt 27 nfet_01v8_lvt 1.2 0.15 0.8 0.6 1.2] 0.01
} -result met

test handcheck-id-width-pfet {a p-channel width between two charted widths against .op} -body {
    set entry [brelo::table::value [table pfet_01v8 ff_hot] id 1.4 2.5 0.15 1.4 0.7]
    compare id-width-pfet $entry [op_current ff 70 pfet_01v8 2.5 0.15 1.4 0.7 1.4] 0.01
} -result met

# ----------------------------------------------------------------------------
# Capacitance against a transient charge
# ----------------------------------------------------------------------------
# A 20 mV ramp over 20 ns on the gate, or on the drain of an off finger,
# and the integral of that terminal's current give dQ / dV by a second
# analysis.

proc charge_capacitance {terminal w l vgs vds} {
    set ramp [expr {$terminal eq "gate" ? $vgs : $vds}]
    set wave [format "pwl(0 %.6g 1n %.6g 21n %.6g)" [expr {$ramp - 0.01}] [expr {$ramp - 0.01}] [expr {$ramp + 0.01}]]
    set gate [expr {$terminal eq "gate" ? $wave : $vgs}]
    set drain [expr {$terminal eq "gate" ? $vds : $wave}]
    set source [expr {$terminal eq "gate" ? "vg" : "vd"}]
    set lines [list "* handcheck: charge of the $terminal" ".lib [brelo::kit::library] tt" ".temp 27" \
        "vg g 0 $gate" "vd d 0 $drain" "x1 d g 0 0 [finger nfet_01v8_lvt $w $l]" \
        ".control" "tran 0.05n 21n" "meas tran charge integ i($source) from=1n to=21n" \
        "let c = -charge / 0.02" "print c" ".endc" ".end"]
    return [dict get [simulate charge_$terminal $lines] c]
}

test handcheck-cgg {gate capacitance of nfet_01v8_lvt at tt against the charge of a gate ramp} -body {
    set entry [brelo::table::value [table nfet_01v8_lvt tt] cgg 1.2 3 0.15 0.6 0.6]
    compare cgg $entry [charge_capacitance gate 3 0.15 0.6 0.6] 0.02
} -result met

test handcheck-cdd {drain capacitance of an off nfet_01v8_lvt against the charge of a drain ramp} -body {
    set entry [brelo::table::value [table nfet_01v8_lvt tt] cdd 1.2 3 0.15 0 0.6]
    compare cdd $entry [charge_capacitance drain 3 0.15 0 0.6] 0.02
} -result met

# ngspice's .op capacitance of the same finger leaves the overlap out, so it
# cannot be the second simulation; this prints how far it falls short
test handcheck-cgg-op {the .op cgg of a finger falls short of the table by the overlap} -body {
    set entry [brelo::table::value [table nfet_01v8_lvt tt] cgg 1.2 1 0.15 0.6 0.6]
    set lines [list "* handcheck: .op capacitance" ".lib [brelo::kit::library] tt" ".temp 27" \
        "vg g 0 0.6" "vd d 0 0.6" "x1 d g 0 0 [finger nfet_01v8_lvt 1 0.15]" ".control" "op" \
        "let c = @m.x1.msky130_fd_pr__nfet_01v8_lvt\[cgg\]" "print c" ".endc" ".end"]
    set op [dict get [simulate op_cgg $lines] c]
    puts [format "cgg-op: .op %.4g F against the table's %.4g F, %.2f of it" $op $entry [expr {$op / $entry}]]
    expr {$op < 0.75 * $entry}
} -result 1

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
# Twenty IDAC unit fingers at tt_mm: one seed gives the same parts twice
# and another seed other parts.

test handcheck-seed {a seed repeats its mismatch draws and another seed does not} -body {
    set folders {}
    foreach {name seed} {first 1 again 1 other 2} {
        set lines [list "* handcheck: seed $seed" ".lib [brelo::kit::library] tt_mm" ".option seed=$seed" ".temp 27" \
            "vg g 0 0.6" "vd d 0 1.2"]
        for {set k 1} {$k <= 20} {incr k} { lappend lines "vm$k d m$k 0" "x$k m$k g 0 0 [finger nfet_01v8_lvt 0.5 12]" }
        lappend lines ".control" "op" {*}[lmap k [brelo::char::indices 19] {format "print i(vm%d)" [expr {$k + 1}]}] ".endc" ".end"
        set folder [file join $::scratch seed_$name]
        brelo::ngspice::stage $folder [join $lines \n]\n
        lappend folders $folder
    }
    set logs [brelo::ngspice::run $folders [brelo::ngspice::cores]]
    set parts [lmap folder $folders {regexp -all -inline -line {^i\(vm\d+\) = \S+} [dict get $logs $folder]}]
    list [llength [lindex $parts 0]] [expr {[lindex $parts 0] eq [lindex $parts 1]}] [expr {[lindex $parts 0] eq [lindex $parts 2]}]
} -result {20 1 0}

# ----------------------------------------------------------------------------
# Pelgrom fit against the kit and a direct run
# ----------------------------------------------------------------------------
# The kit adds A / sqrt(W L) of threshold shift to one finger, with A its
# matching constant in V um, to these three devices as a bare term.

proc kit_constant {device} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line "^\\+ sw_mm_vth0_sky130_fd_pr__$device = (\\S+)" $text -> value]} { error "$path: no constant of $device" }
    return [expr {1e3 * $value}]
}

set fit [brelo::mismatch::coefficients [brelo::mismatch::read [file join $tables mismatch.tsv]]]

foreach device {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8} {
    test handcheck-avt-$device "fitted A_VT of $device against the kit's matching constant" -body {
        compare avt-$device [dict get $fit $device a_vt] [kit_constant $device] 0.05
    } -result [expected avt-$device]
}

# 200 parts of one size at seed 2, against sigma of ln I from the fit:
# (gm / I) sigma_VT and sigma_beta together, gm / I from the tt table
proc direct_sigma {device w l vgs vds vdd} {
    set p [string match p* $device]
    set lines [list "* handcheck: 200 parts of $device $w by $l" ".lib [brelo::kit::library] tt_mm" ".option seed=2" ".temp 27"]
    if {$p} {
        lappend lines "vs s 0 $vdd" "vg g 0 [expr {$vdd - $vgs}]" "vd d 0 [expr {$vdd - $vds}]"
    } else {
        lappend lines "vg g 0 $vgs" "vd d 0 $vds"
    }
    set vectors {}
    for {set k 1} {$k <= 200} {incr k} {
        lappend lines "vm$k d m$k 0" "x$k m$k g [expr {$p ? "s s" : "0 0"}] [finger $device $w $l]"
        lappend vectors "i(vm$k)"
    }
    lappend lines ".control" {*}[brelo::ngspice::saves $vectors] "op"
    for {set k 1} {$k <= 200} {incr k} { lappend lines "let part$k = i(vm$k)" "print part$k" }
    lappend lines ".endc" ".end"
    set figures [simulate sigma_$device $lines]
    set logs {}
    for {set k 1} {$k <= 200} {incr k} { lappend logs [expr {log(abs([dict get $figures part$k]))}] }
    return [brelo::mismatch::sigma $logs]
}

proc fitted_sigma {device w l vgs vds vdd} {
    global fit
    set table [table $device tt]
    set low  [brelo::table::value $table id $vdd $w $l [expr {$vgs - 0.05}] $vds]
    set high [brelo::table::value $table id $vdd $w $l [expr {$vgs + 0.05}] $vds]
    set slope [expr {log($high / $low) / 0.1}]
    lassign [brelo::mismatch::predict [brelo::mismatch::read [file join $::tables mismatch.tsv]] $device $w $l] vt beta
    return [expr {sqrt(($slope * $vt * 1e-3) ** 2 + ($beta * 1e-2) ** 2)}]
}

test handcheck-sigma-unit {sigma of ln I of the IDAC unit, 0.5 by 12 um, against the Pelgrom fit} -body {
    compare sigma-unit [direct_sigma nfet_01v8_lvt 0.5 12 0.6 1.2 1.2] [fitted_sigma nfet_01v8_lvt 0.5 12 0.6 1.2 1.2] 0.2
} -result met

test handcheck-sigma-switch {sigma of ln I of a pfet_01v8 switch finger against the Pelgrom fit} -body {
    compare sigma-switch [direct_sigma pfet_01v8 0.5 0.15 0.9 0.6 1.2] [fitted_sigma pfet_01v8 0.5 0.15 0.9 0.6 1.2] 0.2
} -result met

cleanupTests
