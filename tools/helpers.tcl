# Number and file helpers of the bench, fit and record scripts

proc fail {message} {
    return -code error $message
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Tcl raises an error on comparing NaN, so a NaN is caught here and reads as
# not finite
proc is_finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {$value > -Inf && $value < Inf}} finite] && $finite}
}

# Lines "name = value" of {name value format} figures. Every figure is checked
# before the first line is made, so a failed run prints none.
proc check_figures {figures} {
    set lines {}
    foreach figure $figures {
        lassign $figure name value format
        if {![is_finite $value]} {
            fail "$name is not a finite number ($value)"
        }
        lappend lines "$name = [format $format $value]"
    }
    return $lines
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
