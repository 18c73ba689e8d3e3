# ============================================================================
# size.tcl    brelo size ro: search, constraints and the design point
# ============================================================================

namespace eval brelo::size {
    # Search grid: finger widths in um and counts of the logic, tail
    # fingers against the diode's, base units and LSB in uA. A tail of 40
    # fingers makes the ring wider than the IDAC, where the top cell's vdd
    # strap runs, so the grid stops at 30.
    variable grid {
        nand_n   {1.5 2 2.5}
        nand_p   {2 2.5 3}
        stage2_p {3 4 5}
        stage3   {6 8 10}
        stage3_p {2.5 3 3.5}
        tail     {20 30}
        B        {12 16 20 24 28}
        lsb      {0.30 0.70 0.01}
    }

    # Parts that the search keeps: NAND of four fingers a device, the
    # stage-2 row, the mirror's 8 um fingers, the steer, the reservoir and
    # the IDAC
    variable fixed {
        nand_nf   4
        stage2_nf 4
        stage2_n  1.5
        stage3_n  1.5
        mirror    {device pfet_01v8_lvt w 8 l 0.5}
        diode_nf  10
        steer     {device pfet_01v8 w 3.5 l 0.15 nf 1}
        reservoir {device pfet_01v8 w 32 l 3 nf 8}
        bits      6
        iref_lsb  2
        idac      {
            unit       {device nfet_01v8_lvt w 0.5 l 12}
            diode      {strings 8 series 4}
            switch     {device nfet_01v8_lvt l 0.15 w {base 2 0 0.5 1 0.5 2 0.5 3 0.5 4 1 5 2}}
            dummy_rows 2
            spare      1
        }
    }

    # Codes of the fit runs, those of study/ring_fit.sp
    variable fit_codes {0 32 63}

    # Extraction allowance of the margin, and the limits of the constraints.
    # The step's limit is the width of the target's band.
    variable extraction 0.03
    variable tail_share 0.15
    variable idac_sigma 0.26
    variable sigmas     3
}

# ----------------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------------

proc brelo::size::point {target choice} {
    variable fixed
    dict with choice {}
    set nand [dict get $fixed nand_nf]
    set row [dict get $fixed stage2_nf]
    set ring [dict create \
        nand_n     [list device nfet_01v8_lvt w [expr {$nand_n * $nand}] l 0.15 nf $nand] \
        nand_p     [list device pfet_01v8 w [expr {$nand_p * $nand}] l 0.15 nf $nand] \
        stage2_n   [list device nfet_01v8_lvt w [expr {[dict get $fixed stage2_n] * $row}] l 0.15 nf $row] \
        stage2_p   [list device pfet_01v8 w [expr {$stage2_p * $row}] l 0.15 nf $row] \
        tail       [list device [dict get $fixed mirror device] w [expr {[dict get $fixed mirror w] * $tail}] \
                       l [dict get $fixed mirror l] nf $tail] \
        tail_diode [list device [dict get $fixed mirror device] w [expr {[dict get $fixed mirror w] * [dict get $fixed diode_nf]}] \
                       l [dict get $fixed mirror l] nf [dict get $fixed diode_nf]] \
        stage3_n   [list device nfet_01v8_lvt w [expr {[dict get $fixed stage3_n] * $stage3}] l 0.15 nf $stage3] \
        stage3_p   [list device pfet_01v8 w [expr {$stage3_p * $stage3}] l 0.15 nf $stage3] \
        steer      [dict get $fixed steer] \
        reservoir  [dict get $fixed reservoir]]
    return [dict create target [dict get $target name] origin "brelo size ro" ring $ring \
        K [brelo::size::number [expr {double($tail) / [dict get $fixed diode_nf]}]] \
        B $B bits [dict get $fixed bits] lsb_ua $lsb \
        iref_ua [brelo::size::number [expr {[dict get $fixed iref_lsb] * $lsb}]] \
        idac [dict get $fixed idac]]
}

proc brelo::size::number {value} {
    set text [format %.4f $value]
    return [string trimright [string trimright $text 0] .]
}

# The search variables of a design point, or an error where it lies off
# the sizer's topology
proc brelo::size::choice {design} {
    variable fixed
    set ring [dict get $design ring]
    set choice [dict create]
    foreach {name key} {nand_n nand_nf nand_p nand_nf stage2_p stage2_nf} {
        set nf [dict get $fixed $key]
        if {[dict get $ring $name nf] != $nf} { error "$name: the sizer draws $nf fingers" }
        dict set choice $name [brelo::size::number [expr {double([dict get $ring $name w]) / $nf}]]
    }
    set count [dict get $ring stage3_n nf]
    dict set choice stage3 $count
    dict set choice stage3_p [brelo::size::number [expr {double([dict get $ring stage3_p w]) / $count}]]
    dict set choice tail [dict get $ring tail nf]
    dict set choice B [dict get $design B]
    dict set choice lsb [dict get $design lsb_ua]
    return $choice
}

# ----------------------------------------------------------------------------
# Fit runs
# ----------------------------------------------------------------------------
# The schematic of the fitted design point runs at the fit codes at every
# corner through the study runner, which writes each corner as the
# sign-off does. RESULT is {corner {code f_hz ...}}.

proc brelo::size::run_fit {root deck corners} {
    variable fit_codes
    if {[info commands ::study::run] eq ""} { uplevel #0 [list source [file join $root study run.tcl]] }
    set table [study::run $root $deck $corners]
    set runs [dict create]
    dict for {corner figures} $table {
        foreach code $fit_codes {
            dict set runs $corner $code [expr {[dict get $figures f_code${code}_mhz] * 1e6}]
        }
    }
    return $runs
}

# Small tables of brelo size: a title line, a column line, tab-separated
# rows and the end line that counts them
proc brelo::size::write_rows {path title columns rows} {
    set lines [list "# brelo $title, written by brelo size ro; do not edit" [join $columns \t]]
    foreach row $rows { lappend lines [join $row \t] }
    lappend lines "# end [llength $rows] rows"
    brelo::save $path $lines
}

proc brelo::size::read_rows {path title columns} {
    set rows {}
    set header 0
    foreach line [brelo::table::lines $path $title] {
        if {[string match "#*" $line]} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { error "$path: column line is not [join $columns { }]" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} { error "$path: garbled row '$line'" }
        lappend rows $fields
    }
    if {[llength $rows] == 0} { error "$path: no rows" }
    return $rows
}

proc brelo::size::write_fit {path runs} {
    set rows {}
    dict for {corner codes} $runs {
        dict for {code f} $codes { lappend rows [list $corner $code [format %.6g [expr {$f / 1e6}]]] }
    }
    brelo::size::write_rows $path "fit runs" {corner code f_mhz} $rows
}

proc brelo::size::read_fit {path} {
    set runs [dict create]
    foreach row [brelo::size::read_rows $path "fit runs" {corner code f_mhz}] {
        lassign $row corner code f
        if {![string is integer -strict $code] || ![string is double -strict $f] || $f <= 0} {
            error "$path: garbled row '[join $row { }]'"
        }
        dict set runs $corner $code [expr {$f * 1e6}]
    }
    return $runs
}

# Fitted coefficients a corner with the corner's largest fit error, so a
# prediction can run again without the fit
proc brelo::size::write_model {path coefficients errors} {
    set rows {}
    dict for {corner fitted} $coefficients {
        set worst [tcl::mathfunc::max {*}[lmap row [dict get $errors $corner] {expr {abs([lindex $row 1])}}]]
        lappend rows [list $corner [format %.6g [dict get $fitted edge]] [format %.6g [dict get $fitted tail]] [format %.6g $worst]]
    }
    brelo::size::write_rows $path "model coefficients" {corner edge tail error} $rows
}

proc brelo::size::read_model {path} {
    set coefficients [dict create]
    set errors [dict create]
    foreach row [brelo::size::read_rows $path "model coefficients" {corner edge tail error}] {
        lassign $row corner edge tail worst
        if {![string is double -strict $edge] || ![string is double -strict $tail] || ![string is double -strict $worst]
                || $edge <= 0 || $tail <= 0 || $worst < 0} {
            error "$path: garbled row '[join $row { }]'"
        }
        dict set coefficients $corner [dict create edge $edge tail $tail]
        dict set errors $corner [list [list fit $worst]]
    }
    return [list $coefficients $errors]
}

# ----------------------------------------------------------------------------
# Model of one design point
# ----------------------------------------------------------------------------
# A model holds a state a corner at the supply of the corner. The states
# carry no coefficients; the frequency takes those of the corner's fit.

proc brelo::size::model {design target char wiring currents} {
    set model [dict create]
    dict for {corner spec} [dict get $target corners] {
        dict set model $corner [brelo::ring::state $design $target $char $corner $wiring $currents]
    }
    return $model
}

proc brelo::size::frequency {model coefficients design corner code} {
    return [brelo::ring::frequency [dict get $model $corner] $design [dict get $coefficients $corner] $code]
}

# Code whose frequency lies nearest F, by bisection over the rising curve
proc brelo::size::nearest {model coefficients design corner f} {
    set low 0
    set high [expr {(1 << [dict get $design bits]) - 1}]
    if {[brelo::size::frequency $model $coefficients $design $corner $low] >= $f} { return $low }
    if {[brelo::size::frequency $model $coefficients $design $corner $high] <= $f} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[brelo::size::frequency $model $coefficients $design $corner $middle] < $f} { set low $middle } else { set high $middle }
    }
    set below [brelo::size::frequency $model $coefficients $design $corner $low]
    set above [brelo::size::frequency $model $coefficients $design $corner $high]
    return [expr {$f - $below <= $above - $f ? $low : $high}]
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# Each constraint gives its slack as a fraction of its bound, negative
# where it fails, with the figure and the bound. The slowest corner is the
# one of least f(63) and the fastest the one of greatest f(0).

# Range at the two binding corners, alone and at 3 sigma of the tail and
# IDAC spread
proc brelo::size::range {model coefficients design target char rows margin} {
    variable sigmas
    set carrier [expr {[dict get $target carrier_mhz] * 1e6}]
    set top [expr {(1 << [dict get $design bits]) - 1}]
    set slowest ""
    set fastest ""
    dict for {corner spec} [dict get $target corners] {
        set high [brelo::size::frequency $model $coefficients $design $corner $top]
        set low [brelo::size::frequency $model $coefficients $design $corner 0]
        if {$slowest eq "" || $high < $least} { set slowest $corner ; set least $high }
        if {$fastest eq "" || $low > $greatest} { set fastest $corner ; set greatest $low }
    }
    set results [dict create]
    set bound [expr {(1 + $margin) * $carrier}]
    dict set results tune_high [list [expr {$least / $bound - 1}] [expr {$least / 1e6}] [expr {$bound / 1e6}] $slowest]
    set bound [expr {(1 - $margin) * $carrier}]
    dict set results tune_low [list [expr {1 - $greatest / $bound}] [expr {$greatest / 1e6}] [expr {$bound / 1e6}] $fastest]

    set unit [brelo::size::unit $design $target $char $rows]
    set state [dict get $model $slowest]
    set spread [expr {[brelo::ring::share $state $design [dict get $coefficients $slowest] $top]
        * [brelo::ring::tail_spread $state $design $char $rows $unit $top]}]
    set figure [expr {$least * (1 - $sigmas * $spread)}]
    set bound [expr {(1 + $margin) * $carrier}]
    dict set results tune_high_mismatch [list [expr {$figure / $bound - 1}] [expr {$figure / 1e6}] [expr {$bound / 1e6}] $slowest]
    set state [dict get $model $fastest]
    set spread [expr {[brelo::ring::share $state $design [dict get $coefficients $fastest] 0]
        * [brelo::ring::tail_spread $state $design $char $rows $unit 0]}]
    set figure [expr {$greatest * (1 + $sigmas * $spread)}]
    set bound [expr {(1 - $margin) * $carrier}]
    dict set results tune_low_mismatch [list [expr {1 - $figure / $bound}] [expr {$figure / 1e6}] [expr {$bound / 1e6}] $fastest]
    return $results
}

# Relative sigma of one IDAC unit at tt, kept a LSB
proc brelo::size::unit {design target char rows} {
    variable units
    set key [list $char [dict get $design lsb_ua]]
    if {![info exists units] || ![dict exists $units $key]} {
        dict set units $key [brelo::ring::unit_spread $design $char $rows tt [dict get $target corners tt vdd]]
    }
    return [dict get $units $key]
}

proc brelo::size::judge {model coefficients design target char rows margin} {
    variable tail_share
    variable idac_sigma
    set carrier [expr {[dict get $target carrier_mhz] * 1e6}]
    set top [expr {(1 << [dict get $design bits]) - 1}]
    set corners [dict keys [dict get $target corners]]
    set results [brelo::size::range $model $coefficients $design $target $char $rows $margin]
    set slowest [lindex [dict get $results tune_high] 3]
    set unit [brelo::size::unit $design $target $char $rows]

    # Trim step below the code nearest the carrier, the step above it at code 0
    lassign [dict get $target band_mhz] band_low band_high
    set bound [expr {(1 - $margin) * ($band_high - $band_low) * 1e6}]
    set worst ""
    foreach corner $corners {
        set code [brelo::size::nearest $model $coefficients $design $corner $carrier]
        set lower [expr {max($code - 1, 0)}]
        set step [expr {[brelo::size::frequency $model $coefficients $design $corner [expr {$lower + 1}]]
            - [brelo::size::frequency $model $coefficients $design $corner $lower]}]
        if {$worst eq "" || $step > $largest} { set worst $corner ; set largest $step }
    }
    dict set results trim_step [list [expr {1 - $largest / $bound}] [expr {$largest / 1e6}] [expr {$bound / 1e6}] $worst]

    # Tuning authority of the tail at the slowest corner
    set share [brelo::ring::share [dict get $model $slowest] $design [dict get $coefficients $slowest] $top]
    dict set results tail_share [list [expr {$share / $tail_share - 1}] $share $tail_share $slowest]

    # IDAC full scale at tt
    set sigma [brelo::ring::idac_sigma $design $unit $top]
    dict set results idac_sigma [list [expr {1 - $sigma / $idac_sigma}] $sigma $idac_sigma tt]

    # Saturation at the lowest supply and area
    dict set results saturation [brelo::size::saturation $design $target $char]
    set area [brelo::size::area $design]
    set budget [dict get $target budget area_um2]
    dict set results area [list [expr {1 - $area / $budget}] $area $budget ""]
    return $results
}

# ----------------------------------------------------------------------------
# Saturation at the lowest supply
# ----------------------------------------------------------------------------
# At full code and every process corner at the target's lowest supply:
# the IDAC units with their drains on the tail diode's gate, and the tail
# with its drain at the trip level of stage 2. A device saturates where its
# current comes within 5 % of the line through its currents at half the
# supply and at the supply, so the slope that the channel length leaves is
# not taken for the knee. The slack is the least margin over that voltage,
# as a fraction of the supply.

proc brelo::size::knee {table v w l vgs} {
    set half [brelo::ring::finger $table id $v $w $l $vgs [expr {$v / 2.0}]]
    set slope [expr {([brelo::ring::finger $table id $v $w $l $vgs $v] - $half) / ($v / 2.0)}]
    set low 0.0
    set high [expr {$v / 2.0}]
    for {set step 0} {$step < 20} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set line [expr {$half + $slope * ($middle - $v / 2.0)}]
        if {[brelo::ring::finger $table id $v $w $l $vgs $middle] < 0.95 * $line} { set low $middle } else { set high $middle }
    }
    return $high
}

proc brelo::size::saturation {design target char} {
    set v [lindex [dict get $target vdd_range] 0]
    set top [expr {(1 << [dict get $design bits]) - 1}]
    set current [brelo::ring::idac $design $top]
    set worst ""
    dict for {corner spec} [dict get $target corners] {
        set low [dict replace $target corners [dict create $corner [dict replace $spec vdd $v]]]
        set state [brelo::ring::state $design $low $char $corner "" [list [expr {$current * 0.999}] [expr {$current * 1.001}]]]
        lassign [brelo::ring::curve_at [dict get $state curve] $current] tail_current level vsg

        set part [brelo::ring::part $design tail]
        set table [brelo::ring::table $char [dict get $part device] $corner]
        set margin [expr {($v - $level) - [brelo::size::knee $table $v [dict get $part w] [dict get $part l] $vsg]}]
        set name tail

        set unit [dict get $design idac unit]
        set table [brelo::ring::table $char [dict get $unit device] $corner]
        set gate [brelo::ring::diode_gate $table $v [dict get $unit w] [dict get $unit l] 1 [expr {[dict get $design lsb_ua] * 1e-6}]]
        set unit_margin [expr {($v - $vsg) - [brelo::size::knee $table $v [dict get $unit w] [dict get $unit l] $gate]}]
        if {$unit_margin < $margin} { set margin $unit_margin ; set name unit }
        if {$worst eq "" || $margin < $least} { set worst "$name at $corner" ; set least $margin }
    }
    return [list [expr {$least / $v}] [expr {$least * 1e3}] 0 $worst]
}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# A ring finger takes its width and length with 1.2 um and 0.6 um of
# contacts and spacing, and the ring's wiring and wells double that. An
# IDAC cell takes the unit with 0.4 um and 0.6 um, and the dummy rows,
# switches and guard ring add a quarter. Both factors come from the drawn
# cells of the hand-chosen design point (design note, section 5).

proc brelo::size::area {design} {
    set ring 0.0
    dict for {name spec} [dict get $design ring] {
        set nf [dict get $spec nf]
        set w [expr {double([dict get $spec w]) / $nf}]
        set ring [expr {$ring + $nf * ($w + 1.2) * ([dict get $spec l] + 0.6)}]
    }
    set unit [dict get $design idac unit]
    set units [expr {[dict get $design B] + (1 << [dict get $design bits]) - 1
        + [dict get $design idac diode strings] * [dict get $design idac diode series]}]
    set idac [expr {1.25 * $units * ([dict get $unit w] + 0.4) * ([dict get $unit l] + 0.6)}]
    return [expr {2.0 * $ring + $idac}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Every point of the grid is judged. Among those that meet every
# constraint the least estimated supply current at tt, at the code nearest
# the carrier, wins. Where none does, the point whose worst slack is
# greatest is kept and the command fails.

proc brelo::size::supply {model coefficients design target} {
    set code [brelo::size::nearest $model $coefficients $design tt [expr {[dict get $target carrier_mhz] * 1e6}]]
    return [brelo::ring::supply [dict get $model tt] $design [dict get $coefficients tt] $code]
}

# The least LSB of the grid at which the range constraints and the IDAC's
# sigma hold, the greatest where none does. All three only gain with the
# LSB, and the step and the low end only lose.
proc brelo::size::least_lsb {model coefficients target char rows margin choice lsbs} {
    set low 0
    set high [expr {[llength $lsbs] - 1}]
    dict set choice lsb [lindex $lsbs $high]
    if {![brelo::size::reaches $model $coefficients $target $char $rows $margin $choice]} { return [lindex $lsbs $high] }
    while {$high > $low} {
        set middle [expr {($low + $high) / 2}]
        dict set choice lsb [lindex $lsbs $middle]
        if {[brelo::size::reaches $model $coefficients $target $char $rows $margin $choice]} { set high $middle } else { set low [expr {$middle + 1}] }
    }
    return [lindex $lsbs $high]
}

proc brelo::size::reaches {model coefficients target char rows margin choice} {
    variable idac_sigma
    set design [brelo::size::point $target $choice]
    set results [brelo::size::range $model $coefficients $design $target $char $rows $margin]
    set sigma [brelo::ring::idac_sigma $design [brelo::size::unit $design $target $char $rows] [expr {(1 << [dict get $design bits]) - 1}]]
    return [expr {[lindex [dict get $results tune_high] 0] >= 0 && [lindex [dict get $results tune_high_mismatch] 0] >= 0
        && $sigma <= $idac_sigma}]
}

# Every ring, tail and base of the grid is judged at its least LSB.
# Constraints that no point meets are out of reach. Among the points that
# meet every other constraint the least estimated supply current at tt,
# at the code nearest the carrier, wins; where none does, the point whose
# worst slack over those constraints is greatest.
proc brelo::size::search {target char wiring coefficients rows margin} {
    variable grid
    lassign [dict get $grid lsb] first last step
    set lsbs {}
    for {set k 0} {$first + $k * $step <= $last + 1e-9} {incr k} { lappend lsbs [brelo::size::number [expr {$first + $k * $step}]] }
    set bases [dict get $grid B]
    set top [expr {(1 << [dict get $brelo::size::fixed bits]) - 1}]
    set currents [brelo::ring::currents [expr {[lindex $bases 0] * $first * 1e-6 * 0.999}] \
        [expr {([lindex $bases end] + $top) * $last * 1e-6 * 1.001}] 16]
    set points {}
    foreach nand_n [dict get $grid nand_n] {
    foreach nand_p [dict get $grid nand_p] {
    foreach stage2_p [dict get $grid stage2_p] {
    foreach stage3 [dict get $grid stage3] {
    foreach stage3_p [dict get $grid stage3_p] {
    foreach tail [dict get $grid tail] {
        set choice [dict create nand_n $nand_n nand_p $nand_p stage2_p $stage2_p stage3 $stage3 \
            stage3_p $stage3_p tail $tail B [lindex $bases 0] lsb $first]
        set model [brelo::size::model [brelo::size::point $target $choice] $target $char $wiring $currents]
        foreach B $bases {
            dict set choice B $B
            dict set choice lsb [brelo::size::least_lsb $model $coefficients $target $char $rows $margin $choice $lsbs]
            set design [brelo::size::point $target $choice]
            set results [brelo::size::judge $model $coefficients $design $target $char $rows $margin]
            lappend points [dict create choice $choice results $results \
                supply [brelo::size::supply $model $coefficients $design $target]]
        }
    }}}}}}
    return [brelo::size::pick $points]
}

# Best of the judged POINTS, with the constraints out of reach
proc brelo::size::pick {points} {
    if {[llength $points] == 0} { error "no point was judged" }
    set names [dict keys [dict get [lindex $points 0] results]]
    set reach [dict create]
    foreach name $names {
        set best ""
        foreach point $points {
            set slack [lindex [dict get $point results $name] 0]
            if {$best eq "" || $slack > $best} { set best $slack }
        }
        dict set reach $name $best
    }
    set out [lmap name $names {expr {[dict get $reach $name] < 0 ? $name : [continue]}}]
    set chosen ""
    foreach point $points {
        set worst ""
        foreach name $names {
            if {$name in $out} continue
            set slack [lindex [dict get $point results $name] 0]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        set feasible [expr {$worst >= 0}]
        dict set point slack $worst
        dict set point feasible $feasible
        if {$chosen eq ""} {
            set better 1
        } elseif {$feasible != [dict get $chosen feasible]} {
            set better $feasible
        } elseif {$feasible} {
            set better [expr {[dict get $point supply] < [dict get $chosen supply]}]
        } else {
            set better [expr {$worst > [dict get $chosen slack]}]
        }
        if {$better} { set chosen $point }
    }
    dict set chosen out $out
    dict set chosen count [llength $points]
    return $chosen
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc brelo::size::write_point {path design} {
    set lines [list \
        "# ============================================================================" \
        "# [dict get $design target].tcl    design point of [dict get $design target]" \
        "# ============================================================================" \
        "# Generated by `brelo size ro -target [dict get $design target]`; do not edit. The file" \
        "# returns one dict, so a Tcl reader takes it with \[source FILE\]. Widths and" \
        "# lengths are in um, currents in uA, and w is the total width of nf fingers" \
        "# of equal width." \
        "" \
        "dict create \\" \
        "    target [dict get $design target] \\" \
        "    origin {brelo size ro} \\" \
        "    ring \[dict create \\"]
    dict for {name spec} [dict get $design ring] {
        lappend lines [format "        %-10s {device %-13s w %-4s l %-4s nf %s} \\" $name [dict get $spec device] \
            [brelo::size::number [dict get $spec w]] [brelo::size::number [dict get $spec l]] [dict get $spec nf]]
    }
    lappend lines "    \] \\"
    foreach key {K B bits lsb_ua iref_ua} { lappend lines "    $key [dict get $design $key] \\" }
    lappend lines "    idac \[dict create \\"
    dict for {key value} [dict get $design idac] { lappend lines [format "        %-10s %s \\" $key [list $value]] }
    lappend lines "    \]"
    brelo::save $path $lines
}

# Prediction at every corner and code: frequency and supply current
proc brelo::size::write_predict {path model coefficients design target source} {
    set lines [list "# brelo prediction, written by brelo size ro; do not edit" \
        "# target [dict get $target name]" "# wiring $source" [join {corner vdd code f_mhz idd_ua} \t]]
    set top [expr {(1 << [dict get $design bits]) - 1}]
    dict for {corner spec} [dict get $target corners] {
        set state [dict get $model $corner]
        for {set code 0} {$code <= $top} {incr code} {
            set f [brelo::ring::frequency $state $design [dict get $coefficients $corner] $code]
            set idd [brelo::ring::supply $state $design [dict get $coefficients $corner] $code]
            lappend lines [join [list $corner [dict get $spec vdd] $code [format %.2f [expr {$f / 1e6}]] [format %.2f [expr {$idd * 1e6}]]] \t]
        }
    }
    brelo::save $path $lines
}

# Report of the fit and the constraints, one line each
proc brelo::size::report {fit errors margin chosen} {
    set lines [list "fit runs of the committed design point, schematic:"]
    dict for {corner codes} $errors {
        set coefficients [dict get $fit $corner]
        set shown [lmap row $codes {
            lassign $row code error
            expr {$code eq "fit" ? [format "largest %.2f %%" [expr {100 * $error}]] : [format "code %s %+.2f %%" $code [expr {100 * $error}]]}
        }]
        lappend lines [format "  %-8s edge %.4f tail %.4f  errors %s" $corner [dict get $coefficients edge] [dict get $coefficients tail] [join $shown ", "]]
    }
    lappend lines [format "margin m = %.2f %% (largest fit error plus %.0f %% for extraction)" [expr {100 * $margin}] [expr {100 * $brelo::size::extraction}]]
    lappend lines "points judged: [dict get $chosen count]" "chosen: [dict get $chosen choice]" \
        [format "estimated supply current at tt, code nearest the carrier: %.1f uA" [expr {[dict get $chosen supply] * 1e6}]] "constraints:"
    set binding ""
    dict for {name entry} [dict get $chosen results] {
        lassign $entry slack figure bound where
        set status [expr {$slack < 0 ? "FAILS by [format %.2f [expr {-100 * $slack}]] %" : "met, slack [format %.2f [expr {100 * $slack}]] %"}]
        if {$name in [dict get $chosen out]} { append status ", out of reach at every point" }
        lappend lines [format "  %-20s %10.4g against %-10.4g %-16s %s" $name $figure $bound $where $status]
        if {$name ni [dict get $chosen out] && ($binding eq "" || $slack < $least)} { set binding $name ; set least $slack }
    }
    lappend lines "binding, least slack: $binding"
    return $lines
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc brelo::size::command {options} {
    set root $::brelo::root
    set name [dict get $options target]
    if {$name eq ""} { brelo::usage "size ro: -target is required" }
    if {[dict get $options search] ni {yes no}} { brelo::usage "size ro: -search is yes or no" }
    set target [brelo::target::load $name]
    set char [file join $root [dict get $options char]]
    set out [file join $root [dict get $options out]]
    set committed [file join $root sizes $name.tcl]
    if {![file readable $committed]} { error "no design point $committed" }
    set design [source $committed]
    set rows [brelo::mismatch::read [file join $char mismatch.tsv]]

    # Coefficients of a former fit, or a fit to the runs of the committed
    # design point
    file mkdir $out
    set worst 0.0
    if {[dict get $options model] ne ""} {
        lassign [brelo::size::read_model [file join $root [dict get $options model]]] coefficients errors
        dict for {corner rows_error} $errors { set worst [expr {max($worst, [lindex $rows_error 0 1])}] }
        dict for {corner spec} [dict get $target corners] {
            if {![dict exists $coefficients $corner]} { error "no coefficients at $corner" }
        }
    } else {
        set fit_path [dict get $options fit]
        if {$fit_path eq "run"} {
            set runs [brelo::size::run_fit $root [file join $root study ring_fit.sp] [dict keys [dict get $target corners]]]
            brelo::size::write_fit [file join $out fit.tsv] $runs
        } else {
            set runs [brelo::size::read_fit [file join $root $fit_path]]
        }

        # Per-corner coefficients on the schematic, without wiring
        set bare [dict create]
        foreach net {xring_n1 xring_n2 tx fb} { dict set bare $net {c_ff 0 r_ohm 0} }
        set coefficients [dict create]
        set errors [dict create]
        dict for {corner spec} [dict get $target corners] {
            if {![dict exists $runs $corner]} { error "no fit runs at $corner" }
            set state [brelo::ring::state $design $target $char $corner $bare]
            set fitted [brelo::ring::fit $state $design [dict get $runs $corner]]
            dict set coefficients $corner $fitted
            set rows_error [brelo::ring::errors $state $design $fitted [dict get $runs $corner]]
            dict set errors $corner $rows_error
            foreach row $rows_error { set worst [expr {max($worst, abs([lindex $row 1]))}] }
        }
        brelo::size::write_model [file join $out model.tsv] $coefficients $errors
    }
    set margin [expr {$worst + $brelo::size::extraction}]

    # Wiring of the extracted top where it exists
    set extracted [dict get $options extracted]
    if {$extracted eq ""} {
        set extracted [file join $root build extracted $name.spice]
        if {![file exists $extracted]} { set extracted "" }
    } else {
        set extracted [file join $root $extracted]
    }
    if {$extracted eq ""} {
        set wiring ""
        set source "estimate, [format %.2f [expr {$brelo::ring::wire_per_terminal * 1e15}]] fF a device terminal"
    } else {
        set wiring [brelo::parasitics::ring [brelo::parasitics::read $extracted]]
        set source "extracted top [file tail $extracted]"
    }

    # Search, or the committed point alone. The point written is judged
    # again on a model of its own currents, which the report and the
    # prediction share.
    if {[dict get $options search] eq "yes"} {
        set chosen [brelo::size::search $target $char $wiring $coefficients $rows $margin]
        set point [brelo::size::point $target [dict get $chosen choice]]
    } else {
        set chosen [dict create choice [brelo::size::choice $design] out {} count 1]
        set point $design
    }
    set model [brelo::size::model $point $target $char $wiring {}]
    dict set chosen results [brelo::size::judge $model $coefficients $point $target $char $rows $margin]
    dict set chosen supply [brelo::size::supply $model $coefficients $point $target]
    brelo::size::write_point [file join $out sizes.tcl] $point
    brelo::size::write_predict [file join $out predict.tsv] $model $coefficients $point $target $source
    set lines [brelo::size::report $coefficients $errors $margin $chosen]
    set lines [linsert $lines 0 "wiring: $source"]
    brelo::save [file join $out size.txt] $lines
    puts [join $lines \n]

    set failing [lmap {name entry} [dict get $chosen results] {expr {[lindex $entry 0] < 0 ? $name : [continue]}}]
    if {[llength $failing] > 0} {
        return -code error -errorcode {BRELO INFEASIBLE} "constraints unmet at the chosen point: [join $failing {, }]"
    }
    return ""
}
