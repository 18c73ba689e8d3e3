# ============================================================================
# study.test    study runner and the figures of the study decks
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root study run.tcl]

# ----------------------------------------------------------------------------
# Study deck with stubs in place of the cells
# ----------------------------------------------------------------------------
# The deck is the committed one less its header, cells and the instances
# that drop names; the case file stands in for them.

proc study_run {deck case {drop {dut|loop|ring|idac}} {header {.param vdd=1.2}}} {
    global root cases
    set file [open [file join $root study $deck]]
    set text [read $file]
    close $file
    set file [open [file join $cases $case.spice]]
    set stub [split [read $file] \n]
    close $file

    set kept {}
    foreach line [split $text \n] {
        if {$drop ne "" && [regexp -nocase "^\\s*x($drop)\\s" $line]} continue
        if {[regexp {^\.include (header|cells)\.spice} $line]} continue
        lappend kept $line
    }
    set at [lsearch -regexp $kept {^\.control}]
    set kept [linsert $kept $at {*}[split $header \n] {*}$stub]

    set folder [makeDirectory ${deck}_$case]
    brelo::ngspice::startup $root $folder
    file copy -force [file join $root benches loop.inc] [file join $root netlist design.inc] $folder
    set file [open [file join $folder deck.sp] w]
    puts $file [join $kept \n]
    close $file

    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log
    cd $here
    brelo::ngspice::started $log
    return [study::figures $log [dict get [study::deck_settings [file join $root study $deck]] figures]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# The stub's phase is fc t + A s (1 - exp(-(t - ton) / s)), and tx rises
# through vdd/2 where the phase is a whole number. Crossings are found by
# bisection, so the figures are worked out apart from the deck.
proc stub_phase {fc excess settle ton t} {
    expr {$fc * $t + ($t > $ton ? $excess * $settle * (1 - exp(-($t - $ton) / $settle)) : 0)}
}

proc stub_crossing {fc excess settle ton n} {
    set low 0.0
    set high 1e-6
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[stub_phase $fc $excess $settle $ton $middle] < $n} { set low $middle } else { set high $middle }
    }
    return $low
}

# Trim frequency in MHz: 8 periods from the fifth crossing, en rising at 0.5 ns
proc stub_trim {fc} {
    expr {8e-6 / ([stub_crossing $fc 40e6 2e-9 0.5e-9 13] - [stub_crossing $fc 40e6 2e-9 0.5e-9 5])}
}

proc stub_band {fc excess settle ton window} {
    set t_en [expr {$ton + 0.05e-9}]
    set times {}
    for {set n [expr {int(ceil([stub_phase $fc $excess $settle $ton $t_en]))}]} {1} {incr n} {
        set low $t_en
        set high [expr {$ton + $window}]
        if {[stub_phase $fc $excess $settle $ton $high] < $n} break
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {($low + $high) / 2}]
            if {[stub_phase $fc $excess $settle $ton $middle] < $n} { set low $middle } else { set high $middle }
        }
        lappend times $low
    }
    set bad -1
    for {set j 0} {$j < [llength $times] - 1} {incr j} {
        set f [expr {1.0 / ([lindex $times [expr {$j + 1}]] - [lindex $times $j])}]
        if {$f < 902e6 || $f > 928e6} { set bad $j }
    }
    set first [expr {1e-6 / ([lindex $times 1] - [lindex $times 0])}]
    return [list [expr {([lindex $times [expr {$bad + 1}]] - $t_en) * 1e9}] $first]
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

test study-corners {corners are read from the limits file, other tables aside} -body {
    set corners [study::corners [file join $cases study_limits.toml]]
    list [dict keys $corners] [dict get $corners ss_cold process] [dict get $corners ss_cold temp] \
        [dict get $corners ss_cold res] [dict get $corners ss_cold cap] [dict get $corners tt res] [dict get $corners tt cap]
} -result {{tt ss_cold} ss 0 high high typ typ}

test study-corners-rescap {a corner that moves its resistors alone fails} -body {
    study::corners [file join $cases study_rescap.toml]
} -returnCodes error -match glob -result {*ss_cold sets one of res and cap alone}

test study-corners-passive {a passive corner that the kit does not have fails} -body {
    study::corners [file join $cases study_passive.toml]
} -returnCodes error -match glob -result {*ss_cold has res 'nominal'}

test study-corners-garbled {a corner temperature that is no number fails} -body {
    study::corners [file join $cases study_garbled.toml]
} -returnCodes error -match glob -result {*ss_cold has temp 'cold'}

test study-corners-missing {a missing limits file fails} -body {
    study::corners [file join $cases study_none.toml]
} -returnCodes error -match glob -result {*no such limits file}

test study-figures {figures are read as name = number} -body {
    study::figures "x = 1\nf_mhz = 915.5\nother text\nidd_ua = 3e2" {f_mhz idd_ua}
} -result {f_mhz 915.5 idd_ua 3e2}

test study-figures-missing {a figure that was not printed fails} -body {
    study::figures "f_mhz = 915.5" {f_mhz idd_ua}
} -returnCodes error -match glob -result {*idd_ua was not printed}

test study-figures-garbled {a figure that is no number fails} -body {
    study::figures "f_mhz = \nidd_ua = 1" {f_mhz idd_ua}
} -returnCodes error -match glob -result {*}

test study-figures-error {an ngspice error line fails} -body {
    study::figures "Error: unknown parameter\nf_mhz = 1" {f_mhz}
} -returnCodes error -match glob -result {ngspice: Error*}

test study-started {a run without the kit's compatibility mode fails} -body {
    brelo::ngspice::started "Note: No compatibility mode selected!\nf_mhz = 1"
} -returnCodes error -result {ngspice ran without the start-up file}

test study-started-log {the log of a finished run without the start-up file fails} -body {
    set folder [makeDirectory nocompat]
    set file [open [file join $folder status] w]
    puts $file 0
    close $file
    set file [open [file join $folder run.log] w]
    puts $file "Note: No compatibility mode selected!\nf_mhz = 1"
    close $file
    brelo::ngspice::log $folder
} -returnCodes error -result {ngspice ran without the start-up file}

# ----------------------------------------------------------------------------
# Start-up and corner header
# ----------------------------------------------------------------------------

test study-options {simulator options come from the [spice] table alone} -body {
    list [study::options [file join $cases study_spice.toml]] [study::options [file join $root signoff pill_uplink.toml]]
} -result {{klu reltol=1e-3} klu}

test study-options-garbled {options without quotes fail} -body {
    study::options [file join $cases study_spice_garbled.toml]
} -returnCodes error -match glob -result {*unread spice options 'klu'}

test study-options-missing {a missing configuration fails} -body {
    study::options [file join $cases study_none.toml]
} -returnCodes error -match glob -result {*no such configuration}

proc header_of {name} {
    global root
    set corners [study::corners [file join $root signoff pill_uplink.limits.toml]]
    return [split [study::header [dict get $corners $name] klu] \n]
}

test study-header-typical {a typical corner keeps the nominal passives} -body {
    set lines [header_of tt]
    list [llength [lsearch -all -glob $lines {.include */continuous/parameters_fet_tt.spice}]] \
        [llength [lsearch -all -glob $lines {.include */parameters_res_nom.spice}]] \
        [llength [lsearch -all -glob $lines {.include */rescap/res_typical__cap_typical.spice}]] \
        [lrange $lines end-3 end]
} -result {1 1 1 {{.option seed=1 klu} {.temp 27} {.param vdd=1.2} {}}}

test study-header-passive {ss_cold carries high resistors and capacitors} -body {
    set lines [header_of ss_cold]
    list [lindex $lines 0] \
        [llength [lsearch -all -glob $lines {.include */continuous/parameters_fet_ss.spice}]] \
        [llength [lsearch -all -glob $lines {.include */parameters_res_high.spice}]] \
        [llength [lsearch -all -glob $lines {.include */parameters_cap_high.spice}]] \
        [llength [lsearch -all -glob $lines {.include */rescap/res_high__cap_high.spice}]] \
        [llength [lsearch -all -regexp $lines {nom|typical}]] [lindex $lines end-2]
} -result {{* ss_cold: ss, 1.2 V, 0 C, res high, cap high} 1 1 1 1 0 {.temp 0}}

test study-header-low {ff_hot carries low resistors and capacitors} -body {
    set lines [header_of ff_hot]
    list [llength [lsearch -all -glob $lines {.include */rescap/res_low__cap_low__lin.spice}]] \
        [llength [lsearch -all -regexp $lines {nom|typical|high}]]
} -result {1 0}

test study-section-missing {a process section that the kit does not have fails} -body {
    study::header [dict create name x process nokit vdd 1.2 temp 27 res typ cap typ] klu
} -returnCodes error -match glob -result {*no section nokit}

test study-header-part {a mismatched part carries the mismatch switch and its seed} -body {
    set corners [study::corners [file join $root signoff pill_uplink.limits.toml]]
    set lines [split [study::header [dict get $corners ss_cold] klu 3] \n]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines {.param MC_MM_SWITCH=*}] \
        [lsearch -all -inline -glob $lines {.option *}] \
        [llength [lsearch -all -glob $lines {.include */rescap/res_high__cap_high.spice}]]
} -result {{* ss_cold: ss, 1.2 V, 0 C, res high, cap high, part 3} {{.param MC_MM_SWITCH=1}} {{.option seed=3 klu}} 1}

test study-header-nominal {a nominal run keeps the mismatch switch off and seed 1} -body {
    set lines [header_of tt]
    list [lsearch -all -inline -glob $lines {.param MC_MM_SWITCH=*}] [lsearch -all -inline -glob $lines {.option *}]
} -result {{{.param MC_MM_SWITCH=0}} {{.option seed=1 klu}}}

test study-header-seed-garbled {a part seed that is no whole number from 1 fails} -body {
    study::header [dict create name tt process tt vdd 1.2 temp 27 res typ cap typ] klu 0
} -returnCodes error -result {seed '0' is no whole number from 1}

test study-startup {a staged run folder starts from benches/spiceinit} -body {
    set corners [study::corners [file join $root signoff pill_uplink.limits.toml]]
    set folder [makeDirectory staged]
    study::stage $root $folder [file join $cases study_timed.sp] [dict get $corners tt] [file join $root netlist]
    set file [open [file join $folder .spiceinit]]
    set lines [split [read $file] \n]
    close $file
    list [expr {"set ngbehavior=hsa" in $lines}] [expr {"set ng_nomodcheck" in $lines}] \
        [expr {"set num_threads=1" in $lines}]
} -result {1 1 1}

test study-startup-missing {a project without the start-up file fails} -body {
    brelo::ngspice::startup [makeDirectory noproject] [makeDirectory nostartup]
} -returnCodes error -match glob -result {*benches/spiceinit: no ngspice start-up file}

test study-launch-bare {a run folder without .spiceinit is not launched} -body {
    brelo::ngspice::launch [makeDirectory bare]
} -returnCodes error -match glob -result {*: no .spiceinit}

test study-timed {a run on one core prints its CPU and wall seconds} -body {
    set table [study::run $root [file join $cases study_timed.sp] tt 0]
    set figures [dict get $table tt]
    list [lsort [dict keys $figures]] [expr {[dict get $figures cpu_s] >= 0}] [expr {[dict get $figures wall_s] >= 0}] \
        [expr {[dict get $figures idd_ua] > 0}]
} -result {{cpu_s idd_ua wall_s} 1 1 1}

test study-timed-core {a core that is no number fails} -body {
    study::run $root [file join $cases study_timed.sp] tt first
} -returnCodes error -result {core 'first' is no core number}

# ----------------------------------------------------------------------------
# Mismatched parts
# ----------------------------------------------------------------------------
# By hand, 1, 2 and 4 have the mean 7/3, the sample sigma
# sqrt(((4/3)^2 + (1/3)^2 + (5/3)^2) / 2) = sqrt(7/3) = 1.52753, the least 1
# and the greatest 4, in either order of the parts.

foreach {name order} {spread-hand {1 2 4} spread-reversed {4 2 1}} {
    test $name "mean, sample sigma, least and greatest of three parts ($order)" -body {
        set table [study::spread [lmap value $order {dict create a $value b [expr {10 * $value}]}] {a b}]
        list [dict get $table samples] [near [dict get $table a] [expr {7 / 3.0}] 1e-12] \
            [near [dict get $table a_sigma] [expr {sqrt(7 / 3.0)}] 1e-12] \
            [dict get $table a_least] [dict get $table a_greatest] \
            [near [dict get $table b_sigma] [expr {10 * sqrt(7 / 3.0)}] 1e-9] [dict get $table b_greatest]
    } -result {3 1 1 1 4 1 40}
}

test study-shown {figures print to the 6 digits of ngspice's echo} -body {
    list [study::shown 40.029128500000010] [study::shown 0.0863886] [study::shown 200] [study::shown -0.0226605] \
        [study::shown 1e-15] [study::shown 3.56163E-14] [study::shown n/a]
} -result {40.0291 0.0863886 200 -0.0226605 1e-15 3.56163e-14 n/a}

test spread-one {one part has no spread} -body {
    study::spread [list [dict create a 1]] a
} -returnCodes error -result {1 part(s), a spread needs 2}

test spread-missing {a part without a figure fails} -body {
    study::spread [list [dict create a 1] [dict create b 2]] a
} -returnCodes error -result {a part has no figure a}

test study-samples-read {the samples line gives the count of parts} -body {
    list [dict get [study::deck_settings [file join $cases study_samples.sp]] samples] \
        [dict get [study::deck_settings [file join $cases study_timed.sp]] samples]
} -result {3 0}

test study-samples-garbled {a samples line that is no count fails} -body {
    study::deck_settings [file join $cases study_samples_garbled.sp]
} -returnCodes error -match glob -result {*samples 'many' is no count from 2}

test study-samples-one {a samples line of one part fails} -body {
    study::deck_settings [file join $cases study_samples_one.sp]
} -returnCodes error -match glob -result {*samples '1' is no count from 2}

# Three parts of the schematic IDAC must differ: a header that fixes the
# seed for every part, or leaves the mismatch switch off, gives a sigma of 0.
test study-samples {three mismatched parts of the IDAC, each in its own folder} -body {
    set figures [dict get [study::run $root [file join $cases study_samples.sp] tt] tt]
    set folder [file join $root build study study_samples tt]
    list [dict get $figures samples] [expr {[dict get $figures i_full_ua_sigma] > 0.01}] \
        [expr {[dict get $figures i_full_ua_least] < [dict get $figures i_full_ua_greatest]}] \
        [lsort [glob -tails -directory $folder *]]
} -result {3 1 1 {1 2 3}}

# The same bench at the same corner through the study runner and through
# the sign-off command must print the same frequency to the digits that
# `signoff sim` prints (one decimal in MHz, 0.01 % at 1.17 GHz, against the
# 0.19 % that a run without the kit's compatibility mode moves). The nominal
# run (no samples) is the one that a study makes.
test study-signoff {the code 63 study at ss_cold reads as signoff sim of tune_high} -body {
    set study [dict get [study::run $root [file join $root study tune_high.sp] ss_cold] ss_cold f_high_mhz]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/pill_uplink.toml tune_high --corner ss_cold --schematic --samples 0 2>@1} output]
    cd $here
    if {$status || ![regexp -line {^tune_high ss_cold: f_high_mhz=([0-9]+)\.([0-9]+)$} $output -> whole fraction]} {
        error "signoff sim: $output"
    }
    set digits [string length $fraction]
    list [format %.*f $digits $study] $whole.$fraction [expr {$study > 0}]
} -match regexp -result {^(\S+) \1 1$}

# Two mismatched parts through both: the least, the greatest and the sigma
# agree to the digits that `signoff sim` prints, so the parts are the
# sign-off's samples 1 and 2.
proc printed {value text} {
    set digits [expr {[string first . $text] < 0 ? 0 : [string length $text] - [string first . $text] - 1}]
    return [format %.*f $digits $value]
}

test study-signoff-samples {two parts of tune_high at ss_cold read as signoff sim of two samples} -body {
    set study [dict get [study::run $root [file join $cases study_tune_samples.sp] ss_cold] ss_cold]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/pill_uplink.toml tune_high --corner ss_cold --schematic --samples 2 2>@1} output]
    cd $here
    set number {([0-9]+(?:\.[0-9]+)?)}
    if {$status || ![regexp -line "^tune_high ss_cold mismatch: f_high_mhz=$number\\.\\.$number\\(sigma $number\\)\$" \
            $output -> least greatest sigma]} {
        error "signoff sim: $output"
    }
    list [printed [dict get $study f_high_mhz_least] $least] [printed [dict get $study f_high_mhz_greatest] $greatest] \
        [printed [dict get $study f_high_mhz_sigma] $sigma] [list $least $greatest $sigma]
} -match regexp -result {^(\S+) (\S+) (\S+) \{\1 \2 \3\}$}

# ----------------------------------------------------------------------------
# Carrier study
# ----------------------------------------------------------------------------
# The stub runs at 803 MHz + 10 MHz a code, so 915 MHz lies between codes
# 11 (913 MHz) and 12 (923 MHz) and the lower one is nearer. With a base of
# 807 MHz the upper one (917 MHz) is nearer.

test carrier-trim-lower {the nearer code below 915 MHz is chosen, with its step} -body {
    set figures [study_run carrier.sp carrier_stub]
    set f11 [stub_trim 913e6]
    set f10 [stub_trim 903e6]
    list [dict get $figures code] [near [dict get $figures f_trim_mhz] $f11 0.1] \
        [near [dict get $figures step_mhz] [expr {$f11 - $f10}] 0.1]
} -result {11 1 1}

test carrier-trim-upper {the nearer code above 915 MHz is chosen, with its step} -body {
    set figures [study_run carrier.sp carrier_stub_upper]
    set f11 [stub_trim 917e6]
    set f10 [stub_trim 907e6]
    list [dict get $figures code] [near [dict get $figures f_trim_mhz] $f11 0.1] \
        [near [dict get $figures step_mhz] [expr {$f11 - $f10}] 0.1]
} -result {11 1 1}

test carrier-band {band time, first period and supply against the phase worked out here} -body {
    set figures [study_run carrier.sp carrier_stub]
    lassign [stub_band 913e6 40e6 2e-9 20e-9 45e-9] band first
    list [near [dict get $figures t_band_ns] $band 0.03] [near [dict get $figures f_first_mhz] $first 1.0] \
        [near [dict get $figures f_mhz] 913 0.2] [near [dict get $figures idd_ua] 120.94 0.05]
} -result {1 1 1 1}

test carrier-high {a carrier just above the band never enters it} -body {
    set figures [study_run carrier.sp carrier_high]
    list [dict get $figures code] [dict get $figures t_band_ns] [near [dict get $figures step_mhz] 928.5 0.5]
} -result {0 45 1}

test carrier-inside {a carrier just inside the band is in band from its first period} -body {
    set figures [study_run carrier.sp carrier_inside]
    expr {[dict get $figures t_band_ns] < 1.1}
} -result 1

test carrier-flat {a ring that never starts reads 0 and the whole window} -body {
    set figures [study_run carrier.sp carrier_flat]
    list [dict get $figures f_mhz] [dict get $figures t_band_ns]
} -result {0 45}

test carrier-garbled {a stimulus that ngspice cannot read fails} -body {
    study_run carrier.sp carrier_garbled
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# Tail edge study
# ----------------------------------------------------------------------------
# The stub's tail drain sits 0.10 V and 0.15 V below vdd in the edges and
# 0.30 V below outside them. The replica's Vdsat is held against an
# operating point of the same finger.

set models ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.2"

proc replica_vdsat {} {
    global models root
    set folder [makeDirectory replica_vdsat]
    brelo::ngspice::startup $root $folder
    set file [open [file join $folder deck.sp] w]
    puts $file "* replica finger at a gate 0.6 V below vdd\n$models"
    puts $file "Xrep d g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=16.29 ps=16.29"
    puts $file "Vd d 0 0.3\nVg g 0 0.6\nVs s 0 1.2\n.control\nop\nlet vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt\[vdsat\])"
    puts $file "echo \"vdsat = \$&vdsat\"\n.endc\n.end"
    close $file
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log
    cd $here
    brelo::ngspice::started $log
    return [dict get [study::figures $log vdsat] vdsat]
}

foreach {name case} {tail-edge tail_stub tail-edge-swapped tail_swapped} {
    test $name "least and greatest tail voltage inside the edges only ($case)" -body {
        set figures [study_run tail_edge.sp $case loop $models]
        list [near [dict get $figures vsd_min_v] 0.10 0.002] [near [dict get $figures vsd_max_v] 0.15 0.002] \
            [near [dict get $figures margin_v] [expr {[dict get $figures vsd_min_v] - [dict get $figures vdsat_v]}] 0.001] \
            [near [dict get $figures f_mhz] 1000 1] [near [dict get $figures pbias_v] 0.6 0.001]
    } -result {1 1 1 1 1}
}

test tail-edge-vdsat {the replica's Vdsat agrees with an operating point of the finger} -body {
    set figures [study_run tail_edge.sp tail_stub loop $models]
    near [dict get $figures vdsat_v] [replica_vdsat] 0.002
} -result 1

test tail-edge-garbled {a tail source that ngspice cannot read fails} -body {
    study_run tail_edge.sp tail_garbled loop $models
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# IDAC plateau study
# ----------------------------------------------------------------------------
# The stub IDAC sinks 40 uA (1 + 0.1 (V - 0.6)) tanh(V / 0.08) through
# 20 kohm from the supply. The operating point is solved here.

proc stub_dac {v} {
    expr {40e-6 * (1 + 0.1 * ($v - 0.6)) * tanh($v / 0.08)}
}

proc stub_operating {supply} {
    set low 0.0
    set high $supply
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {($supply - $middle) / 20e3 > [stub_dac $middle]} { set low $middle } else { set high $middle }
    }
    return $low
}

test plateau-stub {loss against the plateau line and drop against 1.4 V, worked out here} -body {
    set figures [study_run idac_plateau.sp plateau_stub {}]
    set v   [stub_operating 1.05]
    set i   [stub_dac $v]
    set line [expr {40e-6 * (1 + 0.1 * ($v - 0.6))}]
    set i14 [stub_dac [stub_operating 1.4]]
    list [near [dict get $figures pbias_v] $v 1e-4] [near [dict get $figures i_full_ua] [expr {$i * 1e6}] 1e-3] \
        [near [dict get $figures loss_pct] [expr {100 * ($i / $line - 1)}] 0.01] \
        [near [dict get $figures drop_14_pct] [expr {100 * ($i / $i14 - 1)}] 0.01]
} -result {1 1 1 1}

test plateau-garbled {an IDAC source that ngspice cannot read fails} -body {
    study_run idac_plateau.sp plateau_garbled {}
} -returnCodes error -match glob -result {*}

# IDAC mismatch study
# ----------------------------------------------------------------------------
# One part a run: the stub's IDAC sinks 40 uA and its unit 0.5 uA, so by
# hand the full scale is 40 uA over the LSB of the design point (86.957 LSB
# of 0.46 uA).

set design_lsb [dict get [source [file join $root sizes pill_uplink.tcl]] lsb_ua]

test sigma-stub {full scale, full scale in LSB and one unit of one part} -body {
    set figures [study_run idac_sigma.sp sigma_stub {idac|idac_unit}]
    list [near [dict get $figures i_full_ua] 40 1e-6] [near [dict get $figures full_lsb] [expr {40 / $design_lsb}] 1e-4] \
        [near [dict get $figures i_unit_ua] 0.5 1e-6]
} -result {1 1 1}

test sigma-garbled {an IDAC source that ngspice cannot read fails} -body {
    study_run idac_sigma.sp sigma_garbled {idac|idac_unit}
} -returnCodes error -match glob -result {*}

# Stripe width study
# ----------------------------------------------------------------------------
# The deck runs kit devices alone, so the header loads the typical models.
# The drawn diode has W/L 8 x 0.5 / (4 x 12) and a unit 0.5 / 12, so by hand
# a unit carries half of iref, one LSB. The unit sits at 0.6 V against the
# diode's own gate, which the 10 % allows. Stripes of the drawn width would
# keep the ratio, so the shifts are set against the figures they divide.

test stripes-hand {unit current against half of iref, and the shifts} -body {
    global env
    set header ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.2"
    set figures [study_run stripes.sp stripes_kit {} $header]
    list [near [dict get $figures unit_ua] $design_lsb [expr {0.1 * $design_lsb}]] \
        [near [dict get $figures diode_shift_pct] \
            [expr {100 * ([dict get $figures unit_wide_diode_ua] / [dict get $figures unit_ua] - 1)}] 1e-3] \
        [near [dict get $figures base_shift_pct] \
            [expr {100 * ([dict get $figures base_stripe_ua] / [dict get $figures base_units_ua] - 1)}] 1e-3] \
        [near [dict get $figures base_units_ua] [expr {4 * [dict get $figures unit_ua]}] 0.01]
} -result {1 1 1 1}

cleanupTests
