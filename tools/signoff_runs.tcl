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
    if {$status && ([lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
            || [regexp -line {^row \S+, not measured} $output]
            || ![regexp -line {^Not a sign-off} $output])} {
        fail "signoff sim [join $args] failed:\n$output"
    }
    return $output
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

# Pairs {row ib1_ua ib2_ua} of the lowgain_ rows of a configuration and its includes
proc lowgain_rows {config} {
    set rows {}
    set text [read_text $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set rows [lowgain_rows $included]
    }
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set body [string range $text [lindex $block 1]+1 end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        if {![regexp -line {^name = "(lowgain_[^"]*)"} $body -> name]} {
            continue
        }
        if {![regexp -line {^at = \{(.*)\}\s*$} $body -> at]} {
            fail "$config: row $name has no at with the low-gain pair"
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
    set rows [lowgain_rows signoff/lna.toml]
    if {![llength $rows]} {
        fail "signoff/lna.toml has no lowgain_ rows, so the low-gain mode has no pair;\
            give one for a trial as LOWGAIN=\"IB1_UA IB2_UA\""
    }
    lassign [lindex $rows 0] first ib1 ib2
    foreach row $rows {
        lassign $row name other1 other2
        if {$other1 != $ib1 || $other2 != $ib2} {
            fail "lowgain_ rows disagree on the pair: $first at $ib1 and $ib2 uA, $name at $other1 and $other2 uA"
        }
    }
    list $ib1 $ib2 "from the lowgain_ rows of signoff/lna.toml"
}

# Nominal references, IB1 and IB2 in uA
set NOMINAL_PAIR {250 150}

# Figures and run folder of one bench at one corner and pair of references,
# from a signoff sim run with --out. signoff writes a pair given by --at as
# 250.0 and one from a row's at as 250, so the pair is compared as numbers.
proc pair_run {output out bench corner ib1 ib2} {
    set found {}
    foreach {- line_corner line_ib1 line_ib2 line} [regexp -all -line -inline \
            "^$bench (\\S+) ib1_ua=(\\S+) ib2_ua=(\\S+): (.*)\$" $output] {
        if {$line_corner eq $corner && $line_ib1 == $ib1 && $line_ib2 == $ib2} {
            lappend found $line
        }
    }
    set where "$bench at $corner, IB1 $ib1 uA and IB2 $ib2 uA"
    if {[llength $found] != 1} {
        fail "signoff sim printed [llength $found] lines of figures of $where, not one:\n$output"
    }
    set folders {}
    foreach folder [glob -nocomplain -type d [file join $out spec $bench ${corner}_ib1_ua_*_ib2_ua_*]] {
        if {[regexp "^${corner}_ib1_ua_(\[0-9.\]+)_ib2_ua_(\[0-9.\]+)\$" [file tail $folder] -> folder_ib1 folder_ib2]
                && $folder_ib1 == $ib1 && $folder_ib2 == $ib2} {
            lappend folders $folder
        }
    }
    if {[llength $folders] != 1} {
        fail "found [llength $folders] run folders of $where under $out, not one"
    }
    list [parse_figures [lindex $found 0] $where] [lindex $folders 0]
}
