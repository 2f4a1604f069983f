# Grids, complex arithmetic and tone phasors shared by the measurement scripts

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

set UNIFORM_TOLERANCE 1e-6

# Band edges get 1 Hz of slack, because a sweep that is meant to land on an
# edge can miss it by a rounding error and would then fail the coverage check.
set EDGE_SLACK 1.0

# Frequency grid

# Indices of the points from low to high, which the data must cover
proc covered_points {raw frequency low high label} {
    set slack $::EDGE_SLACK
    if {[lindex $frequency 0] > $low + $slack || [lindex $frequency end] < $high - $slack} {
        fail "[dict get $raw path]: data from [lindex $frequency 0] to [lindex $frequency end] Hz\
            does not cover the $label $low to $high Hz"
    }
    set inside {}
    set index 0
    foreach value $frequency {
        if {$value >= $low - $slack && $value <= $high + $slack} {
            lappend inside $index
        }
        incr index
    }
    if {[llength $inside] < 2} {
        fail "[dict get $raw path]: fewer than 2 points in the $label"
    }
    return $inside
}

# Complex arithmetic on {re im} pairs

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc conj {a} {
    lassign $a re im
    list $re [expr {-$im}]
}

proc cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc db20 {value where} {
    set magnitude [cabs $value]
    if {$magnitude <= 0} {
        fail "zero magnitude of $where, no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# Transient data

# Transient rawfile on the solver's own time points, which must increase
proc read_solver_transient {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "Transient Analysis"
    if {[dict get $raw complex]} {
        fail "$path: transient data must be real"
    }
    set time [scale $raw time]
    if {[llength $time] < 2} {
        fail "$path: fewer than 2 time points"
    }
    set previous -Inf
    foreach t $time {
        if {$t <= $previous} {
            fail "$path: time does not increase at $t s"
        }
        set previous $t
    }
    list $raw $time
}

# Transient rawfile on a uniform time grid
proc read_transient {path} {
    lassign [read_solver_transient $path] raw time
    set count [llength $time]
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    set index 0
    foreach t $time {
        if {abs($t - ($start + $index * $step)) > $::UNIFORM_TOLERANCE * $step} {
            fail "$path: time grid is not uniform at $t s, the deck must run linearize before write"
        }
        incr index
    }
    list $raw $time $start $step $count
}

# Phasor at f0 by a single-bin DFT over whole periods from sample first, as
# {real imaginary} of the cosine amplitude. The integral is a trapezoid sum,
# and the last partial step up to the exact end of the periods is interpolated
# to avoid leakage from a ragged edge.
proc tone_phasor {time samples first stop frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set index $first
    set t [lindex $time $index]
    set x [lindex $samples $index]
    set begin $t
    while {$t < $stop} {
        set t_next [lindex $time $index+1]
        set x_next [lindex $samples $index+1]
        if {$t_next > $stop} {
            set x_next [expr {$x + ($x_next - $x) * ($stop - $t) / ($t_next - $t)}]
            set t_next $stop
        }
        set width [expr {$t_next - $t}]
        set real [expr {$real + 0.5 * $width * ($x * cos($omega * $t) + $x_next * cos($omega * $t_next))}]
        set imaginary [expr {$imaginary - 0.5 * $width * ($x * sin($omega * $t) + $x_next * sin($omega * $t_next))}]
        incr index
        set t $t_next
        set x $x_next
    }
    set scale [expr {2.0 / ($stop - $begin)}]
    list [expr {$scale * $real}] [expr {$scale * $imaginary}]
}

# Command-line options: each option and the count of values it takes, all
# required but those listed as optional
proc parse_options {words arity {optional {}}} {
    set options [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {![dict exists $arity $option]} {
            fail "unknown option '$option'"
        }
        if {[dict exists $options $option]} {
            fail "option $option given twice"
        }
        set count [dict get $arity $option]
        if {[llength $words] < $count} {
            fail "option $option needs $count values"
        }
        dict set options $option [lrange $words 0 $count-1]
        set words [lrange $words $count end]
    }
    dict for {option count} $arity {
        if {$option ni $optional && ![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    return $options
}
