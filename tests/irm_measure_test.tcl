# Tests of benches/irm_measure.tcl on synthetic rawfiles and an ideal polyphase

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set script benches/irm_measure.tcl
set work [file join $root build tests irm_measure-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1.0)}]

# Rawfile writers

proc write_raw {path plotname flags names columns} {
    set lines [list "Title: synthetic $plotname" "Plotname: $plotname" "Flags: $flags" \
        "No. Variables: [llength $names]" "No. Points: [llength [lindex $columns 0]]" Variables:]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index == 0 ? [lindex $names 0] : "voltage"}]"
        incr index
    }
    lappend lines Values:
    set count [llength [lindex $columns 0]]
    for {set point 0} {$point < $count} {incr point} {
        set first 1
        foreach column $columns {
            set value [lindex $column $point]
            if {$flags eq "complex"} {
                set text [format %.15e,%.15e {*}$value]
            } else {
                set text [format %.15e $value]
            }
            lappend lines [expr {$first ? " $point\t$text" : "\t$text"}]
            set first 0
        }
        lappend lines ""
    }
    write_text $path [join $lines \n]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Transient pair
# The IF pair carries the differential tones unevenly (three quarters on
# v(ifp), a quarter of the opposite sign on v(ifn)), so taking the sum or one
# side alone is off by 6 dB or more. The LO tone sits on v(rfin) with the RF
# tones beside it.

set emf 0.01
set lo 2.0e9
set ifs {70e6 100e6 130e6}

proc tran_run {path kind amplitudes args} {
    set options [dict merge [dict create -tones $::ifs -deck_ifs $::ifs -lo_amplitude 1e-3 \
        -step 50e-12 -points 2401 -rfin 1 -supply 1 -uneven 0 -emf_vector {}] $args]
    set step [dict get $options -step]
    set tones [dict get $options -tones]
    set sign [expr {$kind eq "wanted" ? 1.0 : -1.0}]
    set names {time v(ifp) v(ifn)}
    set time {}
    set ifp {}
    set ifn {}
    set rfin {}
    set vs {}
    set isup {}
    for {set point 0} {$point < [dict get $options -points]} {incr point} {
        set t [expr {$point * $step}]
        if {[dict get $options -uneven] && $point % 7 == 3} {
            set t [expr {$t + 0.2 * $step}]
        }
        set difference 0.0
        set phase 0.4
        foreach frequency $tones amplitude $amplitudes {
            set difference [expr {$difference + $amplitude * cos(2.0 * $::pi * $frequency * $t + $phase)}]
            set phase [expr {$phase + 1.1}]
        }
        lappend time $t
        lappend ifp [expr {0.9 + 0.75 * $difference}]
        lappend ifn [expr {0.9 - 0.25 * $difference}]
        set rf [expr {[dict get $options -lo_amplitude] * cos(2.0 * $::pi * $::lo * $t + 0.3)}]
        foreach frequency $tones {
            set rf [expr {$rf + 2e-3 * cos(2.0 * $::pi * ($::lo + $sign * $frequency) * $t)}]
        }
        lappend rfin $rf
        lappend vs 2.0
        lappend isup [expr {-5e-3 - 1e-3 * cos(2.0 * $::pi * 100e6 * $t)}]
    }
    set columns [list $time $ifp $ifn]
    if {[dict get $options -rfin]} {
        lappend names v(rfin)
        lappend columns $rfin
    }
    if {[dict get $options -supply]} {
        lappend names v(vs) i(vsup)
        lappend columns $vs $isup
    }
    set count [llength $time]
    set number 0
    foreach frequency [dict get $options -deck_ifs] {
        incr number
        lappend names if_tone_$number rf_tone_$number
        lappend columns [lrepeat $count $frequency] [lrepeat $count [expr {$::lo + $sign * $frequency}]]
    }
    lappend names lo_tone
    lappend columns [lrepeat $count $::lo]
    if {[dict get $options -emf_vector] ne ""} {
        lappend names rf_emf
        lappend columns [lrepeat $count [dict get $options -emf_vector]]
    }
    write_raw $path "Transient Analysis (linearized)" real $names $columns
    return $path
}

# Differential amplitudes at 70, 100 and 130 MHz for half the EMF of 5 mV:
# gains of 12.04, 6.02 and 18.06 dB, and IRR of 40, 46.02 and 34 dB.
set wanted_amplitudes {20e-3 10e-3 40e-3}
set image_amplitudes {0.2e-3 0.05e-3 0.8e-3}

tran_run [output wanted.raw] wanted $wanted_amplitudes
tran_run [output image.raw] image $image_amplitudes -lo_amplitude 2e-3
set window {-window 20e-9 120e-9}

check "tran: known gains, IRR, LO at RFIN and power" {
    set result [figures tran [output wanted.raw] [output image.raw] -if $ifs {*}$window -emf $emf -lo $lo]
    foreach frequency {70 100 130} wanted $wanted_amplitudes image $image_amplitudes {
        set gain [expr {20.0 * log10($wanted / 5e-3)}]
        set leak [expr {20.0 * log10($image / 5e-3)}]
        expect_near $result cg_${frequency}_db $gain 0.01
        expect_near $result cg_image_${frequency}_db $leak 0.01
        expect_near $result irr_${frequency}_db [expr {$gain - $leak}] 0.01
    }
    expect_near $result irr_70_db 40.0 0.01
    expect_near $result irr_130_db 33.98 0.01
    # 2 mV in the image run is the higher: -43.98 dBm into 50 ohm
    expect_near $result lo_at_rfin_dbm [expr {10.0 * log10(4e-6 / 100.0 / 1e-3)}] 0.01
    expect_near $result power_mw 10.0 1e-3
}

check "tran: IFs listed in another order give the same figures" {
    set result [figures tran [output wanted.raw] [output image.raw] -if {130e6 70e6 100e6} {*}$window -emf $emf]
    expect_near $result irr_100_db [expr {20.0 * log10(10e-3 / 0.05e-3)}] 0.01
    if {[dict exists $result lo_at_rfin_dbm]} {
        error "lo_at_rfin_dbm printed without -lo"
    }
}

check "tran: LO at RFIN higher in the wanted run" {
    tran_run [output wanted_strong_lo.raw] wanted $wanted_amplitudes -lo_amplitude 4e-3
    set result [figures tran [output wanted_strong_lo.raw] [output image.raw] -if $ifs {*}$window -emf $emf -lo $lo]
    expect_near $result lo_at_rfin_dbm [expr {10.0 * log10(16e-6 / 100.0 / 1e-3)}] 0.01
}

check "fail: wanted and image runs swapped" {
    expect_failure_with "not the wanted tone" tran [output image.raw] [output wanted.raw] -if $ifs {*}$window -emf $emf
}

check "fail: window of non-whole periods" {
    expect_failure_with "not a whole number" tran [output wanted.raw] [output image.raw] -if $ifs \
        -window 20e-9 115e-9 -emf $emf
}

check "fail: image tone missing at 130 MHz" {
    tran_run [output image_missing.raw] image {0.2e-3 0.05e-3 0.0}
    expect_failure_with "no tone at IF 130e6" tran [output wanted.raw] [output image_missing.raw] \
        -if $ifs {*}$window -emf $emf
}

check "fail: image tones under the floor" {
    tran_run [output image_floor.raw] image {1e-11 1e-11 1e-11}
    expect_failure_with "no tone" tran [output wanted.raw] [output image_floor.raw] -if $ifs {*}$window -emf $emf
}

check "fail: pair whose IFs differ" {
    tran_run [output image_120.raw] image $image_amplitudes -tones {70e6 100e6 120e6} -deck_ifs {70e6 100e6 120e6}
    expect_failure_with "differ from the IFs" tran [output wanted.raw] [output image_120.raw] \
        -if $ifs {*}$window -emf $emf
}

check "fail: IFs asked for that the decks did not run" {
    expect_failure_with "differ from the IFs" tran [output wanted.raw] [output image.raw] \
        -if {70e6 100e6} {*}$window -emf $emf
}

check "fail: runs on different grids" {
    tran_run [output image_fine.raw] image $image_amplitudes -step 25e-12 -points 4801
    expect_failure_with "different time grids" tran [output wanted.raw] [output image_fine.raw] \
        -if $ifs {*}$window -emf $emf
}

check "fail: grid not linearized" {
    tran_run [output wanted_uneven.raw] wanted $wanted_amplitudes -uneven 1
    expect_failure_with "not uniform" tran [output wanted_uneven.raw] [output image.raw] -if $ifs {*}$window -emf $emf
}

check "fail: -lo off the decks' LO, or without v(rfin)" {
    expect_failure_with "option -lo" tran [output wanted.raw] [output image.raw] -if $ifs {*}$window \
        -emf $emf -lo 2.1e9
    tran_run [output image_no_rfin.raw] image $image_amplitudes -rfin 0
    expect_failure_with "no vector v(rfin)" tran [output wanted.raw] [output image_no_rfin.raw] \
        -if $ifs {*}$window -emf $emf -lo $lo
}

check "fail: garbled and truncated transient rawfiles" {
    expect_failure_with "bad value" tran [case irm_tran_garbled.txt] [output image.raw] -if $ifs {*}$window -emf $emf
    set text [read_text [output image.raw]]
    write_text [output image_truncated.raw] [string range $text 0 [expr {[string length $text] / 2}]]
    expect_failure_with "truncated" tran [output wanted.raw] [output image_truncated.raw] \
        -if $ifs {*}$window -emf $emf
}

# IF polyphase residue

# The rejected sequence of an ideal polyphase leaks by the product of
# (1 - f/fz) / (1 + f/fz) over its zeros, whatever drives and loads it.
check "residue: ideal polyphase against its zeros" {
    simulate irm_poly_ideal.cir
    set result [figures residue [output irm_poly_ideal_passed.raw] [output irm_poly_ideal_rejected.raw]]
    set worst 0.0
    for {set step 0} {$step <= 60} {incr step} {
        set frequency [expr {70e6 + 1e6 * $step}]
        set product 1.0
        foreach zero {60e6 94e6 148e6} {
            set product [expr {$product * abs((1.0 - $frequency / $zero) / (1.0 + $frequency / $zero))}]
        }
        if {$product > $worst} {
            set worst $product
            set worst_frequency $frequency
        }
    }
    expect_near $result if_residue_db [expr {20.0 * log10($worst)}] 0.01
    expect_near $result if_residue_mhz [expr {$worst_frequency / 1e6}] 1e-6
}

# EMFs of a sequence, rotation j for the passed one
proc sequence_columns {rotation} {
    list {1.0 0.0} {-1.0 0.0} [list 0.0 $rotation] [list 0.0 [expr {-$rotation}]]
}

# Residue files on 60 to 140 MHz. The output pair carries the transfer from
# the I EMFs (2 V differential) split unevenly over v(op) and v(on), with the
# passed transfer at 0.5 (6.02 dB of loss) and the rejected one at the
# magnitudes given by frequency.
proc residue_pair {name leaks {rotations {1.0 -1.0}}} {
    set frequencies {60e6 70e6 85e6 100e6 115e6 130e6 140e6}
    foreach kind {passed rejected} rotation $rotations {
        set columns [list [lmap f $frequencies {list $f 0.0}]]
        foreach emf [sequence_columns $rotation] {
            lappend columns [lrepeat [llength $frequencies] $emf]
        }
        set op {}
        set on {}
        foreach frequency $frequencies {
            set gain [expr {$kind eq "passed" ? 0.5 : [dict get $leaks $frequency]}]
            lassign [list [expr {1.2 * $gain}] [expr {1.6 * $gain}]] re im
            lappend op [list [expr {0.75 * $re}] [expr {0.75 * $im}]]
            lappend on [list [expr {-0.25 * $re}] [expr {-0.25 * $im}]]
        }
        lappend columns $op $on
        write_raw [output ${name}_$kind.raw] "AC Analysis" complex \
            {frequency v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)} $columns
    }
}

# The points outside 70 to 130 MHz leak more and must be left out.
foreach {label leaks worst worst_mhz} {
    "low edge" {60e6 0.4 70e6 4e-3 85e6 1e-3 100e6 1e-3 115e6 1e-3 130e6 2e-3 140e6 0.4} 4e-3 70
    "high edge" {60e6 0.4 70e6 2e-3 85e6 1e-3 100e6 1e-3 115e6 1e-3 130e6 4e-3 140e6 0.4} 4e-3 130
} {
    check "residue: worst at the $label" {
        residue_pair residue_worst [set leaks]
        set result [figures residue [output residue_worst_passed.raw] [output residue_worst_rejected.raw]]
        expect_near $result if_residue_db [expr {20.0 * log10([set worst] / 0.5)}] 1e-3
        expect_near $result if_residue_mhz [set worst_mhz] 1e-6
        expect_near $result if_loss_db [expr {-20.0 * log10(0.5)}] 1e-3
    }
}

set flat {60e6 1e-3 70e6 1e-3 85e6 1e-3 100e6 1e-3 115e6 1e-3 130e6 1e-3 140e6 1e-3}

check "fail: passed and rejected files swapped" {
    residue_pair residue_flat $flat
    expect_failure_with "not the passed sequence" residue [output residue_flat_rejected.raw] \
        [output residue_flat_passed.raw]
}

check "fail: both files driven with one sequence" {
    residue_pair residue_same $flat {1.0 1.0}
    expect_failure_with "not the rejected sequence" residue [output residue_same_passed.raw] \
        [output residue_same_rejected.raw]
}

check "fail: residue data short of the IF band" {
    write_raw [output narrow_passed.raw] "AC Analysis" complex {frequency v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)} \
        [list {{80e6 0} {90e6 0}} {{1 0} {1 0}} {{-1 0} {-1 0}} {{0 1} {0 1}} {{0 -1} {0 -1}} {{1 0} {1 0}} {{0 0} {0 0}}]
    write_raw [output narrow_rejected.raw] "AC Analysis" complex {frequency v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)} \
        [list {{80e6 0} {90e6 0}} {{1 0} {1 0}} {{-1 0} {-1 0}} {{0 -1} {0 -1}} {{0 1} {0 1}} {{1e-3 0} {1e-3 0}} {{0 0} {0 0}}]
    expect_failure_with "does not cover" residue [output narrow_passed.raw] [output narrow_rejected.raw]
}

# LO quadrature

# Q lags I by 90 degrees plus the error given in degrees, with the amplitude
# ratio given in dB, at 23, 23.4, 24 and 24.65 GHz; 23 GHz lies outside the band.
proc quadrature_file {name errors} {
    set columns [list {} {} {} {} {}]
    foreach {frequency phase_error amplitude_db} $errors {
        set angle [expr {(-90.0 + $phase_error) * $::pi / 180.0}]
        set ratio [expr {10.0 ** ($amplitude_db / 20.0)}]
        set i {0.3 0.4}
        set q [list [expr {$ratio * (0.3 * cos($angle) - 0.4 * sin($angle))}] \
            [expr {$ratio * (0.3 * sin($angle) + 0.4 * cos($angle))}]]
        set row [list [list $frequency 0.0] [list 1.0 0.2] [list [expr {1.0 - 0.3}] [expr {0.2 - 0.4}]] \
            [list [expr {0.5 + [lindex $q 0] / 2}] [expr {[lindex $q 1] / 2}]] \
            [list [expr {0.5 - [lindex $q 0] / 2}] [expr {-[lindex $q 1] / 2}]]]
        foreach index {0 1 2 3 4} value $row {
            lset columns $index [concat [lindex $columns $index] [list $value]]
        }
    }
    write_raw [output $name.raw] "AC Analysis" complex {frequency v(ip) v(in) v(qp) v(qn)} $columns
    output $name.raw
}

foreach {label errors phase amplitude} {
    "worst phase low, amplitude high" {23e9 9.0 3.0 23.4e9 -1.5 0.05 24e9 0.5 -0.02 24.65e9 0.2 -0.3} 1.5 0.3
    "worst phase high, amplitude low" {23e9 9.0 3.0 23.4e9 0.2 -0.3 24e9 0.5 -0.02 24.65e9 -1.5 0.05} 1.5 0.3
} {
    check "quadrature: $label" {
        set path [quadrature_file quadrature [set errors]]
        set result [figures quadrature $path -band 23.4e9 24.65e9]
        expect_near $result lo_phase_error_deg [set phase] 1e-6
        expect_near $result lo_amplitude_error_db [set amplitude] 1e-6
    }
}

# 181 degrees must wrap to 179.
check "quadrature: I and Q swapped read 180 degrees" {
    set path [quadrature_file swapped {23.4e9 178.0 0.0 24e9 181.0 0.0 24.65e9 179.5 0.0}]
    set result [figures quadrature $path -band 23.4e9 24.65e9]
    expect_near $result lo_phase_error_deg 179.5 1e-6
}

check "fail: quadrature band not covered, garbled file" {
    set path [quadrature_file short {23.4e9 0.1 0.0 24e9 0.1 0.0}]
    expect_failure_with "does not cover" quadrature $path -band 23.4e9 24.65e9
    expect_failure_with "truncated" quadrature [case irm_quadrature_garbled.txt] -band 23.4e9 24.65e9
}

check "fail: unknown subcommand and missing option" {
    expect_failure_with "usage" noise [output wanted.raw]
    expect_failure_with "no option -emf and no vector rf_emf" tran [output wanted.raw] [output image.raw] -if $ifs {*}$window
}

# EMF from the decks, and compression against a larger run

check "tran: EMF from the decks' rf_emf, and compression of a large run" {
    tran_run [output wanted_emf.raw] wanted $wanted_amplitudes -emf_vector $emf
    tran_run [output image_emf.raw] image $image_amplitudes -emf_vector $emf
    # ten times the EMF with 1, 2 and 3 dB less gain at 70, 100 and 130 MHz
    set large {}
    foreach amplitude $wanted_amplitudes loss {1.0 2.0 3.0} {
        lappend large [expr {10.0 * $amplitude * 10.0 ** (-$loss / 20.0)}]
    }
    tran_run [output large_emf.raw] wanted $large -emf_vector [expr {10.0 * $emf}]
    set result [figures tran [output wanted_emf.raw] [output image_emf.raw] -if $ifs {*}$window \
        -large [output large_emf.raw]]
    expect_near $result cg_100_db [expr {20.0 * log10(10e-3 / 5e-3)}] 0.01
    expect_near $result compression_70_db 1.0 0.01
    expect_near $result compression_100_db 2.0 0.01
    expect_near $result compression_130_db 3.0 0.01
}

check "fail: runs with different EMFs, a large run no larger" {
    tran_run [output image_emf2.raw] image $image_amplitudes -emf_vector [expr {2.0 * $emf}]
    expect_failure_with "EMFs differ" tran [output wanted_emf.raw] [output image_emf2.raw] -if $ifs {*}$window
    expect_failure_with "no larger" tran [output wanted_emf.raw] [output image_emf.raw] -if $ifs {*}$window \
        -large [output wanted_emf.raw]
}

# Port match

# S11 of the RF port in dB at 23.3, 23.5, 24.125, 24.75 and 24.85 GHz, and the
# LO port's at the same points; the worst in band must be picked, not the
# worse value outside it.
proc sparam_file {name rf lo} {
    set frequencies {23.3e9 23.4e9 23.5e9 24.125e9 24.65e9 24.75e9 24.85e9}
    set columns [list [lmap f $frequencies {list $f 0.0}]]
    foreach values [list $rf {} {} $lo] {
        set column {}
        foreach value [expr {$values eq "" ? [lrepeat 7 -30.0] : $values}] {
            set magnitude [expr {10.0 ** ($value / 20.0)}]
            lappend column [list [expr {0.6 * $magnitude}] [expr {-0.8 * $magnitude}]]
        }
        lappend columns $column
    }
    set path [output $name.raw]
    write_raw $path "SP Analysis" complex {frequency S_1_1 S_2_1 S_1_2 S_2_2} $columns
    return $path
}

foreach {label rf lo rf_worst rf_ghz lo_worst lo_ghz} {
    "worst at the low edges" {-3 -30 -12 -20 -25 -22 -3} {-3 -11 -20 -25 -18 -3 -3} -12 23.5 -11 23.4
    "worst at the high edges" {-3 -30 -22 -20 -25 -12 -3} {-3 -18 -20 -25 -11 -3 -3} -12 24.75 -11 24.65
} {
    check "sparam: $label" {
        set result [figures sparam [sparam_file sparam [set rf] [set lo]]]
        expect_near $result rf_s11_max_db [set rf_worst] 1e-6
        expect_near $result rf_s11_max_ghz [set rf_ghz] 1e-9
        expect_near $result lo_s11_max_db [set lo_worst] 1e-6
        expect_near $result lo_s11_max_ghz [set lo_ghz] 1e-9
    }
}

check "fail: sparam band not covered, and real data" {
    set frequencies {23.5e9 24e9}
    set columns [list [lmap f $frequencies {list $f 0.0}]]
    foreach vector {1 2 3 4} {
        lappend columns [lrepeat 2 {0.1 0.0}]
    }
    write_raw [output sparam_short.raw] "SP Analysis" complex {frequency S_1_1 S_2_1 S_1_2 S_2_2} $columns
    expect_failure_with "does not cover" sparam [output sparam_short.raw]
    write_raw [output sparam_real.raw] "SP Analysis" real {frequency S_1_1 S_2_1 S_1_2 S_2_2} \
        [list {23.5e9 24e9} {0.1 0.1} {0.1 0.1} {0.1 0.1} {0.1 0.1}]
    expect_failure_with "must be complex" sparam [output sparam_real.raw]
}

# Device voltages at the operating point

# Three HBTs: a follower (VCE 1.2 V), a quad device (VCE 0.5 V, base 0.1 V
# over its collector) and one with its emitter on GND (VBE 0.9 V, reverse
# VCB 1.1 V).
proc devices_case {name listing nodes} {
    set lines {"Circuit: synthetic" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    foreach line $listing {
        lappend lines "   128 : $line m=1"
    }
    write_text [output $name.log] [join $lines \n]\n
    set names {}
    set columns {}
    dict for {node value} $nodes {
        lappend names v($node)
        lappend columns [list $value]
    }
    write_raw [output $name.raw] "Operating Point" real $names $columns
}

set hbt_listing {
    {q.x1.xfollower.qnpn13g2 vcc out.in x1.e x1.xfollower.s1 x1.xfollower.t model dtemp=0}
    {q.x1.xquad.qnpn13g2 x1.c x1.b x1.e x1.xquad.s1 x1.xquad.t model dtemp=0}
    {q.x1.xsink.qnpn13g2 x1.s out.in 0 x1.xsink.s1 x1.xsink.t model dtemp=0}
}
set hbt_nodes {vcc 2.0 out.in 1.7 x1.e 0.8 x1.c 1.3 x1.b 1.4 x1.s 2.0}

check "devices: known VCE, VBE and VCB, worst picked in both orders" {
    foreach order [list $hbt_listing [lreverse $hbt_listing]] {
        devices_case devices $order $hbt_nodes
        set result [figures devices [output devices.log] [output devices.raw]]
        expect_near $result hbt_count 3 0
        expect_near $result vce_min 0.5 1e-9
        expect_near $result vce_max 2.0 1e-9
        expect_near $result vbe_max 1.7 1e-9
        expect_near $result vcb_max 0.3 1e-9
    }
}

check "fail: devices with a node missing or no listing" {
    devices_case devices_missing $hbt_listing {vcc 2.0 out.in 1.7 x1.e 0.8 x1.c 1.3 x1.b 1.4}
    expect_failure_with "no voltage of node x1.s" devices [output devices_missing.log] [output devices_missing.raw]
    devices_case devices_none {} $hbt_nodes
    expect_failure_with "no HBT" devices [output devices_none.log] [output devices_none.raw]
}

# Device limits in a transient

proc limits_log {name lines} {
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    foreach line $lines {
        append text "Instance: $line\n"
    }
    write_text [output $name.log] $text
    output $name.log
}

check "limits: only warnings from the window's start count" {
    set log [limits_log limits {
        {q.a Model: m Time: 2.0e-09 |Vce|=2.02 has exceeded Vce_max=1.6}
        {q.a Model: m Time: 3.1e-08 |Vce|=1.65 has exceeded Vce_max=1.6}
        {q.b Model: m Time: 4.0e-08 |Vce|=1.61 has exceeded Vce_max=1.6}
        {q.c Model: m Time: 5.0e-08 |Vbe|=1.7 has exceeded Vbe_max=1.6}
    }]
    set result [figures limits $log -from 30e-9]
    expect_near $result vce_exceeded 2 0
    expect_near $result vbe_exceeded 1 0
    expect_near $result vbc_exceeded 0 0
}

check "fail: limits of a log with no analysis, or an unreadable warning" {
    write_text [output limits_empty.log] "ngspice stopped\n"
    expect_failure_with "no analysis" limits [output limits_empty.log] -from 30e-9
    set log [limits_log limits_garbled {{q.a Model: m Time: 4.0e-08 |Vce|=1.6x has exceeded Vce_max=1.6}}]
    expect_failure_with "unreadable warning" limits $log -from 30e-9
}

# Quiet IF

check "quiet: known excursion inside the window, a spike outside it ignored" {
    set time {}
    set ifp {}
    set ifn {}
    for {set point 0} {$point <= 100} {incr point} {
        set t [expr {$point * 1e-9}]
        lappend time $t
        set value [expr {$point == 5 ? 0.1 : ($point == 60 ? 0.3e-3 : 0.0)}]
        lappend ifp [expr {0.9 + 0.5 * $value}]
        lappend ifn [expr {0.9 - 0.5 * $value}]
    }
    write_raw [output quiet.raw] "Transient Analysis" real {time v(ifp) v(ifn)} [list $time $ifp $ifn]
    set result [figures quiet [output quiet.raw] -window 30e-9 70e-9]
    # mean of 41 samples with one at 0.3 mV
    expect_near $result quiet_if_mv [expr {0.3 - 0.3 / 41.0}] 1e-6
    expect_failure_with "outside the data" quiet [output quiet.raw] -window 30e-9 170e-9
}

# Short transient folder

check "edge: pair figures and limits from one folder, an empty folder fails" {
    set folder [output edge]
    file mkdir $folder
    file copy -force [output wanted_emf.raw] [file join $folder tran_wanted.raw]
    file copy -force [output image_emf.raw] [file join $folder tran_image.raw]
    file copy -force [limits_log edge_log {{q.a Model: m Time: 4.0e-08 |Vce|=1.65 has exceeded Vce_max=1.6}}] \
        [file join $folder run.log]
    set result [figures edge $folder -if $ifs {*}$window]
    expect_near $result irr_100_db [expr {20.0 * log10(10e-3 / 0.05e-3)}] 0.01
    expect_near $result vce_exceeded 1 0
    if {![dict exists $result lo_at_rfin_dbm]} {
        error "no lo_at_rfin_dbm from the decks' LO"
    }
    file mkdir [output edge_empty]
    expect_failure_with "no tran_wanted.raw" edge [output edge_empty] -if $ifs {*}$window
}

summary "Synthetic rawfiles"
