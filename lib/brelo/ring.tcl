# ============================================================================
# ring.tcl    delay, supply and spread model of the starved ring
# ============================================================================

namespace eval brelo::ring {
    variable tables [dict create]
    variable values [dict create]

    # Edges of one period, and the device that drives each
    variable edges {
        n1_fall  nand_n
        n1_rise  nand_p
        n2_fall  stage2_n
        n2_rise  stage2_p
        tx_fall  stage3_n
        tx_rise  stage3_p
    }

    # Wiring estimate of a net with no extracted top, a device terminal
    variable wire_per_terminal 0.25e-15
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc brelo::ring::table {char device corner} {
    variable tables
    set path [file join $char $device $corner.tsv]
    if {![dict exists $tables $path]} {
        if {![file readable $path]} { error "no table of $device at $corner: $path is missing" }
        dict set tables $path [dict replace [brelo::table::read $path] path $path]
    }
    return [dict get $tables $path]
}

# Value of one finger W wide. A finger wider than the widest charted one
# scales the widest per um, where the kit's width terms are small.
# Values are kept by table file, since the search asks for the same ones
# many times.
proc brelo::ring::finger {table quantity v w l vgs vds} {
    variable values
    set key [list [dict get $table path] $quantity $v $w $l $vgs $vds]
    if {[dict exists $values $key]} { return [dict get $values $key] }
    set value [brelo::ring::look $table $quantity $v $w $l $vgs $vds]
    dict set values $key $value
    return $value
}

proc brelo::ring::look {table quantity v w l vgs vds} {
    set widest [lindex [brelo::table::widths $table] end]
    if {$w > $widest * (1 + 1e-6)} {
        return [expr {[brelo::table::value $table $quantity $v $widest $l $vgs $vds] * $w / $widest}]
    }
    return [brelo::table::value $table $quantity $v $w $l $vgs $vds]
}

# Drive current of a finger at the two Hodges points
proc brelo::ring::drive {table v w l} {
    set a [brelo::ring::finger $table id $v $w $l $v [expr {$v / 2.0}]]
    set b [brelo::ring::finger $table id $v $w $l [expr {$v / 2.0}] $v]
    return [expr {($a + $b) / 2.0}]
}

# Switched gate and drain capacitance of a finger, means over the swing
proc brelo::ring::gate {table v w l} {
    set half [expr {$v / 2.0}]
    set sum 0.0
    foreach {vgs vds} [list 0 $v $half $half $v 0] {
        set sum [expr {$sum + [brelo::ring::finger $table cgg $v $w $l $vgs $vds]}]
    }
    return [expr {$sum / 3.0}]
}

proc brelo::ring::drain {table v w l} {
    set half [expr {$v / 2.0}]
    set sum 0.0
    foreach {vgs vds} [list 0 $v 0 $half $v $half $v 0] {
        set sum [expr {$sum + [brelo::ring::finger $table cdd $v $w $l $vgs $vds]}]
    }
    return [expr {$sum / 4.0}]
}

# ----------------------------------------------------------------------------
# Devices of the design point
# ----------------------------------------------------------------------------

proc brelo::ring::part {design name} {
    set spec [dict get $design ring $name]
    set nf [dict get $spec nf]
    return [dict create device [dict get $spec device] nf $nf l [dict get $spec l] \
        w [expr {double([dict get $spec w]) / $nf}]]
}

# Drive, gate and drain figures of every logic device at one corner
proc brelo::ring::devices {design char corner v} {
    set figures [dict create]
    foreach name {nand_n nand_p stage2_n stage2_p stage3_n stage3_p} {
        set part [brelo::ring::part $design $name]
        dict with part {
            set table [brelo::ring::table $char $device $corner]
            dict set figures $name [dict create nf $nf \
                drive [expr {$nf * [brelo::ring::drive $table $v $w $l]}] \
                gate  [expr {$nf * [brelo::ring::gate $table $v $w $l]}] \
                drain [expr {$nf * [brelo::ring::drain $table $v $w $l]}] \
                peak  [expr {$nf * [brelo::ring::finger $table id $v $w $l [expr {$v / 2.0}] [expr {$v / 2.0}]]}]]
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Node capacitance and wiring
# ----------------------------------------------------------------------------
# WIRING is {} for the estimate, or the extracted top's dict of
# brelo::parasitics::ring: wiring c_ff and driver-to-load r_ohm a net.
# The NAND's pull-ups of en and fb both have their drains on n1. The
# loop's Cp lies across tx and fb, which the period takes as one node
# because fb follows tx through L1, so Cp holds no charge of its own here;
# the loop's ringing is left to the fitted edge coefficient.

proc brelo::ring::nodes {figures wiring} {
    variable wire_per_terminal
    foreach name [dict keys $figures] {
        foreach key {gate drain nf} { set $key.$name [dict get $figures $name $key] }
    }
    set terminals [dict create \
        xring_n1   [expr {${nf.nand_n} + 2 * ${nf.nand_p} + ${nf.stage2_n} + ${nf.stage2_p}}] \
        xring_n2   [expr {${nf.stage2_n} + ${nf.stage2_p} + ${nf.stage3_n} + ${nf.stage3_p}}] \
        tx         [expr {${nf.stage3_n} + ${nf.stage3_p}}] \
        fb         [expr {${nf.nand_n} + ${nf.nand_p}}]]
    set wire [dict create]
    set resistance [dict create]
    dict for {net count} $terminals {
        if {$wiring eq ""} {
            dict set wire $net [expr {$count * $wire_per_terminal}]
            dict set resistance $net 0.0
        } else {
            if {![dict exists $wiring $net c_ff] || ![dict exists $wiring $net r_ohm]} { error "extracted top has no wiring of $net" }
            dict set wire $net [expr {[dict get $wiring $net c_ff] * 1e-15}]
            dict set resistance $net [dict get $wiring $net r_ohm]
        }
    }
    set load_n1 [expr {${gate.stage2_n} + ${gate.stage2_p}}]
    set load_n2 [expr {${gate.stage3_n} + ${gate.stage3_p}}]
    set load_fb [expr {${gate.nand_n} + ${gate.nand_p}}]
    set c_n1 [expr {${drain.nand_n} + 2 * ${drain.nand_p} + $load_n1 + [dict get $wire xring_n1]}]
    set c_n2 [expr {${drain.stage2_n} + ${drain.stage2_p} + $load_n2 + [dict get $wire xring_n2]}]
    set c_tx [expr {${drain.stage3_n} + ${drain.stage3_p} + [dict get $wire tx]}]
    set c_fb [expr {$load_fb + [dict get $wire fb]}]

    # Elmore delay of the wiring, one rise and one fall a net
    set rc [expr {2 * log(2) * (
        [dict get $resistance xring_n1] * ($load_n1 + [dict get $wire xring_n1] / 2) +
        [dict get $resistance xring_n2] * ($load_n2 + [dict get $wire xring_n2] / 2) +
        [dict get $resistance tx] * ([dict get $wire tx] / 2 + $c_fb) +
        [dict get $resistance fb] * ($load_fb + [dict get $wire fb] / 2))}]
    return [dict create n1 $c_n1 n2 $c_n2 tx $c_tx fb $c_fb rc $rc]
}

# ----------------------------------------------------------------------------
# Tail current and the stage-2 trip
# ----------------------------------------------------------------------------
# The diode carries the IDAC current I, and its gate voltage comes from
# the table with the drain on the gate. While n2 rises through stage 3's
# switching point M, the reservoir holds the tail node at the level V_trip
# at which the stage-2 switch, gate at 0 V and drain at M, passes what the
# tail gives with its drain V - V_trip below its source. The charge of n2
# to that level is what the tail refills each period. Where the switch is
# weak the level rises, the tail leaves saturation and its current falls
# below K I.

proc brelo::ring::diode_gate {table v w l nf current} {
    set low 0.0
    set high $v
    if {$nf * [brelo::ring::finger $table id $v $w $l $high $high] < $current} {
        error "a diode of $nf fingers cannot carry [format %.3g $current] A below the supply"
    }
    for {set step 0} {$step < 32} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$nf * [brelo::ring::finger $table id $v $w $l $middle $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Switching point of stage 3, where its two devices carry one current
proc brelo::ring::switching {figures design char corner v} {
    set n [brelo::ring::part $design stage3_n]
    set p [brelo::ring::part $design stage3_p]
    set table_n [brelo::ring::table $char [dict get $n device] $corner]
    set table_p [brelo::ring::table $char [dict get $p device] $corner]
    set low 0.05
    set high [expr {$v - 0.05}]
    for {set step 0} {$step < 24} {incr step} {
        set m [expr {($low + $high) / 2.0}]
        set down [expr {[dict get $n nf] * [brelo::ring::finger $table_n id $v [dict get $n w] [dict get $n l] $m $m]}]
        set rest [expr {$v - $m}]
        set up [expr {[dict get $p nf] * [brelo::ring::finger $table_p id $v [dict get $p w] [dict get $p l] $rest $rest]}]
        if {$down > $up} { set high $m } else { set low $m }
    }
    return [expr {($low + $high) / 2.0}]
}

# Tail current and trip level over the IDAC currents CURRENTS, a list of
# {current tail_current trip_level diode_gate}
proc brelo::ring::tail_curve {design char corner v m currents} {
    set diode  [brelo::ring::part $design tail_diode]
    set tail   [brelo::ring::part $design tail]
    set switch [brelo::ring::part $design stage2_p]
    foreach key {device w l} {
        if {[dict get $diode $key] ne [dict get $tail $key]} { error "tail and tail diode fingers differ in $key" }
    }
    set table [brelo::ring::table $char [dict get $tail device] $corner]
    set table_switch [brelo::ring::table $char [dict get $switch device] $corner]
    set w [dict get $tail w]
    set l [dict get $tail l]
    set ratio [expr {double([dict get $tail nf]) / [dict get $diode nf]}]
    set curve {}
    set nf [dict get $switch nf]
    foreach current $currents {
        set vsg [brelo::ring::diode_gate $table $v $w $l [dict get $diode nf] $current]
        set full [brelo::ring::finger $table id $v $w $l $vsg $vsg]

        # The switch's current rises and the tail's falls with the level,
        # so one level between M and the supply carries both
        set low $m
        set high $v
        for {set step 0} {$step < 30} {incr step} {
            set level [expr {($low + $high) / 2.0}]
            set through [expr {$nf * [brelo::ring::finger $table_switch id $v [dict get $switch w] [dict get $switch l] $level [expr {$level - $m}]]}]
            set tail_current [expr {$ratio * $current * [brelo::ring::finger $table id $v $w $l $vsg [expr {$v - $level}]] / $full}]
            if {$through < $tail_current} { set low $level } else { set high $level }
        }
        set level [expr {($low + $high) / 2.0}]
        set tail_current [expr {$ratio * $current * [brelo::ring::finger $table id $v $w $l $vsg [expr {$v - $level}]] / $full}]
        lappend curve [list $current $tail_current $level $vsg]
    }
    return $curve
}

# Tail current, trip level and diode gate at the IDAC current CURRENT,
# linear in the logarithm of the current
proc brelo::ring::curve_at {curve current} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$current < $first * (1 - 1e-9) || $current > $last * (1 + 1e-9)} {
        error "IDAC current [format %.3g $current] A lies outside the charted [format %.3g $first] to [format %.3g $last] A"
    }
    set previous [lindex $curve 0]
    foreach point $curve {
        if {[lindex $point 0] >= $current} {
            lassign $previous i0 a0 b0 c0
            lassign $point i1 a1 b1 c1
            if {$i1 == $i0} { return [lrange $point 1 end] }
            set t [expr {log($current / $i0) / log($i1 / $i0)}]
            return [list [expr {$a0 * exp($t * log($a1 / $a0))}] [expr {$b0 + $t * ($b1 - $b0)}] [expr {$c0 + $t * ($c1 - $c0)}]]
        }
        set previous $point
    }
    return [lrange [lindex $curve end] 1 end]
}

proc brelo::ring::currents {least greatest count} {
    set step [expr {log($greatest / $least) / ($count - 1)}]
    set currents {}
    for {set k 0} {$k < $count} {incr k} { lappend currents [expr {$least * exp($k * $step)}] }
    return $currents
}

# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
# The state of a design point at a corner: the six unstarved edge delays
# C V / (2 I) without their coefficient, the node capacitances and wiring
# delay, the crowbar current of stage 3 and the tail curve. The NAND's
# pull-down is a stack of two. CURRENTS spans the IDAC currents that the
# state will be asked for, by default those of the design's codes.

proc brelo::ring::state {design target char corner wiring {currents {}}} {
    variable edges
    set spec [dict get $target corners $corner]
    set v [dict get $spec vdd]
    set figures [brelo::ring::devices $design $char $corner $v]
    set nodes [brelo::ring::nodes $figures $wiring]
    set c_txfb [expr {[dict get $nodes tx] + [dict get $nodes fb]}]
    set load [dict create n1 [dict get $nodes n1] n2 [dict get $nodes n2] tx $c_txfb]
    set delays [dict create]
    foreach {edge name} $edges {
        set drive [dict get $figures $name drive]
        if {$name eq "nand_n"} { set drive [expr {$drive / 2.0}] }
        set node [lindex [split $edge _] 0]
        dict set delays $edge [expr {[dict get $load $node] * $v / (2.0 * $drive)}]
    }
    if {$currents eq ""} {
        set lsb [expr {[dict get $design lsb_ua] * 1e-6}]
        set currents [brelo::ring::currents [expr {[dict get $design B] * $lsb}] \
            [expr {([dict get $design B] + (1 << [dict get $design bits]) - 1) * $lsb}] 24]
    }
    set m [brelo::ring::switching $figures $design $char $corner $v]
    set peak [expr {min([dict get $figures stage3_n peak], [dict get $figures stage3_p peak])}]
    return [dict create corner $corner v $v delays $delays nodes $nodes switching $m peak $peak \
        curve [brelo::ring::tail_curve $design $char $corner $v $m $currents]]
}

# IDAC output current at CODE, in A
proc brelo::ring::idac {design code} {
    return [expr {([dict get $design B] + $code) * [dict get $design lsb_ua] * 1e-6}]
}

# Parts of the period at CODE: unstarved edges, starved term, wiring, in s
proc brelo::ring::parts {state design coefficients code} {
    set edges [tcl::mathop::+ {*}[dict values [dict get $state delays]]]
    lassign [brelo::ring::curve_at [dict get $state curve] [brelo::ring::idac $design $code]] current level
    set starved [expr {[dict get $state nodes n2] * $level / $current}]
    return [list [expr {[dict get $coefficients edge] * $edges}] \
        [expr {[dict get $coefficients tail] * $starved}] [dict get $state nodes rc]]
}

proc brelo::ring::period {state design coefficients code} {
    return [tcl::mathop::+ {*}[brelo::ring::parts $state $design $coefficients $code]]
}

proc brelo::ring::frequency {state design coefficients code} {
    return [expr {1.0 / [brelo::ring::period $state $design $coefficients $code]}]
}

# The ring with its tail fully on, the bound that no code exceeds
proc brelo::ring::tail_on {state coefficients} {
    set edges [tcl::mathop::+ {*}[dict values [dict get $state delays]]]
    return [expr {1.0 / ([dict get $coefficients edge] * $edges + [dict get $state nodes rc])}]
}

# Share of the period that the tail sets at CODE
proc brelo::ring::share {state design coefficients code} {
    lassign [brelo::ring::parts $state $design $coefficients $code] edges starved rc
    return [expr {$starved / ($edges + $starved + $rc)}]
}

# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------
# Switched charge of the four ring nodes at f (n2 to the trip level of
# the tail node), the crowbar of stage 3 while n2 ramps (a triangle of the
# lesser of its two currents at half supply over half the ramp, a ramp
# being twice its edge delay), the IDAC current through the tail
# diode and iref. The tail's own current is the charge of n2.

proc brelo::ring::supply {state design coefficients code} {
    set f [brelo::ring::frequency $state $design $coefficients $code]
    set v [dict get $state v]
    set nodes [dict get $state nodes]
    lassign [brelo::ring::curve_at [dict get $state curve] [brelo::ring::idac $design $code]] current level
    set switched [expr {$f * ($v * ([dict get $nodes n1] + [dict get $nodes tx] + [dict get $nodes fb]) + $level * [dict get $nodes n2])}]
    lassign [brelo::ring::parts $state $design $coefficients $code] edges starved
    set rise [expr {2 * ([dict get $coefficients edge] * [dict get $state delays n2_rise] + $starved)}]
    set fall [expr {2 * [dict get $coefficients edge] * [dict get $state delays n2_fall]}]
    set crowbar [expr {$f * [dict get $state peak] * ($rise + $fall) / 4.0}]
    set bias [expr {(([dict get $design B] + $code) * [dict get $design lsb_ua] + [dict get $design iref_ua]) * 1e-6}]
    return [expr {$switched + $crowbar + $bias}]
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# The edge and tail coefficients of one corner, by least squares on the
# relative error of the period against schematic runs of that corner.
# RUNS is a dict of f_hz by code. The period is linear in both
# coefficients, so the normal equations are solved directly.

proc brelo::ring::fit {state design runs} {
    set corner [dict get $state corner]
    if {[dict size $runs] < 2} { error "$corner: a fit needs two runs or more" }
    set saa 0.0 ; set sab 0.0 ; set sbb 0.0 ; set sa 0.0 ; set sb 0.0
    dict for {code f} $runs {
        if {![string is double -strict $f] || $f <= 0} { error "$corner: run at code $code has frequency '$f'" }
        lassign [brelo::ring::parts $state $design {edge 1.0 tail 1.0} $code] a b rc
        set t [expr {1.0 / $f - $rc}]
        set a [expr {$a / $t}]
        set b [expr {$b / $t}]
        set saa [expr {$saa + $a * $a}] ; set sab [expr {$sab + $a * $b}] ; set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}] ; set sb [expr {$sb + $b}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) < 1e-9 * $saa * $sbb} { error "$corner: the runs do not separate the edge and tail terms" }
    set edge [expr {($sa * $sbb - $sb * $sab) / $determinant}]
    set tail [expr {($sb * $saa - $sa * $sab) / $determinant}]
    if {$edge <= 0 || $tail <= 0} { error "$corner: the fit gives a coefficient of no sign, edge $edge and tail $tail" }
    return [dict create edge $edge tail $tail]
}

# Relative error of the model on each run, {code error}
proc brelo::ring::errors {state design coefficients runs} {
    set rows {}
    dict for {code f} $runs {
        lappend rows [list $code [expr {[brelo::ring::frequency $state $design $coefficients $code] / $f - 1}]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
# Relative sigma of a current from the Pelgrom fit: gm / I from the table
# at the bias times sigma VT, with sigma beta, over the whole gate area.

proc brelo::ring::spread {rows table device v w l nf vgs vds} {
    lassign [brelo::mismatch::predict $rows $device [expr {$w * $nf}] $l] sigma_vt sigma_beta
    set step 0.01
    set up   [brelo::ring::finger $table id $v $w $l [expr {$vgs + $step}] $vds]
    set down [brelo::ring::finger $table id $v $w $l [expr {$vgs - $step}] $vds]
    set gm_over_id [expr {log($up / $down) / (2 * $step)}]
    return [expr {sqrt(($gm_over_id * $sigma_vt * 1e-3) ** 2 + ($sigma_beta / 100.0) ** 2)}]
}

# Sigma of one IDAC unit current, relative. The unit runs at one LSB with
# its drain at half the supply.
proc brelo::ring::unit_spread {design char rows corner v} {
    set unit [dict get $design idac unit]
    set device [dict get $unit device]
    set table [brelo::ring::table $char $device $corner]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set vgs [brelo::ring::diode_gate $table $v $w $l 1 [expr {[dict get $design lsb_ua] * 1e-6}]]
    return [brelo::ring::spread $rows $table $device $v $w $l 1 $vgs [expr {$v / 2.0}]]
}

# Sigma of the IDAC output at CODE in LSB: the units add in quadrature and
# the reference diode's error scales them all
proc brelo::ring::idac_sigma {design unit code} {
    set units [expr {[dict get $design B] + $code}]
    set reference [expr {[dict get $design idac diode strings] * [dict get $design idac diode series]}]
    return [expr {$unit * sqrt($units + double($units) ** 2 / $reference)}]
}

# Relative sigma of the tail current at CODE: the tail against its diode,
# each over its whole gate area, and the IDAC output
proc brelo::ring::tail_spread {state design char rows unit code} {
    set corner [dict get $state corner]
    set v [dict get $state v]
    lassign [brelo::ring::curve_at [dict get $state curve] [brelo::ring::idac $design $code]] current level vsg
    set mirror 0.0
    foreach name {tail tail_diode} drain [list [expr {max($v - $level, 0.01)}] $vsg] {
        set part [brelo::ring::part $design $name]
        dict with part {
            set table [brelo::ring::table $char $device $corner]
            set mirror [expr {$mirror + [brelo::ring::spread $rows $table $device $v $w $l $nf $vsg $drain] ** 2}]
        }
    }
    set idac [expr {[brelo::ring::idac_sigma $design $unit $code] / ([dict get $design B] + $code)}]
    return [expr {sqrt($mirror + $idac ** 2)}]
}
