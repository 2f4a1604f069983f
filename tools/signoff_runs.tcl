# signoff sim runs of the record and view scripts, and what they printed

# Corner names of a configuration and the files it includes, in their order
proc corners {config} {
    set names {}
    set text [read_text $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set names [corners $included]
    }
    foreach {- name} [regexp -all -inline {\[\[corner\]\]\s*\nname = "([^"]+)"} $text] {
        lappend names $name
    }
    return $names
}

# Figures of one line that signoff sim printed
proc parse_figures {line where} {
    # A long line ends in "and N more", for figures that signoff leaves out
    regsub { and [0-9]+ more$} $line {} line
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            fail "unreadable figure '$pair' from $where"
        }
        dict set figures $name $value
    }
    return $figures
}

# signoff sim exits 1 when a row only misses its limit, which records of a
# sweep or of a mode with an open row must allow. A run counts only when it
# finished and measured every row.
proc signoff_sim {args} {
    set status [catch {exec signoff sim {*}$args 2>@1} output options]
    sim_checked $args $status $output $options
}

proc sim_checked {arguments status output options} {
    if {$status && ([lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
            || [regexp -line {^row \S+, not measured} $output]
            || ![regexp -line {^Not a sign-off} $output])} {
        fail "signoff sim [join $arguments] failed:\n$output"
    }
    return $output
}

# Several signoff sim calls, at most limit of them at once, each a list of
# arguments. Returns their outputs in the order of the calls. After a failed
# call no other is started, and the first failure is raised once the running
# calls have ended, so that none is left behind.
proc signoff_sims {calls limit} {
    global sims
    array unset sims
    array set sims {running 0 ended {}}
    set next 0
    set failure ""
    while {1} {
        while {$failure eq "" && $next < [llength $calls] && $sims(running) < $limit} {
            sim_start $next [lindex $calls $next]
            incr next
        }
        if {!$sims(running) && ![llength $sims(ended)]} {
            break
        }
        if {![llength $sims(ended)]} {
            vwait sims(ended)
        }
        foreach index $sims(ended) {
            lassign $sims(status,$index) status options
            if {$failure eq "" && [catch {sim_checked [lindex $calls $index] $status $sims(output,$index) $options} message]} {
                set failure $message
            }
        }
        set sims(ended) {}
    }
    if {$failure ne ""} {
        fail $failure
    }
    set outputs {}
    for {set index 0} {$index < [llength $calls]} {incr index} {
        lappend outputs $sims(output,$index)
    }
    return $outputs
}

proc sim_start {index arguments} {
    global sims
    set channel [open |[list signoff sim {*}$arguments 2>@1] r]
    fconfigure $channel -blocking 0
    set sims(output,$index) ""
    incr sims(running)
    fileevent $channel readable [list sim_read $channel $index]
}

# The channel is made blocking again before it is closed, because only then
# does close wait for the process and report its exit status.
proc sim_read {channel index} {
    global sims
    append sims(output,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set sims(status,$index) [list $status $options]
    set sims(output,$index) [string trimright $sims(output,$index) \n]
    incr sims(running) -1
    lappend sims(ended) $index
}

# One bench at one corner. Returns the figures and the run folder.
proc simulate {config bench corner} {
    set output [signoff_sim $config $bench --corner $corner]
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> line]} {
        fail "signoff sim $config $bench --corner $corner printed no figures:\n$output"
    }
    set figures [parse_figures $line "$bench at $corner"]
    set name [file rootname [file tail $config]]
    set folder [file join build signoff $name.sim.$bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    list $figures $folder
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where printed no $name"
    }
    dict get $figures $name
}

proc copy_outputs {from to names} {
    file mkdir $to
    foreach name $names {
        set path [file join $from $name]
        if {![file isfile $path]} {
            fail "the run wrote no $path"
        }
        file copy -force $path [file join $to $name]
    }
}

# Rows {name at} of a configuration and its includes, with the text inside
# the braces of each row's at, or "" for a row without one
proc row_ats {config} {
    set rows {}
    set text [read_text $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set rows [row_ats $included]
    }
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set body [string range $text [lindex $block 1]+1 end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        if {![regexp -line {^name = "([^"]*)"} $body -> name]} {
            continue
        }
        set at ""
        if {[regexp -line {^at\s*=} $body] && ![regexp -line {^at = \{(.*)\}\s*$} $body -> at]} {
            fail "$config: row $name has an at that is not one line in braces"
        }
        lappend rows [list $name $at]
    }
    return $rows
}

# Parameters that any row of a configuration sets in its at
proc row_parameters {config} {
    set names {}
    foreach row [row_ats $config] {
        foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} [lindex $row 1]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

# Pairs {row ib1_ua ib2_ua} of the rows of one operating mode (named MODE_)
# of a configuration and its includes
proc mode_rows {config mode} {
    set rows {}
    foreach row [row_ats $config] {
        lassign $row name at
        if {![string match ${mode}_* $name]} {
            continue
        }
        if {$at eq ""} {
            fail "$config: row $name has no at with the $mode pair"
        }
        set pair {}
        foreach parameter {ib1_ua ib2_ua} {
            set pattern [string map [list NAME $parameter] {NAME\s*=\s*(\[[^]]*\]|[^,\}\s]+)}]
            if {![regexp $pattern $at -> value]} {
                fail "$config: row $name sets no $parameter in its at"
            }
            set value [string trim $value {[] }]
            if {![is_number $value] || $value <= 0} {
                fail "$config: row $name sets $parameter to '$value', not one positive number"
            }
            lappend pair $value
        }
        lappend rows [list $name {*}$pair]
    }
    return $rows
}

# The pair {ib1_ua ib2_ua} on which every MODE_ row of signoff/lna.toml agrees
proc mode_pair {mode} {
    set rows [mode_rows signoff/lna.toml $mode]
    if {![llength $rows]} {
        fail "signoff/lna.toml has no ${mode}_ rows, so the $mode mode has no pair"
    }
    lassign [lindex $rows 0] first ib1 ib2
    foreach row $rows {
        lassign $row name other1 other2
        if {$other1 != $ib1 || $other2 != $ib2} {
            fail "${mode}_ rows disagree on the pair: $first at $ib1 and $ib2 uA, $name at $other1 and $other2 uA"
        }
    }
    list $ib1 $ib2
}

# Low-gain pair from the arguments (IB1_UA IB2_UA) or else from the lowgain_
# rows of signoff/lna.toml. Returns {ib1_ua ib2_ua source}.
proc lowgain_pair {arguments} {
    if {[llength $arguments] == 2} {
        foreach value $arguments {
            if {![is_number $value] || $value <= 0} {
                fail "the low-gain pair must be two positive currents in uA, not '$arguments'"
            }
        }
        return [list {*}$arguments "given as LOWGAIN"]
    }
    if {[llength $arguments] != 0} {
        fail "the low-gain pair must be two currents in uA (LOWGAIN=\"IB1_UA IB2_UA\"), not '$arguments'"
    }
    if {![llength [mode_rows signoff/lna.toml lowgain]]} {
        fail "signoff/lna.toml has no lowgain_ rows, so the low-gain mode has no pair;\
            give one for a trial as LOWGAIN=\"IB1_UA IB2_UA\""
    }
    list {*}[mode_pair lowgain] "from the lowgain_ rows of signoff/lna.toml"
}

# Nominal references, IB1 and IB2 in uA
set NOMINAL_PAIR {250 150}

# Figures and run folder of one bench at one corner and point, from a signoff
# sim run with --out. The point is a dict of the parameters given by --at.
# signoff writes a value given by --at as 250.0 and one from a row's at as
# 250, so values are compared as numbers.
proc point_run {output out bench corner point} {
    set where "$bench at $corner, [join [lmap {name value} $point {string cat $name = $value}]]"
    set found {}
    foreach {- line_corner parameters line} [regexp -all -line -inline \
            "^$bench (\\S+)((?: \[A-Za-z0-9_\]+=\[^\\s:\]+)+): (.*)\$" $output] {
        if {$line_corner eq $corner && [same_point [string map {= " "} $parameters] $point]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        fail "signoff sim printed [llength $found] lines of figures of $where, not one:\n$output"
    }

    # signoff names a folder by the corner and the parameters in sorted order
    set names [lsort [dict keys $point]]
    set pattern "^$corner"
    foreach name $names {
        append pattern "_${name}_(\[^_\]+)"
    }
    append pattern {$}
    set folders {}
    foreach folder [glob -nocomplain -type d [file join $out spec $bench ${corner}_*]] {
        set values [lrange [regexp -inline $pattern [file tail $folder]] 1 end]
        if {[llength $values] && [same_point [join [lmap name $names value $values {list $name $value}]] $point]} {
            lappend folders $folder
        }
    }
    if {[llength $folders] != 1} {
        fail "found [llength $folders] run folders of $where under $out, not one"
    }
    list [parse_figures [lindex $found 0] $where] [lindex $folders 0]
}

proc same_point {found point} {
    if {[lsort [dict keys $found]] ne [lsort [dict keys $point]]} {
        return 0
    }
    dict for {name value} $point {
        if {[dict get $found $name] != $value} {
            return 0
        }
    }
    return 1
}

proc pair_run {output out bench corner ib1 ib2} {
    point_run $output $out $bench $corner [dict create ib1_ua $ib1 ib2_ua $ib2]
}
