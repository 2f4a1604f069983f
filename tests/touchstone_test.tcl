# Tests of benches/touchstone.tcl on pads, a lossy network and hand-written rawfiles

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set script benches/touchstone.tcl
set work [file join $root build tests touchstone-[pid]]
file delete -force $work
file mkdir $work

# The rawfiles are read back with the project reader, in an interpreter of its
# own so that its helpers do not replace the harness procs.
set reader [interp create]
$reader eval [list source [file join $root benches rawfile.tcl]]

# Harness

# A failed run must leave neither the file nor a partial copy of it.
proc expect_refused {text sparam noise args} {
    set out [output refused.s2p]
    expect_failure_with $text $sparam $noise -out $out {*}$args
    if {[file exists $out]} {
        error "[file tail $out] left behind"
    }
    set partial [glob -nocomplain -directory $::work *.partial-*]
    if {[llength $partial] > 0} {
        error "partial file left behind: $partial"
    }
}

proc expect_within {label value expected tolerance} {
    if {!(abs($value - $expected) <= $tolerance)} {
        error "$label = $value, expected $expected within $tolerance"
    }
}

# Difference of two angles in degrees, wrapped into -180 to 180
proc angle_difference {a b} {
    set difference [expr {fmod($a - $b, 360.0)}]
    if {$difference > 180.0} {
        set difference [expr {$difference - 360.0}]
    } elseif {$difference < -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}

# Touchstone reader
# Returns the comments, the option line and the rows of each block. The noise
# block starts where the frequency first falls.

proc read_touchstone {path} {
    if {![file isfile $path]} {
        error "[file tail $path] was not written"
    }
    set comments {}
    set option ""
    set rows(sparam) {}
    set rows(noise) {}
    set block sparam
    set previous -Inf
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {[string match !* $line]} {
            if {$option ne ""} {
                error "comment after the option line: '$line'"
            }
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        if {[string match #* $line]} {
            if {$option ne ""} {
                error "second option line: '$line'"
            }
            set option $line
            continue
        }
        if {$option eq ""} {
            error "data before the option line: '$line'"
        }
        set values [regexp -all -inline {\S+} $line]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number in '$line'"
            }
        }
        set frequency [lindex $values 0]
        if {$block eq "sparam" && [llength $rows(sparam)] > 0 && $frequency < $previous} {
            set block noise
        } elseif {$frequency <= $previous} {
            error "frequency does not rise at '$line'"
        }
        set width [expr {$block eq "sparam" ? 9 : 5}]
        if {[llength $values] != $width} {
            error "[llength $values] numbers on a $block line, expected $width: '$line'"
        }
        lappend rows($block) $values
        set previous $frequency
    }
    dict create comments $comments option $option sparam $rows(sparam) noise $rows(noise)
}

proc row_at {rows ghz} {
    foreach row $rows {
        if {abs([lindex $row 0] - $ghz) <= 1e-6} {
            return $row
        }
    }
    error "no line at $ghz GHz"
}

# Runs the writer into the work folder and returns its figures and its file
proc write_touchstone {name sparam noise celsius args} {
    set out [output $name.s2p]
    set result [figures $sparam $noise -temp $celsius -out $out {*}$args]
    list $result [read_touchstone $out]
}

# Simulates a case deck and writes its two rawfiles into a Touchstone file
proc deck_touchstone {deck celsius} {
    simulate $deck
    set stem [file rootname $deck]
    write_touchstone $stem [output ${stem}_sparam.raw] [output ${stem}_noise.raw] $celsius
}

# Complex arithmetic on {re im} pairs

proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc cangle {a} {
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

proc cpolar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# Network formulas

# S-parameters in 50 ohm from an ABCD matrix {A B C D}
proc abcd_to_s {abcd} {
    lassign $abcd a b c d
    set z0 {50.0 0.0}
    set b_over [cdiv $b $z0]
    set c_times [cmul $c $z0]
    set denominator [cadd [cadd $a $b_over] [cadd $c_times $d]]
    set two {2.0 0.0}
    set determinant [csub [cmul $a $d] [cmul $b $c]]
    dict create \
        s11 [cdiv [csub [cadd $a $b_over] [cadd $c_times $d]] $denominator] \
        s21 [cdiv $two $denominator] \
        s12 [cdiv [cmul $two $determinant] $denominator] \
        s22 [cdiv [csub [cadd $b_over $d] [cadd $a $c_times]] $denominator]
}

proc abcd_product {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    list [cadd [cmul $a1 $a2] [cmul $b1 $c2]] [cadd [cmul $a1 $b2] [cmul $b1 $d2]] \
        [cadd [cmul $c1 $a2] [cmul $d1 $c2]] [cadd [cmul $c1 $b2] [cmul $d1 $d2]]
}

proc series {impedance} {
    list {1.0 0.0} $impedance {0.0 0.0} {1.0 0.0}
}

proc shunt {admittance} {
    list {1.0 0.0} {0.0 0.0} $admittance {1.0 0.0}
}

# The network of touchstone_network_*.cir: RA and LA in series at port 1, CB
# to ground, RC in series at port 2
set network(ra) 10.0
set network(la) 0.2e-9
set network(cb) 0.1e-12
set network(rc) 20.0

proc network_s {hertz} {
    set omega [expr {2.0 * acos(-1.0) * $hertz}]
    set port1 [series [list $::network(ra) [expr {$omega * $::network(la)}]]]
    set middle [shunt [list 0.0 [expr {$omega * $::network(cb)}]]]
    set port2 [series [list $::network(rc) 0.0]]
    abcd_to_s [abcd_product [abcd_product $port1 $middle] $port2]
}

# Available gain from a source of reflection gs
proc available_gain {s gs} {
    set s11 [dict get $s s11]
    set one {1.0 0.0}
    set input [csub $one [cmul $s11 $gs]]
    set output [cadd [dict get $s s22] [cdiv [cmul [cmul [dict get $s s12] [dict get $s s21]] $gs] $input]]
    expr {[cabs [dict get $s s21]] ** 2 * (1.0 - [cabs $gs] ** 2)
        / ([cabs $input] ** 2 * (1.0 - [cabs $output] ** 2))}
}

# Noise factor of a passive network at kelvin
proc passive_noise_factor {s gs kelvin} {
    expr {1.0 + $kelvin / 290.0 * (1.0 / [available_gain $s $gs] - 1.0)}
}

# Noise factor from a noise line {f NFmin |Gopt| ang(Gopt) rn}
proc line_noise_factor {row gs} {
    lassign $row ghz nfmin_db gopt_mag gopt_deg rn
    set gopt [cpolar $gopt_mag $gopt_deg]
    expr {10.0 ** ($nfmin_db / 10.0) + 4.0 * $rn * [cabs [csub $gs $gopt]] ** 2
        / ((1.0 - [cabs $gs] ** 2) * [cabs [cadd {1.0 0.0} $gopt]] ** 2)}
}

# Pads
# A matched pad of power loss L has NFmin = L and rn = (L - 1/L) / 4 at 290 K,
# and at T its Fmin - 1 and rn grow by T / 290 K.

set pad_loss [expr {10.0 ** 0.3}]
set pad_rn [expr {($pad_loss - 1.0 / $pad_loss) / 4.0}]

foreach {deck celsius kelvin} {touchstone_pad_290k.cir 16.85 290 touchstone_pad_85c.cir 85 358.15} {
    check "pad: matched 3 dB pad at $kelvin K" {
        lassign [deck_touchstone $deck $celsius] result touchstone
        set scaling [expr {$kelvin / 290.0}]
        set nfmin [expr {10.0 * log10(1.0 + $scaling * ($pad_loss - 1.0))}]
        set rn [expr {$scaling * $pad_rn}]
        expect_near $result s21_db -3.0 0.01
        expect_near $result nfmin_db $nfmin 0.01
        expect_near $result nf50_db $nfmin 0.01
        expect_near $result rn_norm $rn 0.001
        expect_below $result gopt_mag 0.001

        # The pad is flat, so every noise line carries the same figures.
        foreach row [dict get $touchstone noise] {
            lassign $row ghz nfmin_db gopt_mag gopt_deg rn_norm
            expect_within "NFmin at $ghz GHz" $nfmin_db $nfmin 0.01
            expect_within "rn at $ghz GHz" $rn_norm $rn 0.001
            expect_within "|Gopt| at $ghz GHz" $gopt_mag 0.0 0.001
        }
        set row [row_at [dict get $touchstone sparam] 24.125]
        lassign $row ghz s11 s11_deg s21 s21_deg s12 s12_deg s22 s22_deg
        expect_within |S21| $s21 [expr {10.0 ** -0.15}] 2e-4
        expect_within |S12| $s12 [expr {10.0 ** -0.15}] 2e-4
        expect_within "S21 angle" $s21_deg 0.0 0.01
        expect_within "S12 angle" $s12_deg 0.0 0.01
        expect_below_value |S11| $s11 0.001
        expect_below_value |S22| $s22 0.001
    }
}

# Lossy network
# S-parameters and noise of the network come from its ABCD matrix. S11 and
# S22 differ by 0.23 in magnitude and every angle is far from 0 and 180
# degrees, so a swapped port, a lost sign or a conjugated Gopt shows.

set network_ghz {1.0 24.125 50.0 75.0}
set noise_ghz {18.0 24.125 30.0}
set sources {{0.5 60.0} {0.5 -60.0} {0.3 180.0} {0.0 0.0}}

check "network: analytic S-parameters are asymmetric" {
    set s [network_s 24.125e9]
    if {abs([cabs [dict get $s s11]] - [cabs [dict get $s s22]]) < 0.1} {
        error "|S11| and |S22| are too close to catch a port swap"
    }
    if {[cabs [csub [dict get $s s21] [dict get $s s12]]] > 1e-12} {
        error "S12 differs from S21 in a reciprocal network"
    }
    foreach name {s11 s21 s22} {
        set angle [cangle [dict get $s $name]]
        if {abs($angle) < 10.0 || abs($angle) > 170.0} {
            error "$name angle $angle degrees would hide a sign error"
        }
    }
}

check "network: S-parameters at 290 K" {
    simulate touchstone_network_290k.cir
    lassign [write_touchstone network_290k [output touchstone_network_290k_sparam.raw] \
        [output touchstone_network_290k_noise.raw] 16.85] result touchstone
    foreach ghz $network_ghz {
        set s [network_s [expr {$ghz * 1e9}]]
        set row [row_at [dict get $touchstone sparam] $ghz]
        foreach name {s11 s21 s12 s22} column {1 3 5 7} {
            set expected [dict get $s $name]
            expect_within "|$name| at $ghz GHz" [lindex $row $column] [cabs $expected] 1e-5
            set angle [lindex $row $column+1]
            expect_within "$name angle at $ghz GHz" [angle_difference $angle [cangle $expected]] 0.0 1e-3
        }
    }
    set s21_db [expr {20.0 * log10([cabs [dict get [network_s 24.125e9] s21]])}]
    expect_near $result s21_db $s21_db 1e-4
}

foreach {deck celsius kelvin} {touchstone_network_290k.cir 16.85 290 touchstone_network_85c.cir 85 358.15} {
    check "network: noise factor against available gain at $kelvin K" {
        lassign [deck_touchstone $deck $celsius] result touchstone
        foreach ghz $noise_ghz {
            set s [network_s [expr {$ghz * 1e9}]]
            set row [row_at [dict get $touchstone noise] $ghz]
            foreach source $sources {
                set gs [cpolar {*}$source]
                set expected [expr {10.0 * log10([passive_noise_factor $s $gs $kelvin])}]
                set written [expr {10.0 * log10([line_noise_factor $row $gs])}]
                expect_within "NF at $ghz GHz from [lindex $source 0] at [lindex $source 1] degrees" \
                    $written $expected 0.002
            }
        }
        set spot [network_s 24.125e9]
        expect_near $result nf50_db [expr {10.0 * log10([passive_noise_factor $spot {0.0 0.0} $kelvin])}] 0.002
        set row [row_at [dict get $touchstone noise] 24.125]
        expect_near $result nfmin_db [lindex $row 1] 1e-4
        expect_near $result gopt_mag [lindex $row 2] 1e-5
        expect_near $result gopt_deg [lindex $row 3] 1e-3
        expect_near $result rn_norm [lindex $row 4] 1e-5
    }
}

# Round trip
# Every written line must give back the rawfile values, with the noise scaled
# from ngspice's kT at 85 C to kT0.

check "network: every line against the rawfiles at 85 C" {
    simulate touchstone_network_85c.cir
    set stem touchstone_network_85c
    lassign [write_touchstone network_round_trip [output ${stem}_sparam.raw] [output ${stem}_noise.raw] 85] \
        result touchstone
    set scaling [expr {358.15 / 290.0}]

    set raw [$reader eval [list read_rawfile [output ${stem}_sparam.raw]]]
    set frequency [$reader eval [list scale $raw frequency]]
    set rows [dict get $touchstone sparam]
    if {[llength $rows] != [llength $frequency]} {
        error "[llength $rows] S lines for [llength $frequency] points"
    }
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} column {1 3 5 7} {
        foreach value [$reader eval [list vector $raw $name]] row $rows hertz $frequency {
            expect_within "frequency" [lindex $row 0] [expr {$hertz / 1e9}] 1e-9
            expect_within "$name at [lindex $row 0] GHz in dB" \
                [expr {20.0 * log10([lindex $row $column] / [cabs $value])}] 0.0 0.001
            expect_within "$name angle at [lindex $row 0] GHz" \
                [angle_difference [lindex $row $column+1] [cangle $value]] 0.0 0.001
        }
    }

    set raw [$reader eval [list read_rawfile [output ${stem}_noise.raw]]]
    set frequency [$reader eval [list scale $raw frequency]]
    set rows [dict get $touchstone noise]
    if {[llength $rows] != [llength $frequency]} {
        error "[llength $rows] noise lines for [llength $frequency] points"
    }
    foreach hertz $frequency nfmin [$reader eval [list vector $raw NFmin]] \
            sopt [$reader eval [list vector $raw SOpt]] rn [$reader eval [list vector $raw Rn]] row $rows {
        lassign $row ghz nfmin_db gopt_mag gopt_deg rn_norm
        expect_within "frequency" $ghz [expr {$hertz / 1e9}] 1e-9
        set factor [expr {1.0 + $scaling * (10.0 ** ([lindex $nfmin 0] / 10.0) - 1.0)}]
        expect_within "NFmin at $ghz GHz" $nfmin_db [expr {10.0 * log10($factor)}] 0.001
        expect_within "|Gopt| at $ghz GHz" $gopt_mag [cabs $sopt] 1e-6
        expect_within "Gopt angle at $ghz GHz" [angle_difference $gopt_deg [cangle $sopt]] 0.0 0.001
        expect_within "rn at $ghz GHz" $rn_norm [expr {$scaling * [lindex $rn 0] / 50.0}] 1e-6
    }
}

# Known noise parameters
# touchstone_noise_known.txt holds NFmin 2 dB, SOpt 0.5 at -30 degrees and Rn
# 25 ohm from 24.0 to 24.25 GHz, and F50 = Fmin + 4 rn |Gopt|^2 / |1 + Gopt|^2.

foreach {celsius kelvin} {16.85 290 85 358.15} {
    check "known noise parameters at $kelvin K" {
        simulate touchstone_pad_290k.cir
        lassign [write_touchstone known_$celsius [output touchstone_pad_290k_sparam.raw] \
            [case touchstone_noise_known.txt] $celsius] result touchstone
        set scaling [expr {$kelvin / 290.0}]
        set fmin [expr {1.0 + $scaling * (10.0 ** 0.2 - 1.0)}]
        set rn [expr {$scaling * 0.5}]
        set gopt [cpolar 0.5 -30.0]
        set f50 [expr {$fmin + 4.0 * $rn * 0.25 / [cabs [cadd {1.0 0.0} $gopt]] ** 2}]
        expect_near $result nfmin_db [expr {10.0 * log10($fmin)}] 1e-5
        expect_near $result nf50_db [expr {10.0 * log10($f50)}] 1e-5
        expect_near $result gopt_mag 0.5 1e-6
        expect_near $result gopt_deg -30.0 1e-4
        expect_near $result rn_norm $rn 1e-6
        if {[llength [dict get $touchstone noise]] != 3} {
            error "[llength [dict get $touchstone noise]] noise lines, expected 3"
        }
    }
}

# File form

check "form: comments, option line and line widths" {
    simulate touchstone_pad_290k.cir
    lassign [write_touchstone form [output touchstone_pad_290k_sparam.raw] \
        [output touchstone_pad_290k_noise.raw] 16.85 -comment "3 dB pad" -comment "second line"] \
        result touchstone
    set comments [dict get $touchstone comments]
    if {[lrange $comments 0 1] ne {{3 dB pad} {second line}}} {
        error "comments begin [lrange $comments 0 1]"
    }
    if {[llength $comments] != 3 || ![string match *touchstone.tcl* [lindex $comments 2]]} {
        error "no single comment naming the writer after the two given: $comments"
    }
    set option [dict get $touchstone option]
    if {$option ne "# GHz S MA R 50"} {
        error "option line '$option'"
    }

    # ngspice runs 593 points from 1 to 75 GHz and 97 from 18 to 30 GHz.
    set sparam [dict get $touchstone sparam]
    set noise [dict get $touchstone noise]
    if {[llength $sparam] != 593 || [llength $noise] != 97} {
        error "[llength $sparam] S lines and [llength $noise] noise lines, expected 593 and 97"
    }
    expect_within "first S frequency" [lindex $sparam 0 0] 1.0 1e-9
    expect_within "last S frequency" [lindex $sparam end 0] 75.0 1e-9
    expect_within "first noise frequency" [lindex $noise 0 0] 18.0 1e-9
    expect_within "last noise frequency" [lindex $noise end 0] 30.0 1e-9
    if {!([lindex $noise 0 0] < [lindex $sparam end 0])} {
        error "noise block does not start below the last S frequency"
    }
    row_at $noise 24.125
}

# Failures

set pad_sparam [output touchstone_pad_290k_sparam.raw]
set pad_noise [output touchstone_pad_290k_noise.raw]

check "fail: missing S-parameter rawfile" {
    simulate touchstone_pad_290k.cir
    expect_refused "rawfile not found" [output no_such_sparam.raw] $pad_noise -temp 27
}

check "fail: missing noise rawfile" {
    simulate touchstone_pad_290k.cir
    expect_refused "rawfile not found" $pad_sparam [output no_such_noise.raw] -temp 27
}

check "fail: truncated S-parameter rawfile" {
    expect_refused "truncated" [case touchstone_sparam_truncated.txt] [case touchstone_noise_known.txt] -temp 27
}

check "fail: letter in a noise rawfile value" {
    simulate touchstone_pad_290k.cir
    expect_refused "bad complex value" $pad_sparam [case touchstone_noise_not_a_number.txt] -temp 27
}

check "fail: noise rawfile without NFmin" {
    simulate touchstone_grids.cir
    simulate touchstone_pad_290k.cir
    expect_refused "no vector 'NFmin'" $pad_sparam [output touchstone_grids_noise_no_nfmin.raw] -temp 27
}

check "fail: rawfiles in the wrong order" {
    simulate touchstone_pad_290k.cir
    expect_refused "no vector 'S_1_1'" $pad_noise $pad_sparam -temp 27
}

check "fail: AC plot in place of SP Analysis" {
    simulate touchstone_pad_290k.cir
    set ac [output touchstone_noise_ac.txt]
    set channel [open $ac w]
    puts -nonewline $channel [string map {"Plotname: SP Analysis" "Plotname: AC Analysis"} \
        [read_text [case touchstone_noise_known.txt]]]
    close $channel
    expect_refused "expected 'SP Analysis'" $pad_sparam $ac -temp 27
}

check "fail: noise grid without 24.125 GHz" {
    simulate touchstone_grids.cir
    simulate touchstone_pad_290k.cir
    expect_refused "no noise point within 1 kHz" $pad_sparam [output touchstone_grids_noise_off_spot.raw] \
        -temp 27
}

check "fail: noise frequencies above the S-parameters" {
    simulate touchstone_grids.cir
    simulate touchstone_pad_290k.cir
    expect_refused "lies outside the S-parameters" [output touchstone_grids_sparam_to_20ghz.raw] $pad_noise \
        -temp 27
}

check "fail: noise block starting on the last S frequency" {
    simulate touchstone_grids.cir
    expect_refused "is not below the last S-parameter frequency" \
        [output touchstone_grids_sparam_to_spot.raw] [output touchstone_grids_noise_spot_only.raw] -temp 27
}

foreach {file text} {
    touchstone_noise_sopt_outside.txt "not under 1"
    touchstone_noise_rn_negative.txt "not positive"
    touchstone_noise_nfmin_overflow.txt "not a finite number"
} {
    check "fail: $file" {
        simulate touchstone_pad_290k.cir
        expect_refused $text $pad_sparam [case $file] -temp 27
    }
}

foreach {label text words} {
    "no -temp" "option -temp is missing" {}
    "-temp without a value" "option -temp needs a value" {-temp}
    "-temp not a number" "not a number" {-temp 85C}
    "-temp at absolute zero" "absolute zero" {-temp -273.15}
    "-temp given twice" "given twice" {-temp 27 -temp 85}
    "unknown option" "unknown option '-freq'" {-temp 27 -freq 24.125e9}
} {
    check "fail: $label" {
        simulate touchstone_pad_290k.cir
        expect_refused $text $pad_sparam $pad_noise {*}$words
    }
}

check "fail: no -out" {
    simulate touchstone_pad_290k.cir
    expect_failure_with "option -out is missing" $pad_sparam $pad_noise -temp 27
}

check "fail: an older file is removed" {
    simulate touchstone_grids.cir
    simulate touchstone_pad_290k.cir
    set out [output refused.s2p]
    set channel [open $out w]
    puts $channel "# GHz S MA R 50"
    close $channel
    expect_refused "no noise point" $pad_sparam [output touchstone_grids_noise_off_spot.raw] -temp 27
}

summary "rawfiles, logs and Touchstone files"
