# Schematic names of the extracted core's devices, for the noise shares

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The kit's LVS setup lets the two ends of these resistors swap.
set SWAPPED_ENDS {rsil rppd rhigh}

# The extraction prints sizes to 0.01 nm (72.99999u for 73u), so parameters
# match within this part of their value.
set PARAMETER_TOLERANCE 1e-4

# Netlist reading

# Lines with their continuations joined, comments and blank lines left out
proc spice_lines {path} {
    if {![file readable $path]} {
        fail "$path: netlist not found"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path: continuation line before the first line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Ports and element lines of each .subckt, by its name in lower case
proc read_cells {path} {
    set cells [dict create]
    set cell ""
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$cell ne ""} {
                    fail "$path: .subckt [lindex $words 1] inside $cell"
                }
                set cell [string tolower [lindex $words 1]]
                if {$cell eq "" || [dict exists $cells $cell]} {
                    fail "$path: .subckt without a name of its own: $line"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                        break
                    }
                    lappend ports [string tolower $word]
                }
                dict set cells $cell [dict create ports $ports elements {}]
            }
            .ends {
                if {$cell eq ""} {
                    fail "$path: .ends without its .subckt"
                }
                set cell ""
            }
            default {
                if {$cell ne "" && [string index $line 0] ne "."} {
                    dict with cells $cell {
                        lappend elements $line
                    }
                }
            }
        }
    }
    if {$cell ne ""} {
        fail "$path: .subckt $cell has no .ends"
    }
    return $cells
}

# Name, nets, model and parameters of an element line. The text after the
# name is kept as it stands for the map.
proc parse_element {line path} {
    set words [regexp -all -inline {\S+} $line]
    regsub -all {\s*=\s*} $line = joined
    set tokens [regexp -all -inline {\S+} $joined]
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        set first [llength $tokens]
    }
    set head [lrange $tokens 0 $first-1]
    if {[llength $head] < 3} {
        fail "$path: not an element with nets and a model: $line"
    }
    set parameters [dict create]
    foreach token [lrange $tokens $first end] {
        if {![regexp {^([^=]+)=([^=]+)$} $token -> key value]} {
            fail "$path: parameter '$token' can't be read in: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    dict create name [lindex $head 0] nets [lmap net [lrange $head 1 end-1] {string tolower $net}] \
        model [string tolower [lindex $head end]] parameters $parameters text [lrange $words 1 end]
}

# Instance name without the X of a subcircuit call
proc short_name {name} {
    if {[string match -nocase x?* $name]} {
        return [string range $name 1 end]
    }
    return $name
}

# Schematic devices with the hierarchy flattened. Inner nets are named as the
# extraction names them (xstage1_cb), and devices by their short path
# (stage1.Q1a).
proc flatten {cells cell nets prefix path source} {
    set devices {}
    foreach line [dict get $cells $cell elements] {
        set element [parse_element $line $source]
        set outer {}
        foreach net [dict get $element nets] {
            if {[dict exists $nets $net]} {
                lappend outer [dict get $nets $net]
            } elseif {$net eq "0"} {
                lappend outer $net
            } else {
                lappend outer $prefix$net
            }
        }
        set name [dict get $element name]
        set model [dict get $element model]
        if {[string match -nocase x* $name] && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $outer]} {
                fail "$source: $name has [llength $outer] nets for the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports net $outer {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $cells $model $inner \
                "$prefix[string tolower $name]_" "$path[short_name $name]." $source]
        } else {
            dict set element nets $outer
            dict set element short $path[short_name $name]
            lappend devices $element
        }
    }
    return $devices
}

# Devices of the extracted cell: calls of the kit's devices. Its own R and C
# lines are wiring parasitics and have no schematic device.
proc extracted_devices {cells cell source} {
    set devices {}
    foreach line [dict get $cells $cell elements] {
        if {![string match -nocase x* $line]} {
            continue
        }
        set element [parse_element $line $source]
        if {[dict exists $cells [dict get $element model]]} {
            fail "$source: [dict get $element name] calls [dict get $element model] of the same\
                netlist, but the extraction must be flat"
        }
        lappend devices $element
    }
    return $devices
}

# Matching

# Value of a SPICE number with its scale suffix, or the text in lower case
proc parameter_value {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        return [string tolower $text]
    }
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } else {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        set letter [string index $suffix 0]
        set scale [expr {[dict exists $scales $letter] ? [dict get $scales $letter] : 1.0}]
    }
    expr {double($number) * $scale}
}

# Parameters agree when both give every one of them, except m, which is 1
# where it is left out.
proc same_parameters {first second} {
    foreach key [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set values {}
        foreach parameters [list $first $second] {
            if {[dict exists $parameters $key]} {
                lappend values [parameter_value [dict get $parameters $key]]
            } elseif {$key eq "m"} {
                lappend values 1.0
            } else {
                return 0
            }
        }
        lassign $values a b
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {abs($a - $b) > $::PARAMETER_TOLERANCE * max(abs($a), abs($b))} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# Net orders of a schematic device that the extraction may show
proc net_orders {device} {
    set nets [dict get $device nets]
    set orders [list $nets]
    if {[dict get $device model] in $::SWAPPED_ENDS && [llength $nets] >= 2} {
        lappend orders [list [lindex $nets 1] [lindex $nets 0] {*}[lrange $nets 2 end]]
    }
    return $orders
}

# The extraction's own net_* names stand for schematic nets that it left
# unnamed. Each binds to one such net, and the bindings grow as devices
# match. Returns {1 bindings} when the nets fit, else {0 {}}.
proc fit_nets {extracted schematic bindings named} {
    foreach net $extracted target $schematic {
        if {[string match net_* $net]} {
            if {[dict exists $bindings $net]} {
                if {[dict get $bindings $net] ne $target} {
                    return {0 {}}
                }
            } elseif {[dict exists $named $target] || $target in [dict values $bindings]} {
                return {0 {}}
            } else {
                dict set bindings $net $target
            }
        } elseif {$net ne $target} {
            return {0 {}}
        }
    }
    list 1 $bindings
}

# Bindings under which an extracted device is the schematic device, or {0 {}}
proc fit_device {device candidate bindings named} {
    if {[dict get $device model] ne [dict get $candidate model]
            || [llength [dict get $device nets]] != [llength [dict get $candidate nets]]
            || ![same_parameters [dict get $device parameters] [dict get $candidate parameters]]} {
        return {0 {}}
    }
    foreach order [net_orders $candidate] {
        set fit [fit_nets [dict get $device nets] $order $bindings $named]
        if {[lindex $fit 0]} {
            return $fit
        }
    }
    return {0 {}}
}

proc describe {device} {
    return "[dict get $device name] ([join [dict get $device text]])"
}

proc any_taken {positions taken} {
    foreach position $positions {
        if {[dict exists $taken $position]} {
            return 1
        }
    }
    return 0
}

# Pairs of extracted and schematic device indices, and the groups that were
# matched in order. Each round groups the unmatched extracted devices by the
# schematic devices they fit, and a group of identical devices as large as its
# fit is matched in order. Devices that only unnamed nets tell apart wait for
# a later round, when more of those nets are bound.
proc match_devices {extracted schematic} {
    # Nets that the extraction names never stand behind a net_*
    set named [dict create]
    foreach device $extracted {
        foreach net [dict get $device nets] {
            if {![string match net_* $net]} {
                dict set named $net {}
            }
        }
    }
    set bindings [dict create]
    set matches [dict create]
    set taken [dict create]
    set in_order {}
    set pending {}
    for {set index 0} {$index < [llength $extracted]} {incr index} {
        lappend pending $index
    }
    while {[llength $pending] > 0} {
        set groups [dict create]
        foreach index $pending {
            set device [lindex $extracted $index]
            set fits {}
            set fits_taken {}
            set position 0
            foreach candidate $schematic {
                if {[lindex [fit_device $device $candidate $bindings $named] 0]} {
                    if {[dict exists $taken $position]} {
                        lappend fits_taken $position
                    } else {
                        lappend fits $position
                    }
                }
                incr position
            }
            if {[llength $fits] == 0 && [llength $fits_taken] == 0} {
                fail "extracted device [describe $device] has no match on the schematic"
            }
            if {[llength $fits] == 0} {
                set other [lindex $fits_taken 0]
                fail "extracted device [describe $device] fits only\
                    [join_and [lmap position $fits_taken {dict get [lindex $schematic $position] short}]],\
                    so [dict get [lindex $schematic $other] short] would be matched twice\
                    (it already is to [dict get [lindex $extracted [dict get $taken $other]] name])"
            }
            dict lappend groups $fits $index
        }

        set progress 0
        dict for {fits group} $groups {
            set names [lmap index $group {dict get [lindex $extracted $index] name}]
            set shorts [lmap position $fits {dict get [lindex $schematic $position] short}]
            if {[llength $group] > [llength $fits]} {
                fail "extracted devices [join_and $names] all fit only [join_and $shorts],\
                    so a schematic device would be matched twice"
            }
            if {[llength $group] < [llength $fits]} {
                continue
            }
            set texts [lsort -unique [lmap index $group {dict get [lindex $extracted $index] text}]]
            if {[llength $texts] > 1 || [any_taken $fits $taken]} {
                continue
            }

            # Bindings can have grown since the fits were found
            set trial $bindings
            set fitted 1
            foreach index $group position $fits {
                lassign [fit_device [lindex $extracted $index] [lindex $schematic $position] $trial $named] fitted trial
                if {!$fitted} {
                    break
                }
            }
            if {!$fitted} {
                continue
            }
            set bindings $trial
            foreach index $group position $fits {
                dict set matches $index $position
                dict set taken $position $index
            }
            if {[llength $group] > 1} {
                lappend in_order $group
            }
            set progress 1
        }

        set pending [lmap index $pending {
            if {[dict exists $matches $index]} continue
            set index
        }]
        if {!$progress} {
            dict for {fits group} $groups {
                set names [lmap index $group {dict get [lindex $extracted $index] name}]
                set shorts [lmap position $fits {dict get [lindex $schematic $position] short}]
                fail "extracted devices [join_and $names] fit [join_and $shorts],\
                    and nothing pairs them one to one"
            }
        }
    }

    set position 0
    foreach candidate $schematic {
        if {![dict exists $taken $position]} {
            fail "schematic device [dict get $candidate short] ([join [dict get $candidate nets]]\
                [dict get $candidate model]) has no extracted device"
        }
        incr position
    }
    list $matches $in_order
}

# Map

proc join_and {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc write_map {extracted_path schematic_path output} {
    set extracted_cells [read_cells $extracted_path]
    if {[dict size $extracted_cells] != 1} {
        fail "$extracted_path: [dict size $extracted_cells] cells, where a flat extraction has one"
    }
    set cell [lindex [dict keys $extracted_cells] 0]
    set extracted [extracted_devices $extracted_cells $cell $extracted_path]
    if {[llength $extracted] == 0} {
        fail "$extracted_path: no devices in $cell"
    }

    set schematic_cells [read_cells $schematic_path]
    if {![dict exists $schematic_cells $cell]} {
        fail "$schematic_path: no .subckt $cell"
    }
    set ports [dict create]
    foreach port [dict get $schematic_cells $cell ports] {
        dict set ports $port $port
    }
    set schematic [flatten $schematic_cells $cell $ports "" "" $schematic_path]

    # Names must be unique on both sides
    foreach devices [list $extracted $schematic] key {name short} {
        set seen [dict create]
        foreach device $devices {
            set name [string tolower [dict get $device $key]]
            if {[dict exists $seen $name]} {
                fail "device name [dict get $device $key] appears twice"
            }
            dict set seen $name {}
        }
    }

    lassign [match_devices $extracted $schematic] matches in_order

    set first_of [dict create]
    foreach group $in_order {
        dict set first_of [lindex $group 0] $group
    }
    set name_width [tcl::mathfunc::max {*}[lmap device $extracted {string length [dict get $device name]}]]
    set short_width [tcl::mathfunc::max {*}[lmap device $schematic {string length [dict get $device short]}]]
    set lines [list \
        "# Schematic names of the devices of $cell in $extracted_path" \
        "# Generated by tools/device_names.tcl from $extracted_path and $schematic_path" \
        "# extracted name, schematic name, then the extracted line's nets, model and parameters"]
    set index 0
    foreach device $extracted {
        if {[dict exists $first_of $index]} {
            set group [dict get $first_of $index]
            set names [lmap member $group {dict get [lindex $extracted $member] name}]
            set shorts [lmap member $group {dict get [lindex $schematic [dict get $matches $member]] short}]
            lappend lines "# [join_and $names] are identical and fit [join_and $shorts] alike,\
                so they are matched in that order"
        }
        set short [dict get [lindex $schematic [dict get $matches $index]] short]
        lappend lines [format "%-*s %-*s %s" $name_width [dict get $device name] \
            $short_width $short [join [dict get $device text]]]
        incr index
    }
    write_text $output [join $lines \n]\n
}

if {[llength $argv] != 3} {
    puts stderr "usage: device_names.tcl EXTRACTED.spice SCHEMATIC.spice OUTPUT.names"
    exit 1
}
if {[catch {write_map {*}$argv} message]} {
    puts stderr "device_names: $message"
    exit 1
}
