# ============================================================================
# loss.test    netlist edits and sign-off check of the loss study
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root study loss.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc netlist {name} {
    return [loss::parse [brelo::text [case $name.spice] netlist] $name]
}

# A case and its edit by hand differ in their banner line, so both are
# compared from the second line on
proc body {text} {
    return [join [lrange [split $text \n] 1 end] \n]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test loss-garbled-value {a resistor without a number fails, naming its line} -body {
    netlist loss_garbled_value
} -returnCodes error -result {loss_garbled_value line 4: 'Rw1 fb__label2xt0 fb__label2xt1 ohms' has no numeric value}

test loss-garbled-nodes {a capacitor with one node fails, naming its line} -body {
    netlist loss_garbled_nodes
} -returnCodes error -result {loss_garbled_nodes line 4: 'Cw0 fb__label2xt0 1.2e-15' needs two nodes and a value}

test loss-garbled-device {a finger without its source perimeter fails, naming its line} -body {
    netlist loss_garbled_device
} -returnCodes error -match glob -result {loss_garbled_device line 3: device 'X0 tx__a_10_20t1 * w=3 l=0.15' has no number for ps}

test loss-empty {a netlist without elements fails} -body {
    netlist loss_empty
} -returnCodes error -result {loss_empty: no element lines}

test loss-missing {a missing netlist fails} -body {
    netlist loss_none
} -returnCodes error -match glob -result {*loss_none.spice: no such netlist}

test loss-net {a node's net is its name up to the first double underscore} -body {
    lmap node {xring_n2__a_1365_7012n15 tx__label3xt1 pbias xidac_drain_5__a__b} { speed::net $node }
} -result {xring_n2 tx pbias xidac_drain_5}

# ----------------------------------------------------------------------------
# Wiring edits
# ----------------------------------------------------------------------------

test loss-short-hand {the resistors of fb at 1m equal the edit by hand} -body {
    expr {[body [loss::short [netlist loss_extracted] fb]] eq [body [brelo::text [case loss_short_fb.spice] netlist]]}
} -result 1

test loss-uncap-hand {fb's capacitors removed equal the edit by hand} -body {
    expr {[body [loss::uncap [netlist loss_extracted] fb]] eq [body [brelo::text [case loss_uncap_fb.spice] netlist]]}
} -result 1

test loss-short-all {every resistor goes to 1m and nothing else moves} -body {
    set lines [split [loss::short [netlist loss_extracted]] \n]
    list [llength [lsearch -all -regexp $lines {^Rw\d+ \S+ \S+ 1m$}]] [llength [lsearch -all -regexp $lines {^Rw}]] \
        [lsearch -inline -glob $lines {Cw0 *}]
} -result {7 7 {Cw0 fb__label2xt0 vss 1.2e-15}}

test loss-short-absent {shorting a net without resistors fails} -body {
    loss::short [netlist loss_extracted] xring_n2
} -returnCodes error -result {no resistor lies on net xring_n2}

test loss-uncap-absent {removing the capacitance of a net without capacitors fails} -body {
    loss::uncap [netlist loss_extracted] xring_n2
} -returnCodes error -result {no capacitor has a terminal on net xring_n2}

# ----------------------------------------------------------------------------
# Junction areas
# ----------------------------------------------------------------------------
# X1's drain area reads 0.62 against the schematic's 0.495. X2 and X3 are
# parallel fingers, so they take the areas of Xp_0 and Xp_1 in that order,
# each on the net of its own diffusion.

test loss-areas-hand {the schematic's areas equal the edit by hand} -body {
    set edited [loss::areas [netlist loss_areas_extracted] [netlist loss_areas_schematic] top]
    expr {[body $edited] eq [body [brelo::text [case loss_areas_restored.spice] netlist]]}
} -result 1

test loss-areas-restored {the drain area that differs takes the schematic's value} -body {
    set edited [loss::areas [netlist loss_areas_extracted] [netlist loss_areas_schematic] top]
    regexp -inline {ad=\S+} [lsearch -inline -glob [split $edited \n] {X1 *}]
} -result ad=0.495

test loss-areas-extra {a finger class that the schematic lacks fails} -body {
    loss::areas [netlist loss_areas_extra] [netlist loss_areas_schematic] top
} -returnCodes error -match glob -result {line 9, X6: device class * is not in the schematic}

test loss-areas-top {a top that the schematic lacks fails} -body {
    loss::areas [netlist loss_areas_extracted] [netlist loss_areas_schematic] nokit
} -returnCodes error -result {no subcircuit nokit in the schematic}

# ----------------------------------------------------------------------------
# Deck and sign-off figure
# ----------------------------------------------------------------------------

test loss-pass {the deck runs code 63 alone} -body {
    set lines [split [loss::pass [brelo::text [case loss_deck.sp] deck] loss_deck] \n]
    list [lsearch -all -inline -glob $lines {.param pass_*}] [llength $lines]
} -result {{{.param pass_from=1 pass_to=1}} 8}

test loss-pass-missing {a deck without the pass line fails} -body {
    loss::pass [brelo::text [case loss_deck_nopass.sp] deck] loss_deck_nopass
} -returnCodes error -result {loss_deck_nopass: 0 lines read '.param pass_from=0 pass_to=1', not one}

test loss-included {a deck that includes its cells once passes} -body {
    loss::included [brelo::text [case loss_deck.sp] deck] loss_deck
} -result {}

test loss-included-missing {a deck that does not include cells.spice fails} -body {
    loss::included [brelo::text [case loss_deck_inline.sp] deck] loss_deck_inline
} -returnCodes error -result {loss_deck_inline: 0 lines include cells.spice, not one}

test loss-fixed {three decimals, zero without a minus sign} -body {
    lmap value {-0.0002 -0.0007 87.2781 0} { loss::fixed $value }
} -result {0.000 -0.001 87.278 0.000}

test loss-rows {the limits file judges tune.f_high_mhz at 1.2 V in one row} -body {
    loss::rows [file join $root signoff pill_uplink.limits.toml] tune.f_high_mhz
} -result tune_high

test loss-rows-supply {a row at another supply is left out, wherever it stands} -body {
    loss::rows [case loss_limits.toml] tune.f_high_mhz
} -result tune_high

test loss-rows-none {a limits file without a row of the figure fails} -body {
    loss::rows [file join $cases study_limits.toml] tune.f_high_mhz
} -returnCodes error -match glob -result {*study_limits.toml: no row judges tune.f_high_mhz}

test loss-rows-garbled {a row line that is no key = value fails} -body {
    loss::rows [case loss_limits_garbled.toml] tune.f_high_mhz
} -returnCodes error -match glob -result {*loss_limits_garbled.toml: unread spec line 'min 915'}

test loss-rows-missing {a missing limits file fails} -body {
    loss::rows [case loss_none.toml] tune.f_high_mhz
} -returnCodes error -match glob -result {*loss_none.toml: no such limits file}

test loss-signed {the sign-off's figure at ss_cold, other supplies aside} -body {
    loss::signed [case loss_values.csv] tune_high ss_cold
} -result 939.912

test loss-signed-missing {a values file without the figure at ss_cold fails} -body {
    loss::signed [case loss_values_missing.csv] tune_high ss_cold
} -returnCodes error -match glob -result {*loss_values_missing.csv: no figure of tune_high at ss_cold}

test loss-place {one unit of the last printed digit} -body {
    lmap text {939.912 1295.31 9.39912e+02 940} { loss::place $text }
} -result {0.001 0.01 0.001 1.0}

test loss-held-inside {a figure 0.0009 MHz from the sign-off's 939.912 is held} -body {
    loss::held 939.9129 939.912
} -result 0.001

test loss-held-past {a figure 0.0011 MHz from the sign-off's 939.912 fails} -body {
    loss::held 939.9109 939.912
} -returnCodes error -result {the extracted top reads 939.9109 MHz, the sign-off 939.912 MHz, more than 0.001 MHz apart}

test loss-held-garbled {a figure that is no number fails} -body {
    loss::held 939.912 n/a
} -returnCodes error -result {'n/a' is no figure}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

test loss-no-signoff {a tree without a sign-off run fails and says to run it} -body {
    loss::study [makeDirectory noproject]
} -returnCodes error -match glob -result {*/run.sp: no such file, run the sign-off first (make)}

test loss-stage {a variant folder starts from benches/spiceinit} -body {
    set folder [file join [makeDirectory loss_stage] variant]
    loss::stage $root $folder "* deck\n.end\n"
    set file [open [file join $folder .spiceinit]]
    set lines [split [read $file] \n]
    close $file
    list [expr {"set ngbehavior=hsa" in $lines}] [expr {"set num_threads=1" in $lines}] \
        [file exists [file join $folder deck.sp]]
} -result {1 1 1}

cleanupTests
