# ============================================================================
# kit.test    devices and bins read from the kit's model library
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

set kept $env(PDK_ROOT)

# A device of the case kit at PDK_ROOT, read afresh
proc device {kit name} {
    set ::env(PDK_ROOT) [file join $::root tests cases $kit]
    set brelo::kit::devices [dict create]
    set status [catch {brelo::kit::device $name} result options]
    set ::env(PDK_ROOT) $::kept
    set brelo::kit::devices [dict create]
    return -options $options $result
}

test kit-bins {polarity and the least and greatest width and length come from every bin} -body {
    set device [device kit_fake nfet_good]
    lmap key {polarity bins lmin lmax wmin wmax width_edges} {dict get $device $key}
} -result {n 2 0.15 20.0 0.42 100.0 {0.42 0.7 100.0}}

test kit-bins-order {the least width and length are found in whichever bin holds them} -body {
    set device [device kit_fake pfet_good]
    lmap key {bins wmin lmin lmax} {dict get $device $key}
} -result {2 0.55 0.35 20.0}

test kit-pmos {a p-channel model reads as polarity p} -body {
    dict get [device kit_fake pfet_good] polarity
} -result p

test kit-nokit {a device the kit does not have fails as such} -body {
    catch {device kit_fake nokit} message options
    list $message [dict get $options -errorcode]
} -result {{no device 'nokit' in the kit} {BRELO KIT DEVICE}}

test kit-name {a name that is no device name fails} -body {
    device kit_fake {nfet good}
} -returnCodes error -result {no device 'nfet good' in the kit}

test kit-no-model {a subcircuit that instantiates no model fails} -body {
    device kit_fake nfet_nomodel
} -returnCodes error -match glob -result {*models_fet.spice: sky130_fd_pr__nfet_nomodel instantiates no model}

test kit-no-bins {a model without bins fails} -body {
    device kit_fake nfet_nobins
} -returnCodes error -match glob -result {*models_fet.spice: no bins of model missing_model}

test kit-short-bin {a bin without its least length fails} -body {
    device kit_fake nfet_short
} -returnCodes error -match glob -result {*model short_model has 2 bins and 1 values of lmin}

test kit-no-section {a library without the section fails} -body {
    brelo::kit::includes [file join $root tests cases kit_fake sky130A libs.tech combined sky130.lib.spice] ss
} -returnCodes error -match glob -result {*sky130.lib.spice: no section ss}

test kit-no-end {a section without its end fails} -body {
    brelo::kit::includes [file join $root tests cases kit_broken sky130A libs.tech combined sky130.lib.spice] ss
} -returnCodes error -match glob -result {*sky130.lib.spice: section ss has no .endl}

test kit-unreadable {an include that is not there fails} -body {
    device kit_broken nfet_good
} -returnCodes error -match glob -result {*missing.spice: no such file that section tt includes}

test kit-no-root {PDK_ROOT unset fails} -body {
    unset ::env(PDK_ROOT)
    catch {brelo::kit::library} message
    set ::env(PDK_ROOT) $kept
    set message
} -result {PDK_ROOT is not set}

test kit-real {the kit's nfet_01v8_lvt bins run from 0.42 um wide and 0.15 um long} -body {
    set device [brelo::kit::device nfet_01v8_lvt]
    lmap key {polarity lmin wmin} {dict get $device $key}
} -result {n 0.15 0.42}

cleanupTests
