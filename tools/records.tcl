# Records too long for CI, from signoff sim runs on the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools helpers.tcl]
cd $root

set SWEEP_CORNERS {tt fast_cold}
set SWEEP_LIMIT_DB 0.5
set PLOT_CORNERS {tt fast_cold slow_hot slow_hbt_fast_rc_hot}
set RECORDS build/records
set OVERDRIVE_CORNERS {tt fast_cold slow_cold}
set OVERDRIVE_LOW -20
set OVERDRIVE_HIGH 0
set OVERDRIVE_STEP 2

# Corner names of a configuration and the files it includes, in their order
proc corners {config} {
    set names {}
    set text [read_text $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set names [corners $included]
    }
    foreach {- name} [regexp -all -inline {\[\[corner\]\]\s*\nname = "([^"]+)"} $text] {
        lappend names $name
    }
    return $names
}

# One bench at one corner. Returns the figures and the run folder.
proc simulate {config bench corner} {
    if {[catch {exec signoff sim $config $bench --corner $corner 2>@1} output]} {
        fail "signoff sim $config $bench --corner $corner failed:\n$output"
    }
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> line]} {
        fail "signoff sim $config $bench --corner $corner printed no figures:\n$output"
    }
    # A long line ends in "and N more", for figures that signoff leaves out
    regsub { and [0-9]+ more$} $line {} line
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            fail "unreadable figure '$pair' from $bench at $corner"
        }
        dict set figures $name $value
    }
    set name [file rootname [file tail $config]]
    set folder [file join build signoff $name.sim.$bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    list $figures $folder
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where printed no $name"
    }
    dict get $figures $name
}

proc copy_outputs {from to names} {
    file mkdir $to
    foreach name $names {
        set path [file join $from $name]
        if {![file isfile $path]} {
            fail "the run wrote no $path"
        }
        file copy -force $path [file join $to $name]
    }
}

proc record_sweep {} {
    set lines [list "# model P1dB against direct interpolation of a 1 dB drive sweep (tools/records.tcl sweep)" \
        "# corner model_ip1db_dbm sweep_ip1db_dbm levels_ip1db_dbm difference_db"]
    set worst 0.0
    foreach corner $::SWEEP_CORNERS {
        lassign [simulate tools/p1db_sweep.toml p1db_sweep $corner] figures folder
        foreach name {ip1db_bound sweep_ip1db_bound} {
            if {[figure $figures $name $corner] != 0} {
                fail "$name is [dict get $figures $name] at $corner, so the P1dB there is only a bound"
            }
        }
        set error [figure $figures sweep_error_db $corner]
        set worst [expr {max($worst, $error)}]
        lappend lines [format "%-10s %8.2f %8.2f %8.2f %6.2f" $corner \
            [figure $figures ip1db_dbm $corner] [figure $figures sweep_ip1db_dbm $corner] \
            [figure $figures direct_ip1db_dbm $corner] $error]
        copy_outputs $folder [file join $::RECORDS sweep $corner] {levels.txt sweep_levels.txt params.txt sweep.txt}
    }
    lappend lines [format "# largest difference %.2f dB, limit %.1f dB" $worst $::SWEEP_LIMIT_DB]
    write_text [file join $::RECORDS p1db_sweep.txt] [join $lines \n]\n
    puts [join $lines \n]
    if {$worst > $::SWEEP_LIMIT_DB} {
        fail "the model's P1dB is $worst dB from the 1 dB sweep, more than $::SWEEP_LIMIT_DB dB"
    }
}

proc record_model {} {
    set lines [list "# the model at every corner (tools/records.tcl model)" \
        "# corner s21_db s21_transistor_db nf_db ip1db_dbm ip1db_bound direct_ip1db_dbm levels_kept fit_rms_db"]
    foreach corner [corners signoff/lna.toml] {
        lassign [simulate signoff/lna.toml model $corner] figures folder
        set row [list $corner]
        foreach name {s21_db s21_transistor_db nf_db ip1db_dbm ip1db_bound direct_ip1db_dbm levels_kept fit_rms_db} {
            lappend row [figure $figures $name $corner]
        }
        lappend lines [join $row " "]
        copy_outputs $folder [file join $::RECORDS model $corner] {levels.txt params.txt sweep.txt}
    }
    write_text [file join $::RECORDS model summary.txt] [join $lines \n]\n
    puts [join $lines \n]
}

# Burst sweep of the overdrive bench, with the level at which each limit is
# first passed. signoff prints only some figures on its line, so the rows'
# figures are read from the run's values.csv.
proc record_overdrive {} {
    set levels {}
    for {set level $::OVERDRIVE_LOW} {$level <= $::OVERDRIVE_HIGH} {incr level $::OVERDRIVE_STEP} {
        lappend levels $level
    }
    set folder [file join $::RECORDS overdrive]
    set run [file join $folder run]
    set command [list signoff sim signoff/lna.toml overdrive --corner [join $::OVERDRIVE_CORNERS ,] \
        --at pin_dbm=[join $levels ,] --out $run -j 2]
    # signoff sim exits 1 on a missed row, which a sweep past the rating is
    # meant to find, so only a run that did not finish is a failure here
    catch {exec {*}$command 2>@1} output
    write_text [file join $folder run.log] $output\n
    if {![regexp -line {^Not a sign-off\. } $output] || [regexp -line {^(error|Error|ERROR)\M} $output]} {
        fail "[join $command] did not finish:\n$output"
    }

    # row, corner and level to figure
    set values [dict create]
    set text [read_text [file join $run spec values.csv]]
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set fields [split $line ,]
        lassign $fields row where value
        if {![regexp {^(\S+) pin_dbm=(\S+)$} $where -> corner level] || ![is_finite $value]} {
            fail "unreadable line in values.csv: $line"
        }
        dict set values $row $corner [expr {round($level)}] $value
    }

    set limits {
        overdrive_vbe {max 1.6} overdrive_vcb {max 5.1} overdrive_vce_fed {max 1.6}
        overdrive_vce_q2 {max 2.2} overdrive_vce_q4 {max 2.2} overdrive_gain_recovery {range 0.5}
        overdrive_stage1_recovery {range 5} overdrive_stage2_recovery {range 5}
    }
    set lines [list "# overdrive burst sweep (tools/records.tcl overdrive), extracted core" \
        "# corner pin_dbm [dict keys $limits]"]
    set summary [list "# first level (dBm) at which each limit is passed, or 'none' up to $::OVERDRIVE_HIGH dBm" \
        "# corner [dict keys $limits]"]
    foreach corner $::OVERDRIVE_CORNERS {
        set first [dict create]
        foreach level $levels {
            set row [list $corner $level]
            dict for {name limit} $limits {
                if {![dict exists $values $name $corner $level]} {
                    fail "no $name at $corner and $level dBm in the run"
                }
                set value [dict get $values $name $corner $level]
                lappend row [format %.4g $value]
                lassign $limit kind bound
                set passed [expr {$kind eq "max" ? $value > $bound : abs($value) > $bound}]
                if {$passed && ![dict exists $first $name]} {
                    dict set first $name $level
                }
            }
            lappend lines [join $row " "]
        }
        set row [list $corner]
        foreach name [dict keys $limits] {
            lappend row [expr {[dict exists $first $name] ? [dict get $first $name] : "none"}]
        }
        lappend summary [join $row " "]
    }
    write_text [file join $folder levels.txt] [join $lines \n]\n
    write_text [file join $folder summary.txt] [join $summary \n]\n
    puts [join $lines \n]
    puts [join $summary \n]
}

proc record_plots {} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH (Debian's gnuplot-nox)"
    }
    set data [file join build plots]
    foreach corner $::PLOT_CORNERS {
        foreach bench {sparam noise} {
            lassign [simulate signoff/lna.toml $bench $corner] figures folder
            copy_outputs $folder [file join $data $corner] [list $bench.dat]
        }
        set records [file join $::RECORDS model $corner]
        foreach name {levels.txt sweep.txt} {
            if {![file isfile [file join $records $name]]} {
                fail "no [file join $records $name], run make model-records first"
            }
        }
        copy_outputs $records [file join $data $corner] {levels.txt sweep.txt}
    }
    foreach script [lsort [glob tools/plots/*.gp]] {
        if {[catch {exec gnuplot -e "data='$data'; corners='$::PLOT_CORNERS'" $script 2>@1} output]} {
            fail "gnuplot $script failed:\n$output"
        }
        puts "ran $script"
    }
}

if {[catch {
    switch -- [lindex $argv 0] {
        sweep {record_sweep}
        model {record_model}
        plots {record_plots}
        overdrive {record_overdrive}
        default {fail "usage: records.tcl sweep|model|overdrive|plots"}
    }
} message]} {
    puts stderr "records: $message"
    exit 1
}
