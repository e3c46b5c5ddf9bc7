# ------------------------------------------------------------------------------------------------
# textfile.tcl  whole-file read and write for the project's scripts
# ------------------------------------------------------------------------------------------------

# The sourcing script defines fail.
proc slurp {path} {
    if {![file readable $path]} { fail "can't read $path" }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}
