# ============================================================================
# areas.tcl    junction areas of schematic fingers against extraction
# ============================================================================

namespace eval areas {}

# Device lines of a netlist as {model w l {net area perimeter} {net ...}}
proc areas::devices {path} {
    if {![file readable $path]} { error "$path: no such netlist" }
    set file [open $path]
    set text [read $file]
    close $file
    set found {}
    set number {^-?[0-9.]+(e[-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match -nocase {.subckt*} $line]
                || [string match -nocase {.ends*} $line] || [regexp -nocase {^[rc]} $line]} {
            continue
        }
        if {![regexp -nocase {^x} $line]} { error "$path: unread line '$line'" }
        set words [regexp -all -inline {\S+} $line]
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] != 5} { error "$path: device line '$line' has [llength $nodes] nodes and model" }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key] || ![regexp $number [dict get $params $key]]} {
                error "$path: device line '$line' has no number for $key"
            }
        }
        lassign $nodes drain gate source body model
        lappend found [list $model [dict get $params w] [dict get $params l] \
            [list $drain [dict get $params ad] [dict get $params pd]] \
            [list $source [dict get $params as] [dict get $params ps]]]
    }
    if {[llength $found] == 0} { error "$path: no devices" }
    return $found
}

# Extracted net pieces carry a suffix after a double underscore
proc areas::net {name} {
    return [lindex [split [string map {__ \x01} $name] \x01] 0]
}

# Signatures of the fingers, nets known to both sides by name and others
# as '?'. Fingers with both diffusions on vss are shorted dummies, which
# LVS drops, and are left out.
proc areas::signatures {devices known} {
    set found {}
    foreach device $devices {
        lassign $device model w l drain source
        set terms {}
        foreach term [list $drain $source] {
            lassign $term net area perimeter
            set net [areas::net $net]
            if {$net ni $known} { set net ? }
            lappend terms [format "%s %.4f %.4f" $net $area $perimeter]
        }
        if {[lindex $terms 0 0] eq "vss" && [lindex $terms 1 0] eq "vss"} { continue }
        lappend found [format "%s w=%.4f l=%.4f | %s" $model $w $l [join [lsort $terms] " | "]]
    }
    return [lsort $found]
}

# Differences between the two netlists, empty when every finger agrees
proc areas::compare {schematic extracted} {
    set ours   [areas::devices $schematic]
    set theirs [areas::devices $extracted]
    set names  [dict create]
    foreach device $ours {
        foreach term [lrange $device 3 4] { dict set names [areas::net [lindex $term 0]] 1 }
    }
    set known {}
    foreach device $theirs {
        foreach term [lrange $device 3 4] {
            set net [areas::net [lindex $term 0]]
            if {[dict exists $names $net]} { lappend known $net }
        }
    }
    set known [lsort -unique $known]
    set counts [dict create]
    foreach signature [areas::signatures $ours $known]   { dict incr counts $signature 1 }
    foreach signature [areas::signatures $theirs $known] { dict incr counts $signature -1 }
    set differences {}
    dict for {signature count} $counts {
        if {$count > 0} { lappend differences "schematic only ($count): $signature" }
        if {$count < 0} { lappend differences "layout only ([expr {-$count}]): $signature" }
    }
    return $differences
}
