# Records of one value a line, as the benches write them

namespace eval records {}

# Read the non-blank lines of a file, each of which the command prefix accept must take
# who names the caller in errors, and what says what each line must be ('a code').
proc records::read_lines {path who what accept} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![{*}$accept $line]} {
            error "$who: line $number of $path is not $what: '$line'"
        }
        lappend values $line
    }
    return $values
}
