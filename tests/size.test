# ============================================================================
# size.test    delay model, fit, constraints and brelo size ro
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require brelo

proc case {name} { return [file join $::root tests cases $name] }

set scratch [file join $root build scratch size]
file delete -force $scratch
file mkdir $scratch
set char    [file join $root build char]
set design  [source [file join $root sizes pill_uplink.tcl]]
set target  [brelo::target::load pill_uplink]
set fitted  [lindex [brelo::size::read_model [file join $root build pill_uplink search model.tsv]] 0]
set state   [brelo::ring::state $design $target $char tt {}]
set top     [expr {(1 << [dict get $design bits]) - 1}]

proc near {a b tolerance} { return [expr {abs($a - $b) <= $tolerance * abs($b)}] }

# ----------------------------------------------------------------------------
# Stage delay against a hand calculation
# ----------------------------------------------------------------------------
# Stage 3's falling edge at tt: C V / (2 I) with C the stage-3 drains, the
# NAND's fb gates and the wiring estimate, and I the mean of the nfets'
# currents at the two Hodges points, read straight from the tables. The
# loop's Cp lies across tx and fb and holds no charge in the model.

proc mean_cap {table quantity v w l points} {
    set sum 0.0
    foreach {vgs vds} $points { set sum [expr {$sum + [brelo::table::value $table $quantity $v $w $l $vgs $vds]}] }
    return [expr {$sum / ([llength $points] / 2)}]
}

test size-delay-hand {stage 3's falling edge at tt is C V / 2 I from the tables} -body {
    set v 1.2
    set n [brelo::table::read [file join $char nfet_01v8_lvt tt.tsv]]
    set p [brelo::table::read [file join $char pfet_01v8 tt.tsv]]
    set drains {0 1.2 0 0.6 1.2 0.6 1.2 0}
    set gates {0 1.2 0.6 0.6 1.2 0}
    set c [expr {8 * [mean_cap $n cdd $v 1.5 0.15 $drains] + 8 * [mean_cap $p cdd $v 3 0.15 $drains]
        + 4 * [mean_cap $n cgg $v 2 0.15 $gates] + 4 * [mean_cap $p cgg $v 2.5 0.15 $gates]
        + (16 + 8) * 0.25e-15}]
    set i [expr {8 * ([brelo::table::value $n id $v 1.5 0.15 1.2 0.6] + [brelo::table::value $n id $v 1.5 0.15 0.6 1.2]) / 2}]
    set hand [expr {$c * $v / (2 * $i)}]
    list [near [dict get $state delays tx_fall] $hand 1e-6] [format %.1f [expr {$hand * 1e12}]]
} -match glob -result {1 *}

# ----------------------------------------------------------------------------
# Bounds of the model
# ----------------------------------------------------------------------------

test size-half-tail {a tail of half the width puts f(63) below 915 MHz at ss_cold} -body {
    set half $design
    dict set half ring tail w 88
    dict set half ring tail nf 11
    set each [brelo::ring::state $half $target $char ss_cold {}]
    expr {[brelo::ring::frequency $each $half [dict get $fitted ss_cold] $top] < 915e6}
} -result 1

test size-monotone {f rises with the code at every corner} -body {
    set falls {}
    dict for {corner spec} [dict get $target corners] {
        set each [brelo::ring::state $design $target $char $corner {}]
        set k [dict get $fitted $corner]
        for {set code 1} {$code <= $top} {incr code} {
            if {[brelo::ring::frequency $each $design $k $code] <= [brelo::ring::frequency $each $design $k [expr {$code - 1}]]} {
                lappend falls $corner $code
            }
        }
    }
    set falls
} -result {}

# ----------------------------------------------------------------------------
# Against schematic runs
# ----------------------------------------------------------------------------
# The schematic model has no wiring. The tail-on ring is pill_ring alone
# with its tail gate on vss, and the step runs the frequency body of the
# predict bench at two adjacent codes.

source [file join $root study run.tcl]
set bare [dict create]
foreach net {xring_n1 xring_n2 tx fb} { dict set bare $net {c_ff 0 r_ohm 0} }
set tail_on [study::run $root [case size_tail_on.sp] [dict keys [dict get $target corners]]]

test size-tail-on-run {predicted f(63) of the schematic stays below the simulated tail-on ring at every corner} -body {
    set over {}
    dict for {corner spec} [dict get $target corners] {
        set each [brelo::ring::state $design $target $char $corner $bare]
        set f [expr {[brelo::ring::frequency $each $design [dict get $fitted $corner] $top] / 1e6}]
        puts "tail-on at $corner: predicted f(63) [format %.1f $f] MHz, tail-on ring [format %.1f [dict get $tail_on $corner f_tail_on_mhz]] MHz"
        if {$f >= [dict get $tail_on $corner f_tail_on_mhz]} { lappend over $corner [format %.1f $f] }
    }
    set over
} -result {}

test size-step-ff-hot {the predicted step at ff_hot agrees with two schematic runs within 30 %} -body {
    set model [dict create ff_hot [brelo::ring::state $design $target $char ff_hot {}]]
    set k [dict create ff_hot [dict get $fitted ff_hot]]
    set code [expr {max([brelo::size::nearest $model $k $design ff_hot 915e6], 1)}]
    set low [expr {$code - 1}]
    set text [string map [list LOW $low HIGH $code BENCHES [file join $root benches]] [brelo::text [case size_step.sp] deck]]
    set deck [file join $scratch size_step.sp]
    brelo::save $deck [split [string trimright $text \n] \n]
    set runs [dict get [study::run $root $deck ff_hot] ff_hot]
    set simulated [expr {[dict get $runs f_high_mhz] - [dict get $runs f_low_mhz]}]
    set each [brelo::ring::state $design $target $char ff_hot $bare]
    set predicted [expr {([brelo::ring::frequency $each $design [dict get $k ff_hot] $code]
        - [brelo::ring::frequency $each $design [dict get $k ff_hot] $low]) / 1e6}]
    puts "step at ff_hot, codes $low to $code: predicted [format %.2f $predicted] MHz, schematic [format %.2f $simulated] MHz"
    near $predicted $simulated 0.3
} -result 1

# The supply estimate of the committed point at the code nearest 915 MHz at
# tt, with the extracted top's wiring, against the mean current of that top
# at that code
test size-supply-probe {the estimated supply current at tt lies within 10 % of the extracted top's} -body {
    set wiring [brelo::parasitics::ring [brelo::parasitics::read [file join $root build extracted pill_uplink.spice]]]
    set model [dict create tt [brelo::ring::state $design $target $char tt $wiring]]
    set k [dict create tt [dict get $fitted tt]]
    set code [brelo::size::nearest $model $k $design tt 915e6]
    set text [string map [list CODE $code BENCHES [file join $root benches]] [brelo::text [case size_supply.sp] deck]]
    set deck [file join $scratch size_supply.sp]
    brelo::save $deck [split [string trimright $text \n] \n]
    set probe [dict get [study::run $root $deck tt] tt]
    set estimate [expr {[brelo::ring::supply [dict get $model tt] $design [dict get $k tt] $code] * 1e6}]
    puts "supply at tt, code $code: estimated [format %.1f $estimate] uA, extracted top [format %.1f [dict get $probe idd_ua]] uA at [format %.1f [dict get $probe f_mhz]] MHz"
    near $estimate [dict get $probe idd_ua] 0.1
} -result 1

# The tail's saturation margin at 1.2 V and code 63 against the +46.9 mV
# that study/tail_edge.sp measured on the extracted top in the study run
# of commit 6c2e85d at the deepest point of the stage-2 edge (design note,
# section 2): the same corner, and within a factor of 2. Listed miss: the
# model reads the margin near 0 mV (brelo:size:tail-margin in
# signoff/pending), so the test passes while the figure lies outside the
# factor of 2 and fails once it lies inside, to keep the list true.
test size-tail-saturation {the model's tail margin at 1.2 V and ss_cold, against 23.5 to 93.8 mV, is a listed miss} -body {
    set nominal [dict replace $target vdd_range {1.2 1.4}]
    lassign [brelo::size::saturation $design $nominal $char] slack margin bound where
    puts "tail saturation at 1.2 V, code 63: [format %.1f $margin] mV at the worst corner, $where"
    set met [expr {$margin >= 46.9 / 2 && $margin <= 46.9 * 2}]
    list $where [expr {$met ? "met, take it off the list" : "listed miss"}]
} -result {{tail at ss_cold} {listed miss}}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

test size-fit-recovers {the fit recovers the coefficients of runs made by the model} -body {
    set known {edge 0.3 tail 0.9}
    set runs [dict create]
    foreach code {0 32 63} { dict set runs $code [brelo::ring::frequency $state $design $known $code] }
    set k [brelo::ring::fit $state $design $runs]
    list [near [dict get $k edge] 0.3 1e-6] [near [dict get $k tail] 0.9 1e-6]
} -result {1 1}

test size-fit-one-run {a fit of one run fails} -body {
    brelo::ring::fit $state $design {63 1e9}
} -returnCodes error -match glob -result {*two runs or more*}

test size-fit-zero {a run that stopped fails the fit} -body {
    brelo::ring::fit $state $design {0 0 63 1e9}
} -returnCodes error -match glob -result {*frequency '0'*}

# ----------------------------------------------------------------------------
# Nearest code and the pick of a point
# ----------------------------------------------------------------------------

test size-nearest-both-sides {the code nearest a frequency lies on either side of it} -body {
    set model [dict create tt $state]
    set k [dict create tt [dict get $fitted tt]]
    set f20 [brelo::ring::frequency $state $design [dict get $k tt] 20]
    set f21 [brelo::ring::frequency $state $design [dict get $k tt] 21]
    list [brelo::size::nearest $model $k $design tt [expr {$f20 + 0.4 * ($f21 - $f20)}]] \
         [brelo::size::nearest $model $k $design tt [expr {$f20 + 0.6 * ($f21 - $f20)}]] \
         [brelo::size::nearest $model $k $design tt 1] [brelo::size::nearest $model $k $design tt 1e12]
} -result {20 21 0 63}

proc point {name supply a b} {
    return [dict create choice $name supply $supply results [dict create a [list $a 0 0 x] b [list $b 0 0 x]]]
}

test size-pick-supply {of two points that meet every constraint the lower supply wins, in both orders} -body {
    list [dict get [brelo::size::pick [list [point low 1e-4 0.1 0.2] [point high 2e-4 0.3 0.4]]] choice] \
         [dict get [brelo::size::pick [list [point high 2e-4 0.3 0.4] [point low 1e-4 0.1 0.2]]] choice]
} -result {low low}

test size-pick-feasible {a point that meets every constraint wins over a cheaper one that does not, in both orders} -body {
    list [dict get [brelo::size::pick [list [point cheap 1e-4 -0.1 0.2] [point met 2e-4 0.1 0.2] [point other 1e-4 0.3 -0.2]]] choice] \
         [dict get [brelo::size::pick [list [point met 2e-4 0.1 0.2] [point other 1e-4 0.3 -0.2] [point cheap 1e-4 -0.1 0.2]]] choice]
} -result {met met}

test size-pick-slack {where none meets, the greatest worst slack wins, in both orders} -body {
    list [dict get [brelo::size::pick [list [point far 1e-4 -0.3 0.2] [point close 2e-4 -0.05 0.2] [point mid 1e-4 0.3 -0.2]]] choice] \
         [dict get [brelo::size::pick [list [point mid 1e-4 0.3 -0.2] [point close 2e-4 -0.05 0.2] [point far 1e-4 -0.3 0.2]]] choice]
} -result {close close}

test size-pick-out-of-reach {a constraint that no point meets is set aside and named} -body {
    set chosen [brelo::size::pick [list [point a 2e-4 -0.3 0.2] [point b 1e-4 -0.1 0.1]]]
    list [dict get $chosen choice] [dict get $chosen out] [dict get $chosen feasible]
} -result {b a 1}

test size-pick-empty {no point fails} -body {
    brelo::size::pick {}
} -returnCodes error -result {no point was judged}

# ----------------------------------------------------------------------------
# Fit and model tables
# ----------------------------------------------------------------------------

test size-model-roundtrip {the model table reads back} -body {
    set path [file join $scratch model.tsv]
    brelo::size::write_model $path {tt {edge 0.3 tail 0.9}} {tt {{0 0.01} {63 -0.02}}}
    brelo::size::read_model $path
} -result {{tt {edge 0.3 tail 0.9}} {tt {{fit 0.02}}}}

test size-model-missing {a missing model table fails} -body {
    brelo::size::read_model [file join $scratch none.tsv]
} -returnCodes error -match glob -result {*no such model coefficients*}

test size-model-garbled {a garbled model table fails} -body {
    brelo::size::read_model [case size_model_garbled.tsv]
} -returnCodes error -match glob -result {*garbled row*}

test size-fit-garbled {a fit table with a stopped run fails} -body {
    brelo::size::read_fit [case size_fit_stopped.tsv]
} -returnCodes error -match glob -result {*garbled row*}

test size-fit-columns {a fit table with other columns fails} -body {
    brelo::size::read_fit [case size_fit_columns.tsv]
} -returnCodes error -match glob -result {*column line*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc brelo_run {args} {
    set status [catch {exec tclsh [file join $::root bin brelo] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set said [lsearch -inline -glob [split $output \n] "brelo: *"]
    return [list $code [expr {$said eq "" ? [lindex [split $output \n] 0] : $said}]]
}

test size-no-target {size ro without a target is a usage error} -body {
    brelo_run size ro
} -result {2 {brelo: size ro: -target is required}}

test size-kind {size of an unknown kind is a usage error} -body {
    brelo_run size rc -target pill_uplink
} -result {2 {brelo: size: kind is ro or relax, not 'rc'}}

test size-unmet {an unmet constraint exits 3 after writing the point, the report and the prediction} -body {
    set out [file join $scratch command]
    set result [brelo_run size ro -target pill_uplink -search no -model build/pill_uplink/search/model.tsv \
        -extracted build/extracted/pill_uplink.spice -out [file join build scratch size command]]
    list [lindex $result 0] [string match "brelo: constraints unmet at the chosen point: *saturation*" [lindex $result 1]] \
        [file exists [file join $out sizes.tcl]] [file exists [file join $out predict.tsv]] \
        [llength [lsearch -all [split [brelo::text [file join $out size.txt] report] \n] "*FAILS by*"]]
} -match glob -result {3 1 1 1 [1-9]}

test size-relax {size relax is not built} -body {
    brelo_run size relax -target pill_uplink
} -result {2 {brelo: size relax is not built}}

test size-nokit-target {a target that does not exist fails} -body {
    lindex [brelo_run size ro -target nokit] 0
} -result 1

cleanupTests
