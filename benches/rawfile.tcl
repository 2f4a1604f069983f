# ngspice ASCII rawfile reader

source [file join [file dirname [file dirname [file normalize [info script]]]] tools helpers.tcl]

proc parse_variable {line} {
    set fields {}
    foreach field [split [string trim $line] \t] {
        set field [string trim $field]
        if {$field ne ""} {
            lappend fields $field
        }
    }
    # ngspice separates the columns with tabs, and noise part names contain
    # spaces. Fall back to any white space for a file written without tabs.
    if {[llength $fields] < 3} {
        set fields [regexp -all -inline {\S+} $line]
    }
    return [lrange $fields 0 2]
}

proc read_rawfile {path} {
    if {![file isfile $path]} {
        fail "rawfile not found: $path"
    }
    if {[catch {read_text $path} text]} {
        fail "cannot read $path: $text"
    }
    set lines [split [string map {\r ""} $text] \n]
    set count [llength $lines]

    # Header
    set plotname ""
    set flags ""
    set variables -1
    set points -1
    set names {}
    set types {}
    set row 0
    set reached_values 0
    while {$row < $count} {
        set line [lindex $lines $row]
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            fail "$path: unexpected header line '$line'"
        }
        set value [string trim $value]
        switch -- $key {
            Plotname {
                set plotname $value
            }
            Flags {
                set flags [string tolower $value]
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "$path: bad variable count '$value'"
                }
                set variables $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "$path: bad point count '$value'"
                }
                set points $value
            }
            Variables {
                if {$variables < 0} {
                    fail "$path: variable list comes before its count"
                }
                set pending {}
                if {$value ne ""} {
                    lappend pending $value
                }
                while {[llength $pending] < $variables && $row < $count} {
                    lappend pending [lindex $lines $row]
                    incr row
                }
                set number 0
                foreach entry $pending {
                    lassign [parse_variable $entry] index name type
                    if {$index ne $number || $name eq "" || $type eq ""} {
                        fail "$path: bad variable line '[string trim $entry]'"
                    }
                    lappend names $name
                    lappend types $type
                    incr number
                }
                if {$number != $variables} {
                    fail "$path: variable list ends early"
                }
            }
            Values {
                set reached_values 1
                break
            }
            Binary {
                fail "$path: binary rawfile, the deck must set filetype=ascii"
            }
        }
    }
    if {!$reached_values} {
        fail "$path: no Values section"
    }
    if {$plotname eq "" || $flags eq "" || $points < 0 || [llength $names] == 0} {
        fail "$path: incomplete header"
    }
    set complex [expr {[lsearch -exact $flags complex] >= 0}]
    if {!$complex && [lsearch -exact $flags real] < 0} {
        fail "$path: unknown flags '$flags'"
    }

    # Value tokens
    set width [expr {$variables + 1}]
    set needed [expr {$points * $width}]
    set tokens {}
    while {$row < $count && [llength $tokens] < $needed} {
        lappend tokens {*}[regexp -all -inline {\S+} [lindex $lines $row]]
        incr row
    }
    if {[llength $tokens] < $needed} {
        fail "$path: truncated, [llength $tokens] of $needed values"
    }
    if {[llength $tokens] > $needed} {
        fail "$path: extra values after the last point"
    }

    # Anything after the last point must be the next plot
    while {$row < $count} {
        set line [string trim [lindex $lines $row]]
        incr row
        if {$line eq ""} {
            continue
        }
        if {![string match Title:* $line]} {
            fail "$path: unexpected text after the last point '$line'"
        }
        break
    }

    # Columns
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            fail "$path: bad index '[lindex $tokens $position]' for point $point"
        }
        incr position
        for {set variable 0} {$variable < $variables} {incr variable} {
            set token [lindex $tokens $position]
            incr position
            if {$complex} {
                set parts [split $token ,]
                if {[llength $parts] != 2 || ![is_number [lindex $parts 0]] \
                        || ![is_number [lindex $parts 1]]} {
                    fail "$path: bad complex value '$token' at point $point"
                }
                lappend column($variable) $parts
            } else {
                if {![is_number $token]} {
                    fail "$path: bad value '$token' at point $point"
                }
                lappend column($variable) $token
            }
        }
    }
    set columns {}
    for {set variable 0} {$variable < $variables} {incr variable} {
        lappend columns $column($variable)
    }

    return [dict create path $path plotname $plotname complex $complex \
        names $names types $types points $points columns $columns]
}

# Rawfile access

proc expect_plot {raw pattern} {
    set plotname [dict get $raw plotname]
    if {![string match -nocase "*$pattern*" $plotname]} {
        fail "[dict get $raw path]: plot is '$plotname', expected '$pattern'"
    }
}

proc vector_index {raw name} {
    set index [lsearch -exact [string tolower [dict get $raw names]] [string tolower $name]]
    if {$index < 0} {
        fail "[dict get $raw path]: no vector '$name'"
    }
    return $index
}

proc vector {raw name} {
    lindex [dict get $raw columns] [vector_index $raw $name]
}

# The complex plots of ngspice store the scale as complex too.
proc scale {raw name} {
    if {![string equal -nocase [lindex [dict get $raw names] 0] $name]} {
        fail "[dict get $raw path]: scale is '[lindex [dict get $raw names] 0]', expected '$name'"
    }
    set values [lindex [dict get $raw columns] 0]
    if {[dict get $raw complex]} {
        set real {}
        foreach value $values {
            lappend real [lindex $value 0]
        }
        set values $real
    }
    return $values
}

# An SP Analysis plot, complex, on a finite and increasing frequency scale.
# Returns the rawfile and its frequencies.
proc read_sp_rawfile {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "SP Analysis"
    if {![dict get $raw complex]} {
        fail "$path: S-parameters must be complex"
    }
    set frequency [scale $raw frequency]
    set previous {}
    foreach value $frequency {
        if {![is_finite $value]} {
            fail "$path: frequency '$value' is not a finite number"
        }
        if {$previous ne "" && $value <= $previous} {
            fail "$path: scale is not increasing at $value"
        }
        set previous $value
    }
    list $raw $frequency
}
