# ============================================================================
# char.tcl    brelo char: device tables and the Pelgrom fit
# ============================================================================

namespace eval brelo::char {
    # Finger widths, to 5 um, at most 1.5 times apart
    variable widest   5
    variable ratio    1.5
    variable least    5

    # Lengths the sizer needs beyond the least one, in um: the starving
    # tails and their diode, and the IDAC units
    variable lengths {
        pfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2}
        nfet_01v8_lvt {4 8 12 16}
        nfet_03v3_nvt {4 8 12 16}
    }

    # Bias step in mV, and the frequency of the capacitance runs, far
    # below any charge time constant of a finger
    variable coarsest  50
    variable finest    25
    variable frequency 1e6
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
# All options, devices and targets are checked before a file is written.

proc brelo::char::plan {options} {
    set plan [dict create]

    set targets [dict get $options target]
    if {$targets eq ""} { set targets [brelo::target::names] }
    if {[llength $targets] == 0} { error "no target in [brelo::target::folder]" }
    foreach name $targets {
        if {$name ni [brelo::target::names]} { brelo::usage "char: no target '$name'" }
    }
    set corners [brelo::target::corners $targets]

    set devices {}
    foreach name [dict get $options dev] {
        if {[catch {brelo::kit::device $name} device info]} {
            if {[dict get $info -errorcode] eq {BRELO KIT DEVICE}} { brelo::usage "char: $device" }
            return -options $info $device
        }
        if {$name in [dict keys $devices]} { brelo::usage "char: device $name given twice" }
        dict set devices $name [brelo::char::geometry $device]
    }
    if {[dict size $devices] == 0} { brelo::usage "char: no device" }
    dict set plan devices $devices

    set supplies [dict get $options vdd]
    if {$supplies eq ""} { set supplies [brelo::char::supplies $targets] }
    dict set plan supplies [brelo::char::numbers vdd $supplies 0.5 1.95]
    dict set plan step [brelo::char::step [dict get $plan supplies]]

    set temps [dict get $options temp]
    if {$temps ne ""} { set temps [brelo::char::numbers temp $temps -40 125] }
    dict set plan runs [brelo::char::runs $corners $temps]

    set cores [dict get $options cores]
    if {$cores eq ""} { set cores [brelo::ngspice::cores] }
    if {![regexp {^[0-9]+$} $cores] || $cores < 1} { brelo::usage "char: -cores '$cores' is no count from 1" }
    dict set plan cores $cores

    set seed [dict get $options seed]
    if {![regexp {^[0-9]+$} $seed] || $seed < 1} { brelo::usage "char: -seed '$seed' is no whole number from 1" }
    dict set plan seed $seed

    # Mismatch samples at the first target's nominal supply
    dict set plan mismatch_vdd [dict get [brelo::target::load [lindex $targets 0]] vdd]

    set out [dict get $options out]
    if {$out eq ""} { brelo::usage "char: -out is empty" }
    set out [file normalize [file join $::brelo::root $out]]
    brelo::char::owned $out
    dict set plan out $out
    return $plan
}

# A run empties its output folder, which must therefore be empty or carry
# the mark that char writes first
proc brelo::char::owned {out} {
    if {![file exists $out]} return
    if {![file isdirectory $out]} { brelo::usage "char: -out $out is no folder" }
    if {[file exists [file join $out .brelo-char]]} return
    set entries [brelo::char::entries $out]
    if {[llength $entries] > 0} {
        brelo::usage "char: -out $out holds [file tail [lindex [lsort $entries] 0]] and no mark of an earlier char run"
    }
}

# Entries of FOLDER, hidden ones included
proc brelo::char::entries {folder} {
    set entries [glob -nocomplain -directory $folder *]
    foreach entry [glob -nocomplain -directory $folder -types hidden *] {
        if {[file tail $entry] ni {. ..}} { lappend entries $entry }
    }
    return $entries
}

proc brelo::char::numbers {option values least greatest} {
    if {[catch {llength $values}] || [llength $values] == 0} { brelo::usage "char: -$option is no list of numbers" }
    set numbers {}
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value < $least || $value > $greatest} {
            brelo::usage "char: -$option '$value' is no number from $least to $greatest"
        }
        if {[lsearch -real $numbers $value] >= 0} { brelo::usage "char: -$option $value given twice" }
        lappend numbers $value
    }
    return [lsort -real $numbers]
}

# Corner supplies and supply range ends
proc brelo::char::supplies {targets} {
    set supplies {}
    foreach name $targets {
        set target [brelo::target::load $name]
        set values [dict get $target vdd_range]
        dict for {corner entry} [dict get $target corners] { lappend values [dict get $entry vdd] }
        foreach value $values {
            if {[lsearch -real $supplies $value] < 0} { lappend supplies $value }
        }
    }
    return $supplies
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# A table takes the names of the targets' corners of its process and
# temperature, so ss at 0 C is ss_cold. A pair that no target names is
# PROCESS_TEMPc, with m for a minus sign and p for a decimal point.

proc brelo::char::corner_names {corners process temp} {
    set names {}
    dict for {name entry} $corners {
        if {[dict get $entry process] eq $process && [dict get $entry temp] == $temp} { lappend names $name }
    }
    if {[llength $names] > 0} { return $names }
    set text [string map {- m . p} [expr {$temp == round($temp) ? int(round($temp)) : $temp}]]
    return [list ${process}_${text}c]
}

# Runs as process -> list of {temp names}. Corners of one process and
# temperature share a sweep.
proc brelo::char::runs {corners temps} {
    set pairs [dict create]
    dict for {name entry} $corners {
        set process [dict get $entry process]
        foreach temp [expr {$temps eq "" ? [list [dict get $entry temp]] : $temps}] {
            if {![dict exists $pairs $process]} { dict set pairs $process {} }
            if {[lsearch -real [dict get $pairs $process] $temp] < 0} { dict lappend pairs $process $temp }
        }
    }
    set runs [dict create]
    set owners [dict create]
    dict for {process list} $pairs {
        foreach temp $list {
            set names [brelo::char::corner_names $corners $process $temp]
            foreach name $names {
                if {[dict exists $owners $name]} {
                    brelo::usage "char: corner name $name stands for [dict get $owners $name] and for $process at $temp C"
                }
                dict set owners $name "$process at $temp C"
            }
            dict lappend runs $process [list $temp $names]
        }
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
# The model's slope in W breaks where one of the kit's bins meets the next,
# so those widths are on the axis and interpolation never crosses them.

proc brelo::char::geometry {device} {
    variable lengths
    set name [dict get $device name]
    set lmin [dict get $device lmin]
    set lmax [expr {floor([dict get $device lmax] * 100 + 1e-6) / 100}]
    set chart [list $lmin]
    set notes {}
    set short {}
    set clipped {}
    if {[dict exists $lengths $name]} {
        foreach l [dict get $lengths $name] {
            if {$l < $lmin} {
                lappend short $l
                continue
            }
            if {$l > $lmax} {
                lappend clipped $l
                set l $lmax
            }
            if {[lsearch -real $chart $l] < 0} { lappend chart $l }
        }
    }
    if {[llength $short] > 0} {
        lappend notes "lengths [join $short { }] um lie below the kit's least length and are not charted"
    }
    if {[llength $clipped] > 0} {
        lappend notes "lengths [join $clipped { }] um lie past the kit's longest bin and are charted at [brelo::char::number $lmax] um"
    }
    return [dict replace $device widths [brelo::char::widths $device] lengths [lsort -real $chart] notes $notes]
}

proc brelo::char::widths {device} {
    variable widest
    variable ratio
    variable least
    set wmin [dict get $device wmin]
    if {$wmin >= $widest} { error "[dict get $device name]: the kit's least width $wmin um leaves no axis to $widest um" }
    set edges [list $wmin]
    foreach edge [dict get $device width_edges] {
        if {$edge > $wmin && $edge < $widest} { lappend edges $edge }
    }
    lappend edges $widest
    set axis [list $wmin]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set steps [expr {max(int(ceil(log($high / $low) / log($ratio) - 1e-9)), 1)}]
        for {set k 1} {$k < $steps} {incr k} {
            lappend axis [expr {round(100 * $low * ($high / $low) ** (double($k) / $steps)) / 100.0}]
        }
        lappend axis $high
    }

    # A short axis is filled in evenly in log W
    while {[llength $axis] < $least} {
        set axis [lsort -real -unique [concat $axis [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            expr {round(100 * sqrt($low * $high)) / 100.0}
        }]]]
    }
    return [lmap w $axis {brelo::char::number $w}]
}

proc brelo::char::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# ----------------------------------------------------------------------------
# Bias grid
# ----------------------------------------------------------------------------
# One grid serves every supply. A step under 25 mV would give too many AC
# points to run, and is refused.

proc brelo::char::step {supplies} {
    variable coarsest
    variable finest
    set common 0
    foreach vdd $supplies {
        set millivolts [expr {round($vdd * 1000)}]
        if {abs($millivolts - $vdd * 1000) > 1e-6} { brelo::usage "char: -vdd $vdd is no whole number of mV" }
        set common [brelo::char::divisor $common $millivolts]
    }
    for {set step $coarsest} {$common % $step} {incr step -1} {}
    if {$step < $finest} {
        brelo::usage "char: the supplies [join $supplies { }] share no bias step of $finest to $coarsest mV"
    }
    return $step
}

proc brelo::char::divisor {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

proc brelo::char::indices {last} {
    set list {}
    for {set k 0} {$k <= $last} {incr k} { lappend list $k }
    return $list
}

proc brelo::char::grid {plan} {
    set step [dict get $plan step]
    set top [expr {round([lindex [dict get $plan supplies] end] * 1000)}]
    return [lmap k [brelo::char::indices [expr {$top / $step}]] {expr {$k * $step / 1000.0}}]
}

# ----------------------------------------------------------------------------
# Process deck
# ----------------------------------------------------------------------------
# p-channel fingers hang from ground with gate and drain at minus the swept
# voltages. One AC analysis costs more than its share of a larger netlist,
# so each size is one finger and gate and drain are driven in turn.

proc brelo::char::instances {devices} {
    set instances {}
    set k 0
    dict for {name device} $devices {
        foreach l [dict get $device lengths] {
            foreach w [dict get $device widths] {
                incr k
                lappend instances [dict create index $k device $name w $w l $l]
            }
        }
    }
    return $instances
}

proc brelo::char::sweeps {plan process} {
    return [lmap run [dict get [dict get $plan runs] $process] {
        lassign $run temp names
        dict create temp $temp names $names
    }]
}

proc brelo::char::deck {plan process sweeps} {
    variable frequency
    set devices [dict get $plan devices]
    set lines [list "* brelo char: $process, every device, supply and temperature" \
        ".lib [brelo::kit::library] $process" \
        "vg g 0 dc 0 ac 1" "vd d 0 dc 0 ac 0" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"]
    set saved {v(g) v(d)}
    foreach instance [brelo::char::instances $devices] {
        dict with instance {}
        set device [dict get $devices $device]
        set pchannel [expr {[dict get $device polarity] eq "p"}]
        lassign [brelo::kit::inner_finger $w $l] ad as pd ps
        lappend lines "vga$index [expr {$pchannel ? "gp" : "g"}] ga$index 0" "vda$index [expr {$pchannel ? "dp" : "d"}] da$index 0" \
            [format "xa%d da%d ga%d 0 0 %s w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                $index $index $index [dict get $device subckt] $w $l $ad $as $pd $ps]
        lappend saved i(vga$index) i(vda$index)
    }

    # Only the vectors read are kept
    lappend lines ".control" "set filetype=ascii" "set appendwrite" {*}[brelo::ngspice::saves $saved]
    set grid [lmap value [brelo::char::grid $plan] {format %.9g $value}]
    set top [lindex $grid end]
    set step [expr {[dict get $plan step] / 1000.0}]

    # At 0 V on the drain BSIM4 swaps source and drain on the sign of a
    # residue, and the drain charge jumps, so the AC points take 1 mV there
    set drains [lreplace $grid 0 0 0.001]
    set k 0
    foreach sweep $sweeps {
        incr k
        lappend lines "option temp=[dict get $sweep temp]" [format "dc vd 0 %s %.9g vg 0 %s %.9g" $top $step $top $step] \
            "write s$k.dc.raw" "destroy all"
        foreach {driven gate drain} {gate 1 0 drain 0 1} {
            lappend lines "alter @vg\[acmag\] = $gate" "alter @vd\[acmag\] = $drain" \
                "foreach vgs $grid" "alter vg dc = \$vgs" "foreach vds $drains" "alter vd dc = \$vds" \
                "ac lin 1 $frequency $frequency" "write s$k.$driven.raw" "destroy all" "end" "end"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# A driven terminal sits at +1 V of AC on an n-channel finger and -1 V on
# a p-channel one, and the polarity's sign makes every value a magnitude.

proc brelo::char::collect {plan process sweeps folder} {
    variable frequency
    set devices [dict get $plan devices]
    set instances [brelo::char::instances $devices]
    set omega [expr {2 * acos(-1) * $frequency}]
    set grid [brelo::char::grid $plan]
    set points [expr {[llength $grid] ** 2}]
    set k 0
    set tables [dict create]
    foreach sweep $sweeps {
        incr k

        # DC sweep, gate outer
        set dc_file [file join $folder s$k.dc.raw]
        set dc [brelo::ngspice::raw $dc_file]
        if {[llength $dc] != 1} { error "$dc_file: [llength $dc] plots, not one" }
        set dc [lindex $dc 0]
        set gates [brelo::ngspice::vector $dc_file $dc v(g)]
        set drains [brelo::ngspice::vector $dc_file $dc v(d)]
        if {[llength $gates] != $points} { error "$dc_file: [llength $gates] points, not $points" }
        set point 0
        foreach vgs $grid {
            foreach vds $grid {
                if {abs([lindex $gates $point] - $vgs) > 1e-6 || abs([lindex $drains $point] - $vds) > 1e-6} {
                    error "$dc_file: point $point is off the grid at $vgs, $vds V"
                }
                incr point
            }
        }

        # AC points, one plot each in the order of the DC sweep
        array unset capacitance
        foreach {driven ammeter} {gate vga drain vda} {
            set ac_file [file join $folder s$k.$driven.raw]
            set plots [brelo::ngspice::raw $ac_file]
            if {[llength $plots] != $points} { error "$ac_file: [llength $plots] plots, not $points" }
            foreach plot $plots {
                foreach instance $instances {
                    set n [dict get $instance index]
                    set sign [brelo::char::sign $devices $instance]
                    lappend capacitance($driven,$n) \
                        [expr {$sign * [lindex [brelo::ngspice::vector $ac_file $plot i($ammeter$n)] 0 1] / $omega}]
                }
            }
        }

        foreach vdd [dict get $plan supplies] {
            foreach instance $instances {
                set n [dict get $instance index]
                set sign [brelo::char::sign $devices $instance]
                set currents [brelo::ngspice::vector $dc_file $dc i(vda$n)]
                set rows {}
                set point 0
                foreach vgs $grid {
                    foreach vds $grid {
                        if {$vgs <= $vdd + 1e-9 && $vds <= $vdd + 1e-9} {
                            lappend rows [list $vdd [dict get $instance w] [dict get $instance l] $vgs $vds \
                                [expr {$sign * [lindex $currents $point]}] \
                                [lindex $capacitance(gate,$n) $point] [lindex $capacitance(drain,$n) $point]]
                        }
                        incr point
                    }
                }
                foreach corner [dict get $sweep names] {
                    dict lappend tables [list [dict get $instance device] $corner [dict get $sweep temp]] {*}$rows
                }
            }
        }
    }
    return $tables
}

proc brelo::char::sign {devices instance} {
    return [expr {[dict get $devices [dict get $instance device] polarity] eq "p" ? -1 : 1}]
}

# One file a device and corner
proc brelo::char::write {plan process tables} {
    dict for {key rows} $tables {
        lassign $key name corner temp
        set device [dict get [dict get $plan devices] $name]
        set header [dict create device $name subckt [dict get $device subckt] corner $corner process $process temp $temp \
            notes [list {*}[dict get $device notes] "one finger inside a row, shared-diffusion junctions, body at source" \
                "capacitances at 0 V on the drain are taken at 1 mV"]]
        brelo::table::write [file join [dict get $plan out] $name $corner.tsv] $header $rows
    }
    return [dict size $tables]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# Tables of an earlier run with other corners or devices go first.

proc brelo::char {options} {
    set plan [brelo::char::plan $options]
    set out [dict get $plan out]
    file delete -force $out
    file mkdir $out
    close [open [file join $out .brelo-char] w]
    set folders {}
    set work [dict create]
    dict for {process runs} [dict get $plan runs] {
        set sweeps [brelo::char::sweeps $plan $process]
        set folder [file join $out run $process]
        brelo::ngspice::stage $folder [brelo::char::deck $plan $process $sweeps]
        lappend folders $folder
        dict set work $process [list $sweeps $folder]
    }
    set mismatch [file join $out run mismatch]
    set samples [brelo::mismatch::plan [dict get $plan devices]]
    brelo::ngspice::stage $mismatch [brelo::mismatch::deck $samples [dict get $plan seed] [dict get $plan mismatch_vdd]]

    # The mismatch run is the longest, so it starts first
    brelo::ngspice::run [list $mismatch {*}$folders] [dict get $plan cores]

    set count 0
    dict for {process entry} $work {
        lassign $entry sweeps folder
        incr count [brelo::char::write $plan $process [brelo::char::collect $plan $process $sweeps $folder]]
    }
    set fit [brelo::mismatch::collect $samples $mismatch [dict get $plan seed] [dict get $plan mismatch_vdd]]
    brelo::mismatch::write [file join $out mismatch.tsv] $fit

    # Raw files run to hundreds of MB; decks and logs stay
    foreach folder [list $mismatch {*}$folders] {
        file delete {*}[glob -nocomplain -directory $folder *.raw]
    }

    set lines [list "char: $count tables in $out"]
    lappend lines [format "%-16s %12s %14s %8s" device a_vt_mv_um a_beta_pct_um samples]
    dict for {name entry} [brelo::mismatch::coefficients $fit] {
        lappend lines [format "%-16s %12.3f %14.3f %8d" $name [dict get $entry a_vt] [dict get $entry a_beta] [dict get $entry samples]]
    }
    return [join $lines \n]
}
