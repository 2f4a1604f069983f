# Compression fit of the transistor drive levels, and the input P1dB of the model

source [file join [file dirname [file dirname [file normalize [info script]]]] tools helpers.tcl]

# Device range of the npn13G2 model card
set VBE_LIMIT 0.96
set VCE_LIMIT 2.0

# Levels and sweep
set REFERENCE_GAP_DB 6.0
set COMPRESSION_DB 1.0
set MIN_LEVELS 3
set MIN_KEPT 3
set MIN_SWEEP_ROWS 10

# The model sets beyond_fit on the noisy input sample, so the bit is only
# checked against pin_max this far from it.
set BEYOND_FIT_MARGIN_DB 0.05

# A normal matrix whose determinant is this small against its diagonal is
# taken as singular.
set SINGULAR_RATIO 1e-12

proc wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# Table reader

# Rows of exactly $columns finite numbers, each as {line values}
proc read_table {path columns} {
    if {![file isfile $path]} {
        fail "file not found: $path"
    }
    if {[catch {read_text $path} text]} {
        fail "cannot read $path: $text"
    }
    set rows {}
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $columns} {
            fail "$path:$number: [llength $tokens] fields, expected $columns"
        }
        set values {}
        foreach token $tokens {
            if {![is_number $token]} {
                fail "$path:$number: '$token' is not a number"
            }
            set value [expr {double($token)}]
            if {![is_finite $value]} {
                fail "$path:$number: '$token' is not finite"
            }
            lappend values $value
        }
        lappend rows [list $number $values]
    }
    return $rows
}

# Transistor drive levels

proc read_levels {path} {
    set rows [read_table $path 5]
    if {[llength $rows] < $::MIN_LEVELS} {
        fail "$path: [llength $rows] levels, at least $::MIN_LEVELS are needed"
    }
    set levels {}
    foreach row $rows {
        lassign $row number values
        lassign $values pin gain phase vbe vce
        lappend levels [dict create line $number pin $pin gain $gain phase $phase vbe $vbe vce $vce \
            kept [expr {$vbe <= $::VBE_LIMIT && $vce <= $::VCE_LIMIT}]]
    }
    set levels [lsort -command compare_pin $levels]
    set previous {}
    foreach level $levels {
        if {$previous ne "" && [dict get $level pin] == [dict get $previous pin]} {
            fail "$path: level [dict get $level pin] dBm is repeated\
                (lines [dict get $previous line] and [dict get $level line])"
        }
        set previous $level
    }
    return $levels
}

proc compare_pin {a b} {
    set left [dict get $a pin]
    set right [dict get $b pin]
    expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}
}

# Reference, window levels with their compression and phase change, and pin_max
proc analyse_levels {path} {
    set levels [read_levels $path]
    set window [lassign $levels reference]
    set reference_pin [dict get $reference pin]
    set next_pin [dict get [lindex $window 0] pin]
    if {$next_pin - $reference_pin < $::REFERENCE_GAP_DB} {
        fail "$path: reference at $reference_pin dBm is less than $::REFERENCE_GAP_DB dB\
            below the next level at $next_pin dBm"
    }
    if {![dict get $reference kept]} {
        fail "$path: reference at $reference_pin dBm is outside the device range\
            (vbe [dict get $reference vbe] V, vce [dict get $reference vce] V)"
    }

    set levels {}
    set pin_max -Inf
    set kept 0
    foreach level $window {
        dict set level y [expr {[dict get $level gain] - [dict get $reference gain]}]
        dict set level phase_change [wrap_degrees [expr {[dict get $level phase] - [dict get $reference phase]}]]
        if {[dict get $level kept]} {
            set pin_max [expr {max($pin_max, [dict get $level pin])}]
            incr kept
        }
        lappend levels $level
    }
    if {$kept < $::MIN_KEPT} {
        fail "$path: too few window levels inside the device range ($kept, at least $::MIN_KEPT are needed)"
    }
    dict create reference $reference levels $levels pin_max $pin_max
}

proc determinant {rows} {
    lassign $rows first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Least squares of y = c1*x + c2*x^2 + c3*x^3, returning {c1 c2 c3 rms}
proc fit_cubic {xs ys what} {
    # Normal equations
    set matrix {}
    set moments {}
    foreach row {1 2 3} {
        set line {}
        foreach column {1 2 3} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set moment 0.0
        foreach x $xs y $ys {
            set moment [expr {$moment + $x ** $row * $y}]
        }
        lappend moments $moment
    }
    set determinant [determinant $matrix]
    set diagonal [expr {[lindex $matrix 0 0] * [lindex $matrix 1 1] * [lindex $matrix 2 2]}]
    if {!($determinant > $::SINGULAR_RATIO * $diagonal)} {
        fail "singular normal equations in the $what fit"
    }

    # Cramer's rule
    set coefficients {}
    foreach column {0 1 2} {
        set replaced {}
        foreach line $matrix moment $moments {
            lappend replaced [lreplace $line $column $column $moment]
        }
        lappend coefficients [expr {[determinant $replaced] / $determinant}]
    }
    lassign $coefficients c1 c2 c3

    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $c1 * $x - $c2 * $x ** 2 - $c3 * $x ** 3) ** 2}]
    }
    list $c1 $c2 $c3 [expr {sqrt($sum / [llength $xs])}]
}

# First window level with 1 dB of compression, returning {pin bound}
proc direct_p1db {levels} {
    set below {}
    foreach level $levels {
        set y [dict get $level y]
        if {$y <= -$::COMPRESSION_DB} {
            if {$below eq ""} {
                return [list [dict get $level pin] 1]
            }
            set pin_below [dict get $below pin]
            set y_below [dict get $below y]
            set pin [expr {$pin_below + ([dict get $level pin] - $pin_below) \
                * (-$::COMPRESSION_DB - $y_below) / ($y - $y_below)}]
            return [list $pin 0]
        }
        set below $level
    }
    list [dict get [lindex $levels end] pin] -1
}

# Commands

proc parse_options {words allowed usage} {
    set options [dict create]
    if {[llength $words] % 2} {
        fail $usage
    }
    foreach {option value} $words {
        if {[lsearch -exact $allowed $option] < 0} {
            fail "unknown option '$option'"
        }
        if {[dict exists $options $option]} {
            fail "option $option given twice"
        }
        dict set options $option $value
    }
    foreach option $allowed {
        if {![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    return $options
}

proc command_fit {path words usage} {
    set options [parse_options $words {-nf -corner -out} $usage]
    set nf [dict get $options -nf]
    if {![is_number $nf] || ![is_finite [expr {double($nf)}]]} {
        fail "option -nf: '$nf' is not a finite number"
    }
    if {$nf < 0} {
        fail "option -nf: $nf dB is below 0 dB"
    }
    set corner [dict get $options -corner]
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        fail "option -corner: '$corner' is not a word"
    }
    set out [dict get $options -out]

    set analysis [analyse_levels $path]
    set reference [dict get $analysis reference]
    set pin_max [dict get $analysis pin_max]
    set levels [dict get $analysis levels]

    # Fit over the kept levels
    set xs {}
    set ys {}
    set phases {}
    set kept 0
    foreach level $levels {
        if {[dict get $level kept]} {
            lappend xs [expr {10.0 ** (([dict get $level pin] - $pin_max) / 10.0)}]
            lappend ys [dict get $level y]
            lappend phases [dict get $level phase_change]
            incr kept
        }
    }
    lassign [fit_cubic $xs $ys AM-AM] am_1 am_2 am_3 rms
    lassign [fit_cubic $xs $phases AM-PM] pm_1 pm_2 pm_3
    lassign [direct_p1db $levels] direct direct_bound

    set parameters [list \
        gain_db [dict get $reference gain] \
        phase_deg [dict get $reference phase] \
        nf_db $nf \
        pin_max_dbm $pin_max \
        am_1 $am_1 \
        am_2 $am_2 \
        am_3 $am_3 \
        pm_1 $pm_1 \
        pm_2 $pm_2 \
        pm_3 $pm_3]
    set figures [list \
        [list direct_ip1db_dbm $direct %.4f] \
        [list direct_ip1db_bound $direct_bound %d] \
        [list levels_kept $kept %d] \
        [list levels_dropped [expr {[llength $levels] - $kept}] %d] \
        [list fit_rms_db $rms %.4g]]
    foreach {name value} $parameters {
        if {![is_finite $value]} {
            fail "$name is not a finite number ($value)"
        }
    }
    set lines [check_figures $figures]

    # Parameter file
    # It is written beside its final name and renamed, so a failed run never
    # leaves a partial file for the model to read.
    set text "# generated by model/fit.tcl from $path\ncorner $corner\n"
    foreach {name value} $parameters {
        append text "$name [format %.10g $value]\n"
    }
    set partial $out.partial
    if {[catch {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $out
    } message]} {
        catch {file delete $partial}
        fail "cannot write $out: $message"
    }
    return $lines
}

# Model drive sweep, each row as {line pin gain beyond_fit}
proc read_sweep {path} {
    set rows [read_table $path 5]
    if {[llength $rows] < $::MIN_SWEEP_ROWS} {
        fail "$path: [llength $rows] sweep rows, at least $::MIN_SWEEP_ROWS are needed"
    }
    set sweep {}
    set previous {}
    foreach row $rows {
        lassign $row number values
        lassign $values pin pout gain phase beyond
        if {$beyond != 0 && $beyond != 1} {
            fail "$path:$number: beyond_fit is $beyond, expected 0 or 1"
        }
        if {$previous ne "" && $pin <= $previous} {
            fail "$path:$number: pin_dbm $pin does not ascend from $previous"
        }
        set previous $pin
        lappend sweep [list $number $pin $gain [expr {int($beyond)}]]
    }
    return $sweep
}

proc command_p1db {sweep_path words usage} {
    if {[llength $words] != 1} {
        fail $usage
    }
    set levels_path [lindex $words 0]
    set sweep [read_sweep $sweep_path]
    set analysis [analyse_levels $levels_path]
    set pin_max [dict get $analysis pin_max]

    # Sweep and levels must come from the same fit
    foreach row $sweep {
        lassign $row number pin gain beyond
        if {($beyond && $pin < $pin_max - $::BEYOND_FIT_MARGIN_DB)
                || (!$beyond && $pin > $pin_max + $::BEYOND_FIT_MARGIN_DB)} {
            fail "$sweep_path:$number: beyond_fit is $beyond at $pin dBm,\
                but the highest kept level of $levels_path is $pin_max dBm"
        }
    }

    set lowest {}
    foreach level [dict get $analysis levels] {
        if {[dict get $level kept]} {
            set lowest $level
            break
        }
    }
    if {[dict get $lowest y] < -$::COMPRESSION_DB} {
        set result [list [dict get $lowest pin] 1]
    } else {
        set result [sweep_p1db $sweep_path $sweep $pin_max]
    }
    check_figures [list \
        [list ip1db_dbm [lindex $result 0] %.4f] \
        [list ip1db_bound [lindex $result 1] %d]]
}

# Crossing of the sweep, held at or below pin_max, returning {pin bound}
proc sweep_p1db {path sweep pin_max} {
    set start [lindex $sweep 0 2]
    set below {}
    foreach row $sweep {
        lassign $row number pin gain
        set y [expr {$gain - $start}]
        if {$y <= -$::COMPRESSION_DB} {
            lassign $below pin_below y_below
            set crossing [expr {$pin_below + ($pin - $pin_below) \
                * (-$::COMPRESSION_DB - $y_below) / ($y - $y_below)}]
            if {$crossing > $pin_max} {
                return [list $pin_max -1]
            }
            return [list $crossing 0]
        }
        set below [list $pin $y]
    }
    set last [lindex $sweep end 1]
    if {$last < $pin_max} {
        fail "$path: sweep ends at $last dBm without 1 dB of compression,\
            below the highest kept level at $pin_max dBm"
    }
    list $pin_max -1
}

# Command line

proc main {arguments} {
    set usage "usage: fit.tcl fit LEVELS -nf NF_DB -corner NAME -out PARAMS | p1db SWEEP LEVELS"
    set words [lassign $arguments command path]
    if {$path eq ""} {
        fail $usage
    }
    switch -- $command {
        fit {
            set lines [command_fit $path $words $usage]
        }
        p1db {
            set lines [command_p1db $path $words $usage]
        }
        default {
            fail $usage
        }
    }
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "fit: $message"
    exit 1
}
