# ============================================================================
# parasitics.tcl    wiring of the extracted top for back-annotation
# ============================================================================

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval brelo::parasitics {
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}

    # Ring nets and the terminal groups their resistance runs between
    variable routes {
        xring_n1   {diffusion gate}
        xring_n2   {diffusion gate}
        tx         {diffusion port}
        fb         {port      gate}
        xring_tail {}
    }
}

# ----------------------------------------------------------------------------
# Names and values
# ----------------------------------------------------------------------------

# Net of a node: the part of its name before the first double underscore
proc brelo::parasitics::net {node} {
    set end [string first __ $node]
    return [expr {$end < 0 ? $node : [string range $node 0 $end-1]}]
}

# SPICE number with an optional scale. M is milli and meg is mega, as in
# SPICE. A unit after the scale (1pF) is refused, where SPICE would drop
# it, so that a stray letter cannot pass for a scale.
proc brelo::parasitics::value {text} {
    variable scales
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $number $text -> mantissa suffix]} { error "'$text' is no number" }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    # scan, because expr reads a leading 0 as octal
    return [expr {[scan $mantissa %f] * $scale}]
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
# SPICE names are case-insensitive, so every card is read in lower case.
# Comments are dropped and continuation lines joined to their card, which
# keeps the number of its first line.

proc brelo::parasitics::cards {path text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {;.*$|\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} { error "$path:$number: continuation line without a card" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Netlist of the flat subcircuit at PATH: its cell, ports, devices (each a
# dict of terminals d g s b, model, w, l and parameters), resistors {first
# second ohm}, capacitors {first second farad}, and nets, each with the
# nodes of its pieces.
proc brelo::parasitics::read {path} {
    set netlist [dict create path $path cell {} ports {} devices {} resistors {} capacitors {}]
    set state before
    foreach card [brelo::parasitics::cards $path [brelo::text $path netlist]] {
        lassign $card number text
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $text] =]]
        set first [lindex $words 0]
        set at    $path:$number
        if {$first eq ".end"} break

        # Subcircuit cards
        if {$first eq ".subckt"} {
            if {$state ne "before"} { error "$at: second .subckt, the netlist must be flat" }
            if {[llength $words] < 2} { error "$at: .subckt without a name" }
            set ports [lrange $words 2 end]
            if {[string match *=* $ports]} { error "$at: .subckt parameters are not read" }
            dict set netlist cell  [lindex $words 1]
            dict set netlist ports $ports
            set opened $number
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} { error "$at: .ends without .subckt" }
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne [dict get $netlist cell])} {
                error "$at: '$text' does not end [dict get $netlist cell]"
            }
            set state after
            continue
        }
        if {$state ne "inside"} { error "$at: '$text' lies outside the subcircuit" }

        switch -glob -- $first {
            r* - c* {
                set kind [expr {[string index $first 0] eq "r" ? "resistor" : "capacitor"}]
                if {[llength $words] != 4} { error "$at: $kind $first needs two nodes and one value" }
                lassign $words name node other figure
                if {[catch {brelo::parasitics::value $figure} amount]} { error "$at: $kind $name: $amount" }
                if {$kind eq "resistor" && $amount <= 0} { error "$at: resistor $name of $amount ohm" }
                if {$kind eq "capacitor" && $amount < 0} { error "$at: capacitor $name of $amount F" }
                dict lappend netlist ${kind}s [list $node $other $amount]
            }
            x* - m* {
                set nodes {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key figure]} {
                        if {[catch {brelo::parasitics::value $figure} amount]} { error "$at: device $first, $key: $amount" }
                        dict set parameters $key $amount
                    } elseif {[dict size $parameters] > 0} {
                        error "$at: device $first has '$word' among its parameters"
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] != 5} {
                    error "$at: device $first has [expr {max([llength $nodes] - 1, 0)}] terminals and a model, not 4"
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} { error "$at: device $first has no $key" }
                }
                lassign $nodes drain gate source body model
                dict lappend netlist devices [dict create \
                    terminals  [list $drain $gate $source $body] \
                    model      $model \
                    w          [dict get $parameters w] \
                    l          [dict get $parameters l] \
                    parameters $parameters]
            }
            default { error "$at: unknown card '$first'" }
        }
    }
    if {$state eq "before"} { error "$path: no .subckt" }
    if {$state eq "inside"} { error "$path:$opened: .subckt [dict get $netlist cell] has no .ends, the netlist is cut short" }

    # Pieces of every net
    set pieces [dict create]
    set nodes [dict get $netlist ports]
    foreach device [dict get $netlist devices] { lappend nodes {*}[dict get $device terminals] }
    foreach element [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        lappend nodes {*}[lrange $element 0 1]
    }
    foreach node [lsort -unique $nodes] { dict lappend pieces [brelo::parasitics::net $node] $node }
    dict set netlist nets $pieces
    return $netlist
}

# NET in lower case, which must be a net of NETLIST
proc brelo::parasitics::known {netlist net} {
    set net [string tolower $net]
    if {![dict exists $netlist nets $net]} { error "[dict get $netlist path]: no net $net" }
    return $net
}

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------
# A capacitor to another net counts fully for each net. One with both ends
# on the same net is never charged and counts zero.

proc brelo::parasitics::capacitance {netlist net} {
    set net [brelo::parasitics::known $netlist $net]
    set farad 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second amount
        set near [expr {[brelo::parasitics::net $first] eq $net}]
        set far  [expr {[brelo::parasitics::net $second] eq $net}]
        if {$near != $far} { set farad [expr {$farad + $amount}] }
    }
    return [expr {$farad * 1e15}]
}

# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

# Nodes of the terminal group GROUP on NET. A group is diffusion (drains
# and sources), gate or port (the piece named NET), and diffusion or gate
# may name one model after a colon (gate:sky130_fd_pr__pfet_01v8).
proc brelo::parasitics::group {netlist net group} {
    if {![regexp {^([^:]+)(?::(.+))?$} $group -> kind model]} { error "terminal group '$group' is garbled" }
    set nodes {}
    switch -- $kind {
        port {
            if {$model ne ""} { error "terminal group '$group': a port has no model" }
            if {$net in [dict get $netlist nets $net]} { set nodes [list $net] }
        }
        diffusion - gate {
            set roles [expr {$kind eq "gate" ? {1} : {0 2}}]
            foreach device [dict get $netlist devices] {
                if {$model ne "" && [dict get $device model] ne $model} continue
                foreach role $roles {
                    set node [lindex [dict get $device terminals] $role]
                    if {[brelo::parasitics::net $node] eq $net} { lappend nodes $node }
                }
            }
        }
        default { error "unknown terminal group '$group', not diffusion, gate or port" }
    }
    if {[llength $nodes] == 0} { error "[dict get $netlist path]: net $net has no $group node" }
    return [lsort -unique $nodes]
}

# Off-diagonal entry of a row, zero where the row has none
proc brelo::parasitics::entry {row column} {
    return [expr {[dict exists $row $column] ? [dict get $row $column] : 0.0}]
}

# Elimination of every node of a grounded conductance matrix but those of
# KEPT, least connected first to keep the fill small. DIAGONALS (whose
# order breaks ties) and ROWS hold the diagonal and off-diagonal entries of
# each node. The result holds the order, pivots and columns of L of the
# eliminated nodes and the diagonal left on the kept ones. A pivot of 1e-12
# of its node's own diagonal or less means that the node is not connected
# to ground, and fails with the code {BRELO ISOLATED node} for the caller
# to name it.
proc brelo::parasitics::eliminate {diagonals rows kept} {
    array set diagonal $diagonals
    array set links    $rows
    set remaining [dict create]
    foreach node [dict keys $diagonals] {
        if {$node ni $kept} { dict set remaining $node 1 }
    }

    set order  {}
    set pivots [dict create]
    set lower  [dict create]
    while {[dict size $remaining] > 0} {
        set least Inf
        foreach node [dict keys $remaining] {
            if {[dict size $links($node)] < $least} {
                set next  $node
                set least [dict size $links($node)]
            }
        }
        set pivot $diagonal($next)
        if {$pivot <= 1e-12 * [dict get $diagonals $next]} {
            error "node $next is not connected to ground" "" [list BRELO ISOLATED $next]
        }
        set column $links($next)
        dict for {node value} $column { dict unset links($node) $next }
        dict for {node value} $column {
            set factor [expr {$value / $pivot}]
            set diagonal($node) [expr {$diagonal($node) - $factor * $value}]
            dict for {other entry} $column {
                if {$other eq $node} continue
                dict set links($node) $other [expr {[brelo::parasitics::entry $links($node) $other] - $factor * $entry}]
            }
        }
        lappend order $next
        dict set pivots $next $pivot
        dict set lower  $next [dict map {node value} $column { expr {$value / $pivot} }]
        dict unset remaining $next
    }

    set left [dict create]
    foreach node $kept { dict set left $node $diagonal($node) }
    return [dict create order $order pivots $pivots lower $lower diagonal $left]
}

# Resistance in ohm from the nodes of group FROM, tied together and
# grounded, to those of group TO, tied together and fed 1 A, through the
# resistors of NET. Every node but the fed one is eliminated from the
# conductance matrix, least connected first to keep the fill small, and
# what remains on the fed node is the conductance between the groups.
proc brelo::parasitics::resistance {netlist net from to} {
    set net    [brelo::parasitics::known $netlist $net]
    set path   [dict get $netlist path]
    set ground [brelo::parasitics::group $netlist $net $from]
    set fed    [brelo::parasitics::group $netlist $net $to]
    foreach node $fed {
        if {$node in $ground} { return 0.0 }
    }

    # Wiring of the net
    set wires {}
    array set neighbours {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor first second ohm
        if {$first eq $second || [brelo::parasitics::net $first] ne $net || [brelo::parasitics::net $second] ne $net} continue
        lappend wires $resistor
        lappend neighbours($first) $second
        lappend neighbours($second) $first
    }

    # Nodes reached from the grounded group
    array set reached {}
    set front $ground
    foreach node $ground { set reached($node) 1 }
    while {[llength $front] > 0} {
        set next {}
        foreach node $front {
            if {![info exists neighbours($node)]} continue
            foreach other $neighbours($node) {
                if {[info exists reached($other)]} continue
                set reached($other) 1
                lappend next $other
            }
        }
        set front $next
    }
    foreach node $fed {
        if {![info exists reached($node)]} { error "$path: net $net: $to node $node is not connected to $from" }
    }

    # Conductance matrix, the grounded group left out and the fed group as
    # one node, named with a space so that no node can share its name
    foreach node $ground { set alias($node) "" }
    set joined " fed"
    foreach node $fed    { set alias($node) $joined }
    array set diagonal {}
    array set links {}
    foreach wire $wires {
        lassign $wire first second ohm
        if {![info exists reached($first)]} continue
        set ends {}
        foreach node [list $first $second] {
            lappend ends [expr {[info exists alias($node)] ? $alias($node) : $node}]
        }
        lassign $ends first second
        if {$first eq $second} continue
        set conductance [expr {1.0 / $ohm}]
        foreach {node other} [list $first $second $second $first] {
            if {$node eq ""} continue
            if {![info exists diagonal($node)]} {
                set diagonal($node) 0.0
                set links($node) [dict create]
            }
            set diagonal($node) [expr {$diagonal($node) + $conductance}]
            if {$other eq ""} continue
            dict set links($node) $other [expr {[brelo::parasitics::entry $links($node) $other] - $conductance}]
        }
    }

    # Elimination
    set factors [brelo::parasitics::eliminate [array get diagonal] [array get links] [list $joined]]
    return [expr {1.0 / [dict get $factors diagonal $joined]}]
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# Wiring capacitance in fF of every ring net, and its resistance in ohm
# where the net has a route

proc brelo::parasitics::ring {netlist} {
    variable routes
    set figures [dict create]
    dict for {net route} $routes {
        set figure [dict create c_ff [brelo::parasitics::capacitance $netlist $net]]
        if {[llength $route] == 2} {
            dict set figure r_ohm [brelo::parasitics::resistance $netlist $net {*}$route]
        }
        dict set figures $net $figure
    }
    return $figures
}
