# Noiseless drive sweep of the LNA model, in the harness's sweep format

# Levels in tenths of a dB about pin_max, as in model/lna_model_run.sv
set SWEEP_FIRST -250
set SWEEP_LAST 50
set HOLD_STEPS 100000

proc model_curve {params prefix x} {
    expr {[dict get $params ${prefix}_1] * $x + [dict get $params ${prefix}_2] * $x ** 2
        + [dict get $params ${prefix}_3] * $x ** 3}
}

# Drive where the output power first falls on a fine grid over (0, 1], or "" if it never does
proc hold_drive {params} {
    set highest 0.0
    for {set step 1} {$step <= $::HOLD_STEPS} {incr step} {
        set x [expr {double($step) / $::HOLD_STEPS}]
        set power [expr {$x * 10.0 ** ([model_curve $params am $x] / 10.0)}]
        if {$power < $highest} {
            return [expr {double($step - 1) / $::HOLD_STEPS}]
        }
        set highest $power
    }
    return ""
}

# Gain change in dB and phase change in degrees at drive x
proc model_response {params hold x} {
    if {$hold ne "" && $x > $hold} {
        set gain [expr {[model_curve $params am $hold] - 10.0 * log10($x / $hold)}]
        return [list $gain [model_curve $params pm $hold]]
    }
    if {$x > 1.0} {
        set slope [expr {log(10.0) / 10.0 * ([dict get $params am_1] + 2.0 * [dict get $params am_2]
            + 3.0 * [dict get $params am_3])}]
        set slope [expr {min(max($slope, -1.0), 0.0)}]
        set gain [expr {[model_curve $params am 1.0] + $slope * 10.0 * log10($x)}]
        return [list $gain [model_curve $params pm 1.0]]
    }
    list [model_curve $params am $x] [model_curve $params pm $x]
}

# Rows of {pin_dbm pout_dbm gain_db phase_deg beyond_fit}
proc model_sweep {params} {
    set hold [hold_drive $params]
    set pin_max [dict get $params pin_max_dbm]
    set rows {}
    for {set level $::SWEEP_FIRST} {$level <= $::SWEEP_LAST} {incr level} {
        set pin [expr {$pin_max + $level / 10.0}]
        set x [expr {10.0 ** ($level / 100.0)}]
        lassign [model_response $params $hold $x] gain_change phase_change
        set gain [expr {[dict get $params gain_db] + $gain_change}]
        lappend rows [list $pin [expr {$pin + $gain}] $gain \
            [expr {[dict get $params phase_deg] + $phase_change}] [expr {$level > 0}]]
    }
    return $rows
}

proc write_model_sweep {params path {comment ""}} {
    set channel [open $path w]
    foreach line [split $comment \n] {
        if {$line ne ""} {
            puts $channel "# $line"
        }
    }
    puts $channel "# pin_dbm pout_dbm gain_db phase_deg beyond_fit"
    foreach row [model_sweep $params] {
        puts $channel [format "%.2f %.6f %.6f %.6f %d" {*}$row]
    }
    close $channel
}

proc read_model_params {path} {
    set channel [open $path r]
    set params [dict create]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} {
            dict set params {*}$line
        }
    }
    close $channel
    foreach key {gain_db phase_deg pin_max_dbm am_1 am_2 am_3 pm_1 pm_2 pm_3} {
        if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
            error "$path: no number for $key"
        }
    }
    return $params
}

# tclsh tests/model_sweep.tcl PARAMS SWEEP [COMMENT]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: model_sweep.tcl PARAMS SWEEP \[COMMENT\]"
        exit 1
    }
    lassign $argv params_path sweep_path comment
    write_model_sweep [read_model_params $params_path] $sweep_path $comment
}
