# ============================================================================
# mismatch.tcl    mismatch samples and the Pelgrom fit
# ============================================================================

namespace eval brelo::mismatch {
    variable samples 200
    variable widths  {0.5 2}
    variable steps   48
    variable temp    27

    # Gate voltages whose mean current lies below this are left out of
    # the fit, where leakage and not the channel sets the current
    variable floor   1e-9
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
# Every charted length of a device at two widths, or at the kit's least
# width where that is wider, each size 200 fingers in one netlist. The kit draws each finger's threshold shift on its own,
# so one sweep of the tt_mm section gives 200 parts of every size.

proc brelo::mismatch::plan {devices} {
    variable samples
    variable widths
    set sizes {}
    set first 1
    dict for {name device} $devices {
        set drawn [lsort -real -unique [lmap w $widths {expr {max($w, [dict get $device wmin])}}]]
        foreach l [dict get $device lengths] {
            foreach w $drawn {
                lappend sizes [dict create device $name subckt [dict get $device subckt] \
                    polarity [dict get $device polarity] w $w l $l first $first samples $samples]
                incr first $samples
            }
        }
    }
    return $sizes
}

proc brelo::mismatch::deck {sizes seed vdd} {
    variable steps
    variable temp
    set lines [list "* brelo char: mismatch samples, tt_mm at $temp C" \
        ".lib [brelo::kit::library] tt_mm" ".option seed=$seed" ".temp $temp" \
        "vg g 0 dc 0" "vd d 0 dc $vdd" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"]
    foreach size $sizes {
        dict with size {}
        set pchannel [expr {$polarity eq "p"}]
        lassign [brelo::kit::inner_finger $w $l] ad as pd ps
        set geometry [format "w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $w $l $ad $as $pd $ps]
        for {set k $first} {$k < $first + $samples} {incr k} {
            lappend lines "vm$k [expr {$pchannel ? "dp" : "d"}] m$k 0" "xm$k m$k [expr {$pchannel ? "gp" : "g"}] 0 0 $subckt $geometry"
        }
    }
    set step [expr {$vdd / double($steps)}]
    set saved {v(g)}
    foreach size $sizes { lappend saved {*}[brelo::mismatch::vectors $size] }
    lappend lines ".control" "set filetype=ascii" {*}[brelo::ngspice::saves $saved] \
        [format "dc vg 0 %.9g %.9g" $vdd $step] "write mismatch.raw" ".endc" ".end"
    return [join $lines \n]\n
}

proc brelo::mismatch::vectors {size} {
    set vectors {}
    set first [dict get $size first]
    for {set k $first} {$k < $first + [dict get $size samples]} {incr k} { lappend vectors i(vm$k) }
    return $vectors
}

# ----------------------------------------------------------------------------
# Threshold and gain of each part
# ----------------------------------------------------------------------------
# With the mean of ln I over the parts as the nominal curve and g its slope
# in the gate voltage, each part obeys ln(I / I_nominal) = -g dVT + dB,
# where dB is its relative gain error. A least-squares line through the
# gate voltages gives dVT and dB of the part. GATES are the gate voltages
# and CURRENTS one list a part, of the same length.

proc brelo::mismatch::parts {gates currents} {
    variable floor
    set count [llength $currents]
    if {$count < 2} { error "mismatch: fewer than two parts" }
    set points [llength $gates]
    set logs {}
    foreach part $currents {
        if {[llength $part] != $points} { error "mismatch: a part has [llength $part] currents, not $points" }
        lappend logs [lmap current $part {
            if {![string is double -strict $current]} { error "mismatch: current '$current' is no number" }
            expr {abs($current) > 0 ? log(abs($current)) : -1e3}
        }]
    }

    # Nominal curve and its slope, where it and both neighbours lie above
    # the floor
    set nominal {}
    for {set j 0} {$j < $points} {incr j} {
        set sum 0.0
        foreach part $logs { set sum [expr {$sum + [lindex $part $j]}] }
        lappend nominal [expr {$sum / $count}]
    }
    set used {}
    set slopes {}
    for {set j 1} {$j < $points - 1} {incr j} {
        if {min([lindex $nominal $j-1], [lindex $nominal $j], [lindex $nominal $j+1]) < log($floor)} continue
        set slope [expr {([lindex $nominal $j+1] - [lindex $nominal $j-1]) / ([lindex $gates $j+1] - [lindex $gates $j-1])}]
        if {$slope <= 0} continue
        lappend used $j
        lappend slopes $slope
    }
    if {[llength $used] < 3} { error "mismatch: fewer than three gate voltages above [format %g $floor] A" }

    # Line of each part in x = -g
    set mean_x 0.0
    foreach slope $slopes { set mean_x [expr {$mean_x - $slope / [llength $slopes]}] }
    set sxx 0.0
    foreach slope $slopes { set sxx [expr {$sxx + (-$slope - $mean_x) ** 2}] }
    if {$sxx <= 1e-6 * [llength $slopes] * $mean_x ** 2} { error "mismatch: the gate voltages give one slope only" }
    set thresholds {}
    set gains {}
    foreach part $logs {
        set residuals {}
        foreach j $used { lappend residuals [expr {[lindex $part $j] - [lindex $nominal $j]}] }
        set mean_y 0.0
        foreach y $residuals { set mean_y [expr {$mean_y + $y / [llength $residuals]}] }
        set sxy 0.0
        foreach y $residuals slope $slopes { set sxy [expr {$sxy + (-$slope - $mean_x) * ($y - $mean_y)}] }
        set shift [expr {$sxy / $sxx}]
        lappend thresholds $shift
        lappend gains [expr {$mean_y - $shift * $mean_x}]
    }
    return [list $thresholds $gains]
}

proc brelo::mismatch::sigma {values} {
    set n [llength $values]
    if {$n < 2} { error "mismatch: sigma of fewer than two values" }
    set mean 0.0
    foreach value $values { set mean [expr {$mean + double($value) / $n}] }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($n - 1))}]
}

# ----------------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------------
# sigma = A / sqrt(W L) for one finger, fitted through the origin by least
# squares over the sizes of a device. POINTS are {w l sigma}.

proc brelo::mismatch::pelgrom {points} {
    if {[llength $points] == 0} { error "mismatch: no size to fit" }
    set sxy 0.0
    set sxx 0.0
    foreach point $points {
        lassign $point w l sigma
        foreach value [list $w $l $sigma] {
            if {![string is double -strict $value]} { error "mismatch: size '$point' is garbled" }
        }
        if {$w <= 0 || $l <= 0 || $sigma < 0} { error "mismatch: size '$point' is garbled" }
        set x [expr {1.0 / sqrt($w * $l)}]
        set sxy [expr {$sxy + $x * $sigma}]
        set sxx [expr {$sxx + $x * $x}]
    }
    return [expr {$sxy / $sxx}]
}

# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------
# One row a size: sigma of dVT in mV and of dB in %, and the device's fitted
# A_VT in mV um and A_beta in % um.

proc brelo::mismatch::collect {sizes folder seed vdd} {
    variable steps
    set path [file join $folder mismatch.raw]
    set plots [brelo::ngspice::raw $path]
    if {[llength $plots] != 1} { error "$path: [llength $plots] plots, not one" }
    set plot [lindex $plots 0]
    set gates [brelo::ngspice::vector $path $plot v(g)]
    if {[llength $gates] != $steps + 1} { error "$path: [llength $gates] gate voltages, not [expr {$steps + 1}]" }
    set rows {}
    foreach size $sizes {
        set currents [lmap vector [brelo::mismatch::vectors $size] {brelo::ngspice::vector $path $plot $vector}]
        lassign [brelo::mismatch::parts $gates $currents] thresholds gains
        lappend rows [dict create device [dict get $size device] w [dict get $size w] l [dict get $size l] \
            samples [dict get $size samples] seed $seed vdd $vdd \
            sigma_vt [expr {1e3 * [brelo::mismatch::sigma $thresholds]}] \
            sigma_beta [expr {1e2 * [brelo::mismatch::sigma $gains]}]]
    }
    return [brelo::mismatch::fit $rows]
}

# Fills in each row's device coefficients
proc brelo::mismatch::fit {rows} {
    set points [dict create]
    foreach row $rows {
        dict lappend points [dict get $row device] \
            [list [dict get $row w] [dict get $row l] [dict get $row sigma_vt] [dict get $row sigma_beta]]
    }
    set fitted {}
    foreach row $rows {
        set sizes [dict get $points [dict get $row device]]
        dict set row a_vt [brelo::mismatch::pelgrom [lmap size $sizes {lrange $size 0 2}]]
        dict set row a_beta [brelo::mismatch::pelgrom [lmap size $sizes {lreplace $size 2 2}]]
        lappend fitted $row
    }
    return $fitted
}

# Coefficients of each device: a_vt, a_beta and the samples a size
proc brelo::mismatch::coefficients {rows} {
    set result [dict create]
    foreach row $rows {
        dict set result [dict get $row device] [dict create a_vt [dict get $row a_vt] \
            a_beta [dict get $row a_beta] samples [dict get $row samples] seed [dict get $row seed]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

namespace eval brelo::mismatch {
    variable columns {device w l samples seed vdd sigma_vt_mv sigma_beta_pct a_vt_mv_um a_beta_pct_um}
}

proc brelo::mismatch::write {path rows} {
    variable columns
    variable temp
    set lines [list "# brelo mismatch fit, written by brelo char; do not edit" \
        "# one finger inside a row, tt_mm at $temp C, drain at the supply, sigma of one finger" [join $columns \t]]
    foreach row $rows {
        lappend lines [format "%s\t%s\t%s\t%d\t%d\t%s\t%.4f\t%.4f\t%.4f\t%.4f" \
            [dict get $row device] [dict get $row w] [dict get $row l] [dict get $row samples] [dict get $row seed] \
            [dict get $row vdd] [dict get $row sigma_vt] [dict get $row sigma_beta] [dict get $row a_vt] [dict get $row a_beta]]
    }
    lappend lines "# end [llength $rows] rows"
    brelo::save $path $lines
}

proc brelo::mismatch::read {path} {
    variable columns
    set rows {}
    set header 0
    set number 0
    foreach line [brelo::table::lines $path "mismatch table"] {
        incr number
        if {[string match "#*" $line]} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { error "$path:$number: column line is not $columns" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} { error "$path:$number: garbled row" }
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} { error "$path:$number: garbled row, '$field' is no number" }
        }
        lassign $fields device w l samples seed vdd sigma_vt sigma_beta a_vt a_beta
        lappend rows [dict create device $device w $w l $l samples $samples seed $seed vdd $vdd \
            sigma_vt $sigma_vt sigma_beta $sigma_beta a_vt $a_vt a_beta $a_beta]
    }
    if {[llength $rows] == 0} { error "$path: no rows" }
    return $rows
}

# Predicted sigma of one finger of DEVICE, W by L: {mV %}
proc brelo::mismatch::predict {rows device w l} {
    set coefficients [brelo::mismatch::coefficients $rows]
    if {![dict exists $coefficients $device]} { error "no mismatch fit of $device" }
    set root [expr {sqrt($w * $l)}]
    return [list [expr {[dict get $coefficients $device a_vt] / $root}] [expr {[dict get $coefficients $device a_beta] / $root}]]
}
