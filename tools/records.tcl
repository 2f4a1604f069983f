# Records too long for CI, from signoff sim runs on the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools helpers.tcl]
source [file join $root tools signoff_runs.tcl]
source [file join $root benches rawfile.tcl]
cd $root

set SWEEP_CORNERS {tt fast_cold}
set SWEEP_LIMIT_DB 0.5
set PLOT_CORNERS {tt fast_cold slow_hot slow_hbt_fast_rc_hot}
set RECORDS build/records
set OVERDRIVE_CORNERS {tt fast_cold slow_cold}
set OVERDRIVE_LOW -20
set OVERDRIVE_HIGH 0
set OVERDRIVE_STEP 2

# bias sweep: both references scaled together from 0.5 to 1.5 times nominal
set BIAS_CORNERS {tt slow_hbt_fast_rc_hot fast_cold}
set BIAS_NOMINAL $NOMINAL_PAIR
set BIAS_SCALES {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
set BIAS_BENCHES {sparam noise model tran}
set BIAS_COLUMNS {
    {sparam s21_db} {sparam s21_min_db} {sparam s11_max_db} {sparam mu_min} {noise nf_db}
    {model ip1db_dbm} {model ip1db_bound} {model direct_ip1db_dbm} {model direct_ip1db_bound}
    {tran power_mw}
}

# Rows of the specification that the sweep judges: name, bench, figure, bound,
# limit and the corners where the row applies
set BIAS_ROWS {
    {s21 sparam s21_min_db min 10 dB {}}
    {nf noise nf_db max 4.0 dB {}}
    {s11 sparam s11_max_db max -7 dB {}}
    {stability sparam mu_min min 1 {} {}}
    {ip1db model ip1db_dbm min -25 dBm {}}
    {power tran power_mw max 18 mW {tt}}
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
    set output [signoff_sim signoff/lna.toml overdrive --corner [join $::OVERDRIVE_CORNERS ,] \
        --at pin_dbm=[join $levels ,] --out $run -j 2]
    write_text [file join $folder run.log] $output\n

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

# Every bias bench at the sweep's corners at one pair of references. Returns
# a dict of corner and bench to figures.
proc bias_point {ib1 ib2 folder} {
    set output [signoff_sim signoff/lna.toml {*}$::BIAS_BENCHES \
        --corner [join $::BIAS_CORNERS ,] --at ib1_ua=$ib1 --at ib2_ua=$ib2 \
        --samples 0 -j 2 --out $folder]
    write_text [file join $folder sim.log] $output\n
    set results [dict create]
    foreach corner $::BIAS_CORNERS {
        foreach bench $::BIAS_BENCHES {
            dict set results $corner $bench [lindex [pair_run $output $folder $bench $corner $ib1 $ib2] 0]
        }
    }
    return $results
}

proc bias_line {scale ib1 ib2 figures where} {
    set row [list [format %.2f $scale] $ib1 $ib2]
    foreach column $::BIAS_COLUMNS {
        lassign $column bench name
        lappend row [figure [dict get $figures $bench] $name "$bench ($where)"]
    }
    join $row " "
}

# Verdict of a row at one point: holds, lost, or open where a P1dB bound lies
# on the wrong side of the limit. Returns the verdict and the figure.
proc bias_verdict {row figures} {
    lassign $row name bench figure bound limit unit
    set value [dict get $figures $bench $figure]
    set holds [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
    set text [string trim "$value $unit"]
    if {$bench eq "model"} {
        switch -- [dict get $figures model ip1db_bound] {
            1 {set text "at most $text"}
            -1 {set text "at least $text"}
        }
        if {[string match "at most*" $text] && $holds || [string match "at least*" $text] && !$holds} {
            return [list open $text]
        }
    }
    list [expr {$holds ? "holds" : "lost"}] $text
}

# First scale away from nominal, in one direction, where a row stops holding
proc bias_first_loss {row points scales} {
    foreach scale $scales {
        lassign [bias_verdict $row [dict get $points $scale]] verdict text
        if {$verdict ne "holds"} {
            return "$verdict at $scale ($text)"
        }
    }
    return "holds to [lindex $scales end]"
}

# Points of a corner's table: scale to bench to figures
proc bias_table {path} {
    set points [dict create]
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [lassign $line scale]
        if {[llength $values] != [llength $::BIAS_COLUMNS] + 2} {
            fail "$path: the line '$line' has not one value for each column"
        }
        foreach column $::BIAS_COLUMNS value [lrange $values 2 end] {
            lassign $column bench figure
            dict set points $scale $bench $figure $value
        }
    }
    return $points
}

# Where each row is first lost below and above nominal, from the tables
proc bias_summary {folder} {
    lassign $::BIAS_NOMINAL nominal_ib1 nominal_ib2
    set summary [list \
        "# bias sweep on the extracted core (signoff sim), IB1 = $nominal_ib1 uA x scale, IB2 = $nominal_ib2 uA x scale" \
        "# first scale below and above nominal where each row of the specification is lost" \
        [format "# %-10s %-10s %-21s %-34s %s" row limit corner below above]]
    foreach row $::BIAS_ROWS {
        lassign $row name bench figure bound limit unit corners
        if {![llength $corners]} {
            set corners $::BIAS_CORNERS
        }
        set text [string trim "[expr {$bound eq "min" ? ">=" : "<="}] $limit $unit"]
        foreach corner $corners {
            set points [bias_table [file join $folder $corner.txt]]
            set below {}
            set above {}
            set nominal {}
            foreach scale [lsort -real [dict keys $points]] {
                if {$scale < 1.0} {
                    set below [linsert $below 0 $scale]
                } elseif {$scale > 1.0} {
                    lappend above $scale
                } else {
                    set nominal $scale
                }
            }
            if {$nominal eq ""} {
                fail "[file join $folder $corner.txt] has no nominal point"
            }
            lassign [bias_verdict $row [dict get $points $nominal]] verdict value
            if {$verdict ne "holds"} {
                set down "$verdict at $nominal ($value)"
                set up $down
            } else {
                set down [bias_first_loss $row $points $below]
                set up [bias_first_loss $row $points $above]
            }
            lappend summary [format "%-12s %-10s %-21s %-34s %s" $name $text $corner $down $up]
        }
    }
    write_text [file join $folder summary.txt] [join $summary \n]\n
    puts [join $summary \n]
}

proc record_bias {arguments} {
    lassign [lowgain_pair $arguments] lowgain_ib1 lowgain_ib2 source
    lassign $::BIAS_NOMINAL nominal_ib1 nominal_ib2
    set folder [file join $::RECORDS bias_sweep]
    file delete -force $folder
    set header "# scale ib1_ua ib2_ua"
    foreach column $::BIAS_COLUMNS {
        append header " [lindex $column 1]"
    }

    # scaled pairs
    set lines [dict create]
    foreach scale $::BIAS_SCALES {
        set ib1 [format %g [expr {$nominal_ib1 * $scale}]]
        set ib2 [format %g [expr {$nominal_ib2 * $scale}]]
        puts "scale $scale: IB1 $ib1 uA, IB2 $ib2 uA"
        set results [bias_point $ib1 $ib2 [file join $folder runs scale_$scale]]
        foreach corner $::BIAS_CORNERS {
            dict lappend lines $corner [bias_line $scale $ib1 $ib2 [dict get $results $corner] "$corner, scale $scale"]
        }
    }
    foreach corner $::BIAS_CORNERS {
        write_text [file join $folder $corner.txt] [join [list \
            "# $corner, both references scaled from nominal (tools/records.tcl bias)" \
            $header {*}[dict get $lines $corner]] \n]\n
    }

    # low-gain pair, placed at the scale of its stage-1 reference
    puts "low gain: IB1 $lowgain_ib1 uA, IB2 $lowgain_ib2 uA ($source)"
    set results [bias_point $lowgain_ib1 $lowgain_ib2 [file join $folder runs lowgain]]
    set scale [expr {double($lowgain_ib1) / $nominal_ib1}]
    foreach corner $::BIAS_CORNERS {
        write_text [file join $folder ${corner}_lowgain.txt] [join [list \
            "# $corner, low-gain pair $lowgain_ib1 $lowgain_ib2 uA $source (tools/records.tcl bias)" \
            $header [bias_line $scale $lowgain_ib1 $lowgain_ib2 [dict get $results $corner] "$corner, low gain"]] \n]\n
    }

    bias_summary $folder
}

# Bias tables for the plot, checked against the low-gain pair of today
proc bias_plot_data {arguments} {
    lassign [lowgain_pair $arguments] ib1 ib2 source
    set folder [file join $::RECORDS bias_sweep]
    foreach corner $::BIAS_CORNERS {
        foreach name [list $corner.txt ${corner}_lowgain.txt] {
            if {![file isfile [file join $folder $name]]} {
                fail "no [file join $folder $name], run make bias-sweep first"
            }
        }
        set line [lindex [split [read_text [file join $folder ${corner}_lowgain.txt]] \n] 2]
        lassign $line - recorded1 recorded2
        if {$recorded1 != $ib1 || $recorded2 != $ib2} {
            fail "the bias sweep ran the low-gain pair at $recorded1 and $recorded2 uA,\
                but the pair is now $ib1 and $ib2 uA ($source); run make bias-sweep again"
        }
    }
    set label "IB1 $ib1 uA, IB2 $ib2 uA"
    if {$source eq "given as LOWGAIN"} {
        append label ", trial pair"
    }
    list $folder $label
}

# Plot columns from the benches' rawfiles
proc sparam_columns {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "SP Analysis"
    set lines [list "# frequency_ghz s21_db s11_db s22_db"]
    foreach frequency [scale $raw frequency] s11 [vector $raw S_1_1] s21 [vector $raw S_2_1] s22 [vector $raw S_2_2] {
        set row [list [format %.4f [expr {$frequency / 1e9}]]]
        foreach value [list $s21 $s11 $s22] {
            lassign $value re im
            lappend row [format %.4f [expr {20.0 * log10(hypot($re, $im))}]]
        }
        lappend lines [join $row " "]
    }
    join $lines \n
}

# F with the standard T0 = 290 K, as the noise bench gives it
proc noise_columns {path} {
    set raw [read_rawfile $path]
    expect_plot $raw "Noise Spectral Density"
    set lines [list "# frequency_ghz nf_db"]
    foreach frequency [scale $raw frequency] input [vector $raw inoise_spectrum] {
        set factor [expr {1.0 + $input ** 2 / (4.0 * 1.380649e-23 * 290.0 * 50.0)}]
        lappend lines [format "%.4f %.4f" [expr {$frequency / 1e9}] [expr {10.0 * log10($factor)}]]
    }
    join $lines \n
}

proc record_plots {arguments} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH (Debian's gnuplot-nox)"
    }
    set data [file join build plots]
    foreach corner $::PLOT_CORNERS {
        foreach bench {sparam noise} {
            lassign [simulate signoff/lna.toml $bench $corner] figures folder
            write_text [file join $data $corner $bench.txt] [${bench}_columns [file join $folder $bench.raw]]\n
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
        if {$script eq "tools/plots/bias.gp"} {
            continue
        }
        gnuplot $script "data='$data'; corners='$::PLOT_CORNERS'"
    }

    # The bias plot goes last, so that a missing or stale sweep leaves the
    # other plots made.
    lassign [bias_plot_data $arguments] folder label
    gnuplot tools/plots/bias.gp "data='$folder'; corners='$::BIAS_CORNERS'; lowgain='$label'"
}

proc gnuplot {script variables} {
    if {[catch {exec gnuplot -e $variables $script 2>@1} output]} {
        fail "gnuplot $script failed:\n$output"
    }
    puts "ran $script"
}

if {[catch {
    switch -- [lindex $argv 0] {
        sweep {record_sweep}
        model {record_model}
        plots {record_plots [lrange $argv 1 end]}
        overdrive {record_overdrive}
        bias {record_bias [lrange $argv 1 end]}
        default {fail "usage: records.tcl sweep|model|overdrive|plots|bias ?IB1_UA IB2_UA?"}
    }
} message]} {
    puts stderr "records: $message"
    exit 1
}
