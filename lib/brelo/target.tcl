# ============================================================================
# target.tcl    reads and checks the targets in targets/
# ============================================================================

namespace eval brelo::target {
    variable processes {tt ss ff sf fs}

    # Key, kind and, for a table, its own keys
    variable schema {
        name        word
        carrier_mhz positive
        band_mhz    pair
        vdd         positive
        vdd_range   pair
        corners     corners
        loop        {table {l_nh positive rs_ohm positive cp_ff positive}}
        idac        {table {bits bits}}
        budget      {table {supply_ua positive area_um2 positive ring_um2 positive idac_um2 positive straps_um2 positive}}
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc brelo::target::folder {} {
    return [file join $::brelo::root targets]
}

proc brelo::target::names {} {
    return [lsort [lmap path [glob -nocomplain -directory [brelo::target::folder] *.tcl] {file rootname [file tail $path]}]]
}

proc brelo::target::load {name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "no target '$name'" }
    set path [file join [brelo::target::folder] $name.tcl]
    if {![file readable $path]} { error "no target '$name' in [brelo::target::folder]" }
    return [brelo::target::parse $path]
}

# The dict that the file at PATH returns, in a safe interpreter, checked
# key by key. Every error names the file and the key.
proc brelo::target::parse {path} {
    variable schema
    set text [brelo::text $path "target file"]
    set interp [interp create -safe]
    set status [catch {$interp eval $text} target]
    interp delete $interp
    if {$status} { error "$path: does not evaluate: [lindex [split $target \n] 0]" }
    if {[catch {dict size $target}]} { error "$path: returns no dict" }
    dict for {key value} $target {
        if {![dict exists $schema $key]} { error "$path: unknown key $key" }
    }
    dict for {key kind} $schema {
        if {![dict exists $target $key]} { error "$path: no key $key" }
        brelo::target::check $path $key $kind [dict get $target $key]
    }
    brelo::target::relations $path $target
    if {[dict get $target name] ne [file rootname [file tail $path]]} {
        error "$path: name '[dict get $target name]' is not the file's name"
    }
    return $target
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

proc brelo::target::check {path key kind value} {
    switch -- [lindex $kind 0] {
        word {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} { error "$path: $key '$value' is no name" }
        }
        positive {
            if {![string is double -strict $value] || $value <= 0} { error "$path: $key '$value' is no positive number" }
        }
        pair {
            if {[catch {llength $value} count] || $count != 2} { error "$path: $key '$value' is no pair of numbers" }
            foreach number $value {
                if {![string is double -strict $number]} { error "$path: $key '$value' is no pair of numbers" }
            }
            if {[lindex $value 0] >= [lindex $value 1]} { error "$path: $key '$value' does not rise" }
        }
        bits {
            if {![string is integer -strict $value] || $value < 1 || $value > 10} { error "$path: $key '$value' is no word width from 1 to 10" }
        }
        table {
            if {[catch {dict size $value}]} { error "$path: $key is no dict" }
            set keys [lindex $kind 1]
            dict for {inner -} $value {
                if {![dict exists $keys $inner]} { error "$path: unknown key $key.$inner" }
            }
            dict for {inner innerkind} $keys {
                if {![dict exists $value $inner]} { error "$path: no key $key.$inner" }
                brelo::target::check $path $key.$inner $innerkind [dict get $value $inner]
            }
        }
        corners {
            if {[catch {dict size $value} count]} { error "$path: $key is no dict" }
            if {$count == 0} { error "$path: $key holds no corner" }
            dict for {name corner} $value {
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "$path: $key has the corner name '$name'" }
                brelo::target::corner $path $key.$name $corner
            }
        }
    }
}

proc brelo::target::corner {path key corner} {
    variable processes
    if {[catch {dict size $corner}]} { error "$path: $key is no dict" }
    dict for {inner -} $corner {
        if {$inner ni {process vdd temp res cap}} { error "$path: unknown key $key.$inner" }
    }
    foreach inner {process vdd temp} {
        if {![dict exists $corner $inner]} { error "$path: no key $key.$inner" }
    }
    if {[dict get $corner process] ni $processes} { error "$path: $key.process '[dict get $corner process]' is none of $processes" }
    brelo::target::check $path $key.vdd positive [dict get $corner vdd]
    set temp [dict get $corner temp]
    if {![string is double -strict $temp] || $temp < -40 || $temp > 125} { error "$path: $key.temp '$temp' is no temperature from -40 to 125 C" }
    foreach inner {res cap} {
        if {[dict exists $corner $inner] && [dict get $corner $inner] ni {typ low high}} {
            error "$path: $key.$inner '[dict get $corner $inner]' is none of typ low high"
        }
    }
    if {[dict exists $corner res] != [dict exists $corner cap]} { error "$path: $key sets one of res and cap alone" }
}

# Values that must agree with each other
proc brelo::target::relations {path target} {
    lassign [dict get $target band_mhz] low high
    set carrier [dict get $target carrier_mhz]
    if {$carrier <= $low || $carrier >= $high} { error "$path: carrier_mhz $carrier lies outside band_mhz" }
    lassign [dict get $target vdd_range] low high
    set vdd [dict get $target vdd]
    if {$vdd < $low || $vdd > $high} { error "$path: vdd $vdd lies outside vdd_range" }
    dict for {name corner} [dict get $target corners] {
        set supply [dict get $corner vdd]
        if {$supply < $low || $supply > $high} { error "$path: corners.$name.vdd $supply lies outside vdd_range" }
    }
    set budget [dict get $target budget]
    set parts [expr {[dict get $budget ring_um2] + [dict get $budget idac_um2] + [dict get $budget straps_um2]}]
    if {$parts > [dict get $budget area_um2]} { error "$path: budget ring_um2, idac_um2 and straps_um2 add up to more than area_um2" }
}

# ----------------------------------------------------------------------------
# Corners of several targets
# ----------------------------------------------------------------------------

# Every corner of the targets NAMES, as name -> {process temp vdd}. One
# name may stand in two targets only for the same process and temperature.
proc brelo::target::corners {names} {
    set corners [dict create]
    foreach name $names {
        dict for {corner entry} [dict get [brelo::target::load $name] corners] {
            set process [dict get $entry process]
            set temp [dict get $entry temp]
            if {[dict exists $corners $corner]} {
                set other [dict get $corners $corner]
                if {[dict get $other process] ne $process || [dict get $other temp] != $temp} {
                    error "corner $corner is [dict get $other process] at [dict get $other temp] C in one target and $process at $temp C in $name"
                }
                continue
            }
            dict set corners $corner [dict create process $process temp $temp vdd [dict get $entry vdd]]
        }
    }
    return $corners
}
