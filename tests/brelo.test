# ============================================================================
# brelo.test    command line, targets, corners and the char plan
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo
source [file join $root study run.tcl]

set scratch [file join $root build scratch brelo]
file delete -force $scratch
file mkdir $scratch

proc case {name} { return [file join $::root tests cases $name] }

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Each run gives {status stdout stderr}.

proc brelo {args} {
    global root scratch
    set out [file join $scratch stdout]
    set err [file join $scratch stderr]
    set status 0
    if {[catch {exec tclsh [file join $root bin brelo] {*}$args >$out 2>$err}]} {
        set status [lindex $::errorCode 2]
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} { set status $::errorCode }
    }
    return [list $status [string trim [brelo::text $out output]] [string trim [brelo::text $err output]]]
}

# A usage error: status 2, one line on stderr, nothing on stdout, and no
# output folder
proc refused {args} {
    global scratch
    set out [file join $scratch refused]
    file delete -force $out
    lassign [brelo {*}$args -out $out] status stdout stderr
    return [list $status [llength [split $stderr \n]] [string length $stdout] [file exists $out] $stderr]
}

test cli-help {help lists every command} -body {
    lassign [brelo help] status stdout
    list $status [regexp {\n  help } $stdout] [regexp {\n  char } $stdout]
} -result {0 1 1}

test cli-char-help {char -help lists every option of char} -body {
    lassign [brelo char -help] status stdout
    list $status [lmap option {dev vdd temp target cores seed out} {regexp "\n  -$option " $stdout}]
} -result {0 {1 1 1 1 1 1 1}}

test cli-no-command {no command is a usage error} -body {
    lassign [brelo] status stdout stderr
    list $status $stderr
} -result {2 {brelo: no command; brelo help lists them}}

test cli-unknown-command {an unknown command is a usage error} -body {
    lassign [brelo nosuch -dev nfet_01v8_lvt] status stdout stderr
    list $status $stdout $stderr
} -result {2 {} {brelo: unknown command 'nosuch'; brelo help lists them}}

test cli-help-unknown {help of an unknown command is a usage error} -body {
    lrange [brelo help nosuch] 0 0
} -result 2

test cli-unknown-option {an unknown option is a usage error with nothing written} -body {
    refused char -colour blue
} -result {2 1 0 0 {brelo: char: unknown option -colour}}

test cli-missing-value {an option at the end without its value is a usage error} -body {
    lassign [brelo char -vdd] status stdout stderr
    list $status $stderr
} -result {2 {brelo: char: option -vdd needs a value}}

test cli-garbled-vdd {a supply that is no number is a usage error with nothing written} -body {
    refused char -vdd {1.2 1,4}
} -result {2 1 0 0 {brelo: char: -vdd '1,4' is no number from 0.5 to 1.95}}

test cli-vdd-past {a supply just past the 1.8 V devices' 1.95 V is a usage error} -body {
    lindex [refused char -vdd 1.96] 0
} -result 2

test cli-temp-past {a temperature just past 125 C is a usage error} -body {
    lindex [refused char -temp 125.5] 0
} -result 2

test cli-vdd-below {a supply just below 0.5 V is a usage error} -body {
    lindex [refused char -vdd 0.49] 0
} -result 2

test cli-temp-below {a temperature just below -40 C is a usage error} -body {
    lindex [refused char -temp -40.5] 0
} -result 2

test cli-seed-zero {a seed of 0 is a usage error} -body {
    lindex [refused char -seed 0] 4
} -result {brelo: char: -seed '0' is no whole number from 1}

test cli-dev-twice {a device given twice is a usage error} -body {
    lindex [refused char -dev {pfet_01v8 pfet_01v8}] 4
} -result {brelo: char: device pfet_01v8 given twice}

test cli-out-empty {an empty output folder is a usage error} -body {
    lassign [brelo char -out ""] status stdout stderr
    list $status $stderr
} -result {2 {brelo: char: -out is empty}}

test cli-out-foreign {an output folder that holds files and no mark of char is a usage error and keeps them} -body {
    set folder [file join $scratch foreign]
    file delete -force $folder
    file mkdir [file join $folder run precious] [file join $folder data]
    foreach name {run/precious/thesis.tex data/results.tsv} { close [open [file join $folder $name] w] }
    lassign [brelo char -out $folder] status stdout stderr
    list $status [regexp {holds data and no mark of an earlier char run} $stderr] \
        [file exists [file join $folder run precious thesis.tex]] [file exists [file join $folder data results.tsv]]
} -result {2 1 1 1}

test cli-out-hidden {an output folder that holds only a hidden file is a usage error} -body {
    set folder [file join $scratch hidden]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder .keep] w]
    lindex [brelo char -out $folder] 2
} -match glob -result {*holds .keep and no mark of an earlier char run}

test cli-out-file {an output path that is a file is a usage error} -body {
    set path [file join $scratch plain]
    close [open $path w]
    lindex [brelo char -out $path] 2
} -match glob -result {*plain is no folder}

test cli-out-owned {a folder with the mark of an earlier run, or an empty one, passes the check} -body {
    set marked [file join $scratch marked]
    set empty [file join $scratch empty]
    file delete -force $marked $empty
    file mkdir [file join $marked tt] $empty
    foreach name {.brelo-char mismatch.tsv tt/notes.txt} { close [open [file join $marked $name] w] }
    list [brelo::char::owned $marked] [brelo::char::owned $empty]
} -result {{} {}}

test cli-vdd-nan {a supply of NaN is a usage error} -body {
    lindex [refused char -vdd {1.2 NaN}] 4
} -result {brelo: char: -vdd 'NaN' is no number from 0.5 to 1.95}

test cli-seed-hex {a seed written in hexadecimal is a usage error} -body {
    lindex [refused char -seed 0x10] 4
} -result {brelo: char: -seed '0x10' is no whole number from 1}

test cli-option-twice {an option given twice is a usage error} -body {
    lindex [refused char -vdd 1.2 -vdd 1.4] 4
} -result {brelo: char: option -vdd given twice}

test cli-step {supplies that share no bias step of 25 mV or more are a usage error} -body {
    lindex [refused char -vdd {1.2 1.176}] 4
} -result {brelo: char: the supplies 1.176 1.2 share no bias step of 25 to 50 mV}

test cli-vdd-twice {a supply given twice is a usage error} -body {
    lindex [refused char -vdd {1.2 1.2}] 4
} -result {brelo: char: -vdd 1.2 given twice}

test cli-cores {a core count of 0 is a usage error} -body {
    lindex [refused char -cores 0] 0
} -result 2

test cli-seed {a seed that is no whole number is a usage error} -body {
    lindex [refused char -seed 1.5] 0
} -result 2

test cli-extra {a word that is no option is a usage error} -body {
    lindex [refused char nfet_01v8_lvt] 4
} -result {brelo: char: unexpected argument 'nfet_01v8_lvt'}

test cli-unbalanced {a braced list left open is a usage error} -body {
    lindex [refused char -dev "\{nfet_01v8_lvt" pfet_01v8] 4
} -match glob -result {brelo: char: '*nfet_01v8_lvt pfet_01v8 -out *' has no closing brace}

test cli-nokit {a device the kit does not have fails before any simulation} -body {
    refused char -dev {nfet_01v8_lvt nokit}
} -result {2 1 0 0 {brelo: char: no device 'nokit' in the kit}}

test cli-notarget {a target that is not in targets/ is a usage error} -body {
    lindex [refused char -target nokit] 4
} -result {brelo: char: no target 'nokit'}

test cli-braced {the words of a braced list that a shell split are joined again} -body {
    brelo::braced char [list -dev "\{nfet_01v8_lvt" pfet_01v8_lvt "pfet_01v8\}" -vdd "\{1.05" 1.2 "1.4\}" -seed 3]
} -result {-dev {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8} -vdd {1.05 1.2 1.4} -seed 3}

test cli-braced-whole {a braced list in one word stands for its contents} -body {
    brelo::braced char [list -vdd "\{1.2\}" -temp 27]
} -result {-vdd 1.2 -temp 27}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

test target-uplink {the uplink's target reads, with the five corners of the specification} -body {
    set target [brelo::target::load pill_uplink]
    set corners {}
    dict for {name corner} [dict get $target corners] {
        lappend corners [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    set specified {}
    dict for {name corner} [study::corners [file join $root signoff pill_uplink.limits.toml]] {
        lappend specified [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    expr {[lsort $corners] eq [lsort $specified] ? "same" : "$corners against $specified"}
} -result same

test target-budget {the target's supply and area budgets are the specification's limits} -body {
    set budget [dict get [brelo::target::load pill_uplink] budget]
    set limits [study::tables [file join $root signoff pill_uplink.limits.toml] spec "limits file"]
    set found {}
    foreach row $limits {
        if {[dict get $row name] in {supply_current area}} { lappend found [dict get $row name] [dict get $row max] }
    }
    list [dict get $budget supply_ua] [dict get $budget area_um2] $found
} -result {330 3000 {supply_current 330 area 3000}}

# A copy of the uplink's target named NAME in FOLDER, with the string map
# EDIT applied; an edit that changes nothing fails the test
proc edited {folder name edit} {
    set text [brelo::text [file join $::root targets pill_uplink.tcl] target]
    set text [string map [list "name        pill_uplink" "name        $name"] $text]
    set changed [string map $edit $text]
    if {[llength $edit] > 0 && $changed eq $text} { error "the edit of $name changes nothing" }
    file mkdir $folder
    set path [file join $folder $name.tcl]
    set file [open $path w]
    puts -nonewline $file $changed
    close $file
    return $path
}

set targets [file join $scratch targets]

test target-good {a renamed copy reads} -body {
    dict get [brelo::target::parse [edited $targets target_good {}]] carrier_mhz
} -result 915

foreach {name edit pattern} [list \
    target_no_key       [list "    carrier_mhz 915 \\\n" ""]                     {no key carrier_mhz} \
    target_unknown_key  [list "    vdd         1.2 \\\n" "    vdd         1.2 \\\n    colour      blue \\\n"] {unknown key colour} \
    target_bad_number   [list "carrier_mhz 915" "carrier_mhz 9l5"]                      {carrier_mhz '9l5' is no positive number} \
    target_bad_process  [list "ss_cold {process ss " "ss_cold {process nokit "]        {corners.ss_cold.process 'nokit' is none of*} \
    target_bad_temp     [list "temp 70 " "temp 170 "]                                   {corners.ff_hot.temp '170' is no temperature*} \
    target_temp_edge    [list "temp 70 " "temp 125.5 "]                                 {corners.ff_hot.temp '125.5' is no temperature*} \
    target_cold         [list "temp 0  res high" "temp -40.5 res high"]                 {corners.ss_cold.temp '-40.5' is no temperature*} \
    target_res_alone    [list "res low  cap low}" "res low}"]                           {corners.ff_hot sets one of res and cap alone} \
    target_bad_loop     [list "cp_ff 118" "cp_ff -118"]                               {loop.cp_ff '-118' is no positive number} \
    target_outside_band [list "carrier_mhz 915" "carrier_mhz 950"]                      {carrier_mhz 950 lies outside band_mhz} \
    target_edge         [list "carrier_mhz 915" "carrier_mhz 928"]                      {carrier_mhz 928 lies outside band_mhz} \
    target_band         [list "{902 928}" "{928 902}"]                                  {band_mhz '928 902' does not rise} \
    target_vdd          [list "    vdd         1.2 \\" "    vdd         1.41 \\"]  {vdd 1.41 lies outside vdd_range} \
    target_supply       [list "sf      {process sf vdd 1.2 " "sf      {process sf vdd 1.41 "] {corners.sf.vdd 1.41 lies outside vdd_range} \
    target_budget       [list "idac_um2 1800" "idac_um2 2061"]                          {budget ring_um2, idac_um2 and straps_um2 add up*} \
    target_bits_none    [list "{bits 6}" "{bits 0}"]                                    {idac.bits '0' is no word width from 1 to 10} \
    target_bits_wide    [list "{bits 6}" "{bits 11}"]                                   {idac.bits '11' is no word width from 1 to 10} \
    target_syntax       [list "{bits 6}" "{bits 6"]                                {does not evaluate*} \
    target_exec         [list "dict create" "exec touch target_exec_ran\ndict create"] {does not evaluate*} \
    target_name         [list "name        target_name" "name        pill_uplink"]    {name 'pill_uplink' is not the file's name} \
] {
    test target-$name "a garbled target names the file and the key: $name" -body {
        brelo::target::parse [edited $targets $name $edit]
    } -returnCodes error -match glob -result "*$name.tcl: $pattern"
}

foreach {name pattern} {
    target_no_corners.tcl {*target_no_corners.tcl: corners holds no corner}
    target_not_dict.tcl   {*target_not_dict.tcl: returns no dict}
} {
    test target-[file rootname $name] "a garbled target names the file and the key: $name" -body {
        brelo::target::parse [case $name]
    } -returnCodes error -match glob -result $pattern
}

test target-missing {a missing target file fails} -body {
    brelo::target::parse [file join $targets target_none.tcl]
} -returnCodes error -match glob -result {*target_none.tcl: no such target file}

test target-exec-ran {the refused command left no file} -body {
    file exists [file join [pwd] target_exec_ran]
} -result 0

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

set uplink [brelo::target::corners pill_uplink]

test corner-names {a process and temperature take the targets' corner name or a made one} -body {
    lmap pair {{ss 0} {ff 70} {tt 27} {ss 27} {tt -40} {tt 12.5} {sf 0}} {brelo::char::corner_names $uplink {*}$pair}
} -result {ss_cold ff_hot tt ss_27c tt_m40c tt_12p5c sf_0c}

proc shared_corners {} {
    return [dict create tt {process tt temp 27 vdd 1.2} tt_low {process tt temp 27 vdd 1.05} ss_cold {process ss temp 0 vdd 1.2}]
}

test corner-shared {two corners of one process and temperature share one sweep and both get tables} -body {
    brelo::char::runs [shared_corners] {}
} -result {tt {{27 {tt tt_low}}} ss {{0 ss_cold}}}

test corner-shared-temps {with temperatures the shared pair still names both corners} -body {
    dict get [brelo::char::runs [shared_corners] {0 27}] tt
} -result {{0 tt_0c} {27 {tt tt_low}}}

test corner-made-clash {a made name that a target gives another process is a usage error} -body {
    set corners [dict create ss_27c {process ff temp 27 vdd 1.2} ss_cold {process ss temp 0 vdd 1.2}]
    brelo::char::runs $corners {0 27}
} -returnCodes error -result {char: corner name ss_27c stands for ff at 27 C and for ss at 27 C}

test corner-runs-default {by default each process runs at its corners' temperatures} -body {
    brelo::char::runs $uplink {}
} -result {tt {{27 tt}} ss {{0 ss_cold}} ff {{70 ff_hot}} sf {{27 sf}} fs {{27 fs}}}

test corner-runs-temps {with temperatures every process runs at each} -body {
    dict get [brelo::char::runs $uplink {0 27 70}] ss
} -result {{0 ss_cold} {27 ss_27c} {70 ss_70c}}

# Targets a and b give ss_cold two temperatures
set conflict [file join $scratch conflict]
edited $conflict a {}
edited $conflict b [list "ss_cold {process ss vdd 1.2 temp 0 " "ss_cold {process ss vdd 1.2 temp 27 "]

test corner-conflict {two targets that give one corner name two temperatures fail} -setup {
    rename brelo::target::folder folder_kept
    proc brelo::target::folder {} { return $::conflict }
} -body {
    brelo::target::corners {a b}
} -cleanup {
    rename brelo::target::folder {}
    rename folder_kept brelo::target::folder
} -returnCodes error -result {corner ss_cold is ss at 0 C in one target and ss at 27 C in b}

test corner-conflict-order {the conflict is found in either order} -setup {
    rename brelo::target::folder folder_kept
    proc brelo::target::folder {} { return $::conflict }
} -body {
    brelo::target::corners {b a}
} -cleanup {
    rename brelo::target::folder {}
    rename folder_kept brelo::target::folder
} -returnCodes error -result {corner ss_cold is ss at 27 C in one target and ss at 0 C in a}

# ----------------------------------------------------------------------------
# Plan and decks
# ----------------------------------------------------------------------------

proc typed {args} {
    set options [dict create dev {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_03v3_nvt} vdd {} temp {} \
        target {} cores 2 seed 1 out build/scratch/brelo/plan]
    return [brelo::char::plan [dict merge $options $args]]
}

test plan-supplies {supplies default to the targets' corner supplies and range} -body {
    dict get [typed] supplies
} -result {1.05 1.2 1.4}

test plan-step {the supplies share a grid of the largest whole mV step up to 50 that divides each} -body {
    list [brelo::char::step {1.05 1.2 1.4}] [brelo::char::step 1.62] [brelo::char::step {1.05 1.62}] [brelo::char::step 1.2]
} -result {50 45 30 50}

test plan-step-least {a common step of exactly 25 mV is taken} -body {
    brelo::char::step {1.175 1.2}
} -result 25

test plan-step-mv {a supply that is no whole number of mV is a usage error} -body {
    brelo::char::step {1.2 1.2345}
} -returnCodes error -result {char: -vdd 1.2345 is no whole number of mV}

test plan-grid {the grid runs from 0 to the highest supply} -body {
    set grid [brelo::char::grid [typed]]
    list [llength $grid] [lindex $grid 0] [lindex $grid 21] [lindex $grid end]
} -result {29 0.0 1.05 1.4}

test plan-widths {every device is charted from the kit's least width to 5 um, bin edges included} -body {
    set devices [dict get [typed] devices]
    lmap name [dict keys $devices] {
        set widths [dict get $devices $name widths]
        list $name [lindex $widths 0] [lindex $widths end] [llength $widths] [expr {1 in $widths && 3 in $widths}]
    }
} -result {{nfet_01v8_lvt 0.42 5 9 1} {pfet_01v8_lvt 0.42 5 9 1} {pfet_01v8 0.42 5 9 1} {nfet_03v3_nvt 0.42 5 9 0}}

test plan-spacing {no step of the width axis exceeds 1.5 times} -body {
    set worst 0
    dict for {name device} [dict get [typed] devices] {
        set widths [dict get $device widths]
        foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] { set worst [expr {max($worst, $high / $low)}] }
    }
    expr {$worst <= 1.5 + 1e-9}
} -result 1

test plan-lengths {lengths are the least one and those of the tails and the IDAC units} -body {
    dict map {name device} [dict get [typed] devices] { dict get $device lengths }
} -result {nfet_01v8_lvt {0.15 4 8 12 16} pfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2} pfet_01v8 0.15 nfet_03v3_nvt {0.5 0.9}}

test plan-axis-short {a device whose least width is near 5 um still gets five widths} -body {
    brelo::char::widths {name wide wmin 4 wmax 100 width_edges {4 100}}
} -result {4 4.23 4.47 4.73 5}

test plan-axis-none {a device whose least width is 5 um leaves no axis and fails} -body {
    brelo::char::widths {name wide wmin 5 wmax 100 width_edges {5 100}}
} -returnCodes error -result {wide: the kit's least width 5 um leaves no axis to 5 um}

test plan-short-length {a needed length below the kit's least length is noted} -body {
    set device {name pfet_01v8_lvt subckt x polarity p lmin 0.5 lmax 20 wmin 0.42 wmax 100 width_edges {0.42 100}}
    set geometry [brelo::char::geometry $device]
    list [dict get $geometry lengths] [dict get $geometry notes]
} -result {{0.5 0.75 1 1.5 2} {{lengths 0.35 um lie below the kit's least length and are not charted}}}

test plan-clipped {unit lengths past the native device's longest bin are noted} -body {
    dict get [typed] devices nfet_03v3_nvt notes
} -result {{lengths 4 8 12 16 um lie past the kit's longest bin and are charted at 0.9 um}}

test plan-nothing-written {a plan writes nothing} -body {
    file delete -force [file join $root build scratch brelo plan]
    typed
    file exists [file join $root build scratch brelo plan]
} -result 0

test deck-process {a process deck loads its section once and holds one finger a size} -body {
    set plan [typed dev {nfet_01v8_lvt pfet_01v8_lvt}]
    set deck [brelo::char::deck $plan ss [brelo::char::sweeps $plan ss]]
    list [regexp -all -line {^\.lib .*sky130\.lib\.spice ss$} $deck] [regexp -all -line {^\.lib } $deck] \
        [regexp -all -line {^xa\d+ } $deck] [regexp -all -line {^option temp=0$} $deck] \
        [regexp -all -line {^dc vd 0 1\.4 0\.05 vg 0 1\.4 0\.05$} $deck] [regexp -all -line {^foreach vgs 0 0\.05 } $deck] \
        [regexp -all -line {^write s1\.(gate|drain)\.raw$} $deck] [regexp -all -line {^foreach vds 0\.001 0\.05 } $deck]
} -result {1 1 99 1 1 2 2 2}

test deck-pfet {a p-channel finger hangs from ground with gate and drain on the negated nodes} -body {
    set plan [typed dev pfet_01v8]
    set deck [brelo::char::deck $plan tt [brelo::char::sweeps $plan tt]]
    regexp -line {^xa1 .*$} $deck line
    set line
} -result {xa1 da1 ga1 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75}

test deck-mismatch-wide {a device whose least width exceeds both sample widths is sampled at its least width} -body {
    set sizes [brelo::mismatch::plan [dict create wide {subckt x polarity n wmin 3 lengths {0.5 1}}]]
    lmap size $sizes {list [dict get $size w] [dict get $size l]}
} -result {{3 0.5} {3 1}}

test deck-mismatch {the mismatch deck loads tt_mm with the seed and holds 200 fingers a size} -body {
    set plan [typed dev {nfet_01v8_lvt pfet_01v8}]
    set sizes [brelo::mismatch::plan [dict get $plan devices]]
    set deck [brelo::mismatch::deck $sizes 7 1.2]
    list [llength $sizes] [regexp -all -line {^xm\d+ } $deck] [regexp -line {^\.option seed=7$} $deck] \
        [regexp -all -line {^\.lib .* tt_mm$} $deck]
} -result {12 2400 1 1}

# ----------------------------------------------------------------------------
# Shared diffusion
# ----------------------------------------------------------------------------
# An inner drain column of stage 2's n-channel row in the committed netlist
# holds what char gives one finger inside a row.

test diffusion-netlist {a charted finger's drain junction is the netlist's inner drain} -body {
    set text [brelo::text [file join $root netlist pill_ring.spice] netlist]
    regexp -line {^Xstage2_n_1 n2 .* w=(\S+) l=(\S+) ad=(\S+) as=\S+ pd=(\S+) ps=\S+$} $text -> w l ad pd
    lassign [brelo::kit::inner_finger $w $l] area - perimeter
    list [expr {abs($area - $ad) < 1e-4}] [expr {abs($perimeter - $pd) < 1e-4}]
} -result {1 1}

cleanupTests
