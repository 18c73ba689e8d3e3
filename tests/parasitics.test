# ============================================================================
# parasitics.test    extracted wiring reader, capacitance and resistance
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

proc case {name} { return [file join $::root tests cases $name] }

# Figures to six digits, so that sums of scaled values compare exactly
proc figures {values} { return [lmap value $values {format %.6g $value}] }

set ladder    [brelo::parasitics::read [case parasitics_ladder.spice]]
set bridge    [brelo::parasitics::read [case parasitics_bridge.spice]]
set continued [brelo::parasitics::read [case parasitics_continued.spice]]

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

test parasitics-value-scales {SPICE scales, M as milli and meg as mega} -body {
    figures [lmap text {1meg 1M 2.5f 10k 3u 4n 5p 1G 1T 1e-15 08 .5 -2} {brelo::parasitics::value $text}]
} -result {1e+06 0.001 2.5e-15 10000 3e-06 4e-09 5e-12 1e+09 1e+12 1e-15 8 0.5 -2}

foreach text {1pF ohms 1e 1x {}} {
    test parasitics-value-bad-$text "'$text' is refused" -body {
        brelo::parasitics::value $text
    } -returnCodes error -result "'$text' is no number"
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test parasitics-read-ladder {cell, ports, devices and elements of the ladder} -body {
    set device [lindex [dict get $ladder devices] 2]
    list [dict get $ladder cell] [dict get $ladder ports] [llength [dict get $ladder devices]] \
        [dict get $device terminals] [dict get $device model] [dict get $device w] [dict get $device l] \
        [llength [dict get $ladder resistors]] [llength [dict get $ladder capacitors]] \
        [dict get $ladder nets in]
} -result {ladder {vdd vss in out} 3 {out__d3 in__g3 vdd vdd} sky130_fd_pr__pfet_01v8 2.0 0.15 6 4 {in in__g1 in__g2 in__g3 in__m}}

test parasitics-read-continued {continued cards, comments, spaced parameters and upper case} -body {
    set device [lindex [dict get $continued devices] 0]
    list [dict get $continued cell] [dict get $continued ports] [dict get $device terminals] [dict get $device w] \
        [figures [lmap resistor [dict get $continued resistors] {lindex $resistor 2}]] \
        [figures [lmap capacitor [dict get $continued capacitors] {lindex $capacitor 2}]]
} -result {cont {vss net} {net__d net__g vss vss} 1.0 {1500 2e+06 0.5} {1.5e-15 2.5e-16}}

test parasitics-read-missing {a missing netlist fails} -body {
    brelo::parasitics::read [case parasitics_none.spice]
} -returnCodes error -match glob -result {*parasitics_none.spice: no such netlist}

foreach {name pattern} {
    parasitics_garbled_value.spice  {*parasitics_garbled_value.spice:4: resistor rw1: 'ohms' is no number}
    parasitics_garbled_unit.spice   {*parasitics_garbled_unit.spice:3: capacitor cw0: '1.2ff' is no number}
    parasitics_garbled_nodes.spice  {*parasitics_garbled_nodes.spice:4: capacitor cw0 needs two nodes and one value}
    parasitics_garbled_device.spice {*parasitics_garbled_device.spice:3: device x0 has 3 terminals and a model, not 4}
    parasitics_garbled_width.spice  {*parasitics_garbled_width.spice:3: device x0, w: 'wide' is no number}
    parasitics_garbled_card.spice   {*parasitics_garbled_card.spice:4: unknown card 'l0'}
    parasitics_no_subckt.spice      {*parasitics_no_subckt.spice:2: 'Rw0 fb fb__a 12.5' lies outside the subcircuit}
    parasitics_no_ends.spice        {*parasitics_no_ends.spice:2: .subckt top has no .ends, the netlist is cut short}
} {
    test parasitics-bad-[file rootname $name] "a garbled or cut netlist fails at its line: $name" -body {
        brelo::parasitics::read [case $name]
    } -returnCodes error -match glob -result $pattern
}

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

test parasitics-capacitance {a capacitor between nets counts on each, one within a net counts zero} -body {
    figures [lmap net {in out vss vdd} {brelo::parasitics::capacitance $ladder $net}]
} -result {3.5 2.25 1.5 0.25}

test parasitics-capacitance-continued {continued values and scales sum on their net} -body {
    figures [brelo::parasitics::capacitance $continued NET]
} -result 1.75

test parasitics-capacitance-unknown {an unknown net fails} -body {
    brelo::parasitics::capacitance $ladder nowhere
} -returnCodes error -match glob -result {*parasitics_ladder.spice: no net nowhere}

# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

test parasitics-resistance-ladder {100 in series with 200, 200 and 1k in parallel} -body {
    figures [brelo::parasitics::resistance $ladder in port gate]
} -result 190.909

test parasitics-resistance-model {a group narrowed to one model} -body {
    figures [list [brelo::parasitics::resistance $ladder in port gate:sky130_fd_pr__nfet_01v8] \
        [brelo::parasitics::resistance $ladder in port gate:sky130_fd_pr__pfet_01v8] \
        [brelo::parasitics::resistance $ladder out port diffusion:sky130_fd_pr__pfet_01v8]]
} -result {200 1100 50}

test parasitics-resistance-reciprocal {the two directions agree} -body {
    figures [brelo::parasitics::resistance $ladder in gate port]
} -result 190.909

test parasitics-resistance-shared {groups that share a node are 0 ohm apart} -body {
    brelo::parasitics::resistance $ladder out diffusion port
} -result 0.0

test parasitics-resistance-bridge {an unbalanced bridge, 140 ohm by hand} -body {
    figures [brelo::parasitics::resistance $bridge br port gate]
} -result 140

test parasitics-resistance-continued {2 Mohm in parallel with 1.5 kohm and 0.5 ohm in series} -body {
    figures [brelo::parasitics::resistance $continued net port gate]
} -result 1499.38

test parasitics-resistance-island {a node not wired to the other group fails} -body {
    brelo::parasitics::resistance $bridge fl port gate
} -returnCodes error -match glob -result {*parasitics_bridge.spice: net fl: gate node fl__b is not connected to port}

test parasitics-resistance-empty {a group without nodes fails} -body {
    brelo::parasitics::resistance $ladder in diffusion gate
} -returnCodes error -match glob -result {*parasitics_ladder.spice: net in has no diffusion node}

test parasitics-resistance-unknown {an unknown net fails} -body {
    brelo::parasitics::resistance $ladder nowhere port gate
} -returnCodes error -match glob -result {*parasitics_ladder.spice: no net nowhere}

test parasitics-resistance-group {an unknown group fails} -body {
    brelo::parasitics::resistance $ladder in port drain
} -returnCodes error -result {unknown terminal group 'drain', not diffusion, gate or port}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

test parasitics-ring {capacitance of every ring net and resistance along its route} -body {
    set ring [brelo::parasitics::ring [brelo::parasitics::read [case parasitics_ring.spice]]]
    dict map {net figure} $ring { dict map {key value} $figure { format %.6g $value } }
} -result {xring_n1 {c_ff 1.5 r_ohm 350} xring_n2 {c_ff 0.5 r_ohm 250} tx {c_ff 2 r_ohm 75} fb {c_ff 0.75 r_ohm 40} xring_tail {c_ff 3}}

cleanupTests
