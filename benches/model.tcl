# model: the real-number model fitted on the transistors at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools helpers.tcl]

set SPOT_FREQUENCY 24.125e9
set R0 50.0

# Drive window
# Q3's emitter current clips first, so the output 1 dB point stays between
# -5.6 and -7.9 dBm over the corners while the gain moves by 6 dB. With Le2
# strapped, stage 2 expands first and the point rises to about 0 dBm. The
# window is therefore placed from the S21 of the same run, centred for an
# output 1 dB point of -5.5 dBm. Nine levels 1.5 dB apart straddle the
# expected input P1dB, and the reference level sits 12 dB below the lowest.
set OUTPUT_P1DB_DBM -5.5
set LEVELS 9
set LEVEL_STEP_DB 1.5
set REFERENCE_BELOW_DB 12.0

# Drive timing
# The gain settles to within 0.03 dB about 1 ns after each step, so each level
# is measured over the last 1 ns (24 periods) of its 2.5 ns.
set REFERENCE_DWELL 3e-9
set LEVEL_DWELL 2.5e-9
set MEASURE 1e-9
set EDGE 0.2e-9

# 1 dB sweep for the check of the model's P1dB
set SWEEP_LEVELS 17
set SWEEP_DWELL 6e-9
set SWEEP_MEASURE 2e-9

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Runs a command in the run folder and returns its output, failing on a
# non-zero exit
proc run {label args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "$label failed: $output"
    }
    return $output
}

# ngspice exits 0 after many errors, so its log and the rawfile are checked too
proc spice {name deck} {
    set raw $name.raw
    file delete -force $raw $name.log
    write_text $name.spice $deck
    if {[catch {exec ngspice -b $name.spice > $name.log 2>@1}]} {
        fail "ngspice failed on $name, see [file join [pwd] $name.log]"
    }
    set log [read_text $name.log]
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        fail "$name: $line"
    }
    if {![file isfile $raw]} {
        fail "$name wrote no rawfile, see [file join [pwd] $name.log]"
    }
    return $raw
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_finite $value]} {
                fail "figure $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc figure {values name where} {
    if {![dict exists $values $name]} {
        fail "$where printed no $name"
    }
    dict get $values $name
}

proc measure {args} {
    figures [run "measure.tcl [lindex $args 0]" tclsh [file join $::root benches measure.tcl] {*}$args]
}

proc source_amplitude {pin_dbm} {
    expr {sqrt(8.0 * $::R0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}
}

# Drive levels pin_dbm (the first is the reference) in one transient from the
# operating point, written to NAME.txt as measure.tcl's table
proc drive {head name levels dwell measure} {
    set amplitude [source_amplitude [lindex $levels 0]]
    set points [list 0 $amplitude $::REFERENCE_DWELL $amplitude]
    set windows [list -level [expr {$::REFERENCE_DWELL - $measure}] $::REFERENCE_DWELL]
    set time $::REFERENCE_DWELL
    foreach level [lrange $levels 1 end] {
        set amplitude [source_amplitude $level]
        lappend points [expr {$time + $::EDGE}] $amplitude
        set time [expr {$time + $dwell}]
        lappend points $time $amplitude
        lappend windows -level [expr {$time - $measure}] $time
    }
    set envelope {}
    foreach {t value} $points {
        append envelope [format " %.6g %.8g" $t $value]
    }

    set saved "v(src) v(rfout)"
    foreach probe {vbe_q1 vbe_q2 vbe_q3 vbe_q4 vce_q1 vce_q2 vce_q3 vce_q4} {
        append saved " v($probe)"
    }
    set raw [spice $name "$head
.param f0=$::SPOT_FREQUENCY
Venv envelope 0 pwl($envelope )
Bsrc src 0 v = v(envelope) * sin(2*3.14159265358979*f0*time)
Rsrc src rfin 50
Rload rfout 0 50

* device voltages
Bvbe_q1 vbe_q1 0 v = v(xlna.b1) - v(xlna.e1)
Bvce_q1 vce_q1 0 v = v(xlna.xcore.x1) - v(xlna.e1)
Bvbe_q2 vbe_q2 0 v = v(xlna.xcore.xstage1_cb) - v(xlna.xcore.x1)
Bvce_q2 vce_q2 0 v = v(xlna.c1) - v(xlna.xcore.x1)
Bvbe_q3 vbe_q3 0 v = v(xlna.xcore.b3) - v(xlna.xcore.xstage2_eq)
Bvce_q3 vce_q3 0 v = v(xlna.xcore.x3) - v(xlna.xcore.xstage2_eq)
Bvbe_q4 vbe_q4 0 v = v(xlna.xcore.xstage2_cb) - v(xlna.xcore.x3)
Bvce_q4 vce_q4 0 v = v(xlna.c2) - v(xlna.xcore.x3)

.control
set num_threads=1
set filetype=ascii
tran 1p $time 0 1p
linearize $saved
write $name.raw $saved
.endc
.end
"]
    write_text $name.txt [run "measure.tcl drive" tclsh [file join $::root benches measure.tcl] drive \
        $raw -f0 $::SPOT_FREQUENCY -rs $::R0 -rl $::R0 {*}$windows]\n
    return $name.txt
}

# Levels of a window centred on the input P1dB expected from the gain
proc window {s21_db count step} {
    set centre [expr {$::OUTPUT_P1DB_DBM + 1.0 - $s21_db}]
    set lowest [expr {$centre - ($count - 1) / 2.0 * $step}]
    set levels [list [expr {$lowest - $::REFERENCE_BELOW_DB}]]
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$lowest + $index * $step}]
    }
    return $levels
}

# Names of the macro's global parameters, the coil properties among them
proc macro_parameters {} {
    set names {}
    set inside 0
    foreach line [split [read_text [file join $::root spice lna.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {!$inside && [regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $assignments] {
                lappend names [string tolower $name]
            }
        }
    }
    if {![llength $names]} {
        fail "spice/lna.spice declares no global parameter"
    }
    return $names
}

proc main {mode} {
    if {$mode ni {model sweep}} {
        fail "usage: model.tcl ?model|sweep?"
    }
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    set kit [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $kit]} {
        fail "no $kit"
    }
    set ::env(PDK) ihp-sg13g2
    cd $folder
    file copy -force $kit .spiceinit

    # References of the operating mode, their source resistance and the coil
    # properties, the macro's own defaults where none is set
    set references ""
    foreach name [concat {ib1_ua ib2_ua norton} [macro_parameters]] {
        set variable SIGNOFF_[string toupper $name]
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            if {![is_number $::env($variable)] || $::env($variable) < 0
                    || ($name in {ib1_ua ib2_ua norton} && $::env($variable) == 0)} {
                fail "$variable is not a number the macro takes: $::env($variable)"
            }
            append references " $name=$::env($variable)"
        }
    }

    # The deck restates the corner's supply and the mode's references after
    # supply.inc, whose own would win otherwise: ngspice takes the last .param
    # of a name.
    set head [join [list \
        "* model: the LNA at corner $corner" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $::root spice lna.spice]" \
        ".include [file join $::root benches supply.inc]" \
        ".param vdd=$vdd powerup=0$references" \
        "" \
        "Xlna rfin rfout vcc 0 ib1 ib2 lna" \
        ""] \n]

    # Small signal
    set raw [spice sparam "$head
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"]
    set s21_transistor [figure [measure sparam $raw] s21_db sparam]

    # Noise
    set raw [spice noise "$head
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0
.options sparse
.control
set num_threads=1
set filetype=ascii
noise v(rfout) Vsrc lin 1 $::SPOT_FREQUENCY $::SPOT_FREQUENCY 1
setplot noise1
write noise.raw all
.endc
.end
"]
    set nf_transistor [figure [measure noise $raw] nf_db noise]

    # Drive levels from the S21 of this run
    set levels [window $s21_transistor $::LEVELS $::LEVEL_STEP_DB]
    drive $head levels $levels $::LEVEL_DWELL $::MEASURE

    # Fit
    set fit [figures [run "fit" tclsh [file join $::root model fit.tcl] fit levels.txt \
        -nf $nf_transistor -corner $corner -out params.txt]]

    # Model in Icarus
    set model [file join $::root model]
    run iverilog iverilog -g2012 -o model.vvp -s lna_model_run \
        {*}[lmap name {lna_model_pkg lna_model lna_model_bench lna_model_run} {
            file join $model $name.sv
        }]
    set measured [figures [run vvp vvp -n model.vvp +lna_params=params.txt +sweep=sweep.txt]]
    set p1db [figures [run "P1dB search" tclsh [file join $::root model fit.tcl] p1db sweep.txt levels.txt]]

    set s21_model [figure $measured s21_db model]
    set ip1db [figure $p1db ip1db_dbm "P1dB search"]
    set results [list \
        ip1db_dbm $ip1db \
        ip1db_bound [figure $p1db ip1db_bound "P1dB search"] \
        s21_db $s21_model \
        s21_transistor_db $s21_transistor \
        s21_error_db [expr {abs($s21_model - $s21_transistor)}] \
        nf_db [figure $measured nf_db model] \
        nf_transistor_db $nf_transistor \
        direct_ip1db_dbm [figure $fit direct_ip1db_dbm fit] \
        direct_ip1db_bound [figure $fit direct_ip1db_bound fit] \
        levels_kept [figure $fit levels_kept fit] \
        fit_rms_db [figure $fit fit_rms_db fit] \
        drive_low_dbm [lindex $levels 1] \
        drive_high_dbm [lindex $levels end]]

    # Check against a finer and slower sweep
    # Each 1 dB level is held for 6 ns, to let the bias settle further than in
    # the model's own window, and the direct interpolation of all levels is
    # the reference for the model's P1dB.
    if {$mode eq "sweep"} {
        set levels [window $s21_transistor $::SWEEP_LEVELS 1.0]
        drive $head sweep_levels $levels $::SWEEP_DWELL $::SWEEP_MEASURE
        set direct [figures [run "fit of the 1 dB sweep" tclsh [file join $::root model fit.tcl] fit \
            sweep_levels.txt -nf $nf_transistor -corner $corner -out sweep_params.txt]]
        set reference [figure $direct direct_ip1db_dbm "fit of the 1 dB sweep"]
        lappend results \
            sweep_ip1db_dbm $reference \
            sweep_ip1db_bound [figure $direct direct_ip1db_bound "fit of the 1 dB sweep"] \
            sweep_error_db [expr {abs($ip1db - $reference)}]
    }
    set rows [lmap {name value} $results {list $name $value %.6g}]
    puts [join [check_figures $rows] \n]
}

if {[catch {main [expr {[llength $argv] ? [lindex $argv 0] : "model"}]} message]} {
    puts stderr "model: $message"
    exit 1
}
