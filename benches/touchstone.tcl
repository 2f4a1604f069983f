# Touchstone 1.1 two-port file with noise block from ngspice sp rawfiles

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

# Spot frequency and grid tolerances
# The noise grid may pass the ends of the S grid by a rounding error.
set SPOT_FREQUENCY 24.125e9
set SPOT_SNAP 1e3
set EDGE_SLACK 1.0

# Noise reference
set T0 290.0
set R0 50
set ABSOLUTE_ZERO -273.15

# Command line

proc parse_options {words} {
    set options [dict create -comment {}]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {$option ni {-temp -out -comment}} {
            fail "unknown option '$option'"
        }
        if {[llength $words] == 0} {
            fail "option $option needs a value"
        }
        set words [lassign $words value]
        if {$option eq "-comment"} {
            if {[string first \n $value] >= 0} {
                fail "option -comment: a comment must be one line"
            }
            dict lappend options -comment $value
            continue
        }
        if {[dict exists $options $option]} {
            fail "option $option given twice"
        }
        dict set options $option $value
    }
    foreach option {-temp -out} {
        if {![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    set celsius [dict get $options -temp]
    if {![is_number $celsius] || ![is_finite $celsius]} {
        fail "option -temp: '$celsius' is not a number"
    }
    if {$celsius <= $::ABSOLUTE_ZERO} {
        fail "option -temp: $celsius C is at or below absolute zero"
    }
    set out [dict get $options -out]
    if {$out eq "" || [file isdirectory $out]} {
        fail "option -out: '$out' is not a file name"
    }
    return $options
}

# Rawfile checks

proc ghz {hertz} {
    format "%.9g GHz" [expr {$hertz / 1e9}]
}

proc finite_vector {raw name} {
    set values [vector $raw $name]
    foreach value $values {
        foreach part $value {
            if {![is_finite $part]} {
                fail "[dict get $raw path]: $name holds '$part', not a finite number"
            }
        }
    }
    return $values
}

proc real_part {value} {
    lindex $value 0
}

# Magnitude and angle in degrees of a {re im} pair
proc polar {value} {
    lassign $value re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# S21 in dB at the spot, which must be on the grid
proc spot_s21_db {frequency s21} {
    foreach here $frequency value $s21 {
        if {abs($here - $::SPOT_FREQUENCY) <= $::SPOT_SNAP} {
            return [s21_db $value $here]
        }
    }
    fail "no S-parameter point within 1 kHz of [ghz $::SPOT_FREQUENCY]"
}

proc s21_db {value frequency} {
    set magnitude [lindex [polar $value] 0]
    if {$magnitude <= 0} {
        fail "S21 is zero at [ghz $frequency], no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# Touchstone text and spot figures

proc touchstone {sparam_path noise_path options} {
    lassign [read_sp_rawfile $sparam_path] sparam s_frequency
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} {
        set s($name) [finite_vector $sparam $name]
    }
    lassign [read_sp_rawfile $noise_path] noise n_frequency
    set nfmin [finite_vector $noise NFmin]
    set sopt [finite_vector $noise SOpt]
    set rn [finite_vector $noise Rn]

    # Noise grid against the S grid
    set s_low [lindex $s_frequency 0]
    set s_high [lindex $s_frequency end]
    foreach value $n_frequency {
        if {$value < $s_low - $::EDGE_SLACK || $value > $s_high + $::EDGE_SLACK} {
            fail "$noise_path: noise frequency [ghz $value] lies outside the S-parameters\
                ([ghz $s_low] to [ghz $s_high])"
        }
    }
    # Touchstone 1 readers find the noise block by the frequency falling.
    if {[lindex $n_frequency 0] >= $s_high} {
        fail "$noise_path: first noise frequency [ghz [lindex $n_frequency 0]] is not below\
            the last S-parameter frequency [ghz $s_high]"
    }
    set spot -1
    set index 0
    foreach value $n_frequency {
        if {abs($value - $::SPOT_FREQUENCY) <= $::SPOT_SNAP} {
            set spot $index
        }
        incr index
    }
    if {$spot < 0} {
        fail "$noise_path: no noise point within 1 kHz of [ghz $::SPOT_FREQUENCY]"
    }

    foreach value $n_frequency optimum $sopt resistance $rn {
        if {[real_part $resistance] <= 0} {
            fail "$noise_path: Rn is [real_part $resistance] ohm at [ghz $value], not positive"
        }
        if {[lindex [polar $optimum] 0] >= 1.0} {
            fail "$noise_path: |SOpt| is [lindex [polar $optimum] 0] at [ghz $value], not under 1"
        }
    }

    # Header
    set celsius [dict get $options -temp]
    set kelvin [expr {$celsius + 273.15}]
    set lines {}
    foreach comment [dict get $options -comment] {
        lappend lines "! $comment"
    }
    lappend lines "! benches/touchstone.tcl from [file tail $sparam_path] and [file tail $noise_path],\
        noise at $celsius C" \
        "# GHz S MA R $::R0"

    # S-parameters
    foreach value $s_frequency s11 $s(S_1_1) s21 $s(S_2_1) s12 $s(S_1_2) s22 $s(S_2_2) {
        set line [format %.12g [expr {$value / 1e9}]]
        foreach parameter [list $s11 $s21 $s12 $s22] {
            lassign [polar $parameter] magnitude angle
            append line [format " %.10g %.6f" $magnitude $angle]
        }
        lappend lines $line
    }

    # Noise parameters
    # ngspice divides the sp noise by kT at the circuit temperature, not by kT0,
    # so Fmin - 1 and Rn come out as at 290 K. We scale both by T / T0, and
    # Gopt needs no change.
    set scaling [expr {$kelvin / $::T0}]
    set index 0
    foreach value $n_frequency minimum $nfmin optimum $sopt resistance $rn {
        set factor [expr {1.0 + (10.0 ** ([real_part $minimum] / 10.0) - 1.0) * $scaling}]
        if {$factor <= 0} {
            fail "$noise_path: NFmin [real_part $minimum] dB at [ghz $value] has no dB value at $celsius C"
        }
        lassign [polar $optimum] magnitude angle
        set fields [list [format %.12g [expr {$value / 1e9}]] \
            [format %.6f [expr {10.0 * log10($factor)}]] \
            [format %.10g $magnitude] [format %.6f $angle] \
            [format %.10g [expr {[real_part $resistance] * $scaling / $::R0}]]]
        if {$index == $spot} {
            set written $fields
        }
        lappend lines [join $fields " "]
        incr index
    }

    # Spot figures from the written noise line
    lassign $written frequency_ghz nfmin_db gopt_mag gopt_deg rn_norm
    set radians [expr {$gopt_deg * acos(-1.0) / 180.0}]
    set gopt [list [expr {$gopt_mag * cos($radians)}] [expr {$gopt_mag * sin($radians)}]]
    set fmin [expr {10.0 ** ($nfmin_db / 10.0)}]
    set f50 [expr {$fmin + 4.0 * $rn_norm * $gopt_mag ** 2
        / ((1.0 + [lindex $gopt 0]) ** 2 + [lindex $gopt 1] ** 2)}]
    set figures [check_figures [list \
        [list s21_db [spot_s21_db $s_frequency $s(S_2_1)] %.6g] \
        [list nfmin_db $nfmin_db %.6g] \
        [list nf50_db [expr {10.0 * log10($f50)}] %.6g] \
        [list gopt_mag $gopt_mag %.6g] \
        [list gopt_deg $gopt_deg %.6g] \
        [list rn_norm $rn_norm %.6g]]]

    list "[join $lines \n]\n" $figures
}

# The file is written under a temporary name and renamed once complete, so a
# failed or interrupted run never leaves a partial Touchstone file.
proc write_output {path text} {
    set partial "$path.partial-[pid]"
    if {[catch {
        write_text $partial $text
        file rename -force $partial $path
    } message]} {
        catch {file delete $partial}
        fail "cannot write $path: $message"
    }
}

proc remove_stale {path} {
    if {[file isfile $path]} {
        catch {file delete $path}
    }
}

proc main {arguments} {
    set usage "usage: touchstone.tcl SPARAM.raw NOISE.raw -temp CELSIUS -out FILE.s2p ?-comment TEXT ...?"
    set words [lassign $arguments sparam_path noise_path]
    if {$sparam_path eq "" || $noise_path eq ""
            || [string match -* $sparam_path] || [string match -* $noise_path]} {
        fail $usage
    }
    set options [parse_options $words]
    set out [dict get $options -out]

    # A file from an earlier run is removed when the rawfiles fail, so that a
    # failed run is never mistaken for a current one.
    if {[catch {touchstone $sparam_path $noise_path $options} result]} {
        remove_stale $out
        fail $result
    }
    lassign $result text figures
    if {[catch {write_output $out $text} message]} {
        remove_stale $out
        fail $message
    }
    puts [join $figures \n]
}

if {[catch {main $argv} message]} {
    puts stderr "touchstone: $message"
    exit 1
}
