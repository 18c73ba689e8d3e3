# ============================================================================
# ngspice.tcl    run folders, parallel batch runs and their data files
# ============================================================================

namespace eval brelo::ngspice {}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# Every run starts from benches/spiceinit of the project at ROOT, copied as
# .spiceinit into its own folder, which holds the kit's compatibility mode
# and one thread.

proc brelo::ngspice::startup {root folder} {
    set path [file join $root benches spiceinit]
    if {![file readable $path]} { error "$path: no ngspice start-up file" }
    file copy -force $path [file join $folder .spiceinit]
}

proc brelo::ngspice::stage {folder deck} {
    file delete -force $folder
    file mkdir $folder
    brelo::ngspice::startup $::brelo::root $folder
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

# One ngspice run in FOLDER with one thread, in the background. WRAPPER,
# such as taskset, goes before ngspice. The run leaves run.log and status.
proc brelo::ngspice::launch {folder {wrapper {}}} {
    if {![file exists [file join $folder .spiceinit]]} { error "$folder: no .spiceinit" }
    file delete -force [file join $folder status]
    if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 $wrapper ngspice -b deck.sp >run.log 2>&1; echo \$? >status" &} message]} {
        error "$folder: ngspice does not start: $message"
    }
}

proc brelo::ngspice::finished {folder} {
    set status [file join $folder status]
    return [expr {[file exists $status] && [file size $status] > 0}]
}

# Runs of FOLDERS, at most SLOTS at a time, until all have finished
proc brelo::ngspice::batch {folders slots {wrapper {}}} {
    set pending $folders
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $slots && [llength $pending] > 0} {
            set pending [lassign $pending folder]
            brelo::ngspice::launch $folder $wrapper
            lappend running $folder
        }
        after 500
        set running [lmap folder $running {
            if {[brelo::ngspice::finished $folder]} continue
            set folder
        }]
    }
}

# Log of a finished run; a run that ngspice failed or started without the
# start-up file fails
proc brelo::ngspice::log {folder} {
    set status [string trim [brelo::text [file join $folder status] "run status"]]
    if {$status ne "0"} { error "ngspice exited with $status (see $folder/run.log)" }
    set log [brelo::text [file join $folder run.log] "run log"]
    brelo::ngspice::started $log
    return $log
}

proc brelo::ngspice::started {log} {
    if {[string match "*No compatibility mode selected*" $log]} { error "ngspice ran without the start-up file" }
}

# Each folder's deck.sp, CORES at once. A run that exits non-zero, prints
# an error or one of the control language's complaints, or runs without
# the compatibility mode fails, and the first failure is raised once all
# have ended. The result is folder -> log.
proc brelo::ngspice::run {folders cores} {
    brelo::ngspice::batch $folders $cores
    set logs [dict create]
    set failed {}
    foreach folder $folders {
        if {[catch {brelo::ngspice::check [brelo::ngspice::log $folder]} log]} {
            lappend failed "$folder: $log"
        } else {
            dict set logs $folder $log
        }
    }
    if {[llength $failed] > 0} { error [lindex $failed 0] }
    return $logs
}

# A log with an error line or one of the control language's own complaints
# fails; the log comes back
proc brelo::ngspice::check {log} {
    brelo::ngspice::started $log
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|too many args|no such vector|can't|cannot|not found|unknown} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return $log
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
