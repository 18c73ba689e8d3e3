# ============================================================================
# table.tcl    device tables: writer, reader and interpolation
# ============================================================================

namespace eval brelo::table {
    variable columns {vdd w l vgs vds id cgg cdd}
    variable units   {V um um V V A F F}
    variable keys    {device subckt corner process temp}
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
# HEADER holds the keys and may hold notes, and ROWS one number a column.
# The last line counts the rows, so a file cut short does not read.

proc brelo::table::write {path header rows} {
    variable columns
    variable units
    variable keys
    set lines [list "# brelo char table, written by brelo char; do not edit"]
    foreach key $keys {
        if {![dict exists $header $key]} { error "table $path: no $key" }
        lappend lines "# $key [dict get $header $key]"
    }
    if {[dict exists $header notes]} {
        foreach note [dict get $header notes] { lappend lines "# note $note" }
    }
    lappend lines "# units [join $units \t]" [join $columns \t]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} { error "table $path: row '$row' has [llength $row] values" }
        lassign $row vdd w l vgs vds id cgg cdd
        lappend lines [format "%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6e\t%.6e\t%.6e" $vdd $w $l $vgs $vds $id $cgg $cdd]
    }
    lappend lines "# end [llength $rows] rows"
    brelo::save $path $lines
}

# Lines of the file at PATH ahead of its end line. The end line must be
# the last line and count the rows, every line but comments and the column
# line.
proc brelo::table::lines {path what} {
    set lines [split [string trimright [brelo::text $path $what] \n] \n]
    if {![regexp {^# end (\d+) rows$} [lindex $lines end] -> count]} { error "$path: no end line, the table is cut short" }
    set lines [lrange $lines 0 end-1]
    set rows [expr {max([llength [lsearch -all -not -glob $lines "#*"]] - 1, 0)}]
    if {$count != $rows} { error "$path: end line counts $count rows, the file holds $rows" }
    return $lines
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
# The result holds the header keys, notes, and under blocks one entry a
# supply, width and length: its gate and drain voltages and, for each of
# id, cgg and cdd, the values with the drain voltage running fastest.

proc brelo::table::read {path} {
    variable columns
    variable units
    variable keys
    set table [dict create notes {} blocks [dict create]]
    set count 0
    set header 0
    set number 0
    set united 0
    foreach line [brelo::table::lines $path table] {
        incr number
        if {[regexp {^# (\S+) ?(.*)$} $line -> key value]} {
            if {$key eq "note"} {
                dict lappend table notes $value
            } elseif {$key in $keys} {
                if {[dict exists $table $key]} { error "$path:$number: header key $key given twice" }
                dict set table $key $value
            } elseif {$key eq "units"} {
                if {[split $value \t] ne $units} { error "$path:$number: units are not $units" }
                set united 1
            } elseif {$key ne "brelo"} {
                error "$path:$number: unknown header key $key"
            }
            continue
        }
        if {!$header} {
            if {[split $line \t] ne $columns} { error "$path:$number: column line is not $columns" }
            set header 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} { error "$path:$number: garbled row" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: garbled row, '$field' is no number" }
        }
        lassign $fields vdd w l vgs vds id cgg cdd
        set block [list $vdd $w $l]
        dict lappend gates $block $vgs
        dict lappend drains $block $vds
        dict lappend values $block $id $cgg $cdd
        incr count
    }
    if {!$header} { error "$path: no column line" }
    if {!$united} { error "$path: no units line" }
    foreach key $keys {
        if {![dict exists $table $key]} { error "$path: no $key in the header" }
    }
    if {$count == 0} { error "$path: no rows" }
    dict for {block list} $gates {
        dict set table blocks $block [brelo::table::grid $path $block $list [dict get $drains $block] [dict get $values $block]]
    }
    return $table
}

# One block as a full grid: gate voltage outer, drain voltage inner
proc brelo::table::grid {path block gates drains values} {
    set vgs [lsort -real -unique $gates]
    set vds [lsort -real -unique $drains]
    set size [expr {[llength $vgs] * [llength $vds]}]
    if {[llength $gates] != $size || [llength $vgs] < 2 || [llength $vds] < 2} {
        error "$path: block $block is no full grid of gate and drain voltages"
    }
    set k 0
    foreach gate $vgs {
        foreach drain $vds {
            if {[lindex $gates $k] != $gate || [lindex $drains $k] != $drain} {
                error "$path: block $block is out of order at row [expr {$k + 1}]"
            }
            incr k
        }
    }
    set id {} ; set cgg {} ; set cdd {}
    foreach {a b c} $values { lappend id $a ; lappend cgg $b ; lappend cdd $c }
    return [dict create vgs $vgs vds $vds id $id cgg $cgg cdd $cdd]
}

# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

proc brelo::table::axis {table index} {
    return [lsort -real -unique [lmap block [dict keys [dict get $table blocks]] {lindex $block $index}]]
}

proc brelo::table::supplies {table} { return [brelo::table::axis $table 0] }
proc brelo::table::widths   {table} { return [brelo::table::axis $table 1] }
proc brelo::table::lengths  {table} { return [brelo::table::axis $table 2] }

# The charted value of AXIS nearest VALUE, within 1 ppm, or an error
proc brelo::table::charted {table axis index value} {
    foreach point [brelo::table::axis $table $index] {
        if {abs($point - $value) <= 1e-6 * max(abs($value), 1e-3)} { return $point }
    }
    error "[dict get $table device] at [dict get $table corner]: no $axis $value in the table"
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# QUANTITY is id, cgg or cdd. Supply and length must be charted. A width
# between two charted widths interpolates the value per um linearly in
# 1 / W, since the kit's width terms go as 1 / W. Gate and drain voltages
# interpolate on the grid; a current positive at both gate voltages
# interpolates in its logarithm along the gate, which holds below
# threshold.

proc brelo::table::value {table quantity vdd w l vgs vds} {
    if {$quantity ni {id cgg cdd}} { error "no quantity $quantity in a table" }
    set vdd [brelo::table::charted $table supply 0 $vdd]
    set l [brelo::table::charted $table length 2 $l]
    set widths {}
    foreach width [brelo::table::widths $table] {
        if {[dict exists $table blocks [list $vdd $width $l]]} { lappend widths $width }
    }
    set below {}
    set above {}
    foreach width $widths {
        if {abs($width - $w) <= 1e-6 * $w} { return [brelo::table::bias $table [list $vdd $width $l] $quantity $vgs $vds] }
        if {$width < $w} { set below $width }
        if {$width > $w && $above eq ""} { set above $width }
    }
    if {$below eq "" || $above eq ""} {
        error "[dict get $table device] at [dict get $table corner]: width $w lies outside the charted [lindex $widths 0] to [lindex $widths end] um"
    }
    set low  [expr {[brelo::table::bias $table [list $vdd $below $l] $quantity $vgs $vds] / $below}]
    set high [expr {[brelo::table::bias $table [list $vdd $above $l] $quantity $vgs $vds] / $above}]
    set t [expr {(1.0 / $w - 1.0 / $below) / (1.0 / $above - 1.0 / $below)}]
    return [expr {$w * ($low + $t * ($high - $low))}]
}

proc brelo::table::bias {table block quantity vgs vds} {
    set grid [dict get $table blocks $block]
    set gates [dict get $grid vgs]
    set drains [dict get $grid vds]
    set values [dict get $grid $quantity]
    lassign [brelo::table::bracket $gates $vgs gate] i along_gate
    lassign [brelo::table::bracket $drains $vds drain] j along_drain
    set width [llength $drains]
    set k [expr {$i * $width + $j}]
    set lower [expr {[lindex $values $k] + $along_drain * ([lindex $values $k+1] - [lindex $values $k])}]
    set k [expr {$k + $width}]
    set upper [expr {[lindex $values $k] + $along_drain * ([lindex $values $k+1] - [lindex $values $k])}]
    if {$quantity eq "id" && $lower > 0 && $upper > 0} {
        return [expr {exp(log($lower) + $along_gate * (log($upper) - log($lower)))}]
    }
    return [expr {$lower + $along_gate * ($upper - $lower)}]
}

# Index of the grid interval that holds X and the fraction along it
proc brelo::table::bracket {points x what} {
    set first [lindex $points 0]
    set last [lindex $points end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} { error "$what voltage $x lies outside the charted $first to $last V" }
    set n [llength $points]
    for {set i 0} {$i < $n - 2 && $x > [lindex $points $i+1]} {incr i} {}
    set t [expr {($x - [lindex $points $i]) / ([lindex $points $i+1] - [lindex $points $i])}]
    return [list $i [expr {min(max($t, 0.0), 1.0)}]]
}
