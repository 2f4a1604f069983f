# SSB noise figure estimate of the down-converter and the receive channel

set benches [file dirname [file normalize [info script]]]
source [file join [file dirname $benches] tools helpers.tcl]
source [file join $benches signals.tcl]

set BOLTZMANN 1.380649e-23
set CHARGE 1.602176634e-19
set T0 290.0
set R0 50.0
set KELVIN 273.15

# Names in the decks
set SOURCE rrf
set BASE_P v(xirm.xcore.lip)
set BASE_N v(xirm.xcore.lin)

# Noise sources that reach the IF through the transconductors: the RF source,
# the LNA and its references, the down-converter's RF input and coils, the
# transconductors with their ballasts, bypasses and base feeds, and the bias
# with its reference. The patterns match the instance path of each source.
# The bias goes with them because its IF-band noise reaches the output almost
# only through the transconductors' bases. A held switch passes that straight
# to the IF, where the commutating quad moves it to the LO's odd harmonics.
set RF_PART {
    rrf
    rref* rpull*
    xlna.*
    xirm.xcoils.*
    xirm.xcore.xrf_in.*
    xirm.xcore.xmixer_?.xt1.* xirm.xcore.xmixer_?.xt2.*
    xirm.xcore.xmixer_?.xrbal?.* xirm.xcore.xmixer_?.xcbyp?.*
    xirm.xcore.xmixer_?.xrb2.* xirm.xcore.xmixer_?.xcb2.*
    xirm.xcore.xbias.* ribm
}

# LO states
# Switched: at least 0.3 V across each buffer's input. Crossing: no drive,
# and both quads' bases balanced within 5 mV.
set SWITCHED_DRIVE 0.3
set CROSSING_OFFSET 5e-3

# Grid and tone checks
set NOISE_TOLERANCE 1e3
set TONE_TOLERANCE 1.0
set PERIOD_TOLERANCE 1e-3
set IF_SAMPLES_PER_PERIOD 20
set LO_SAMPLES_PER_PERIOD 16
set TEMPERATURE_TOLERANCE 0.01
set GAIN_FLOOR 1e-5

# The source's own contribution must give back its temperature within 1%,
# which holds only for a 50 ohm source resistor in series with the input.
set SOURCE_TEMPERATURE_TOLERANCE 0.01

# Device totals must add up to the output noise within 2%.
set SUM_TOLERANCE 0.02

set LISTED_SHARES 5

# Deck log

proc check_log {path} {
    if {![file readable $path]} {
        fail "$path: deck log not found"
    }
    set log [read_text $path]
    if {![regexp -line {^Doing analysis at TEMP} $log]} {
        fail "$path: the deck ran no analysis"
    }
    if {[regexp -line {^Note: Transient op started} $log]} {
        fail "$path: an operating point fell back to a transient, so the noise runs are void"
    }
}

# Constant vectors written by the deck

proc constant {raw name tolerance} {
    set values [vector $raw $name]
    set value [lindex $values 0]
    foreach other $values {
        if {![is_finite $other] || abs($other - $value) > $tolerance} {
            fail "[dict get $raw path]: $name is not constant"
        }
    }
    return $value
}

# Transient

# Conversion gain, LO swing at the I quad's bases and the time that the LO
# spends within 2kT/q of its crossing, all over whole periods of the window
proc measure_tran {path window} {
    lassign [read_transient $path] raw time start step count
    set ifs [constant $raw if_tone $::TONE_TOLERANCE]
    set rf [constant $raw rf_tone $::TONE_TOLERANCE]
    set lo [constant $raw lo_tone $::TONE_TOLERANCE]
    set emf [constant $raw rf_emf 1e-12]
    set celsius [constant $raw temperature $::TEMPERATURE_TOLERANCE]
    if {$ifs <= 0 || $lo <= 0 || abs($rf - $lo - $ifs) > $::TONE_TOLERANCE} {
        fail "$path: RF at [format %.6g $rf] Hz is not one IF of [format %.6g $ifs] Hz above the LO at\
            [format %.6g $lo] Hz"
    }
    if {$emf <= 0} {
        fail "$path: no RF tone, the EMF is $emf V"
    }

    # Window
    lassign $window begin end
    if {$begin >= $end} {
        fail "window start must come before its end"
    }
    foreach frequency [list $ifs $lo] {
        set periods [expr {($end - $begin) * $frequency}]
        set whole [expr {round($periods)}]
        if {$whole < 1 || abs($periods - $whole) > $::PERIOD_TOLERANCE} {
            fail "window $begin to $end s holds [format %.4f $periods] periods of [format %.6g $frequency] Hz,\
                not a whole number"
        }
    }
    if {$step > 1.0 / ($::IF_SAMPLES_PER_PERIOD * $ifs) || $step > 1.0 / ($::LO_SAMPLES_PER_PERIOD * $lo)} {
        fail "$path: time step $step s is coarser than 1/($::IF_SAMPLES_PER_PERIOD f_IF)\
            or 1/($::LO_SAMPLES_PER_PERIOD f_LO)"
    }
    set slack [expr {$::UNIFORM_TOLERANCE * $step}]
    if {$begin < $start - $slack || $end > [lindex $time end] + $slack} {
        fail "$path: window $begin to $end s lies outside the data ($start to [lindex $time end] s)"
    }
    set first [expr {int(ceil(($begin - $start) / $step - $::UNIFORM_TOLERANCE))}]
    set last [expr {$first + int(round(($end - $begin) / $step))}]
    set stop [expr {[lindex $time $first] + $end - $begin}]
    if {$last > $count - 1 || $stop > [lindex $time end] + $slack} {
        fail "$path: window $begin to $end s starts off the grid and runs past the data"
    }
    set stop [expr {min($stop, [lindex $time end])}]

    # Conversion gain, |V_IF| over |EMF|
    set difference [lmap p [vector $raw v(ifp)] n [vector $raw v(ifn)] {expr {$p - $n}}]
    set gain [expr {[cabs [tone_phasor $time $difference $first $stop $ifs]] / $emf}]
    if {$gain < $::GAIN_FLOOR} {
        fail "$path: no IF tone, the conversion gain is [format %.3g $gain]"
    }

    # LO at the bases
    set base [lmap p [vector $raw $::BASE_P] n [vector $raw $::BASE_N] {expr {$p - $n}}]
    set peak [cabs [tone_phasor $time $base $first $stop $lo]]
    set kelvin [expr {$celsius + $::KELVIN}]
    set thermal [expr {2.0 * $::BOLTZMANN * $kelvin / $::CHARGE}]
    if {$peak <= $thermal} {
        fail "$path: LO of [format %.3g $peak] V at the quads' bases never leaves the crossing\
            ([format %.3g $thermal] V)"
    }
    # The share is read off the waveform, because the LO at the bases carries
    # an offset and harmonics that asin(2kT/q / peak) of a centred sine misses.
    set sine [expr {2.0 / acos(-1.0) * asin($thermal / $peak)}]
    lassign [crossing_share $time $base $first $last $thermal] share offset

    dict create gain $gain peak $peak offset $offset share $share sine $sine celsius $celsius \
        kelvin $kelvin if $ifs rf $rf lo $lo image [expr {2.0 * $lo - $rf}]
}

# Share of the time with |v| under the threshold, and the mean of v, on the
# linear interpolation between samples
proc crossing_share {time samples first last threshold} {
    set inside 0.0
    set area 0.0
    for {set index $first} {$index < $last} {incr index} {
        set a [lindex $samples $index]
        set b [lindex $samples $index+1]
        set width [expr {[lindex $time $index+1] - [lindex $time $index]}]
        set area [expr {$area + 0.5 * $width * ($a + $b)}]
        set low [expr {min($a, $b)}]
        set high [expr {max($a, $b)}]
        if {$high - $low <= 0} {
            set part [expr {abs($a) < $threshold ? 1.0 : 0.0}]
        } else {
            set overlap [expr {min($high, $threshold) - max($low, -$threshold)}]
            set part [expr {max(0.0, $overlap) / ($high - $low)}]
        }
        set inside [expr {$inside + $part * $width}]
    }
    set span [expr {[lindex $time $last] - [lindex $time $first]}]
    list [expr {$inside / $span}] [expr {$area / $span}]
}

# Noise runs

# Noise plot with its scale, temperature and LO state checked. Returns the
# rawfile and its frequencies.
proc read_noise {path state celsius} {
    set raw [read_rawfile $path]
    expect_plot $raw "Noise Spectral Density"
    if {[dict get $raw complex]} {
        fail "$path: noise densities must be real"
    }
    set frequency [scale $raw frequency]
    set here [constant $raw temperature $::TEMPERATURE_TOLERANCE]
    if {abs($here - $celsius) > $::TEMPERATURE_TOLERANCE} {
        fail "$path: run at [format %.2f $here] C, the transient at [format %.2f $celsius] C"
    }
    foreach name {lo_drive_i lo_drive_q lo_base_i lo_base_q} {
        set level($name) [constant $raw $name 1e-6]
    }
    switch -- $state {
        switched {
            foreach name {lo_drive_i lo_drive_q} {
                if {abs($level($name)) < $::SWITCHED_DRIVE} {
                    fail "$path: not in the switched state, $name is [format %.4g $level($name)] V\
                        (at least $::SWITCHED_DRIVE V)"
                }
            }
        }
        crossing {
            foreach name {lo_drive_i lo_drive_q lo_base_i lo_base_q} {
                if {abs($level($name)) > $::CROSSING_OFFSET} {
                    fail "$path: not in the crossing state, $name is [format %.4g $level($name)] V\
                        (at most $::CROSSING_OFFSET V)"
                }
            }
        }
    }
    list $raw $frequency
}

proc point_at {raw frequency target} {
    set index 0
    foreach value $frequency {
        if {abs($value - $target) <= $::NOISE_TOLERANCE} {
            return $index
        }
        incr index
    }
    fail "[dict get $raw path]: no point at [format %.6g $target] Hz, the run has\
        [join [lmap value $frequency {format %.6g $value}] {, }] Hz"
}

# Instance path of a noise source: q.xirm.xcore.xmixer_i.xt1.qnpn13g2 gives
# xirm.xcore.xmixer_i.xt1.qnpn13g2, and a top-level element (rrf) its name.
proc source_path {source} {
    set parts [split $source .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1} {
        set parts [lrange $parts 1 end]
    }
    join $parts .
}

# Share names group the sources of one device under its instance:
# xirm.xcore.xmixer_i.xt1.qnpn13g2 and .rsub become irm_mixer_i_t1.
proc device_label {path} {
    set parts [split $path .]
    if {[llength $parts] > 1} {
        set parts [lrange $parts 0 end-1]
    }
    set words {}
    foreach part $parts {
        if {$part ne "xcore"} {
            lappend words [regsub {^x} $part {}]
        }
    }
    regsub -all {[^a-z0-9]+} [string tolower [join $words _]] _ label
    string trim $label _
}

proc in_rf_part {path} {
    foreach pattern $::RF_PART {
        if {[string match $pattern $path]} {
            return 1
        }
    }
    return 0
}

# Output noise power density of every source at one point, as a dict by
# instance path. A vector is a part of a source when its name is another
# vector's name plus an underscore and a suffix; ngspice can repeat a name,
# so every name counts once.
proc source_densities {raw point} {
    set path [dict get $raw path]
    set names [string tolower [dict get $raw names]]
    set columns [dict get $raw columns]
    set present [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $present $name]} {
            dict set present $name $index
        }
        incr index
    }
    if {![dict exists $present onoise_spectrum]} {
        fail "$path: no onoise_spectrum"
    }
    set total [expr {double([lindex $columns [dict get $present onoise_spectrum] $point]) ** 2}]
    set densities [dict create]
    set sum 0.0
    dict for {name index} $present {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set start 0
        while {[set underscore [string first _ $name $start]] >= 0} {
            if {$underscore < [string length $name] - 1
                    && [dict exists $present [string range $name 0 $underscore-1]]} {
                set part 1
                break
            }
            set start [expr {$underscore + 1}]
        }
        if {$part} {
            continue
        }
        set density [expr {double([lindex $columns $index $point]) ** 2}]
        dict set densities [source_path [string range $name 7 end]] $density
        set sum [expr {$sum + $density}]
    }
    if {[dict size $densities] == 0} {
        fail "$path: no noise vectors of its sources, the noise command needs pts_per_summary"
    }
    if {$total <= 0 || abs($sum - $total) > $::SUM_TOLERANCE * $total} {
        fail "$path: the sources add up to $sum V^2/Hz of $total V^2/Hz at the output"
    }
    return $densities
}

# The source's contribution in a run at its own temperature
proc source_density {raw densities frequency} {
    set path [dict get $raw path]
    if {![dict exists $densities $::SOURCE] || [dict get $densities $::SOURCE] <= 0} {
        fail "$path: no noise contribution from the source resistor $::SOURCE at [format %.6g $frequency] Hz"
    }
    dict get $densities $::SOURCE
}

# The source resistor's noise over the gain from the input, 4kTR, must give
# the run's temperature.
proc check_source_temperature {raw point density kelvin} {
    set path [dict get $raw path]
    set input [lindex [vector $raw inoise_spectrum] $point]
    set output [lindex [vector $raw onoise_spectrum] $point]
    if {$input <= 0 || $output <= 0} {
        fail "$path: zero noise density"
    }
    set gain [expr {double($output) ** 2 / double($input) ** 2}]
    set source_kelvin [expr {$density / ($gain * 4.0 * $::BOLTZMANN * $::R0)}]
    if {abs($source_kelvin / $kelvin - 1.0) > $::SOURCE_TEMPERATURE_TOLERANCE} {
        fail "$path: the source's noise reads [format %.2f $source_kelvin] K against the run's\
            [format %.2f $kelvin] K, so $::SOURCE is not a $::R0 ohm source resistor in series with the input"
    }
}

proc value_or_zero {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

# Sums over one part, by device label
proc add_part {totals densities rf weight} {
    dict for {path density} $densities {
        if {$path eq $::SOURCE || [in_rf_part $path] != $rf} {
            continue
        }
        dict set totals [device_label $path] \
            [expr {[value_or_zero $totals [device_label $path]] + $weight * $density}]
    }
    return $totals
}

proc part_sum {totals} {
    set sum 0.0
    dict for {label value} $totals {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Estimate

proc estimate {tran_path rf_path switched_path crossing_path window} {
    set tran [measure_tran $tran_path $window]
    set celsius [dict get $tran celsius]
    set kelvin [dict get $tran kelvin]

    # RF part
    # Each path's own noise folds from the signal and the image band onto the
    # IF, while the source's image-band noise is rejected with the image. So
    # both bands' device noise is referred to the source's signal-band noise.
    # Only the RF part's sources count. The devices after the quads reach the
    # I output at RF through the held switch as well, but in the mixer their
    # noise stays at the IF, where the IF part counts it.
    lassign [read_noise $rf_path switched $celsius] raw frequency
    set band [dict create]
    foreach name {signal image} target [list [dict get $tran rf] [dict get $tran image]] {
        set point [point_at $raw $frequency $target]
        set densities [source_densities $raw $point]
        set source [source_density $raw $densities $target]
        check_source_temperature $raw $point $source $kelvin
        dict set band $name source [expr {$source * $::T0 / $kelvin}]
        dict set band $name devices [add_part {} $densities 1 1.0]
    }
    set reference [dict get $band signal source]
    set rf_devices [dict create]
    foreach name {signal image} {
        set devices [dict get $band $name devices]
        dict set band $name factor [expr {1.0 + [part_sum $devices] / [dict get $band $name source]}]
        dict for {label value} $devices {
            dict set rf_devices $label [expr {[value_or_zero $rf_devices $label] + 0.5 * $value / $reference}]
        }
    }
    set rf_factor [expr {1.0 + [part_sum $rf_devices]}]

    # IF part
    set share [dict get $tran share]
    set if_noise [dict create]
    foreach state {switched crossing} path [list $switched_path $crossing_path] \
            weight [list [expr {1.0 - $share}] $share] {
        lassign [read_noise $path $state $celsius] raw frequency
        set densities [source_densities $raw [point_at $raw $frequency [dict get $tran if]]]
        set if_noise [add_part $if_noise $densities 0 $weight]
        dict set density $state [expr {sqrt([part_sum [add_part {} $densities 0 1.0]])}]
    }
    if {[part_sum $if_noise] <= 0} {
        fail "no noise after the transconductors at [format %.6g [dict get $tran if]] Hz"
    }
    set scale [expr {4.0 * $::BOLTZMANN * $::T0 * $::R0 * [dict get $tran gain] ** 2}]
    set if_devices [dict map {label value} $if_noise {expr {$value / $scale}}]
    set if_factor [part_sum $if_devices]

    set factor [expr {$rf_factor + $if_factor}]
    dict create tran $tran factor $factor rf_factor $rf_factor if_factor $if_factor \
        signal_factor [dict get $band signal factor] image_factor [dict get $band image factor] \
        rf_devices $rf_devices if_devices $if_devices density $density
}

proc db10 {value} {
    expr {10.0 * log10($value)}
}

# The largest shares of one part of the noise factor, and the rest
proc share_figures {devices factor prefix} {
    set figures {}
    set rest 0.0
    set count 0
    set ranked {}
    dict for {label value} $devices {
        if {$value > 0} {
            lappend ranked [list $label $value]
        }
    }
    foreach entry [lsort -real -decreasing -index 1 [lsort -index 0 $ranked]] {
        lassign $entry label value
        if {$count < $::LISTED_SHARES} {
            lappend figures [list share_${prefix}_$label [expr {$value / $factor}] %.4g]
            incr count
        } else {
            set rest [expr {$rest + $value}]
        }
    }
    lappend figures [list share_${prefix}_rest [expr {$rest / $factor}] %.4g]
}

proc figures {result name} {
    set tran [dict get $result tran]
    set factor [dict get $result factor]
    set gain_db [expr {20.0 * log10([dict get $tran gain])}]
    set figures [list \
        [list $name [db10 $factor] %.6g] \
        [list nf_rf_db [db10 [dict get $result rf_factor]] %.6g] \
        [list nf_rf_signal_db [db10 [dict get $result signal_factor]] %.6g] \
        [list nf_rf_image_db [db10 [dict get $result image_factor]] %.6g] \
        [list if_share [expr {[dict get $result if_factor] / $factor}] %.4g] \
        [list crossing_share [dict get $tran share] %.4g] \
        [list crossing_share_sine [dict get $tran sine] %.4g] \
        [list lo_peak_v [dict get $tran peak] %.4g] \
        [list lo_offset_v [dict get $tran offset] %.4g] \
        [list a_db $gain_db %.6g] \
        [list cg_db [expr {$gain_db + 20.0 * log10(2.0)}] %.6g] \
        [list if_density_switched_nv [expr {1e9 * [dict get $result density switched]}] %.4g] \
        [list if_density_crossing_nv [expr {1e9 * [dict get $result density crossing]}] %.4g] \
        [list temp_c [dict get $tran celsius] %.6g] \
        [list share_source [expr {1.0 / $factor}] %.4g]]
    concat $figures [share_figures [dict get $result rf_devices] $factor rf] \
        [share_figures [dict get $result if_devices] $factor if]
}

# LNA alone, from its own noise run with a noiseless 50 ohm source and load
proc lna_factor {path frequency celsius} {
    set raw [read_rawfile $path]
    expect_plot $raw "Noise Spectral Density"
    set scale [scale $raw frequency]
    set point [point_at $raw $scale $frequency]
    set input [lindex [vector $raw inoise_spectrum] $point]
    if {![is_finite $input] || $input <= 0} {
        fail "$path: zero input noise"
    }
    if {[lsearch -exact [string tolower [dict get $raw names]] temperature] >= 0} {
        set here [constant $raw temperature $::TEMPERATURE_TOLERANCE]
        if {abs($here - $celsius) > $::TEMPERATURE_TOLERANCE} {
            fail "$path: run at [format %.2f $here] C, the transient at [format %.2f $celsius] C"
        }
    }
    expr {1.0 + double($input) ** 2 / (4.0 * $::BOLTZMANN * $::T0 * $::R0)}
}

# Command line

proc main {arguments} {
    set usage "usage: irm_noise.tcl\
        irm TRAN.raw RF.raw SWITCHED.raw CROSSING.raw -window T1 T2 -log DECK.log\
        | rx TRAN.raw RF.raw SWITCHED.raw CROSSING.raw LNA.raw -window T1 T2 -log DECK.log"
    set words [lassign $arguments command]
    switch -- $command {
        irm {
            set count 4
        }
        rx {
            set count 5
        }
        default {
            fail $usage
        }
    }
    set paths [lrange $words 0 $count-1]
    if {[llength $paths] < $count || [lsearch -glob $paths -*] >= 0} {
        fail $usage
    }
    set options [parse_options [lrange $words $count end] {-window 2 -log 1}]
    set window [dict get $options -window]
    foreach value $window {
        if {![is_number $value]} {
            fail "option -window: '$value' is not a number"
        }
    }
    check_log [dict get $options -log]

    set result [estimate {*}[lrange $paths 0 3] $window]
    if {$command eq "irm"} {
        set figures [figures $result nf_ssb_db]
    } else {
        set tran [dict get $result tran]
        set lna [lna_factor [lindex $paths 4] [dict get $tran rf] [dict get $tran celsius]]
        set channel [db10 [dict get $result factor]]
        set figures [concat [figures $result nf_rx_db] [list \
            [list nf_lna_db [db10 $lna] %.6g] \
            [list nf_penalty_db [expr {$channel - [db10 $lna]}] %.6g]]]
    }
    puts [join [check_figures $figures] \n]
}

if {[catch {main $argv} message]} {
    puts stderr "irm_noise: $message"
    exit 1
}
