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

# IB1 sweep: stage 1 raised alone, IB2 at nominal, same corners and benches
set IB1_VALUES {250 300 350 400 450 500 550 600}

# coil sweep: one property of one coil away from its default at a time
set COIL_CORNERS {tt slow_hbt_fast_rc_hot slow_hbt_fast_res_hot fast_hbt_slow_rc_hot fast_cold}
set COILS {lb le1 lc1 le2 lc2}
set COIL_JOBS 8
set COIL_PROPERTIES {
    scale {{0.90 0.95 1.00 1.05 1.10} 1.00 {}}
    q {{10 12 15 20 25 30} 15 {}}
    cself {{0 5 10 20 30} 0 fF}
    dc {{0 0.25 0.5 1.0} 0.25 {}}
}
set COIL_COLUMNS {
    {sparam s21_min_db} {noise nf_db} {sparam s11_max_db} {sparam mu_min}
    {core_dc i_stage1_ma} {core_dc i_stage2_ma} {core_dc ratio_stage1} {core_dc ratio_stage2}
    {core_dc vce_q1} {core_dc vce_q3}
}

# Rows that the coil sweep judges: name, figure, bound, limit and unit. The
# core_dc rows apply to the dc points alone, where that bench runs.
set COIL_ROWS {
    {s21 s21_min_db min 10 dB}
    {nf nf_db max 4.0 dB}
    {s11 s11_max_db max -7 dB}
    {stability mu_min above 1 {}}
    {stage1_current i_stage1_ma range {2.0 3.0} mA}
    {stage2_current i_stage2_ma range {1.2 1.8} mA}
    {stage1_ratio ratio_stage1 range {0.9 1.1} {}}
    {stage2_ratio ratio_stage2 range {0.9 1.1} {}}
    {headroom_q1 vce_q1 range {0.5 1.6} V}
    {headroom_q3 vce_q3 range {0.5 1.6} V}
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
    # Rows with an at of their own (the gainy coils) add their points to the
    # run, and their lines are left out here.
    set values [dict create]
    set text [read_text [file join $run spec values.csv]]
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set fields [split $line ,]
        lassign $fields row where value
        if {![regexp {^(\S+)((?: [A-Za-z0-9_]+=\S+)+)$} $where -> corner point] || ![is_finite $value]} {
            fail "unreadable line in values.csv: $line"
        }
        if {![regexp {^ pin_dbm=(\S+)$} $point -> level]} {
            continue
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

# First point away from nominal, in one direction, where a row stops holding
proc bias_first_loss {row points keys unit} {
    foreach key $keys {
        lassign [bias_verdict $row [dict get $points $key]] verdict text
        if {$verdict ne "holds"} {
            return "$verdict at [string trim "$key $unit"] ($text)"
        }
    }
    return "holds to [string trim "[lindex $keys end] $unit"]"
}

proc bias_header {} {
    set header "# scale ib1_ua ib2_ua"
    foreach column $::BIAS_COLUMNS {
        append header " [lindex $column 1]"
    }
    return $header
}

# Points of a corner's table: the key column (0 the scale, 1 IB1) to bench
# to figures
proc bias_table {path key} {
    set points [dict create]
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != [llength $::BIAS_COLUMNS] + 3} {
            fail "$path: the line '$line' has not one value for each column"
        }
        foreach column $::BIAS_COLUMNS value [lrange $line 3 end] {
            lassign $column bench figure
            dict set points [lindex $line $key] $bench $figure $value
        }
    }
    return $points
}

# Where each row is first lost on either side of the nominal point, from the
# tables PREFIXCORNER.txt, into PREFIXsummary.txt. The title is a list of the
# summary's opening lines, and directions names the sides that the sweep runs
# (below, above).
proc bias_summary {folder prefix key nominal key_unit title directions} {
    set header [format "# %-10s %-10s %-21s" row limit corner]
    foreach direction $directions {
        append header [format " %-34s" $direction]
    }
    set summary [lmap line $title {string cat "# " $line}]
    lappend summary [string trimright $header]
    foreach row $::BIAS_ROWS {
        lassign $row name bench figure bound limit unit corners
        if {![llength $corners]} {
            set corners $::BIAS_CORNERS
        }
        set text [string trim "[expr {$bound eq "min" ? ">=" : "<="}] $limit $unit"]
        foreach corner $corners {
            set path [file join $folder $prefix$corner.txt]
            set points [bias_table $path $key]
            set scans [dict create below {} above {}]
            set found {}
            foreach point [lsort -real [dict keys $points]] {
                if {$point < $nominal} {
                    dict set scans below [linsert [dict get $scans below] 0 $point]
                } elseif {$point > $nominal} {
                    dict lappend scans above $point
                } else {
                    set found $point
                }
            }
            if {$found eq ""} {
                fail "$path has no nominal point"
            }
            lassign [bias_verdict $row [dict get $points $found]] verdict value
            set line [format "%-12s %-10s %-21s" $name $text $corner]
            foreach direction $directions {
                if {$verdict ne "holds"} {
                    set loss "$verdict at [string trim "$found $key_unit"] ($value)"
                } else {
                    set loss [bias_first_loss $row $points [dict get $scans $direction] $key_unit]
                }
                append line [format " %-34s" $loss]
            }
            lappend summary [string trimright $line]
        }
    }
    write_text [file join $folder ${prefix}summary.txt] [join $summary \n]\n
    puts [join $summary \n]
}

proc record_bias {arguments} {
    lassign [lowgain_pair $arguments] lowgain_ib1 lowgain_ib2 source
    lassign $::BIAS_NOMINAL nominal_ib1 nominal_ib2
    set folder [file join $::RECORDS bias_sweep]
    set own {summary.txt runs/scale_* runs/lowgain}
    foreach corner $::BIAS_CORNERS {
        lappend own $corner.txt ${corner}_lowgain.txt
    }
    bias_clear $folder $own
    set header [bias_header]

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

    bias_summary $folder "" 0 1.0 "" [list \
        "bias sweep on the extracted core (signoff sim), IB1 = $nominal_ib1 uA x scale, IB2 = $nominal_ib2 uA x scale" \
        "first scale below and above nominal where each row of the specification is lost"] {below above}
}

# Both sweeps share the folder, so each clears only its own files
proc bias_clear {folder patterns} {
    foreach pattern $patterns {
        foreach path [glob -nocomplain [file join $folder $pattern]] {
            file delete -force $path
        }
    }
}

# IB1 raised alone from nominal, with IB2 held at nominal
proc record_bias_ib1 {} {
    set start [clock seconds]
    lassign $::BIAS_NOMINAL nominal_ib1 ib2
    set folder [file join $::RECORDS bias_sweep]
    bias_clear $folder {ib1_*.txt runs/ib1_*}

    set lines [dict create]
    foreach ib1 $::IB1_VALUES {
        puts "IB1 $ib1 uA, IB2 $ib2 uA"
        set results [bias_point $ib1 $ib2 [file join $folder runs ib1_$ib1]]
        set scale [expr {double($ib1) / $nominal_ib1}]
        foreach corner $::BIAS_CORNERS {
            dict lappend lines $corner [bias_line $scale $ib1 $ib2 [dict get $results $corner] "$corner, IB1 $ib1 uA"]
        }
    }
    foreach corner $::BIAS_CORNERS {
        write_text [file join $folder ib1_$corner.txt] [join [list \
            "# $corner, IB1 raised alone with IB2 at $ib2 uA, scale of IB1 first (tools/records.tcl bias-ib1)" \
            [bias_header] {*}[dict get $lines $corner]] \n]\n
    }

    bias_summary $folder ib1_ 1 $nominal_ib1 uA [list \
        "IB1 sweep on the extracted core (signoff sim), IB1 from [lindex $::IB1_VALUES 0] to [lindex $::IB1_VALUES end] uA, IB2 = $ib2 uA" \
        "first IB1 above nominal where each row of the specification is lost"] {above}
    puts "IB1 sweep: [llength $::IB1_VALUES] points in [expr {[clock seconds] - $start}] s"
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

# IB1 tables for the plot, checked against the IB1 values of today
proc ib1_plot_data {} {
    set folder [file join $::RECORDS bias_sweep]
    foreach corner $::BIAS_CORNERS {
        set path [file join $folder ib1_$corner.txt]
        if {![file isfile $path]} {
            fail "no $path, run make bias-sweep first"
        }
        set recorded [lsort -real [dict keys [bias_table $path 1]]]
        if {$recorded != [lsort -real $::IB1_VALUES]} {
            fail "$path holds IB1 at [join $recorded {, }] uA, not at [join $::IB1_VALUES {, }] uA; run make bias-sweep again"
        }
    }
    return $folder
}

# Benches of a coil property: core_dc only where the DC resistance moves
proc coil_benches {property} {
    expr {$property eq "dc" ? {sparam noise core_dc} : {sparam noise}}
}

proc coil_bench {figure} {
    foreach column $::COIL_COLUMNS {
        lassign $column bench name
        if {$name eq $figure} {
            return $bench
        }
    }
    fail "no bench of the coil sweep prints $figure"
}

# A value as the deck takes it, with the own capacitance in farads
proc coil_parameter {value unit} {
    expr {$unit eq "fF" ? "${value}e-15" : $value}
}

proc coil_value_text {value unit} {
    string trim "$value $unit"
}

# The deck's defaults must be the sweep's, because each row is followed
# outward from them. A DC resistance above the coil's whole loss at
# 24.125 GHz leaves the coil model a nan, so every point is checked before
# the runs as well.
proc coil_check {} {
    set text [read_text spice/lna.spice]
    set deck [dict create]
    foreach name {q dc cself recentre} {
        if {![regexp -line "^\\.param .*\\mcoil_$name=(\\S+)" $text -> value] || ![is_number $value]} {
            fail "spice/lna.spice sets no number as coil_$name"
        }
        dict set deck $name $value
    }
    if {[dict get $deck recentre] != 0} {
        fail "spice/lna.spice sets coil_recentre to [dict get $deck recentre], and the coil sweep needs 0"
    }
    foreach coil $::COILS {
        if {![regexp -line "^\\.param .*\\m${coil}_scale=(\\S+)" $text -> value] || $value != 1} {
            fail "spice/lna.spice does not set ${coil}_scale to 1"
        }
        foreach name {q dc cself} {
            if {![regexp -line "^\\.param .*\\m${coil}_$name=\\{coil_$name\\}" $text]} {
                fail "spice/lna.spice does not set ${coil}_$name to {coil_$name}"
            }
        }
    }
    dict for {property setting} $::COIL_PROPERTIES {
        lassign $setting values default unit
        if {[dict exists $deck $property] && [dict get $deck $property] != [coil_parameter $default $unit]} {
            fail "spice/lna.spice sets coil_$property to [dict get $deck $property], but the coil sweep starts from $default"
        }
    }
    dict for {property setting} $::COIL_PROPERTIES {
        foreach value [lindex $setting 0] {
            set q [expr {$property eq "q" ? $value : [dict get $deck q]}]
            set dc [expr {$property eq "dc" ? $value : [dict get $deck dc]}]
            if {$dc * $q > 15} {
                fail "at $property $value the DC resistance ($dc of the loss at Q = 15) is above the whole loss at Q = $q"
            }
        }
    }
    return $deck
}

# Default of a parameter that a row of signoff/lna.toml sets
proc coil_default {name deck} {
    lassign $::NOMINAL_PAIR ib1 ib2
    if {$name in {ib1_ua ib2_ua}} {
        return [expr {$name eq "ib1_ua" ? $ib1 : $ib2}]
    }
    if {$name eq "standby"} {
        return 0
    }
    if {[regexp {^coil_(q|dc|cself|recentre)$} $name -> property]} {
        return [dict get $deck $property]
    }
    if {[regexp {^([a-z0-9]+)_(scale|q|dc|cself)$} $name -> coil property] && $coil in $::COILS} {
        return [expr {$property eq "scale" ? 1 : [dict get $deck $property]}]
    }
    fail "a row of signoff/lna.toml sets $name in its at, and the coil sweep has no default for it"
}

proc coil_figure {points coil property value corner figure} {
    set bench [coil_bench $figure]
    set where "$bench at $corner, ${coil}_$property $value"
    set result [figure [dict get $points $coil $property $value $corner $bench] $figure $where]
    if {![is_finite $result]} {
        fail "$where printed $figure=$result, not a number"
    }
    return $result
}

proc coil_header {} {
    set header [format "# %-4s %-8s %-5s %-21s" coil property value corner]
    foreach column $::COIL_COLUMNS {
        append header [format " %-12s" [lindex $column 1]]
    }
    string trimright $header
}

# Margin of a row at one value, negative where the row is lost
proc coil_margin {row value} {
    lassign $row name figure bound limit
    switch -- $bound {
        min - above {expr {$value - $limit}}
        max {expr {$limit - $value}}
        range {
            lassign $limit low high
            expr {min($value - $low, $high - $value)}
        }
    }
}

proc coil_holds {row value} {
    set margin [coil_margin $row $value]
    expr {[lindex $row 2] eq "above" ? $margin > 0 : $margin >= 0}
}

proc coil_limit_text {row} {
    lassign $row name figure bound limit unit
    switch -- $bound {
        min {set text ">= $limit"}
        max {set text "<= $limit"}
        above {set text "> $limit"}
        range {set text [join $limit ..]}
    }
    string trim "$text $unit"
}

# Corners where a row is lost at one point, and the worst of them, or "" where
# it holds at all five
proc coil_loss {points row coil property value} {
    lassign $row name figure bound limit unit
    set lost {}
    set worst {}
    foreach corner $::COIL_CORNERS {
        set result [coil_figure $points $coil $property $value $corner $figure]
        if {![coil_holds $row $result]} {
            set margin [coil_margin $row $result]
            lappend lost $corner
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $corner $result]
            }
        }
    }
    if {![llength $lost]} {
        return ""
    }
    lassign $worst - corner result
    set text [string trim "$corner $result $unit"]
    if {[llength $lost] > 1} {
        set text "[llength $lost] corners, worst $text"
    }
    return $text
}

proc coil_first_loss {points row coil property} {
    lassign [dict get $::COIL_PROPERTIES $property] values default unit
    set loss [coil_loss $points $row $coil $property $default]
    if {$loss ne ""} {
        return "lost at the default [coil_value_text $default $unit] ($loss)"
    }
    set below {}
    set above {}
    foreach value $values {
        if {$value < $default} {
            set below [linsert $below 0 $value]
        } elseif {$value > $default} {
            lappend above $value
        }
    }
    set texts {}
    set held 1
    foreach scan [list $below $above] way {down up} {
        if {![llength $scan]} {
            continue
        }
        set text "held $way to [coil_value_text [lindex $scan end] $unit]"
        foreach value $scan {
            set loss [coil_loss $points $row $coil $property $value]
            if {$loss ne ""} {
                set text "lost at [coil_value_text $value $unit] ($loss)"
                set held 0
                break
            }
        }
        lappend texts $text
    }
    if {$held} {
        return "held over the whole range"
    }
    join $texts ", "
}

proc coil_summary {points held} {
    lassign $::NOMINAL_PAIR ib1 ib2
    set defaults {}
    dict for {property setting} $::COIL_PROPERTIES {
        lassign $setting values default unit
        lappend defaults "$property [coil_value_text $default $unit]"
    }
    set lines [list \
        "# coil sweep on the extracted core (tools/records.tcl coils), IB1 $ib1 uA and IB2 $ib2 uA" \
        "# one property of one coil moved at a time, the others at their defaults ([join $defaults {, }])" \
        "# cself in fF at each terminal, dc as a share of the loss at Q = 15, no re-centring" \
        "# core_dc runs at the dc points alone, and its columns hold - elsewhere" \
        "# set by rows of signoff/lna.toml, so held at their defaults: [join [lmap {name value} $held {string cat $name = $value}]]" \
        [coil_header]]
    foreach coil $::COILS {
        dict for {property setting} $::COIL_PROPERTIES {
            foreach value [lindex $setting 0] {
                foreach corner $::COIL_CORNERS {
                    set line [format "%-6s %-8s %-5s %-21s" $coil $property $value $corner]
                    foreach column $::COIL_COLUMNS {
                        lassign $column bench figure
                        set text -
                        if {$bench in [coil_benches $property]} {
                            set text [coil_figure $points $coil $property $value $corner $figure]
                        }
                        append line [format " %-12s" $text]
                    }
                    lappend lines [string trimright $line]
                }
            }
        }
    }

    # sign table
    lappend lines "" \
        "# inductance change that hurts each figure, from scale 0.95 against 1.05:" \
        "# - where 0.95 is worse, + where 1.05 is worse, = where both print the same"
    set header [format "# %-10s %-4s" figure coil]
    foreach corner $::COIL_CORNERS {
        append header " $corner"
    }
    lappend lines $header
    foreach row $::COIL_ROWS {
        lassign $row name figure bound
        if {[coil_bench $figure] ni [coil_benches scale]} {
            continue
        }
        foreach coil $::COILS {
            set line [format "%-12s %-4s" $figure $coil]
            foreach corner $::COIL_CORNERS {
                set down [coil_figure $points $coil scale 0.95 $corner $figure]
                set up [coil_figure $points $coil scale 1.05 $corner $figure]
                set hurt [expr {$bound eq "max" ? $up - $down : $down - $up}]
                set sign [expr {$hurt > 0 ? "+" : $hurt < 0 ? "-" : "="}]
                append line [format " %-*s" [string length $corner] $sign]
            }
            lappend lines [string trimright $line]
        }
    }

    # first loss, outward from the defaults
    lappend lines "" \
        "# first value outward from the default where each row is lost at any of the five corners" \
        [format "# %-14s %-12s %-4s %-8s %s" row limit coil property "below and above the default"]
    foreach row $::COIL_ROWS {
        set figure [lindex $row 1]
        foreach coil $::COILS {
            dict for {property setting} $::COIL_PROPERTIES {
                if {[coil_bench $figure] ni [coil_benches $property]} {
                    continue
                }
                lappend lines [format "%-16s %-12s %-4s %-8s %s" [lindex $row 0] [coil_limit_text $row] \
                    $coil $property [coil_first_loss $points $row $coil $property]]
            }
        }
    }
    return $lines
}

proc record_coils {} {
    set start [clock seconds]
    set deck [coil_check]
    set folder [file join $::RECORDS coil_sweep]
    file delete -force $folder

    # A row with its own at adds its points to every call, and its settings
    # would stack on the swept one. Each parameter that a row sets is held
    # at its default instead, so a call runs the swept values alone.
    # The burst power is left out, because only the overdrive rows set it and
    # the sweep's benches have no burst.
    set held [dict create]
    foreach name [row_parameters signoff/lna.toml] {
        if {$name ne "pin_dbm"} {
            dict set held $name [coil_default $name $deck]
        }
    }

    # one call for each bench, corner, coil and property
    set calls {}
    set runs {}
    foreach coil $::COILS {
        dict for {property setting} $::COIL_PROPERTIES {
            lassign $setting values default unit
            set at [dict merge $held [list ${coil}_$property [join [lmap value $values {coil_parameter $value $unit}] ,]]]
            set options {}
            dict for {name value} $at {
                lappend options --at $name=$value
            }
            foreach bench [coil_benches $property] {
                foreach corner $::COIL_CORNERS {
                    set out [file join $folder runs ${bench}_${corner}_${coil}_$property]
                    lappend calls [list signoff/lna.toml $bench --corner $corner --samples 0 -j 1 {*}$options --out $out]
                    lappend runs [list $bench $corner $coil $property $out]
                }
            }
        }
    }
    puts "[llength $calls] signoff sim calls, $::COIL_JOBS at a time"
    set outputs [signoff_sims $calls $::COIL_JOBS]

    # coil, property, value, corner and bench to figures
    set points [dict create]
    foreach run $runs output $outputs {
        lassign $run bench corner coil property out
        write_text [file join $out sim.log] $output\n
        lassign [dict get $::COIL_PROPERTIES $property] values default unit
        foreach value $values {
            set point [dict merge $held [list ${coil}_$property [coil_parameter $value $unit]]]
            dict set points $coil $property $value $corner $bench \
                [lindex [point_run $output $out $bench $corner $point] 0]
        }
    }

    set summary [coil_summary $points $held]
    write_text [file join $folder summary.txt] [join $summary \n]\n
    puts [join $summary \n]
    puts "coil sweep: [llength $calls] calls in [expr {[clock seconds] - $start}] s"
}

# Lowest in-band S21 over the corners, for the plot, from the summary's table
# of values. Returns the path of the plot's data.
proc coil_plot_data {} {
    set path [file join $::RECORDS coil_sweep summary.txt]
    if {![file isfile $path]} {
        fail "no $path, run make coil-sweep first"
    }
    set lines [split [read_text $path] \n]
    set start [lsearch -exact $lines [coil_header]]
    if {$start < 0} {
        fail "$path has no table of values in today's columns, run make coil-sweep again"
    }
    set column [expr {4 + [lsearch -exact [lmap column $::COIL_COLUMNS {lindex $column 1}] s21_min_db]}]
    set seen [dict create]
    set worst [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {$line eq ""} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 + [llength $::COIL_COLUMNS]} {
            fail "$path: the line '$line' has not one value for each column"
        }
        lassign $fields coil property value corner
        set s21 [lindex $fields $column]
        if {$coil ni $::COILS || ![dict exists $::COIL_PROPERTIES $property]
                || $value ni [lindex [dict get $::COIL_PROPERTIES $property] 0] || $corner ni $::COIL_CORNERS} {
            fail "$path holds $coil $property $value at $corner, which today's coil sweep does not run; run make coil-sweep again"
        }
        if {![is_finite $s21]} {
            fail "$path: the line '$line' has no number as s21_min_db"
        }
        if {[dict exists $seen $coil $property $value $corner]} {
            fail "$path holds $coil $property $value at $corner twice"
        }
        dict set seen $coil $property $value $corner 1
        if {![dict exists $worst $coil $property $value] || $s21 < [dict get $worst $coil $property $value]} {
            dict set worst $coil $property $value $s21
        }
    }

    set blocks {}
    dict for {property setting} $::COIL_PROPERTIES {
        set block [list "# $property, lowest s21_min_db of [join $::COIL_CORNERS {, }] for [join $::COILS {, }]"]
        foreach value [lindex $setting 0] {
            set line [list $value]
            foreach coil $::COILS {
                foreach corner $::COIL_CORNERS {
                    if {![dict exists $seen $coil $property $value $corner]} {
                        fail "$path has no $coil $property $value at $corner, run make coil-sweep again"
                    }
                }
                lappend line [dict get $worst $coil $property $value]
            }
            lappend block [join $line " "]
        }
        lappend blocks [join $block \n]
    }
    set data [file join build plots coils.txt]
    write_text $data [join $blocks \n\n\n]\n
    return $data
}

proc coil_plot {} {
    set data [coil_plot_data]
    gnuplot tools/plots/coils.gp "data='$data'; coils='[join [lmap coil $::COILS {string totitle $coil}]]'"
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
        if {$script in {tools/plots/bias.gp tools/plots/ib1.gp tools/plots/coils.gp}} {
            continue
        }
        gnuplot $script "data='$data'; corners='$::PLOT_CORNERS'"
    }

    # The plots of the sweeps go last, so that a missing or stale sweep leaves
    # the other plots made. Each is tried before any failure is raised.
    set failures {}
    if {[catch {
        lassign [bias_plot_data $arguments] folder label
        gnuplot tools/plots/bias.gp "data='$folder'; corners='$::BIAS_CORNERS'; lowgain='$label'"
    } message]} {
        lappend failures $message
    }
    if {[catch {
        lassign $::BIAS_NOMINAL ib1 ib2
        gnuplot tools/plots/ib1.gp "data='[ib1_plot_data]'; corners='$::BIAS_CORNERS'; nominal=$ib1; ib2=$ib2"
    } message]} {
        lappend failures $message
    }
    if {[catch coil_plot message]} {
        lappend failures $message
    }
    if {[llength $failures]} {
        fail [join $failures \n]
    }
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
        bias-ib1 {record_bias_ib1}
        coils {record_coils}
        coil-plot {coil_plot}
        default {fail "usage: records.tcl sweep|model|overdrive|plots|bias|bias-ib1|coils|coil-plot ?IB1_UA IB2_UA?"}
    }
} message]} {
    puts stderr "records: $message"
    exit 1
}
