# ============================================================================
# predict_post.tcl    predicted against simulated frequency, row 6
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib brelo text.tcl]

namespace eval predict {
    variable codes   {0 16 32 48 63}
    variable columns {corner vdd code f_mhz idd_ua}
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# TEXT as a finite decimal number. Tcl's own test also takes hex, nan,
# inf and blanks around the digits, none of which brelo or ngspice print.
proc predict::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return 0 }
    return [expr {abs(double($text)) < Inf}]
}

# ----------------------------------------------------------------------------
# Prediction table
# ----------------------------------------------------------------------------

# Rows of the table at PATH, a dict from corner and code to the row's
# vdd, f_mhz and idd_ua
proc predict::table {path} {
    variable columns
    set rows   [dict create]
    set header 0
    set number 0
    foreach line [split [string trimright [brelo::text $path "prediction table"] \n] \n] {
        incr number
        if {[string match "#*" $line]} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { error "$path:$number: column line is not '[join $columns { }]'" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields corner vdd code f_mhz idd_ua
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} { error "$path:$number: corner reads '$corner'" }
        if {![regexp {^(0|[1-9][0-9]?)$} $code] || $code > 63} { error "$path:$number: code reads '$code'" }
        foreach name {vdd f_mhz idd_ua} {
            if {![predict::number [set $name]]} { error "$path:$number: $name reads '[set $name]'" }
        }
        if {$vdd <= 0 || $f_mhz <= 0} { error "$path:$number: vdd and f_mhz must be positive" }
        if {[dict exists $rows $corner $code]} { error "$path:$number: corner $corner, code $code given twice" }
        dict set rows $corner $code [dict create vdd $vdd f_mhz $f_mhz idd_ua $idd_ua]
    }
    if {!$header} { error "$path: no column line" }
    return $rows
}

# ----------------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------------

# Simulated frequency in MHz of each code of the deck, from its log at
# PATH. A stopped ring prints 0, which misses the row.
proc predict::simulated {path} {
    variable codes
    set found [dict create]
    foreach line [split [brelo::text $path "run log"] \n] {
        if {[regexp {^f_code([0-9]+)_mhz = (.*)$} $line -> code value]} {
            if {[dict exists $found $code]} { error "$path: f_code${code}_mhz printed twice" }
            dict set found $code [string trim $value]
        }
    }
    set frequencies [dict create]
    foreach code $codes {
        if {![dict exists $found $code]} { error "$path: f_code${code}_mhz was not printed" }
        set value [dict get $found $code]
        if {![predict::number $value] || $value < 0} { error "$path: f_code${code}_mhz reads '$value'" }
        if {$value == 0} { error "ring stopped at code $code" }
        dict set frequencies $code $value
    }
    return $frequencies
}

# ----------------------------------------------------------------------------
# Frequency error
# ----------------------------------------------------------------------------

# Error in percent of the prediction at each code, 100 (f_pred - f_sim) /
# f_sim. The corner's rows must be predicted at the run's supply.
proc predict::errors {rows frequencies corner vdd path} {
    variable codes
    if {![dict exists $rows $corner]} { error "$path: no rows at corner $corner" }
    set errors [dict create]
    foreach code $codes {
        if {![dict exists $rows $corner $code]} { error "$path: no row at corner $corner, code $code" }
        set row [dict get $rows $corner $code]
        if {abs([dict get $row vdd] - $vdd) > 1e-6} {
            error "$path: corner $corner is predicted at [dict get $row vdd] V, the run is at $vdd V"
        }
        set simulated [dict get $frequencies $code]
        dict set errors $code [expr {100.0 * ([dict get $row f_mhz] - $simulated) / $simulated}]
    }
    return $errors
}

# Run settings from the sign-off's environment
proc predict::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# The table is that of brelo size ro unless one is named, as the tests do.
# Every check comes before the first figure, so a failed run prints none.

proc predict::main {arguments} {
    global root
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/predict_post.tcl \[TABLE\]"
        return 2
    }
    set path [lindex [concat $arguments [list [file join $root build pill_uplink predict.tsv]]] 0]
    set status [catch {
        set corner [predict::setting SIGNOFF_CORNER]
        set vdd    [predict::setting SIGNOFF_VDD]
        set log    [file join [predict::setting SIGNOFF_DIR] run.log]
        if {![predict::number $vdd]} { error "SIGNOFF_VDD reads '$vdd'" }
        set errors [predict::errors [predict::table $path] [predict::simulated $log] $corner $vdd $path]
    } message]
    if {$status} {
        puts stderr "predict_post: [lindex [split $message \n] 0]"
        return 1
    }
    dict for {code error} $errors { puts [format "freq_error_pct = %.6g" $error] }
    return 0
}

exit [predict::main $argv]
