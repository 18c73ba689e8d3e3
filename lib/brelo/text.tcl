# ============================================================================
# text.tcl    reading and writing whole text files
# ============================================================================

namespace eval brelo {}

# Text of the file at PATH; WHAT names it when it is missing
proc brelo::text {path what} {
    if {![file readable $path]} { error "$path: no such $what" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# LINES into PATH, through a part file, so a reader never sees half a file
proc brelo::save {path lines} {
    file mkdir [file dirname $path]
    set file [open $path.part w]
    puts $file [join $lines \n]
    close $file
    file rename -force $path.part $path
}
