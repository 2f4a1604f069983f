# Tests of benches/irm_noise.tcl on a toy down-converter whose noise figure is known

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set script benches/irm_noise.tcl
set work [file join $root build tests irm_noise-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1.0)}]
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# Toy values, as in tests/cases/irm_noise_toy.inc
set pad(shunt) 292.4
set pad(series) 17.61
set lo_peak 0.2
set lo_offset 0.08
set conversion 2.0
set if_resistor 50.0
set gain_switched 2.0
set gain_crossing 4.0
set window {-window 10e-9 50e-9}

# Closed forms

proc parallel {a b} {
    expr {$a * $b / ($a + $b)}
}

# Available gain of the pi pad from a 50 ohm source
proc pad_available_gain {} {
    set shunt $::pad(shunt)
    set series $::pad(series)
    set source [parallel $shunt 50.0]
    set open [expr {$shunt / ($shunt + 50.0) * $shunt / ($shunt + $series + $source)}]
    set output [parallel $shunt [expr {$series + $source}]]
    expr {$open ** 2 / (4.0 * $output) / (1.0 / (4.0 * 50.0))}
}

# The time that a sine of peak P and offset V0 spends within X of zero, and
# the share that a centred sine of the same peak would give
proc crossing_shares {kelvin} {
    set threshold [expr {2.0 * $::boltzmann * $kelvin / $::charge}]
    set low [expr {asin(($threshold - $::lo_offset) / $::lo_peak)}]
    set high [expr {asin(($threshold + $::lo_offset) / $::lo_peak)}]
    list [expr {($low + $high) / $::pi}] [expr {2.0 / $::pi * asin($threshold / $::lo_peak)}]
}

# A passive network at T has F = 1 + (1 / Ga - 1) T / T0. The IF resistor's
# noise is weighted by the time that the LO spends within 2kT/q of its
# crossing, and referred to the source by the conversion gain.
proc expected_factor {kelvin} {
    set rf [expr {1.0 + (1.0 / [pad_available_gain] - 1.0) * $kelvin / 290.0}]
    set share [lindex [crossing_shares $kelvin] 0]
    set weighted [expr {(1.0 - $share) * $::gain_switched ** 2 + $share * $::gain_crossing ** 2}]
    set if [expr {$kelvin * $::if_resistor * $weighted / (290.0 * 50.0 * $::conversion ** 2)}]
    list [expr {$rf + $if}] $rf $share
}

proc db10 {value} {
    expr {10.0 * log10($value)}
}

# Runs

proc runs {deck} {
    set stem [file rootname $deck]
    concat [lmap part {tran rf switched crossing} {output ${stem}_$part.raw}] -log [output $stem.log]
}

proc irm_arguments {deck args} {
    set files [runs $deck]
    concat irm [lrange $files 0 3] $::window [lrange $files 4 end] $args
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of a rawfile with one line of its values section changed
proc edited_rawfile {from to line replacement} {
    set lines [split [read_text $from] \n]
    set start [lsearch -exact $lines Values:]
    lset lines [expr {$start + 1 + $line}] $replacement
    write_text $to [join $lines \n]
    return $to
}

# A deck like the 290 K toy with one element line replaced, run in the work
# folder under its own name
proc variant {name old new} {
    set include [read_text [case irm_noise_toy.inc]]
    if {[string first $old $include] < 0} {
        error "'$old' is not in the toy"
    }
    set deck [string map [list .include\ irm_noise_toy.inc [string map [list $old $new] $include] \
        irm_noise_known_290k_ irm_noise_${name}_] [read_text [case irm_noise_known_290k.cir]]]
    write_text [output irm_noise_$name.cir] $deck
    set here [pwd]
    cd $::work
    set status [catch {exec ngspice -b irm_noise_$name.cir >irm_noise_$name.log 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed on the $name variant, see [output irm_noise_$name.log]"
    }
}

# Known cases

foreach {deck kelvin} {irm_noise_known_290k.cir 290.0 irm_noise_known_85c.cir 358.15} {
    check "known toy at $kelvin K: SSB figure, its parts and shares" {
        simulate $deck
        set result [figures {*}[irm_arguments $deck]]
        lassign [expected_factor $kelvin] factor rf share
        expect_near $result nf_ssb_db [db10 $factor] 0.05
        expect_near $result nf_rf_db [db10 $rf] 0.01
        expect_near $result nf_rf_signal_db [db10 $rf] 0.01
        expect_near $result nf_rf_image_db [db10 $rf] 0.01
        expect_near $result crossing_share $share 0.002
        expect_near $result crossing_share_sine [lindex [crossing_shares $kelvin] 1] 0.002
        expect_near $result lo_peak_v $lo_peak 0.001
        expect_near $result lo_offset_v $lo_offset 0.001
        expect_near $result a_db [expr {20.0 * log10($conversion)}] 0.01
        expect_near $result temp_c [expr {$kelvin - 273.15}] 0.01
        expect_near $result if_share [expr {($factor - $rf) / $factor}] 0.005
        expect_near $result share_source [expr {1.0 / $factor}] 0.005
        expect_near $result share_rf_irm_rf_in [expr {($rf - 1.0) / $factor}] 0.005
        expect_near $result share_if_irm_if_buf [expr {($factor - $rf) / $factor}] 0.005
        set sum 0.0
        dict for {name value} $result {
            if {[string match share_* $name]} {
                set sum [expr {$sum + $value}]
            }
        }
        if {abs($sum - 1.0) > 0.002} {
            error "shares add up to $sum"
        }
    }
}

check "known toy at 358.15 K: the figure moves as the closed form says" {
    set cold [figures {*}[irm_arguments irm_noise_known_290k.cir]]
    set hot [figures {*}[irm_arguments irm_noise_known_85c.cir]]
    set rise [expr {[dict get $hot nf_ssb_db] - [dict get $cold nf_ssb_db]}]
    set expected [expr {[db10 [lindex [expected_factor 358.15] 0]] - [db10 [lindex [expected_factor 290.0] 0]]}]
    if {abs($rise - $expected) > 0.02} {
        error "the figure rises by $rise dB from 290 K to 358.15 K, expected $expected dB"
    }
}

check "receive channel: the LNA alone and the penalty" {
    set files [runs irm_noise_known_290k.cir]
    set result [figures rx {*}[lrange $files 0 3] [output irm_noise_known_290k_lna.raw] {*}$window \
        {*}[lrange $files 4 end]]
    set channel [db10 [lindex [expected_factor 290.0] 0]]
    set lna [db10 [expr {1.0 / [pad_available_gain]}]]
    expect_near $result nf_rx_db $channel 0.05
    expect_near $result nf_lna_db $lna 0.01
    expect_near $result nf_penalty_db [expr {$channel - $lna}] 0.05
    if {[dict exists $result nf_ssb_db]} {
        error "nf_ssb_db printed for the channel"
    }
}

# Failures

check "fail: crossing run in the switched state, and the reverse" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    expect_failure_with "not in the crossing state" irm $tran $rf $switched $switched {*}$window \
        -log [output irm_noise_known_290k.log]
    expect_failure_with "not in the switched state" irm $tran $rf $crossing $crossing {*}$window \
        -log [output irm_noise_known_290k.log]
}

check "fail: garbled and truncated rawfiles" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    set garbled [edited_rawfile $rf [output garbled_rf.raw] 0 " 0\t9.0000x0e+08"]
    expect_failure_with "bad value" irm $tran $garbled $switched $crossing {*}$window \
        -log [output irm_noise_known_290k.log]
    set lines [split [read_text $switched] \n]
    write_text [output truncated_switched.raw] [join [lrange $lines 0 end-6] \n]
    expect_failure_with "truncated" irm $tran $rf [output truncated_switched.raw] $crossing {*}$window \
        -log [output irm_noise_known_290k.log]
}

check "fail: RF run off the image frequency" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    set shifted [edited_rawfile $rf [output shifted_rf.raw] 0 " 0\t9.500000000000000e+08"]
    expect_failure_with "no point at 9e+08 Hz" irm $tran $shifted $switched $crossing {*}$window \
        -log [output irm_noise_known_290k.log]
}

check "fail: noiseless source, or a source resistor other than 50 ohm" {
    lassign [runs irm_noise_known_290k.cir] tran - switched crossing
    variant quiet_source "Rrf rf_src rfin 50" "Rrf rf_src rfin 50 noisy=0"
    expect_failure_with "no noise contribution from the source" irm $tran [output irm_noise_quiet_source_rf.raw] \
        $switched $crossing {*}$window -log [output irm_noise_quiet_source.log]
    variant source_75 "Rrf rf_src rfin 50" "Rrf rf_src rfin 75"
    expect_failure_with "not a 50.0 ohm source resistor" irm $tran [output irm_noise_source_75_rf.raw] \
        $switched $crossing {*}$window -log [output irm_noise_source_75.log]
}

check "fail: window of non-whole periods" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    expect_failure_with "not a whole number" irm $tran $rf $switched $crossing -window 10e-9 49e-9 \
        -log [output irm_noise_known_290k.log]
    expect_failure_with "not a whole number" irm $tran $rf $switched $crossing -window 10e-9 49.5e-9 \
        -log [output irm_noise_known_290k.log]
}

check "fail: operating point from a transient" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    expect_failure_with "fell back to a transient" irm $tran $rf $switched $crossing {*}$window \
        -log [case op_transient.log]
}

check "fail: runs at another temperature than the transient" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    expect_failure_with "the transient at 16.85 C" irm $tran [output irm_noise_known_85c_rf.raw] \
        $switched $crossing {*}$window -log [output irm_noise_known_290k.log]
}

check "fail: missing rawfile, missing option and usage" {
    lassign [runs irm_noise_known_290k.cir] tran rf switched crossing
    expect_failure_with "rawfile not found" irm $tran $rf $switched [output none.raw] {*}$window \
        -log [output irm_noise_known_290k.log]
    expect_failure_with "option -log is missing" irm $tran $rf $switched $crossing {*}$window
    expect_failure_with "usage:" irm $tran $rf $switched
    expect_failure_with "usage:"
}

summary "The toy's rawfiles and logs"
