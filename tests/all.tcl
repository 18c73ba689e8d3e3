# ============================================================================
# all.tcl    runs every tcltest suite under tests/
# ============================================================================
# Each suite runs in its own tclsh. tcltest exits 0 after failures and after
# a suite that dies while loading, so the status comes from each summary.

set here    [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

set bad {}
foreach suite [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $suite -tmpdir $scratch 2>@1} output]
    puts $output
    set summary {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {$status || ![regexp $summary $output -> total passed skipped failed]
            || $failed > 0 || $skipped > 0 || $total == 0 || $passed != $total} {
        lappend bad [file tail $suite]
    }
}

if {[llength $bad] > 0} {
    puts "failing suites: [join $bad {, }]"
    exit 1
}
puts "all suites passed"
