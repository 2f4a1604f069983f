# Procs shared by the test scripts

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
cd $root

set passed 0
set failed 0
set pass_label pass

proc check {name body} {
    if {[catch {uplevel #0 $body} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "$::pass_label $name"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    file join $::cases $name
}

proc output {name} {
    file join $::work $name
}

# Script under test
# These run the Tcl script named in $script and keep its stdout and stderr in
# the work folder.

# Exit code, stdout and stderr of one run
proc run_script {args} {
    set name [file rootname [file tail $::script]]
    set out [file join $::work $name.out]
    set err [file join $::work $name.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$out 2>$err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $message
        }
        set code [lindex $status 2]
    }
    list $code [read_text $out] [read_text $err]
}

proc figures {args} {
    lassign [run_script {*}$args] code out err
    if {$code != 0} {
        error "exit code $code: [string trim $err]"
    }
    set result [dict create]
    foreach line [split [string trimright $out \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: '$line'"
        }
        if {[dict exists $result $name]} {
            error "$name printed twice"
        }
        dict set result $name $value
    }
    return $result
}

proc expect_near {values name expected tolerance} {
    if {![dict exists $values $name]} {
        error "$name not given"
    }
    set value [dict get $values $name]
    if {!(abs($value - $expected) <= $tolerance)} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

proc expect_below {values name limit} {
    if {![dict exists $values $name]} {
        error "$name not given"
    }
    expect_below_value $name [dict get $values $name] $limit
}

proc expect_below_value {label value limit} {
    if {!($value < $limit)} {
        error "$label = $value, expected below $limit"
    }
}

# A failed run exits 1 and prints a message on stderr and no figures.
# Returns the message.
proc expect_failure {args} {
    lassign [run_script {*}$args] code out err
    if {$code != 1} {
        error "exit code $code, expected 1"
    }
    if {$out ne ""} {
        error "printed figures on failure: [string trim $out]"
    }
    if {[string trim $err] eq ""} {
        error "no message on stderr"
    }
    string trim $err
}

proc expect_failure_with {text args} {
    set err [expect_failure {*}$args]
    if {[string first $text $err] < 0} {
        error "message does not mention '$text': $err"
    }
}

# Runs ngspice once per deck in the work folder, where the deck writes its rawfiles
set simulated [dict create]

proc simulate {deck} {
    if {![dict exists $::simulated $deck]} {
        if {[auto_execok ngspice] eq ""} {
            dict set ::simulated $deck "ngspice is not on PATH"
        } else {
            set log [file join $::work [file rootname $deck].log]
            set here [pwd]
            cd $::work
            set status [catch {exec ngspice -b [file join $::cases $deck] >$log 2>@1}]
            cd $here
            dict set ::simulated $deck [expr {$status ? "ngspice failed on $deck, see $log" : ""}]
        }
    }
    set problem [dict get $::simulated $deck]
    if {$problem ne ""} {
        error $problem
    }
}

# Summary
# The work folder stays behind when a test fails, for a look at what is in it.
proc summary {leftovers} {
    if {$::failed == 0} {
        file delete -force $::work
    } else {
        puts "$leftovers are in $::work"
    }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
