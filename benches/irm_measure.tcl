# Down-converter figures from ngspice ASCII rawfiles

set benches [file dirname [file normalize [info script]]]
source [file join [file dirname $benches] tools helpers.tcl]
source [file join $benches signals.tcl]

# IF band
set IF_LOW 70e6
set IF_HIGH 130e6
set IF_SPOT 100e6

# Tone checks
# Every IF must fit the window within a thousandth of a period. The deck's
# tone frequencies must match the options within 1 Hz.
set PERIOD_TOLERANCE 1e-3
set TONE_TOLERANCE 1.0
set IF_SAMPLES_PER_PERIOD 20
set LO_SAMPLES_PER_PERIOD 8

# A tone is missing when its phasor is more than 50 dB under the strongest
# tone of its run, or when its conversion gain is under -100 dB. A real image
# tone sits well above both, while a source left out of the deck leaves only
# leakage and intermodulation.
set TONE_SPREAD_DB 50.0
set TONE_FLOOR_DB -100.0

set R0 50.0
set EMF_TOLERANCE 1e-6

# Port bands of the S-parameter bench
set RF_LOW 23.5e9
set RF_HIGH 24.75e9
set LO_LOW 23.4e9
set LO_HIGH 24.65e9

# Inputs of the residue bench must be pure sequences to this relative error.
set SEQUENCE_TOLERANCE 1e-3

proc positive_numbers {option values} {
    if {[llength $values] == 0} {
        fail "option $option needs at least one number"
    }
    foreach value $values {
        if {![is_number $value] || $value <= 0} {
            fail "option $option: '$value' is not a positive number"
        }
    }
    return $values
}

# Figure name of a frequency in MHz (100e6 gives 100, 70.5e6 gives 70p5)
proc mhz_label {frequency} {
    string map {. p} [format %g [expr {$frequency / 1e6}]]
}

# Tone frequencies written by the deck

# Value of a constant vector that the deck wrote with let
# A deck that makes the vector from a source node carries rounding of about
# 1e-11 of the value, a few tenths of a hertz at 24 GHz, so the vector must
# only hold within the tone tolerance or a part in 1e9 of its value.
proc constant_vector {raw name} {
    set values [vector $raw $name]
    set value [lindex $values 0]
    set tolerance [expr {max($::TONE_TOLERANCE, 1e-9 * abs($value))}]
    foreach other $values {
        if {abs($other - $value) > $tolerance} {
            fail "[dict get $raw path]: $name is not constant"
        }
    }
    return $value
}

# The IFs (if_tone_1, if_tone_2 ...), the RF tones (rf_tone_1 ...) and the LO
# (lo_tone), as {ifs rfs lo}
proc deck_tones {raw} {
    set ifs {}
    set rfs {}
    set names [string tolower [dict get $raw names]]
    for {set number 1} {"if_tone_$number" in $names} {incr number} {
        lappend ifs [constant_vector $raw if_tone_$number]
        lappend rfs [constant_vector $raw rf_tone_$number]
    }
    if {[llength $ifs] == 0} {
        fail "[dict get $raw path]: no if_tone_1, the deck must write its tone frequencies"
    }
    if {"if_tone_$number" ni $names && "rf_tone_$number" in $names} {
        fail "[dict get $raw path]: rf_tone_$number has no if_tone_$number"
    }
    list $ifs $rfs [constant_vector $raw lo_tone]
}

proc same_frequencies {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a [lsort -real $first] b [lsort -real $second] {
        if {abs($a - $b) > $::TONE_TOLERANCE} {
            return 0
        }
    }
    return 1
}

# The run's IFs must be the options' own, and each RF tone must sit one IF
# above the LO in the wanted run and one IF below it in the image run.
proc check_tones {raw ifs kind} {
    set path [dict get $raw path]
    lassign [deck_tones $raw] deck_ifs rfs lo
    if {![same_frequencies $deck_ifs $ifs]} {
        fail "$path: the deck's IFs ($deck_ifs Hz) differ from the IFs asked for ($ifs Hz)"
    }
    set sign [expr {$kind eq "wanted" ? 1.0 : -1.0}]
    foreach frequency $deck_ifs rf $rfs {
        if {abs($rf - ($lo + $sign * $frequency)) > $::TONE_TOLERANCE} {
            fail "$path: RF tone at $rf Hz is not the $kind tone of IF $frequency Hz with the LO at $lo Hz"
        }
    }
    return $lo
}

# RF EMF of each tone, from the option or from the vector rf_emf that the
# deck writes, which both runs must share
proc source_emf {options wanted image} {
    if {[dict exists $options -emf]} {
        return [positive_numbers -emf [dict get $options -emf]]
    }
    set values {}
    foreach raw [list $wanted $image] {
        if {![has_vectors $raw rf_emf]} {
            fail "[dict get $raw path]: no option -emf and no vector rf_emf"
        }
        lappend values [constant_vector $raw rf_emf]
    }
    lassign $values emf other
    if {$emf <= 0 || abs($other - $emf) > $::EMF_TOLERANCE * $emf} {
        fail "the runs' RF EMFs differ or are not positive ($emf V and $other V)"
    }
    return $emf
}

# Transient pair

# First sample and end time of a window that starts on the grid. The window
# keeps its length from that sample.
proc window_span {raw time start step window} {
    lassign $window begin end
    set path [dict get $raw path]
    set slack [expr {$::UNIFORM_TOLERANCE * $step}]
    if {$begin < $start - $slack || $end > [lindex $time end] + $slack} {
        fail "$path: window $begin to $end s lies outside the data ($start to [lindex $time end] s)"
    }
    set first [expr {int(ceil(($begin - $start) / $step - $::UNIFORM_TOLERANCE))}]
    set stop [expr {[lindex $time $first] + $end - $begin}]
    if {$stop > [lindex $time end] + $slack} {
        fail "$path: window $begin to $end s starts off the grid and runs past the data"
    }
    list $first [expr {min($stop, [lindex $time end])}]
}

proc check_periods {ifs window} {
    lassign $window begin end
    foreach frequency $ifs {
        set periods [expr {($end - $begin) * $frequency}]
        set whole [expr {round($periods)}]
        if {$whole < 1 || abs($periods - $whole) > $::PERIOD_TOLERANCE} {
            fail "window $begin to $end s holds [format %.4f $periods] periods of $frequency Hz,\
                not a whole number"
        }
    }
}

proc check_same_grid {wanted image} {
    lassign $wanted raw_w - start_w step_w count_w
    lassign $image raw_i - start_i step_i count_i
    if {$count_w != $count_i || abs($start_w - $start_i) > $::UNIFORM_TOLERANCE * $step_w
            || abs($step_w - $step_i) > $::UNIFORM_TOLERANCE * $step_w} {
        fail "[dict get $raw_w path] and [dict get $raw_i path] are on different time grids\
            ($count_w points from $start_w s by $step_w s, $count_i points from $start_i s by $step_i s)"
    }
}

# Phasors of the differential IF at each IF, with each tone present
proc if_phasors {raw time first stop ifs emf} {
    set path [dict get $raw path]
    set difference [lmap p [vector $raw v(ifp)] n [vector $raw v(ifn)] {expr {$p - $n}}]
    set magnitudes {}
    foreach frequency $ifs {
        lappend magnitudes [cabs [tone_phasor $time $difference $first $stop $frequency]]
    }
    set strongest [tcl::mathfunc::max {*}$magnitudes]
    set floor [expr {0.5 * $emf * 10.0 ** ($::TONE_FLOOR_DB / 20.0)}]
    foreach frequency $ifs magnitude $magnitudes {
        if {$magnitude < $floor || $magnitude < $strongest * 10.0 ** (-$::TONE_SPREAD_DB / 20.0)} {
            fail "$path: no tone at IF $frequency Hz ([format %.3g $magnitude] V against\
                [format %.3g $strongest] V for the strongest)"
        }
    }
    return $magnitudes
}

# LO amplitude at RFIN over the whole LO periods of the window, in dBm into R0
proc lo_at_rfin {raw time first stop step lo} {
    set path [dict get $raw path]
    if {$step > 1.0 / ($::LO_SAMPLES_PER_PERIOD * $lo)} {
        fail "$path: time step $step s is coarser than 1/($::LO_SAMPLES_PER_PERIOD f_LO)"
    }
    set begin [lindex $time $first]
    # Whole LO periods that end on or before the last sample; a window that
    # ends on the data's end must not reach past it by a rounding error.
    set last [lindex $time end]
    set periods [expr {int(floor((min($stop, $last) - $begin) * $lo + 1e-9))}]
    set end [expr {$begin + $periods / $lo}]
    if {$end > $last} {
        if {$end - $last > $::UNIFORM_TOLERANCE * $step} {
            incr periods -1
            set end [expr {$begin + $periods / $lo}]
        } else {
            set end $last
        }
    }
    set phasor [tone_phasor $time [vector $raw v(rfin)] $first $end $lo]
    set amplitude [cabs $phasor]
    if {$amplitude <= 0} {
        fail "$path: no LO tone on v(rfin)"
    }
    expr {10.0 * log10($amplitude ** 2 / (2.0 * $::R0) / 1e-3)}
}

# Supply power averaged over the window, trapezoid rule. The source current is
# negative while it delivers power.
proc supply_power {raw time first stop} {
    set voltage [vector $raw v(vs)]
    set current [vector $raw i(vsup)]
    set energy 0.0
    set index $first
    while {[lindex $time $index] < $stop && $index < [llength $time] - 1} {
        set t0 [lindex $time $index]
        set t1 [expr {min([lindex $time $index+1], $stop)}]
        set p0 [expr {-[lindex $voltage $index] * [lindex $current $index]}]
        set p1 [expr {-[lindex $voltage $index+1] * [lindex $current $index+1]}]
        set energy [expr {$energy + 0.5 * ($t1 - $t0) * ($p0 + $p1)}]
        incr index
    }
    expr {$energy / ($stop - [lindex $time $first])}
}

proc has_vectors {raw names} {
    set present [string tolower [dict get $raw names]]
    foreach name $names {
        if {[string tolower $name] ni $present} {
            return 0
        }
    }
    return 1
}

proc measure_tran {paths words} {
    set options [parse_options $words {-if 1 -window 2 -emf 1 -lo 1 -large 1} {-emf -lo -large}]
    set ifs [positive_numbers -if [lindex [dict get $options -if] 0]]
    if {[llength [lsort -unique -real $ifs]] != [llength $ifs]} {
        fail "option -if repeats a frequency"
    }
    set window [dict get $options -window]
    foreach value $window {
        if {![is_number $value]} {
            fail "option -window: '$value' is not a number"
        }
    }
    if {[lindex $window 0] >= [lindex $window 1]} {
        fail "option -window: window start must come before its end"
    }
    check_periods $ifs $window

    # Both runs on one grid and one LO
    foreach path $paths kind {wanted image} {
        set run($kind) [read_transient $path]
        set lo($kind) [check_tones [lindex $run($kind) 0] $ifs $kind]
    }
    check_same_grid $run(wanted) $run(image)
    set emf [source_emf $options [lindex $run(wanted) 0] [lindex $run(image) 0]]
    if {abs($lo(wanted) - $lo(image)) > $::TONE_TOLERANCE} {
        fail "the wanted run has its LO at $lo(wanted) Hz, the image run at $lo(image) Hz"
    }
    lassign $run(wanted) - - start step
    if {$step > 1.0 / ($::IF_SAMPLES_PER_PERIOD * [tcl::mathfunc::max {*}$ifs])} {
        fail "time step $step s is coarser than 1/($::IF_SAMPLES_PER_PERIOD f_IF)"
    }

    # Conversion gain and IRR at each IF
    foreach kind {wanted image} {
        lassign $run($kind) raw time
        lassign [window_span $raw $time $start $step $window] first stop
        set magnitudes($kind) [if_phasors $raw $time $first $stop $ifs $emf]
    }
    set figures {}
    set order [lsort -real -indices $ifs]
    foreach index $order {
        set label [mhz_label [lindex $ifs $index]]
        set wanted [expr {20.0 * log10([lindex $magnitudes(wanted) $index] / (0.5 * $emf))}]
        set image [expr {20.0 * log10([lindex $magnitudes(image) $index] / (0.5 * $emf))}]
        lappend figures [list cg_${label}_db $wanted %.6g] [list cg_image_${label}_db $image %.6g] \
            [list irr_${label}_db [expr {$wanted - $image}] %.6g]
    }

    # Compression: a third, wanted run at a larger RF tone, on the same grid
    if {[dict exists $options -large]} {
        set run(large) [read_transient [lindex [dict get $options -large] 0]]
        lassign $run(large) raw time
        if {abs([check_tones $raw $ifs wanted] - $lo(wanted)) > $::TONE_TOLERANCE} {
            fail "[dict get $raw path]: its LO differs from the pair's"
        }
        check_same_grid $run(wanted) $run(large)
        if {![has_vectors $raw rf_emf]} {
            fail "[dict get $raw path]: no vector rf_emf for the large run"
        }
        set large_emf [constant_vector $raw rf_emf]
        if {$large_emf <= $emf} {
            fail "[dict get $raw path]: its tone ($large_emf V) is no larger than the pair's ($emf V)"
        }
        lassign [window_span $raw $time $start $step $window] first stop
        set magnitudes(large) [if_phasors $raw $time $first $stop $ifs $large_emf]
        foreach index $order {
            set label [mhz_label [lindex $ifs $index]]
            set wanted [expr {20.0 * log10([lindex $magnitudes(wanted) $index] / (0.5 * $emf))}]
            set large [expr {20.0 * log10([lindex $magnitudes(large) $index] / (0.5 * $large_emf))}]
            lappend figures [list cg_large_${label}_db $large %.6g] [list compression_${label}_db [expr {$wanted - $large}] %.6g]
        }
    }

    # LO at RFIN, the higher of the two runs
    if {[dict exists $options -lo]} {
        set frequency [positive_numbers -lo [dict get $options -lo]]
        if {abs($frequency - $lo(wanted)) > $::TONE_TOLERANCE} {
            fail "option -lo is $frequency Hz, the decks' LO is $lo(wanted) Hz"
        }
        set worst -Inf
        foreach kind {wanted image} {
            lassign $run($kind) raw time
            if {![has_vectors $raw v(rfin)]} {
                fail "[dict get $raw path]: no vector v(rfin) for the LO at RFIN"
            }
            lassign [window_span $raw $time $start $step $window] first stop
            set worst [expr {max($worst, [lo_at_rfin $raw $time $first $stop $step $frequency])}]
        }
        lappend figures [list lo_at_rfin_dbm $worst %.6g]
    }

    # Supply power of the wanted run
    lassign $run(wanted) raw time
    if {[has_vectors $raw {v(vs) i(vsup)}]} {
        lassign [window_span $raw $time $start $step $window] first stop
        lappend figures [list power_mw [expr {1e3 * [supply_power $raw $time $first $stop]}] %.6g]
    }
    return $figures
}

# AC data

# AC plot on a finite, increasing frequency scale
proc read_ac {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "AC Analysis"
    if {![dict get $raw complex]} {
        fail "$path: AC data must be complex"
    }
    set frequency [scale $raw frequency]
    set previous -Inf
    foreach value $frequency {
        if {![is_finite $value] || $value <= $previous} {
            fail "$path: frequency scale is not finite and increasing at '$value'"
        }
        set previous $value
    }
    list $raw $frequency
}

proc cdiv {a b} {
    lassign $b re im
    set norm [expr {$re * $re + $im * $im}]
    if {$norm <= 0} {
        fail "division by a zero phasor"
    }
    set product [cmul $a [conj $b]]
    list [expr {[lindex $product 0] / $norm}] [expr {[lindex $product 1] / $norm}]
}

proc differences {raw positive negative} {
    lmap p [vector $raw $positive] n [vector $raw $negative] {csub $p $n}
}

# IF polyphase residue

# The four EMFs must form one sequence: Q leading I by 90 degrees in the
# passed run (rotation j) and lagging in the rejected run (rotation -j).
proc check_sequence {raw rotation label} {
    set path [dict get $raw path]
    set eip [vector $raw v(eip)]
    set expected [dict create v(eqp) [list 0.0 $rotation] v(ein) {-1.0 0.0} v(eqn) [list 0.0 [expr {-$rotation}]]]
    dict for {name factor} $expected {
        foreach reference $eip value [vector $raw $name] {
            set error [cabs [csub $value [cmul $factor $reference]]]
            if {[cabs $reference] <= 0 || $error > $::SEQUENCE_TOLERANCE * [cabs $reference]} {
                fail "$path: the EMFs are not the $label sequence ($name against v(eip))"
            }
        }
    }
}

# Transfer from the I EMF to the output pair at each point
proc filter_transfer {raw} {
    lmap output [differences $raw v(op) v(on)] input [differences $raw v(eip) v(ein)] {
        cdiv $output $input
    }
}

# Value in dB at one frequency, on a grid point or interpolated in dB
proc db_at {raw frequency values target} {
    set last [expr {[llength $frequency] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set here [lindex $frequency $index]
        if {abs($here - $target) <= $::EDGE_SLACK} {
            return [db20 [lindex $values $index] "the transfer at $here Hz"]
        }
        if {$index < $last && $here < $target && [lindex $frequency $index+1] > $target} {
            set next [lindex $frequency $index+1]
            set below [db20 [lindex $values $index] "the transfer at $here Hz"]
            set above [db20 [lindex $values $index+1] "the transfer at $next Hz"]
            return [expr {$below + ($above - $below) * ($target - $here) / ($next - $here)}]
        }
    }
    fail "[dict get $raw path]: $target Hz is outside the data"
}

proc measure_residue {passed_path rejected_path} {
    lassign [read_ac $passed_path] passed frequency
    lassign [read_ac $rejected_path] rejected rejected_frequency
    if {[llength $frequency] != [llength $rejected_frequency]} {
        fail "$passed_path and $rejected_path have different frequency grids"
    }
    foreach a $frequency b $rejected_frequency {
        if {abs($a - $b) > $::EDGE_SLACK} {
            fail "$passed_path and $rejected_path have different frequency grids"
        }
    }
    check_sequence $passed 1.0 passed
    check_sequence $rejected -1.0 rejected
    set through [filter_transfer $passed]
    set leak [filter_transfer $rejected]

    set worst -Inf
    foreach index [covered_points $passed $frequency $::IF_LOW $::IF_HIGH "IF band"] {
        set here [lindex $frequency $index]
        set residue [expr {[db20 [lindex $leak $index] "the rejected transfer at $here Hz"]
            - [db20 [lindex $through $index] "the passed transfer at $here Hz"]}]
        if {$residue > $worst} {
            set worst $residue
            set worst_frequency $here
        }
    }
    list [list if_residue_db $worst %.6g] \
        [list if_residue_mhz [expr {$worst_frequency / 1e6}] %.6g] \
        [list if_loss_db [expr {-[db_at $passed $frequency $through $::IF_SPOT]}] %.6g]
}

# LO quadrature

# Q must lag I by 90 degrees at the quads' bases: a low-side wanted tone then
# leaves the mixers with Q leading I, the sequence that the IF polyphase passes.
proc measure_quadrature {path words} {
    set options [parse_options $words {-band 2}]
    lassign [dict get $options -band] low high
    foreach value [list $low $high] {
        if {![is_number $value] || $value <= 0} {
            fail "option -band: '$value' is not a positive number"
        }
    }
    if {$low >= $high} {
        fail "option -band: the low edge must come before the high edge"
    }
    lassign [read_ac $path] raw frequency
    set in_phase [differences $raw v(ip) v(in)]
    set quadrature [differences $raw v(qp) v(qn)]
    set phase_worst -1.0
    set amplitude_worst -1.0
    foreach index [covered_points $raw $frequency $low $high band] {
        set here [lindex $frequency $index]
        if {[cabs [lindex $in_phase $index]] <= 0 || [cabs [lindex $quadrature $index]] <= 0} {
            fail "$path: no LO on I or Q at $here Hz"
        }
        lassign [cdiv [lindex $quadrature $index] [lindex $in_phase $index]] re im
        set error [expr {atan2($im, $re) * 180.0 / acos(-1.0) + 90.0}]
        if {$error > 180.0} {
            set error [expr {$error - 360.0}]
        }
        set phase_worst [expr {max($phase_worst, abs($error))}]
        set amplitude_worst [expr {max($amplitude_worst, abs(20.0 * log10(hypot($re, $im))))}]
    }
    list [list lo_phase_error_deg $phase_worst %.6g] [list lo_amplitude_error_db $amplitude_worst %.6g]
}

# Input match of both ports

proc measure_sparam {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "SP Analysis"
    if {![dict get $raw complex]} {
        fail "$path: S-parameters must be complex"
    }
    set frequency [scale $raw frequency]
    set figures {}
    foreach {name vector low high} [list rf_s11 S_1_1 $::RF_LOW $::RF_HIGH lo_s11 S_2_2 $::LO_LOW $::LO_HIGH] {
        set values [vector $raw $vector]
        set worst -Inf
        foreach index [covered_points $raw $frequency $low $high "$name band"] {
            set here [lindex $frequency $index]
            set value [db20 [lindex $values $index] "$vector at $here Hz"]
            if {$value > $worst} {
                set worst $value
                set worst_frequency $here
            }
        }
        lappend figures [list ${name}_max_db $worst %.6g] [list ${name}_max_ghz [expr {$worst_frequency / 1e9}] %.6g]
    }
    return $figures
}

# Device voltages at the operating point

# HBTs of the expanded listing in a deck's log ("listing e"): name and the
# collector, base and emitter nets
proc listed_hbts {path} {
    if {![file readable $path]} {
        fail "$path: log not found"
    }
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*[0-9]+\s*:\s*(q\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> name collector base emitter]} {
            lappend devices [list $name $collector $base $emitter]
        }
    }
    if {[llength $devices] == 0} {
        fail "$path: no HBT in the expanded listing, the deck must run 'listing e'"
    }
    return $devices
}

proc node_voltage {raw voltages node} {
    if {$node eq "0" || [string tolower $node] eq "gnd"} {
        return 0.0
    }
    set key [string tolower "v($node)"]
    if {![dict exists $voltages $key]} {
        fail "[dict get $raw path]: no voltage of node $node"
    }
    dict get $voltages $key
}

# Largest VBE, VCE and reverse VCB of any HBT and the smallest VCE, from its
# terminal nets
proc measure_devices {log path} {
    set devices [listed_hbts $log]
    set raw [read_rawfile $path]
    expect_plot $raw "Operating Point"
    set voltages [dict create]
    foreach name [dict get $raw names] {
        set values [vector $raw $name]
        if {[llength $values] != 1 || ![is_finite [lindex $values 0]]} {
            fail "$path: $name is not one finite value"
        }
        dict set voltages [string tolower $name] [lindex $values 0]
    }
    set vce_min Inf
    set vce_max -Inf
    set vbe_max -Inf
    set vcb_max -Inf
    foreach device $devices {
        lassign $device name collector base emitter
        set vc [node_voltage $raw $voltages $collector]
        set vb [node_voltage $raw $voltages $base]
        set ve [node_voltage $raw $voltages $emitter]
        set vce [expr {$vc - $ve}]
        set vbe [expr {$vb - $ve}]
        set vcb [expr {$vc - $vb}]
        set vce_min [expr {min($vce_min, $vce)}]
        if {$vce > $vce_max} {
            set vce_max $vce
        }
        set vbe_max [expr {max($vbe_max, abs($vbe))}]
        set vcb_max [expr {max($vcb_max, $vcb)}]
    }
    list [list hbt_count [llength $devices] %d] [list vce_min $vce_min %.6g] [list vce_max $vce_max %.6g] \
        [list vbe_max $vbe_max %.6g] [list vcb_max $vcb_max %.6g]
}

# Device limits in a transient

# ngspice's safe-operating-area warnings in a deck's log that fall inside the
# window, counted for each limit
proc measure_limits {log words} {
    set options [parse_options $words {-from 1}]
    set from [lindex [dict get $options -from] 0]
    if {![is_number $from]} {
        fail "option -from: '$from' is not a number"
    }
    if {![file readable $log]} {
        fail "$log: log not found"
    }
    set text [read_text $log]
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        fail "$log: no analysis in the log"
    }
    set counts [dict create vbe 0 vbc 0 vce 0]
    set peaks [dict create vbe 0.0 vbc 0.0 vce 0.0]
    foreach line [split $text \n] {
        if {[regexp {Time:\s*(\S+)\s+\|(Vbe|Vbc|Vce)\|=(\S+) has exceeded} $line -> time limit value]} {
            if {![is_number $time] || ![is_number $value]} {
                fail "$log: unreadable warning '$line'"
            }
            if {$time >= $from} {
                set limit [string tolower $limit]
                dict incr counts $limit
                dict set peaks $limit [expr {max([dict get $peaks $limit], $value)}]
            }
        }
    }
    set figures {}
    foreach limit {vbe vbc vce} {
        lappend figures [list ${limit}_exceeded [dict get $counts $limit] %d]
    }
    return $figures
}

# Quiet IF

# Largest excursion of the differential IF from its mean in a window, in mV
proc measure_quiet {path words} {
    set options [parse_options $words {-window 2}]
    lassign [dict get $options -window] begin end
    foreach value [list $begin $end] {
        if {![is_number $value]} {
            fail "option -window: '$value' is not a number"
        }
    }
    if {$begin >= $end} {
        fail "option -window: window start must come before its end"
    }
    lassign [read_transient $path] raw time start step count
    lassign [window_span $raw $time $start $step [list $begin $end]] first stop
    set difference [lmap p [vector $raw v(ifp)] n [vector $raw v(ifn)] {expr {$p - $n}}]
    set values {}
    set slack [expr {$::UNIFORM_TOLERANCE * $step}]
    for {set index $first} {$index < $count && [lindex $time $index] <= $stop + $slack} {incr index} {
        lappend values [lindex $difference $index]
    }
    if {[llength $values] < 2} {
        fail "$path: fewer than 2 samples in the window"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set excursion 0.0
    foreach value $values {
        set excursion [expr {max($excursion, abs($value - $mean))}]
    }
    list [list quiet_if_mv [expr {1e3 * $excursion}] %.6g]
}

# Short transient bench

# The runs that a tran_edge folder holds: the pair at one IF, the large
# wanted run alone, or the quiet run. Each figure comes from the run that
# makes it, and the device limits are read from the log after the window
# starts.
proc measure_edge {folder words} {
    set options [parse_options $words {-if 1 -window 2}]
    set window [dict get $options -window]
    set wanted [file join $folder tran_wanted.raw]
    set image [file join $folder tran_image.raw]
    set quiet [file join $folder quiet.raw]
    set figures {}
    if {[file exists $image]} {
        lassign [read_solver_transient $wanted] raw
        set lo [lindex [deck_tones $raw] 2]
        set figures [measure_tran [list $wanted $image] [list -if [lindex [dict get $options -if] 0] -window {*}$window -lo $lo]]
    } elseif {[file exists $quiet]} {
        set figures [measure_quiet $quiet [list -window {*}$window]]
    } elseif {![file exists $wanted]} {
        fail "$folder: no tran_wanted.raw, tran_image.raw or quiet.raw"
    }
    concat $figures [measure_limits [file join $folder run.log] [list -from [lindex $window 0]]]
}

# Command line

proc main {arguments} {
    set usage "usage: irm_measure.tcl\
        tran WANTED.raw IMAGE.raw -if {F1 F2 ...} -window T1 T2 \[-emf VOLTS\] \[-lo HZ\] \[-large LARGE.raw\]\
        | residue PASSED.raw REJECTED.raw\
        | quadrature FILE.raw -band F1 F2\
        | sparam FILE.raw\
        | devices DECK.log OP.raw\
        | limits DECK.log -from T\
        | quiet FILE.raw -window T1 T2\
        | edge FOLDER -if F -window T1 T2"
    set words [lassign $arguments command]
    switch -- $command {
        tran {
            set words [lassign $words wanted image]
            if {$wanted eq "" || $image eq "" || [string match -* $image]} {
                fail $usage
            }
            set figures [measure_tran [list $wanted $image] $words]
        }
        residue {
            if {[llength $words] != 2} {
                fail $usage
            }
            set figures [measure_residue {*}$words]
        }
        quadrature {
            set words [lassign $words path]
            if {$path eq ""} {
                fail $usage
            }
            set figures [measure_quadrature $path $words]
        }
        sparam {
            if {[llength $words] != 1} {
                fail $usage
            }
            set figures [measure_sparam [lindex $words 0]]
        }
        devices {
            if {[llength $words] != 2} {
                fail $usage
            }
            set figures [measure_devices {*}$words]
        }
        limits {
            set words [lassign $words log]
            if {$log eq ""} {
                fail $usage
            }
            set figures [measure_limits $log $words]
        }
        edge {
            set words [lassign $words folder]
            if {$folder eq ""} {
                fail $usage
            }
            set figures [measure_edge $folder $words]
        }
        quiet {
            set words [lassign $words path]
            if {$path eq ""} {
                fail $usage
            }
            set figures [measure_quiet $path $words]
        }
        default {
            fail $usage
        }
    }
    puts [join [check_figures $figures] \n]
}

if {[catch {main $argv} message]} {
    puts stderr "irm_measure: $message"
    exit 1
}
