# ============================================================================
# ngspice.tcl    run folders, parallel batch runs and their data files
# ============================================================================

namespace eval brelo::ngspice {
    variable queue   {}
    variable running 0
    variable logs    [dict create]
    variable failed  {}
    variable done    0
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# Every run starts from benches/spiceinit, copied as .spiceinit into its own
# folder, which holds the kit's compatibility mode and one thread.

proc brelo::ngspice::stage {folder deck} {
    set startup [file join $::brelo::root benches spiceinit]
    if {![file readable $startup]} { error "$startup: no ngspice start-up file" }
    file delete -force $folder
    file mkdir $folder
    file copy $startup [file join $folder .spiceinit]
    set file [open [file join $folder deck.sp] w]
    puts -nonewline $file $deck
    close $file
}

# Cores this process may use
proc brelo::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gives no core count"
    }
    return $count
}

# Save commands for VECTORS, 100 a line, since a save of thousands of
# vectors on one line fails with only a complaint
proc brelo::ngspice::saves {vectors} {
    set lines {}
    for {set k 0} {$k < [llength $vectors]} {incr k 100} {
        lappend lines "save [join [lrange $vectors $k [expr {$k + 99}]]]"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Batch runs
# ----------------------------------------------------------------------------
# Each folder's deck.sp runs in that folder, CORES of them at once. A run
# that exits non-zero, prints an error or runs without the compatibility
# mode fails, and the first failure is raised once every run has ended.

proc brelo::ngspice::run {folders cores} {
    variable queue $folders
    variable running 0
    variable logs [dict create]
    variable failed {}
    variable done 0
    if {[llength $folders] == 0} return
    set ::env(OMP_NUM_THREADS) 1
    while {$running < $cores && [llength $queue] > 0} { brelo::ngspice::start }

    # Runs that could not start may have ended the queue already
    if {$running > 0} { vwait ::brelo::ngspice::done }
    if {[llength $failed] > 0} { error [lindex $failed 0] }
    return $logs
}

proc brelo::ngspice::start {} {
    variable queue
    variable running
    set queue [lassign $queue folder]
    set here [pwd]
    cd $folder
    set status [catch {open [list |ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        variable failed
        lappend failed "$folder: ngspice does not start: $channel"
        if {$running == 0 && [llength $queue] == 0} { set ::brelo::ngspice::done 1 }
        return
    }
    incr running
    fconfigure $channel -blocking 0
    fileevent $channel readable [list brelo::ngspice::drain $channel $folder]
}

proc brelo::ngspice::drain {channel folder} {
    variable logs
    variable running
    variable queue
    variable failed
    dict append logs $folder [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [dict get $logs $folder]
    set file [open [file join $folder ngspice.log] w]
    puts -nonewline $file $log
    close $file
    if {$status} {
        lappend failed "$folder: ngspice failed: [lindex [split $message \n] 0]"
    } elseif {[catch {brelo::ngspice::check $log} message]} {
        lappend failed "$folder: $message"
    }
    incr running -1
    if {[llength $queue] > 0} { brelo::ngspice::start }
    if {$running == 0 && [llength $queue] == 0} { set ::brelo::ngspice::done 1 }
}

# A log without the compatibility mode, or with an error line or one of
# the control language's own complaints, fails
proc brelo::ngspice::check {log} {
    if {[string match "*No compatibility mode selected*" $log]} { error "ngspice ran without the start-up file" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|too many args|no such vector|can't|cannot|not found|unknown} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
# `write` with filetype=ascii writes one plot an analysis, and with
# appendwrite the plots of a loop follow each other in one file. The result
# is a list of plots, each a dict of vector name -> values; a complex value
# is {re im}. A plot whose points or values fall short does not read.

proc brelo::ngspice::raw {path} {
    set text [brelo::text $path "raw file"]
    set plots {}
    set position 0
    set end [string length [string trimright $text]]
    set known ""
    while {$position < $end} {
        set plot [expr {[llength $plots] + 1}]
        set start [string first "\nValues:\n" $text $position]
        if {$start < 0} { error "$path: plot $plot has no values" }
        set head [string range $text $position $start]
        foreach {key pattern} {variables {No\. Variables:\s*(\d+)} points {No\. Points:\s*(\d+)} flags {Flags:\s*(\S+)}} {
            if {![regexp $pattern $head -> $key]} { error "$path: plot $plot has no header line for $key" }
        }
        set listing [string first "Variables:\n" $head]
        if {$listing < 0} { error "$path: plot $plot lists no variables" }
        set listing [string range $head $listing+11 end]

        # The plots of a loop share their variable list
        if {$listing ne $known} {
            set names {}
            foreach line [split [string trim $listing] \n] {
                lassign [regexp -all -inline {\S+} $line] index name
                if {$index ne [llength $names]} { error "$path: variable list of plot $plot is out of order at '$line'" }
                lappend names $name
            }
            set known $listing
        }
        if {[llength $names] != $variables} { error "$path: plot $plot announces $variables variables and lists [llength $names]" }

        # The values run up to the next plot's title line
        set next [string first "\nTitle:" $text $start]
        if {$next < 0} { set next [string length $text] }
        set body [string range $text $start+9 $next]
        set position [expr {$next + 1}]
        set tokens [regexp -all -inline {\S+} $body]
        if {[llength $tokens] != $points * ($variables + 1)} {
            error "$path: plot $plot holds [llength $tokens] values, not [expr {$points * ($variables + 1)}]"
        }
        set columns [dict create]
        foreach name $names { dict set columns $name {} }
        set k 0
        for {set point 0} {$point < $points} {incr point} {
            if {[lindex $tokens $k] ne $point} { error "$path: point $point of plot $plot is out of order" }
            incr k
            foreach name $names {
                set token [lindex $tokens $k]
                incr k
                set value [split $token ,]
                foreach part $value {
                    if {![string is double -strict $part]} { error "$path: '$token' is no number" }
                }
                if {($flags eq "complex") != ([llength $value] == 2)} { error "$path: '$token' does not fit a $flags plot" }
                dict lappend columns $name $value
            }
        }
        lappend plots $columns
    }
    if {[llength $plots] == 0} { error "$path: no plot" }
    return $plots
}

# Values of NAME in PLOT, or an error that names the file
proc brelo::ngspice::vector {path plot name} {
    if {![dict exists $plot $name]} { error "$path: no vector $name" }
    return [dict get $plot $name]
}
