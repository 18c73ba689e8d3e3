# ============================================================================
# speed.test    wiring figures and run times of the speed study
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root study run.tcl]
source [file join $root study speed.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc log_of {name} {
    set file [open [case $name]]
    set text [read $file]
    close $file
    return $text
}

# ----------------------------------------------------------------------------
# Speed deck with a stub in place of the cells
# ----------------------------------------------------------------------------

proc speed_run {stub} {
    global root
    set file [open [file join $root study speed.sp]]
    set text [read $file]
    close $file
    set file [open [case $stub.spice]]
    set lines [split [read $file] \n]
    close $file

    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\.include (header|cells)\.spice} $line]} continue
        lappend kept $line
    }
    set at [lsearch -regexp $kept {^\.control}]
    set kept [linsert $kept $at {.param vdd=1.2} {*}$lines]

    set folder [makeDirectory speed_$stub]
    brelo::ngspice::startup $root $folder
    file copy -force [file join $root benches loop.inc] [file join $root netlist design.inc] $folder
    set file [open [file join $folder deck.sp] w]
    puts $file [join $kept \n]
    close $file

    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 /usr/bin/time -f "cpu_s = %U" ngspice -b deck.sp 2>@1} log
    cd $here
    brelo::ngspice::started $log
    return [speed::timing $log]
}

# ----------------------------------------------------------------------------
# Values and counts
# ----------------------------------------------------------------------------

test speed-value {numbers with and without a scale suffix} -body {
    lmap text {10 010 1e3 1k 1.5K 2.5meg 3MEG 2m 2M 4u 5n 6p 7f 1g 1t .5} {speed::value $text}
} -result {10.0 10.0 1000.0 1000.0 1500.0 2500000.0 3000000.0 0.002 0.002 4e-6 5e-9 6e-12 7e-15 1000000000.0 1000000000000.0 0.5}

test speed-value-garbled {a value that is no number fails} -body {
    speed::value 1.5q
} -returnCodes error -result {'1.5q' is no number}

test speed-count {resistors a net, a bare node being its own net} -body {
    lsort -stride 2 [speed::count [case speed_count.spice]]
} -result {mid 1 out 1 vdd 2 vss 3}

test speed-count-cross {a resistor between two nets fails} -body {
    speed::count [case speed_cross.spice]
} -returnCodes error -match glob -result {*speed_cross.spice line 4: resistor R2 joins nets vss and vdd}

test speed-count-garbled {a resistor value that is no number fails} -body {
    speed::count [case speed_garbled.spice]
} -returnCodes error -match glob -result {*speed_garbled.spice line 4: resistor R2 has value '1.5q'}

test speed-count-short {a resistor line of three fields fails} -body {
    speed::count [case speed_short.spice]
} -returnCodes error -match glob -result {*speed_short.spice line 4: resistor R2 has fewer than four fields}

test speed-count-zero {a resistor of 0 ohm fails} -body {
    speed::count [case speed_zero.spice]
} -returnCodes error -match glob -result {*speed_zero.spice line 4: resistor R2 has value '0'}

test speed-count-device {a device line of three terminals fails} -body {
    speed::count [case speed_device.spice]
} -returnCodes error -match glob -result {*speed_device.spice line 4: device X1 has fewer than four terminals*}

test speed-count-empty {a netlist without any resistor fails} -body {
    speed::count [case speed_empty.spice]
} -returnCodes error -match glob -result {*speed_empty.spice: no resistor}

test speed-count-missing {a missing netlist fails} -body {
    speed::count [case speed_none.spice]
} -returnCodes error -match glob -result {*speed_none.spice: no such netlist}

# ----------------------------------------------------------------------------
# Port to terminal resistance
# ----------------------------------------------------------------------------
# vss and vdd: port -1- a, a -2- t1, a -3- t2, so t1 is 3 ohm and t2 is
# 4 ohm from the port, worst 4 and mean 3.5. vss lists t1 first and vdd
# lists t2 first.
#
# en: port -5- t with a second terminal on the port, worst 5, mean 2.5.
#
# tail: port -1- a, port -2- b, a -2- t, b -1- t and a -1- b. With 1 A into
# t and the port at 0 V, the node equations
#   a: 2.5 Va - Vb - 0.5 Vt = 0
#   b: 2.5 Vb - Va - Vt = 0
#   t: 1.5 Vt - 0.5 Va - Vb = 1
# give Va = 3/7 Vt, Vb = 4/7 Vt and 5/7 Vt = 1, so t is 1.4 ohm from the
# port. Without the a-b resistor it would be 1.5 ohm.

test speed-resistance-first {worst and mean with the nearer terminal first} -body {
    set figures [speed::resistance [case speed_net.spice] vss]
    list [near [dict get $figures worst] 4 1e-9] [near [dict get $figures mean] 3.5 1e-9] [dict get $figures terminals]
} -result {1 1 2}

test speed-resistance-second {worst and mean with the farther terminal first} -body {
    set figures [speed::resistance [case speed_net.spice] vdd]
    list [near [dict get $figures worst] 4 1e-9] [near [dict get $figures mean] 3.5 1e-9] [dict get $figures terminals]
} -result {1 1 2}

test speed-resistance-port {a terminal on the port itself counts as 0 ohm} -body {
    set figures [speed::resistance [case speed_net.spice] en]
    list [near [dict get $figures worst] 5 1e-9] [near [dict get $figures mean] 2.5 1e-9] [dict get $figures terminals]
} -result {1 1 2}

test speed-resistance-bridge {a bridged network against its node equations} -body {
    set figures [speed::resistance [case speed_net.spice] tail]
    list [near [dict get $figures worst] 1.4 1e-9] [dict get $figures terminals]
} -result {1 1}

# vss: 1 + 2.5 + 1k to c and 1 to a, vdd: 2.5meg + 10 to b
test speed-resistance-suffix {resistances given with scale suffixes} -body {
    set ground [speed::resistance [case speed_count.spice] vss]
    set supply [speed::resistance [case speed_count.spice] vdd]
    list [near [dict get $ground worst] 1003.5 1e-6] [near [dict get $ground mean] 502.25 1e-6] \
        [near [dict get $supply worst] 2500010 1e-3]
} -result {1 1 1}

test speed-resistance-noport {a net without its own node fails} -body {
    speed::resistance [case speed_noport.spice] vss
} -returnCodes error -match glob -result {*speed_noport.spice: no port node vss}

test speed-resistance-island {a terminal on a piece apart from the port fails} -body {
    speed::resistance [case speed_island.spice] vss
} -returnCodes error -match glob -result {*speed_island.spice: node vss__? of net vss is not connected to the port}

test speed-resistance-alone {a terminal without any resistor fails} -body {
    speed::resistance [case speed_alone.spice] vss
} -returnCodes error -match glob -result {*speed_alone.spice: node vss__d of net vss is not connected to the port}

test speed-resistance-terminal {a net without any device terminal fails} -body {
    speed::resistance [case speed_count.spice] mid
} -returnCodes error -match glob -result {*speed_count.spice: no device terminal on net mid of role d, g, s, b}

# X1 has its body on tail__t and drains on vss__t1; the vdd pieces are gates
test speed-resistance-role {terminals of the roles asked for alone} -body {
    set body   [speed::resistance [case speed_net.spice] tail b]
    set drains [speed::resistance [case speed_net.spice] vss {d s}]
    list [near [dict get $body worst] 1.4 1e-9] [dict get $body terminals] \
        [near [dict get $drains worst] 4 1e-9] [dict get $drains terminals]
} -result {1 1 1 2}

test speed-resistance-norole {a net without a terminal of the roles asked for fails} -body {
    speed::resistance [case speed_net.spice] vdd {d s}
} -returnCodes error -match glob -result {*speed_net.spice: no device terminal on net vdd of role d, s}

test speed-resistance-garbled {a garbled resistor line fails} -body {
    speed::resistance [case speed_garbled.spice] vss
} -returnCodes error -match glob -result {*speed_garbled.spice line 4: *}

test speed-resistance-missing {a missing netlist fails} -body {
    speed::resistance [case speed_none.spice] vss
} -returnCodes error -match glob -result {*speed_none.spice: no such netlist}

# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

test speed-timing {run times from the matrix and transient lines, not the totals} -body {
    speed::timing [log_of speed_run.txt]
} -result {cpu 94.1 analysis 95.25 load 60.25 factor 12.5 accepted 1125 rejected 3 f_mhz 912.5}

test speed-timing-bench {the tune bench's own f_high_mhz reads as the frequency} -body {
    dict get [speed::timing [string map {"f_mhz = 912.5" "f_high_mhz = 912.5"} [log_of speed_run.txt]]] f_mhz
} -result 912.5

test speed-timing-missing {a log without the factor time fails} -body {
    speed::timing [log_of speed_no_factor.txt]
} -returnCodes error -result {factor was not printed}

test speed-timing-garbled {a load time that is no number fails} -body {
    speed::timing [log_of speed_garbled.txt]
} -returnCodes error -result {load reads '6o.25'}

test speed-timing-infinite {a frequency that is not finite fails} -body {
    list [catch {speed::timing [string map {"f_mhz = 912.5" "f_mhz = nan"} [log_of speed_run.txt]]} message] $message \
        [catch {speed::timing [string map {"f_mhz = 912.5" "f_mhz = inf"} [log_of speed_run.txt]]} message] $message
} -result {1 {f_mhz reads 'nan'} 1 {f_mhz reads 'inf'}}

test speed-timing-error {an ngspice error line fails} -body {
    speed::timing [log_of speed_error.txt]
} -returnCodes error -match glob -result {ngspice: Error: measure*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The stub's tx rises through 0.6 V where its phase is a whole number and a
# quarter. The phase is 2 at 8 ns and grows by 500 MHz after, so crossing 11
# (phase 10.25) falls at 16.5 ns and crossing 31 (phase 30.25) at 56.5 ns,
# and 20 periods in 40 ns read 500 MHz.

test speed-deck {frequency over crossings 11 to 31 and the run times} -body {
    set timing [speed_run speed_stub]
    list [near [dict get $timing f_mhz] 500 0.5] [expr {[dict get $timing accepted] > 0}] \
        [expr {[dict get $timing analysis] > 0}]
} -result {1 1 1}

test speed-deck-flat {a ring that never starts fails the run} -body {
    speed_run speed_flat
} -returnCodes error -match glob -result {ngspice: Error*}

# ----------------------------------------------------------------------------
# Tune deck of the base commit
# ----------------------------------------------------------------------------

proc base_deck {name} {
    set path [makeFile {} speed_base_$name.sp]
    speed::base_deck [case $name.sp] $path
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    return $lines
}

test speed-base-deck {header and cells first, code 63 alone, no code 0 echo, the report last} -body {
    set lines [base_deck speed_old_tune]
    list [lrange $lines 0 1] [lsearch -exact $lines {set pass = 1}] [lsearch -exact $lines {set pass = 0}] \
        [lsearch -glob $lines {echo "f_low_mhz*}] [lrange $lines end-2 end]
} -result {{{.include header.spice} {.include cells.spice}} 5 -1 -1 {{rusage all} .endc .end}}

test speed-base-deck-missing {a missing bench fails} -body {
    base_deck speed_none
} -returnCodes error -match glob -result {*speed_none.sp: no such tune bench}

test speed-base-deck-nopass {a bench without its first-pass line fails} -body {
    base_deck speed_old_tune_nopass
} -returnCodes error -match glob -result {*speed_old_tune_nopass.sp: 0 lines read 'set pass = 0', not one}

test speed-base-deck-twice {a bench with two .endc lines fails} -body {
    base_deck speed_old_tune_twice
} -returnCodes error -match glob -result {*speed_old_tune_twice.sp: 2 lines read '.endc', not one}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# a has 9 resistors in both netlists and is left out, b has 10 before only
# and c 10 after only. The rows go by the count after.

test speed-nets {nets of 10 resistors or more in either netlist} -body {
    speed::nets {a 9 b 10 d 30} {a 9 b 2 c 10 d 40}
} -result {d c b}

test speed-nets-order {the order holds whichever net comes first} -body {
    speed::nets {d 30 b 10 a 9} {d 5 c 12 b 40 a 9}
} -result {b c d}

test speed-print {rows of nets, totals and figures} -body {
    set side [dict create counts {vss 12 vdd 3} devices 4 \
        vss {supply {worst 4.0 mean 3.5 terminals 2} body {worst 6.0 mean 6.0 terminals 1}} \
        vdd {supply {worst 1.0 mean 0.5 terminals 2} body {worst 2.0 mean 2.0 terminals 1}} \
        timing {cpu 94.1 cpu_least 90.0 cpu_most 98.2 analysis 95.25 load 60.25 factor 12.5 accepted 1125.0 rejected 3.0 f_mhz 912.5}]
    set after $side
    dict set after counts {vss 20 vdd 3}
    speed::print $side $after
} -match regexp -output {resistors vss +12 +20\nresistors total +15 +23\ndevices +4 +4\nvss source and drain worst ohm +4.00 +4.00\n.*vss body worst ohm +6.00 +6.00\n.*ngspice cpu s, mean +94.10 +94.10\nngspice cpu s, least +90.00 +90.00\nngspice cpu s, most +98.20 +98.20\n.*factor s +12.50 +12.50\naccepted +1125 +1125\n.*}

cleanupTests
