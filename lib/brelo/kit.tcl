# ============================================================================
# kit.tcl    the kit's model library, devices and diffusion rule
# ============================================================================

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval brelo::kit {
    variable devices [dict create]
}

# ----------------------------------------------------------------------------
# Model library
# ----------------------------------------------------------------------------

proc brelo::kit::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} { error "$path: no such model library" }
    return $path
}


# Lines of the section NAME of the library, between .lib and .endl
proc brelo::kit::section {library name} {
    set text [brelo::text $library "model library"]
    if {![regexp -line -indices "^\\.lib $name\[ \t\]*\$" $text found]} { error "$library: no section $name" }
    set body [string range $text [lindex $found 1]+1 end]
    set end [string first "\n.endl" $body]
    if {$end < 0} { error "$library: section $name has no .endl" }
    return [split [string range $body 0 $end] \n]
}

# Files that the section NAME of the library includes directly
proc brelo::kit::includes {library name} {
    set files {}
    foreach line [brelo::kit::section $library $name] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend files [file join [file dirname $library] $file]
        }
    }
    return $files
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device is the kit's subcircuit sky130_fd_pr__NAME in the files of the
# typical section. Its polarity, its least and greatest width and length and
# the widths where one bin meets the next come from the bins of the model
# that the subcircuit instantiates, in um.

proc brelo::kit::device {name} {
    variable devices
    if {[dict exists $devices $name]} { return [dict get $devices $name] }
    if {![regexp {^[a-z0-9_]+$} $name]} { return -code error -errorcode {BRELO KIT DEVICE} "no device '$name' in the kit" }
    set subckt sky130_fd_pr__$name
    foreach path [brelo::kit::includes [brelo::kit::library] tt] {
        set text [brelo::text $path "file that section tt includes"]
        if {![regexp -indices -line "^\\.subckt\\s+$subckt\\s" $text found]} continue
        set start [lindex $found 0]
        set end [string first "\n.ends" $text $start]
        set body [string range $text $start $end]
        if {![regexp -line "^M$subckt\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $body -> model]} {
            error "$path: $subckt instantiates no model"
        }
        set device [brelo::kit::bins $path $text $model]
        dict set device name $name
        dict set device subckt $subckt
        dict set devices $name $device
        return $device
    }
    return -code error -errorcode {BRELO KIT DEVICE} "no device '$name' in the kit"
}

proc brelo::kit::bins {path text model} {
    set found 0
    set polarity ""
    foreach {match bin type} [regexp -all -inline -line "^\\.model\\s+$model\\.(\\d+)\\s+(nmos|pmos)" $text] {
        incr found
        set polarity [string index $type 0]
    }
    if {$found == 0} { error "$path: no bins of model $model" }
    set cards [brelo::kit::cards $text $model]
    foreach key {lmin lmax wmin wmax} {
        set values [regexp -all -inline "\\m$key\\s*=\\s*(\\S+)" $cards]
        set list {}
        foreach {match value} $values { lappend list [expr {round($value * 1e10) / 1e4}] }
        if {[llength $list] != $found} { error "$path: model $model has $found bins and [llength $list] values of $key" }
        set bound($key) [lsort -real $list]
    }
    return [dict create model $model polarity $polarity bins $found \
        lmin [lindex $bound(lmin) 0] lmax [lindex $bound(lmax) end] \
        wmin [lindex $bound(wmin) 0] wmax [lindex $bound(wmax) end] \
        width_edges [lsort -real -unique [concat $bound(wmin) $bound(wmax)]]]
}

# Lines of every bin of MODEL
proc brelo::kit::cards {text model} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match .model* $line]} {
            set inside [regexp "^\\.model\\s+$model\\.\\d+\\s" $line]
        } elseif {![string match +* $line] && ![string match \\** $line] && [string trim $line] ne ""} {
            set inside 0
        }
        if {$inside} { lappend lines $line }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Shared diffusion
# ----------------------------------------------------------------------------
# A diffusion column between two gates of one row is one contact column,
# 0.29 um, and a gate under 0.19 um is spaced as if it were 0.19 um long.
# A finger inside a row holds half of the column on each side.

proc brelo::kit::inner_column {l} {
    return [expr {max($l, 0.19) + 0.29 - $l}]
}

# Drain and source area and perimeter of one finger of width W inside a row
proc brelo::kit::inner_finger {w l} {
    set column [brelo::kit::inner_column $l]
    set area [expr {$column * $w / 2}]
    set perimeter [expr {$column + $w}]
    return [list $area $area $perimeter $perimeter]
}
