# Bench figures from ngspice ASCII rawfiles

set benches [file dirname [file normalize [info script]]]
source [file join [file dirname $benches] tools helpers.tcl]
source [file join $benches rawfile.tcl]
source [file join $benches signals.tcl]

# Band, spot frequency and stability range
set BAND_LOW 23.5e9
set BAND_HIGH 24.75e9
set SPOT_FREQUENCY 24.125e9
set MU_LOW 1e9
set MU_HIGH 75e9

# Grid tolerances
set SPOT_SNAP 1e3
set NOISE_SPOT_TOLERANCE 1e6

# Noise figure reference
set BOLTZMANN 1.380649e-23
set T0 290.0
set R0 50.0

# Noise shares
set SHARE_FLOOR 1e-4
set SHARE_SUM_LOW 0.98
set SHARE_SUM_HIGH 1.02

# Instance paths of the macro and its extracted core in the noise deck
set MACRO_PATH xlna
set CORE_PATH {xlna xcore}

# Tone window
set MIN_PERIODS 10
set MIN_SAMPLES_PER_PERIOD 20

# Mode changes
# A stage current has settled when it stays within 2% of its operating point.
# It must then stay inside for the last quarter of its state at least, so
# that a trace which only just reaches the band at the end is not taken as
# settled.
set SETTLE_BAND 0.02
set SETTLED_SHARE 0.25
set DRIVE_TOLERANCE 1e-6
set STAGE_VECTORS {stage1 i(l.xlna.xcoils.xle1.l1) stage2 i(l.xlna.xcoils.xle2.l1)}
set DRIVE_VECTORS {v(drive_ib1) v(drive_ib2) v(drive_on)}

# Edwards-Sinsky mu at one point
proc mu {s11 s21 s12 s22 where} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul [conj $s11] $delta]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator <= 0} {
        fail "mu is undefined at $where"
    }
    expr {(1.0 - [cabs $s11] ** 2) / $denominator}
}

# S21 in dB at one frequency, on a grid point or interpolated in dB between two
proc s21_at {raw frequency s21 target} {
    set last [expr {[llength $frequency] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set here [lindex $frequency $index]
        if {abs($here - $target) <= $::SPOT_SNAP} {
            return [db20 [lindex $s21 $index] "S21 at $here Hz"]
        }
        if {$index < $last && $here < $target && [lindex $frequency $index+1] > $target} {
            set next [lindex $frequency $index+1]
            set below [db20 [lindex $s21 $index] "S21 at $here Hz"]
            set above [db20 [lindex $s21 $index+1] "S21 at $next Hz"]
            return [expr {$below + ($above - $below) * ($target - $here) / ($next - $here)}]
        }
    }
    fail "[dict get $raw path]: $target Hz is outside the data"
}

# S-parameters

proc measure_sparam {path} {
    lassign [read_sp_rawfile $path] raw frequency
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} {
        set s($name) [vector $raw $name]
    }

    # In-band extremes
    set s21_min Inf
    set s11_max -Inf
    set s22_max -Inf
    foreach index [covered_points $raw $frequency $::BAND_LOW $::BAND_HIGH band] {
        set where "[lindex $frequency $index] Hz"
        set s21_min [expr {min($s21_min, [db20 [lindex $s(S_2_1) $index] "S21 at $where"])}]
        set s11_max [expr {max($s11_max, [db20 [lindex $s(S_1_1) $index] "S11 at $where"])}]
        set s22_max [expr {max($s22_max, [db20 [lindex $s(S_2_2) $index] "S22 at $where"])}]
    }

    # S21 at the spot frequency and at the band edges
    set s21_spot [s21_at $raw $frequency $s(S_2_1) $::SPOT_FREQUENCY]
    set s21_low [s21_at $raw $frequency $s(S_2_1) $::BAND_LOW]
    set s21_high [s21_at $raw $frequency $s(S_2_1) $::BAND_HIGH]

    # Stability
    set mu_min Inf
    set mu_frequency {}
    foreach index [covered_points $raw $frequency $::MU_LOW $::MU_HIGH "stability range"] {
        set here [lindex $frequency $index]
        set value [mu [lindex $s(S_1_1) $index] [lindex $s(S_2_1) $index] \
            [lindex $s(S_1_2) $index] [lindex $s(S_2_2) $index] "$here Hz"]
        if {$value < $mu_min} {
            set mu_min $value
            set mu_frequency $here
        }
    }

    list \
        [list s21_min_db $s21_min %.6g] \
        [list s11_max_db $s11_max %.6g] \
        [list s22_max_db $s22_max %.6g] \
        [list s21_db $s21_spot %.6g] \
        [list s21_low_db $s21_low %.6g] \
        [list s21_high_db $s21_high %.6g] \
        [list mu_min $mu_min %.6g] \
        [list mu_min_ghz [expr {$mu_frequency / 1e9}] %.6g]
}

# Noise

proc figure_safe {text} {
    regsub -all {[^a-z0-9]+} [string tolower $text] _ text
    string trim $text _
}

# Device map of tools/device_names.tcl, by extracted name in lower case:
# the schematic name, the model, the words of the extracted line and the
# extracted name as written
proc read_device_names {path} {
    if {![file readable $path]} {
        fail "$path: device map not found"
    }
    set names [dict create]
    set shorts [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {[llength $words] < 4 || [lsearch -exact [lrange $words 2 end] $model] < 0} {
            fail "$path:$number: not a device line: $line"
        }
        lassign $words instance short
        if {[dict exists $names [string tolower $instance]] || [dict exists $shorts $short]} {
            fail "$path:$number: $instance or $short is listed twice"
        }
        dict set shorts $short {}
        dict set names [string tolower $instance] \
            [list $short [string tolower $model] [lrange $words 2 end] $instance]
    }
    if {[dict size $names] == 0} {
        fail "$path: no devices in the device map"
    }
    return $names
}

# Every line that the map lists must be in the netlist exactly as recorded,
# because the extraction renumbers its devices whenever the layout changes.
proc check_device_lines {names map netlist} {
    if {![file readable $netlist]} {
        fail "$netlist: netlist not found"
    }

    # Words after the name of each element, continuations joined
    set elements {}
    foreach line [split [read_text $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $words 0] 0] eq "+"} {
            if {[llength $elements] > 0} {
                lset elements end [concat [lindex $elements end] [string range [join $words] 1 end]]
            }
            continue
        }
        lappend elements $words
    }
    set found [dict create]
    foreach words $elements {
        set key [string tolower [lindex $words 0]]
        if {![string match .* $key]} {
            dict lappend found $key [lrange $words 1 end]
        }
    }

    dict for {key entry} $names {
        lassign $entry short model recorded instance
        if {![dict exists $found $key]} {
            fail "$netlist has no $instance, so $map was made from another extraction"
        }
        set lines [dict get $found $key]
        if {[llength $lines] > 1} {
            fail "$netlist holds $instance more than once, so $map can't name its devices"
        }
        set line [lindex $lines 0]
        if {$line ne $recorded} {
            fail "$netlist has $instance [join $line] where $map recorded $instance [join $recorded],\
                so the map was made from another extraction"
        }
    }
}

# Share names on the schematic for ngspice's source names. A core device
# (q.xlna.xcore.x38.qnpn13g2) takes its name from the map, and a device with
# several sources adds the element's name (rsub) to all but the kit model's own
# (qnpn13g2). The extraction's own elements in the core (Rfloat) become
# parasitic_ and their name, the rest of the macro goes by instance path
# (coils_lb_rdc), and the deck's elements keep their names.
proc schematic_share_names {path sources names} {
    set core_depth [llength $::CORE_PATH]
    set sources_of [dict create]
    foreach source $sources {
        set parts [lrange [split $source .] 1 end]
        if {[lrange $parts 0 $core_depth-1] eq $::CORE_PATH && [llength $parts] > $core_depth + 1} {
            dict incr sources_of [lindex $parts $core_depth]
        }
    }

    set labels {}
    foreach source $sources {
        set parts [split $source .]
        if {[llength $parts] == 1} {
            lappend labels [figure_safe $source]
            continue
        }
        set parts [lrange $parts 1 end]
        if {[lrange $parts 0 $core_depth-1] eq $::CORE_PATH} {
            set inside [lrange $parts $core_depth end]
            if {[llength $inside] == 1} {
                lappend labels [figure_safe parasitic_[lindex $inside 0]]
                continue
            }
            set instance [lindex $inside 0]
            if {![dict exists $names $instance]} {
                fail "$path: noise source $source belongs to $instance, which the device map does not list"
            }
            lassign [dict get $names $instance] short model
            set element [join [lrange $inside 1 end] _]
            if {[dict get $sources_of $instance] == 1
                    || ([llength $inside] == 2 && [string range $element 1 end] eq $model)} {
                lappend labels [figure_safe $short]
            } else {
                lappend labels [figure_safe ${short}_$element]
            }
            continue
        }
        if {[lindex $parts 0] eq $::MACRO_PATH} {
            set parts [lrange $parts 1 end]
        }
        set instances [lmap part [lrange $parts 0 end-1] {regsub {^x} $part {}}]
        lappend labels [figure_safe [join [concat $instances [lindex $parts end]] _]]
    }
    return $labels
}

# Noise figure and each device's share of the output noise power. With a
# device map, the shares are named on the schematic.
proc measure_noise {path {device_names {}}} {
    set raw [read_rawfile $path]
    expect_plot $raw "Noise Spectral Density"
    if {[dict get $raw complex]} {
        fail "$path: noise densities must be real"
    }
    set frequency [scale $raw frequency]

    # Point nearest the spot frequency
    set point -1
    set distance Inf
    set index 0
    foreach value $frequency {
        if {abs($value - $::SPOT_FREQUENCY) < $distance} {
            set distance [expr {abs($value - $::SPOT_FREQUENCY)}]
            set point $index
        }
        incr index
    }
    if {$distance > $::NOISE_SPOT_TOLERANCE} {
        fail "$path: no point within $::NOISE_SPOT_TOLERANCE Hz of $::SPOT_FREQUENCY Hz"
    }
    set noise_frequency [lindex $frequency $point]

    # Noise figure
    set input [lindex [vector $raw inoise_spectrum] $point]
    set output [lindex [vector $raw onoise_spectrum] $point]
    if {$input <= 0 || $output <= 0} {
        fail "$path: zero noise density, every device is noiseless"
    }
    set factor [expr {1.0 + $input ** 2 / (4.0 * $::BOLTZMANN * $::T0 * $::R0)}]
    set figures [list \
        [list nf_db [expr {10.0 * log10($factor)}] %.6g] \
        [list noise_hz $noise_frequency %.10g]]

    # Device totals
    # A vector is a part when its name is another vector's name plus an
    # underscore and a suffix. ngspice can repeat a part name, so every name
    # counts once.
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
    set totals {}
    dict for {name index} $present {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set start 0
        while {[set underscore [string first _ $name $start]] >= 0} {
            set prefix [string range $name 0 $underscore-1]
            if {$underscore < [string length $name] - 1 && [dict exists $present $prefix]} {
                set part 1
                break
            }
            set start [expr {$underscore + 1}]
        }
        if {!$part} {
            lappend totals $name [lindex $columns $index $point]
        }
    }
    if {[llength $totals] == 0} {
        fail "$path: no per-device noise vectors, the noise command needs pts_per_summary"
    }

    # Shares
    set sources [lmap {name density} $totals {string range $name [string length onoise_] end}]
    if {[dict size $device_names] > 0} {
        set labels [schematic_share_names $path $sources $device_names]
    } else {
        set labels [lmap source $sources {figure_safe $source}]
    }
    set shares {}
    set sum 0.0
    set seen [dict create rest {}]
    foreach {name density} $totals device $labels {
        if {$device eq "" || [dict exists $seen $device]} {
            fail "$path: device '$name' has no figure name of its own"
        }
        dict set seen $device {}
        set share [expr {double($density) ** 2 / double($output) ** 2}]
        set sum [expr {$sum + $share}]
        lappend shares [list $device $share]
    }
    if {$sum < $::SHARE_SUM_LOW || $sum > $::SHARE_SUM_HIGH} {
        fail "$path: device shares add up to $sum of the output noise power"
    }
    set rest 0.0
    foreach entry [lsort -real -decreasing -index 1 [lsort -index 0 $shares]] {
        lassign $entry device share
        if {$share >= $::SHARE_FLOOR} {
            lappend figures [list share_$device $share %.4g]
        } else {
            set rest [expr {$rest + $share}]
        }
    }
    lappend figures [list share_rest $rest %.4g]
    return $figures
}

# Options of the noise command: a device map and the netlist it must fit,
# both or neither
proc parse_noise_options {words} {
    set options [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {$option ni {-names -netlist}} {
            fail "unknown option '$option'"
        }
        if {[dict exists $options $option]} {
            fail "option $option given twice"
        }
        if {[llength $words] == 0} {
            fail "option $option needs a file"
        }
        set words [lassign $words value]
        dict set options $option $value
    }
    if {[dict size $options] == 1} {
        fail "options -names and -netlist go together"
    }
    if {[dict size $options] == 0} {
        return {}
    }
    set names [read_device_names [dict get $options -names]]
    check_device_lines $names [dict get $options -names] [dict get $options -netlist]
    return $names
}

# Transient

# Options of the tran and probe commands: three positive numbers and the
# windows named in arity, each a start and an end
proc parse_tran_options {words {arity {-f0 1 -rs 1 -rl 1 -quiet 2 -tone 2 -silent 2}}} {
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
        set values [lrange $words 0 $count-1]
        set words [lrange $words $count end]
        foreach value $values {
            if {![is_number $value]} {
                fail "option $option: '$value' is not a number"
            }
        }
        dict set options $option $values
    }
    dict for {option count} $arity {
        if {![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    foreach option {-f0 -rs -rl} {
        if {[dict get $options $option] <= 0} {
            fail "option $option must be positive"
        }
    }
    foreach option [dict keys [dict filter $arity value 2]] {
        lassign [dict get $options $option] begin end
        if {$begin >= $end} {
            fail "option $option: window start must come before its end"
        }
    }
    return $options
}

# Indices of the samples in a window, which must lie within the data
proc window_points {raw start step count window label} {
    lassign $window begin end
    set slack [expr {$::UNIFORM_TOLERANCE * $step}]
    set stop [expr {$start + ($count - 1) * $step}]
    if {$begin < $start - $slack || $end > $stop + $slack} {
        fail "[dict get $raw path]: $label window $begin to $end s lies outside the data ($start to $stop s)"
    }
    set first [expr {max(0, int(ceil(($begin - $start) / $step - $::UNIFORM_TOLERANCE)))}]
    set last [expr {min($count - 1, int(floor(($end - $start) / $step + $::UNIFORM_TOLERANCE)))}]
    if {$last - $first < 1} {
        fail "[dict get $raw path]: fewer than 2 samples in the $label window"
    }
    list $first $last
}

# Source and load phasors at f0 over the whole periods of a window, each
# with some tone on it
proc window_phasors {raw time first end f0 source load label} {
    set begin [lindex $time $first]
    set periods [expr {int(floor(($end - $begin) * $f0 + 1e-9))}]
    if {$periods < $::MIN_PERIODS} {
        fail "[dict get $raw path]: window from $begin s holds $periods periods of f0, fewer than $::MIN_PERIODS"
    }
    set stop [expr {min($begin + $periods / $f0, [lindex $time end])}]
    set phasors [list [tone_phasor $time $source $first $stop $f0] [tone_phasor $time $load $first $stop $f0]]
    foreach phasor $phasors {
        if {[cabs $phasor] <= 0} {
            fail "[dict get $raw path]: no tone at f0 on v(src) or v(rfout) in the $label window"
        }
    }
    return $phasors
}

# Transducer gain in dB from the source EMF and load phasors
proc transducer_gain_db {source_phasor load_phasor rs rl} {
    expr {10.0 * log10(4.0 * $rs / $rl * ([cabs $load_phasor] / [cabs $source_phasor]) ** 2)}
}

proc measure_tran {path words} {
    set options [parse_tran_options $words]
    lassign [read_transient $path] raw time start step count

    set source [vector $raw v(src)]
    set load [vector $raw v(rfout)]
    set supply_voltage [vector $raw v(vs)]
    set supply_current [vector $raw i(vsup)]
    foreach label {quiet tone silent} {
        set window($label) [window_points $raw $start $step $count [dict get $options -$label] $label]
    }

    # Gain at f0
    set f0 [dict get $options -f0]
    if {$step > 1.0 / ($::MIN_SAMPLES_PER_PERIOD * $f0)} {
        fail "$path: time step $step s is coarser than 1/($::MIN_SAMPLES_PER_PERIOD f0)"
    }
    lassign [window_phasors $raw $time [lindex $window(tone) 0] \
        [lindex [dict get $options -tone] 1] $f0 $source $load tone] source_phasor load_phasor
    set gain [transducer_gain_db $source_phasor $load_phasor [dict get $options -rs] [dict get $options -rl]]
    set figures [list [list gain_db $gain %.6g]]

    # Quiet supply power
    # The source current is negative while it delivers power.
    lassign $window(quiet) first last
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set sum [expr {$sum - [lindex $supply_voltage $index] * [lindex $supply_current $index]}]
    }
    lappend figures [list power_mw [expr {1e3 * $sum / ($last - $first + 1)}] %.6g]

    # Ring probes
    lassign $window(silent) first last
    set rings {}
    set index 0
    foreach name [dict get $raw names] {
        if {[regexp -nocase {^(?:v\()?ring_([^()]+)\)?$} $name -> probe]} {
            set probe [figure_safe $probe]
            if {$probe eq "" || [dict exists $rings $probe] || $probe eq "max"} {
                fail "$path: ring probe '$name' has no figure name of its own"
            }
            set samples [lrange [lindex [dict get $raw columns] $index] $first $last]
            set low [tcl::mathfunc::min {*}$samples]
            set high [tcl::mathfunc::max {*}$samples]
            dict set rings $probe [expr {1e3 * ($high - $low) / 2.0}]
        }
        incr index
    }
    if {[dict size $rings] > 0} {
        set ring_max -Inf
        foreach probe [lsort [dict keys $rings]] {
            set value [dict get $rings $probe]
            lappend figures [list ring_${probe}_mv $value %.6g]
            set ring_max [expr {max($ring_max, $value)}]
        }
        lappend figures [list ring_max_mv $ring_max %.6g]
    }
    return $figures
}

# Probe tone before and after a burst

proc measure_probe {path words} {
    set options [parse_tran_options $words {-f0 1 -rs 1 -rl 1 -before 2 -after 2}]
    lassign [read_transient $path] raw time start step count
    set f0 [dict get $options -f0]
    if {$step > 1.0 / ($::MIN_SAMPLES_PER_PERIOD * $f0)} {
        fail "$path: time step $step s is coarser than 1/($::MIN_SAMPLES_PER_PERIOD f0)"
    }
    set source [vector $raw v(src)]
    set load [vector $raw v(rfout)]

    foreach label {before after} {
        set window [dict get $options -$label]
        lassign [window_points $raw $start $step $count $window $label] first
        lassign [window_phasors $raw $time $first [lindex $window 1] $f0 $source $load $label] \
            source_phasor load_phasor
        set gain($label) [transducer_gain_db $source_phasor $load_phasor \
            [dict get $options -rs] [dict get $options -rl]]
    }
    list [list probe_gain_db $gain(before) %.6g] \
        [list recovered_gain_db $gain(after) %.6g] \
        [list gain_shift_db [expr {$gain(after) - $gain(before)}] %.6g]
}

# Drive levels

# A window option's two times, start before end
proc time_window {option begin end} {
    if {![is_number $begin] || ![is_number $end]} {
        fail "option $option needs two numbers"
    }
    if {$begin >= $end} {
        fail "option $option: window start must come before its end"
    }
    list $begin $end
}

proc parse_drive_options {words} {
    set options [dict create -level {}]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        switch -- $option {
            -f0 - -rs - -rl {
                if {[dict exists $options $option]} {
                    fail "option $option given twice"
                }
                set words [lassign $words value]
                if {![is_number $value] || $value <= 0} {
                    fail "option $option needs a positive number"
                }
                dict set options $option $value
            }
            -level {
                set words [lassign $words begin end]
                dict lappend options -level [time_window $option $begin $end]
            }
            default {
                fail "unknown option '$option'"
            }
        }
    }
    foreach option {-f0 -rs -rl} {
        if {![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    if {[llength [dict get $options -level]] < 3} {
        fail "at least three -level windows are needed"
    }
    return $options
}

# One row a level: available source power, transducer gain and phase at f0,
# and the highest VBE and VCE of the probed devices while the level is on.
# Device voltages come from vectors named vbe_* and vce_*.
proc measure_drive {path words} {
    set options [parse_drive_options $words]
    lassign [read_transient $path] raw time start step count
    set f0 [dict get $options -f0]
    set rs [dict get $options -rs]
    set rl [dict get $options -rl]
    if {$step > 1.0 / ($::MIN_SAMPLES_PER_PERIOD * $f0)} {
        fail "$path: time step $step s is coarser than 1/($::MIN_SAMPLES_PER_PERIOD f0)"
    }
    set source [vector $raw v(src)]
    set load [vector $raw v(rfout)]

    set probes {vbe {} vce {}}
    set index 0
    foreach name [dict get $raw names] {
        if {[regexp -nocase {^(?:v\()?(vbe|vce)_[^()]+\)?$} $name -> kind]} {
            dict lappend probes [string tolower $kind] [lindex [dict get $raw columns] $index]
        }
        incr index
    }
    foreach kind {vbe vce} {
        if {[llength [dict get $probes $kind]] == 0} {
            fail "$path: no ${kind}_* vectors"
        }
    }

    set rows {}
    set level 0
    foreach window [dict get $options -level] {
        incr level
        lassign [window_points $raw $start $step $count $window "level $level"] first last
        lassign [window_phasors $raw $time $first [lindex $window 1] $f0 $source $load "level $level"] \
            source_phasor load_phasor
        set pin_dbm [expr {10.0 * log10([cabs $source_phasor] ** 2 / (8.0 * $rs) / 1e-3)}]
        set gain_db [transducer_gain_db $source_phasor $load_phasor $rs $rl]
        lassign [cmul $load_phasor [conj $source_phasor]] real imaginary
        set phase_deg [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
        set row [list $pin_dbm $gain_db $phase_deg]
        foreach kind {vbe vce} {
            set peak -Inf
            foreach samples [dict get $probes $kind] {
                set peak [expr {max($peak, [tcl::mathfunc::max {*}[lrange $samples $first $last]])}]
            }
            lappend row $peak
        }
        foreach value $row {
            if {![is_finite $value]} {
                fail "$path: level $level gives a figure that is not a finite number ($value)"
            }
        }
        lappend rows $row
    }

    set lines [list "# drive levels of $path at [expr {$f0 / 1e9}] GHz" \
        "# pin_dbm gain_db phase_deg vbe_peak_v vce_peak_v"]
    foreach row $rows {
        lappend lines [format "%.4f %.4f %.3f %.4f %.4f" {*}$row]
    }
    puts [join $lines \n]
}

# Mode changes

# Options of the modes command. Each -state names a mode and the time at which
# its edge starts, in order, and the first state starts with the data.
proc parse_modes_options {words} {
    set options [dict create -state {}]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {$option ni {-settled -edge -end -supply -state}} {
            fail "unknown option '$option'"
        }
        if {$option ne "-state" && [dict exists $options $option]} {
            fail "option $option given twice"
        }
        switch -- $option {
            -settled {
                if {[llength $words] == 0} {
                    fail "option -settled needs a file"
                }
                set words [lassign $words value]
                dict set options -settled $value
            }
            -edge - -end {
                set words [lassign $words value]
                if {![is_number $value]} {
                    fail "option $option needs a number"
                }
                dict set options $option $value
            }
            -supply {
                set words [lassign $words begin end]
                dict set options -supply [time_window $option $begin $end]
            }
            -state {
                set words [lassign $words name start]
                if {![regexp {^[a-z][a-z0-9]*$} $name] || ![is_number $start]} {
                    fail "option -state needs a mode name and a number"
                }
                dict lappend options -state [list $name $start]
            }
        }
    }
    foreach option {-settled -edge -end -supply} {
        if {![dict exists $options $option]} {
            fail "option $option is missing"
        }
    }
    set states [dict get $options -state]
    if {[llength $states] < 2} {
        fail "at least two -state options are needed"
    }
    set edge [dict get $options -edge]
    if {$edge <= 0} {
        fail "option -edge must be positive"
    }
    set starts [lmap state $states {lindex $state 1}]
    foreach start $starts end [lrange [concat $starts [dict get $options -end]] 1 end] {
        if {$end - $start <= $edge} {
            fail "the state at $start s ends at $end s, within its own edge"
        }
    }
    return $options
}

# Settled stage currents in mA, by mode, from the lines
# "settled_stage1_MODE_ma = VALUE" that the deck printed
proc read_settled {path} {
    if {![file readable $path]} {
        fail "$path: deck log not found"
    }
    set settled [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*settled_(stage[12])_([a-z0-9]+)_ma\s*=\s*(\S+)\s*$} $line -> stage mode value]} {
            continue
        }
        if {[dict exists $settled $mode $stage]} {
            fail "$path: settled_${stage}_${mode}_ma is printed twice"
        }
        if {![is_number $value] || $value <= 0} {
            fail "$path: settled_${stage}_${mode}_ma is '$value', not a positive current"
        }
        dict set settled $mode $stage $value
    }
    return $settled
}

# Value of a trace at time t, linear between the points around it
proc value_at {time samples t} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $time $t])}]
    if {$index >= [llength $time] - 1} {
        return [lindex $samples end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set x0 [lindex $samples $index]
    set x1 [lindex $samples $index+1]
    expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}
}

# Times and values of a trace from begin to end, both ends interpolated
proc trace_window {time samples begin end} {
    set times [list $begin]
    set values [list [value_at $time $samples $begin]]
    set index [expr {[lsearch -sorted -real -bisect $time $begin] + 1}]
    while {$index < [llength $time] && [lindex $time $index] < $end} {
        if {[lindex $time $index] > $begin} {
            lappend times [lindex $time $index]
            lappend values [lindex $samples $index]
        }
        incr index
    }
    lappend times $end
    lappend values [value_at $time $samples $end]
    list $times $values
}

# Time of the last exit from the band around settled, interpolated between the
# points on either side: the window's start when the trace never leaves the
# band, and empty when it is still outside at the end
proc last_exit {times values settled} {
    set limit [expr {$::SETTLE_BAND * abs($settled)}]
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $settled) > $limit} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $values] - 1} {
        return {}
    }
    set outside [expr {[lindex $values $last] - $settled}]
    set inside [expr {[lindex $values $last+1] - $settled}]
    set level [expr {$outside > 0 ? $limit : -$limit}]
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    expr {$t0 + ($t1 - $t0) * ($level - $outside) / ($inside - $outside)}
}

# States as {name start end steady}, where steady is the end of the state's
# edge. The schedule must span the data exactly.
proc state_spans {raw time options} {
    set path [dict get $raw path]
    set states [dict get $options -state]
    set run_end [dict get $options -end]
    set slack [expr {1e-9 * ([lindex $time end] - [lindex $time 0])}]
    if {abs([lindex $states 0 1] - [lindex $time 0]) > $slack} {
        fail "$path: the first state starts at [lindex $states 0 1] s, the data at [lindex $time 0] s"
    }
    if {abs($run_end - [lindex $time end]) > $slack} {
        fail "$path: the last state ends at $run_end s, the data at [lindex $time end] s"
    }
    set spans {}
    set index 0
    foreach state $states {
        lassign $state name start
        incr index
        set end [expr {$index < [llength $states] ? [lindex $states $index 1] : $run_end}]
        set steady [expr {$index > 1 ? $start + [dict get $options -edge] : $start}]
        lappend spans [list $name $start $end $steady]
    }
    return $spans
}

# Each state's drive must hold still from the end of its edge to the end of
# the state and differ from the state before, so that the schedule of the
# options is the deck's own. The driver is off in standby only.
proc check_drive {raw time spans} {
    set path [dict get $raw path]
    set drives [lmap name $::DRIVE_VECTORS {vector $raw $name}]
    set previous {}
    foreach span $spans {
        lassign $span name start end steady
        set levels {}
        foreach drive $drives label $::DRIVE_VECTORS {
            lassign [trace_window $time $drive $steady $end] - values
            set low [tcl::mathfunc::min {*}$values]
            if {[tcl::mathfunc::max {*}$values] - $low > $::DRIVE_TOLERANCE} {
                fail "$path: $label moves from $steady to $end s, inside the $name state at $start s"
            }
            lappend levels $low
        }
        set on [expr {$name eq "standby" ? 0.0 : 1.0}]
        if {abs([lindex $levels end] - $on) > $::DRIVE_TOLERANCE} {
            fail "$path: v(drive_on) is [lindex $levels end] in the $name state at $start s"
        }
        if {$previous ne ""} {
            set same 1
            foreach level $levels earlier $previous {
                if {abs($level - $earlier) > $::DRIVE_TOLERANCE} {
                    set same 0
                }
            }
            if {$same} {
                fail "$path: the drive does not change at $start s"
            }
        }
        set previous $levels
    }
}

# Settling time of each stage after every step into an on-mode. The first
# state must hold its operating point from the start.
proc settling_figures {raw time spans settled log} {
    set path [dict get $raw path]
    set band [format %g [expr {100 * $::SETTLE_BAND}]]
    set figures {}
    set before {}
    foreach span $spans {
        lassign $span name start end
        if {$name eq "standby"} {
            set before $name
            continue
        }
        foreach {stage vector} $::STAGE_VECTORS {
            if {![dict exists $settled $name $stage]} {
                fail "$log: no settled_${stage}_${name}_ma"
            }
            set target [expr {1e-3 * [dict get $settled $name $stage]}]
            lassign [trace_window $time [vector $raw $vector] $start $end] times values
            set exit [last_exit $times $values $target]
            if {$exit eq ""} {
                fail "$path: $stage is outside $band% of [format %.4g [expr {1e3 * $target}]] mA\
                    at the end of the $name state at $start s"
            }
            set settle [expr {$exit - $start}]
            if {$before eq ""} {
                if {$settle > 0} {
                    fail "$path: $stage leaves its $band% band in the first state, so the run did not\
                        start at the $name operating point"
                }
                continue
            }
            if {$settle > (1.0 - $::SETTLED_SHARE) * ($end - $start)} {
                fail "$path: $stage settles [format %.1f [expr {1e9 * ($end - $exit)}]] ns before the end\
                    of the $name state at $start s, too late to count as settled"
            }
            lappend figures [list settle_${before}_to_${name}_${stage}_ns [expr {1e9 * $settle}] %.6g]
        }
        set before $name
    }
    set names [lmap figure $figures {lindex $figure 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "a step between the same two modes comes twice, so its figures would share a name"
    }
    return $figures
}

# Supply current averaged over a window in a standby state. The source
# current is negative while it delivers power.
proc standby_supply {raw time spans begin end} {
    set inside 0
    foreach span $spans {
        lassign $span name start stop steady
        if {$name eq "standby" && $begin >= $steady && $end <= $stop} {
            set inside 1
        }
    }
    if {!$inside} {
        fail "[dict get $raw path]: supply window $begin to $end s lies in no standby state past its edge"
    }
    lassign [trace_window $time [vector $raw i(vsup)] $begin $end] times values
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        set charge [expr {$charge - 0.5 * ($t1 - $t0) * ($x0 + $x1)}]
    }
    list standby_supply_ua [expr {1e6 * $charge / ($end - $begin)}] %.6g
}

# Highest device voltages over the whole run, from the vbe_*, vce_* and vcb_*
# probes. Q2 and Q4 have their bases held by Cb2 and Cb4 and limits of their
# own, and every other VCE counts against the fed limit.
proc device_peaks {raw} {
    set peaks [dict create]
    foreach name [dict get $raw names] column [dict get $raw columns] {
        if {![regexp -nocase {^v\((vbe|vce|vcb)_([a-z0-9]+)\)$} $name -> kind device]} {
            continue
        }
        set kind [string tolower $kind]
        set device [string tolower $device]
        if {$kind eq "vce" && $device in {q2 q4}} {
            set key vce_peak_$device
        } elseif {$kind eq "vce"} {
            set key vce_peak_fed_max
        } else {
            set key ${kind}_peak_max
        }
        set peak [tcl::mathfunc::max {*}$column]
        if {![dict exists $peaks $key] || $peak > [dict get $peaks $key]} {
            dict set peaks $key $peak
        }
    }
    set figures {}
    foreach key {vbe_peak_max vcb_peak_max vce_peak_fed_max vce_peak_q2 vce_peak_q4} {
        if {![dict exists $peaks $key]} {
            fail "[dict get $raw path]: no probes for $key"
        }
        lappend figures [list $key [dict get $peaks $key] %.6g]
    }
    return $figures
}

proc measure_modes {path words} {
    set options [parse_modes_options $words]
    set log [dict get $options -settled]
    set settled [read_settled $log]
    lassign [read_solver_transient $path] raw time
    set spans [state_spans $raw $time $options]
    check_drive $raw $time $spans
    set figures [settling_figures $raw $time $spans $settled $log]
    lappend figures [standby_supply $raw $time $spans {*}[dict get $options -supply]]
    concat $figures [device_peaks $raw]
}

# Command line

# How ngspice reached the operating point of a deck, from its log. When
# gmin and source stepping both fail, ngspice falls back to a transient and
# takes its end for the operating point, which need not be a DC solution at
# all, and it says so only in a note.
proc measure_operating_point {path} {
    if {![file readable $path]} {
        fail "$path: deck log not found"
    }
    set log [read_text $path]
    if {![regexp -line {^Doing analysis at TEMP} $log]} {
        fail "$path: the deck ran no analysis"
    }
    if {[regexp -line {^Note: Transient op started} $log]} {
        fail "$path: the operating point fell back to a transient"
    }
    list [list op_converged 1 %d]
}

proc main {arguments} {
    set usage "usage: measure.tcl sparam FILE.raw\
        | noise FILE.raw \[-names FILE.names -netlist CELLS.spice\]\
        | tran FILE.raw -f0 HZ -rs OHM -rl OHM -quiet T1 T2 -tone T3 T4 -silent T5 T6\
        | probe FILE.raw -f0 HZ -rs OHM -rl OHM -before T1 T2 -after T3 T4\
        | drive FILE.raw -f0 HZ -rs OHM -rl OHM -level T1 T2 -level T3 T4 -level T5 T6 ...\
        | modes FILE.raw -settled DECK.log -edge T -state MODE T0 -state MODE T1 ... -end T -supply T1 T2\
        | op DECK.log"
    set words [lassign $arguments command path]
    if {$path eq ""} {
        fail $usage
    }
    switch -- $command {
        sparam {
            if {[llength $words] > 0} {
                fail $usage
            }
            set figures [measure_sparam $path]
        }
        noise {
            set figures [measure_noise $path [parse_noise_options $words]]
        }
        tran {
            set figures [measure_tran $path $words]
        }
        probe {
            set figures [measure_probe $path $words]
        }
        drive {
            measure_drive $path $words
            return
        }
        modes {
            set figures [measure_modes $path $words]
        }
        op {
            if {[llength $words] > 0} {
                fail $usage
            }
            set figures [measure_operating_point $path]
        }
        default {
            fail $usage
        }
    }

    puts [join [check_figures $figures] \n]
}

if {[catch {main $argv} message]} {
    puts stderr "measure: $message"
    exit 1
}
