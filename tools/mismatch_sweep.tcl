# Mismatch spread of the extracted LNA at one corner, whole and by device group

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools helpers.tcl]
source [file join $root tools signoff_runs.tcl]
cd $root

set CORNER slow_hbt_fast_rc_hot
set SAMPLES 200
set JOBS 2
set FOLDER build/records/mismatch_sweep
set EXTRACTED build/extracted/lna_core.spice
set NAMES build/extracted/lna_core.names

# Device groups by schematic name. "all" lets every device vary, as the
# sign-off rows do; each other group lets only its own devices vary.
set GROUPS {
    all {*}
    stage1_hbt {stage1.Q*}
    stage2_hbt {stage2.Q*}
    stage2_q3 {stage2.Q3}
    stage2_q4 {stage2.Q4}
    stage2_clamps {stage2.Qc3*}
    mirror1_hbt {mirror1.Q*}
    mirror2_hbt {mirror2.Q*}
    cascode_bias_hbt {Qdiode}
    resistors {*.R* R*}
    capacitors {*.C* C*}
}

set S21_LIMIT 10.0

proc schematic_names {path} {
    set names [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] extracted schematic
        dict set names $extracted $schematic
    }
    if {[dict size $names] == 0} {
        fail "$path: no device names"
    }
    return $names
}

proc in_group {schematic patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $schematic]} {
            return 1
        }
    }
    return 0
}

# The extracted core with mm_ok=0 on every device outside the group, so that
# the kit's mismatch draw leaves it at nominal
proc group_netlist {group patterns names} {
    set lines {}
    set varied 0
    set held 0
    foreach line [split [read_text $::EXTRACTED] \n] {
        set words [regexp -all -inline {\S+} $line]
        set device [lindex $words 0]
        set first_parameter [lsearch -glob $words *=*]
        set model [lindex $words [expr {$first_parameter < 0 ? "end" : $first_parameter - 1}]]
        if {[regexp {^X} $device] && [string tolower $model] in {npn13g2 rppd cap_cmim}} {
            if {![dict exists $names $device]} {
                fail "$::EXTRACTED: $device has no schematic name in $::NAMES"
            }
            if {[in_group [dict get $names $device] $patterns]} {
                incr varied
            } else {
                append line " mm_ok=0"
                incr held
            }
        }
        lappend lines $line
    }
    if {$varied == 0} {
        fail "group $group matches no device"
    }
    set path [file join $::FOLDER netlists $group lna_core.spice]
    write_text $path [join $lines \n]
    list $path $varied $held
}

# Sample values of one row from a run's values.csv
proc sample_values {out row} {
    set path [file join $out spec values.csv]
    if {![file readable $path]} {
        fail "$path: not written"
    }
    set values {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [regexp "^$::CORNER sample \[0-9\]+$" [lindex $fields 1]]} {
            set value [lindex $fields 2]
            if {![is_finite $value]} {
                fail "$path: $row has '$value'"
            }
            lappend values $value
        }
    }
    if {[llength $values] != $::SAMPLES} {
        fail "$path: $row has [llength $values] samples, not $::SAMPLES"
    }
    return $values
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc main {} {
    set start [clock seconds]
    foreach path [list $::EXTRACTED $::NAMES] {
        if {![file readable $path]} {
            fail "$path: missing, run make extracted first"
        }
    }
    file delete -force $::FOLDER
    set names [schematic_names $::NAMES]

    set calls {}
    set counts {}
    dict for {group patterns} $::GROUPS {
        lassign [group_netlist $group $patterns $names] path varied held
        dict set counts $group [list $varied $held]
        lappend calls [list tools/mismatch_sweep.toml sparam noise_figure -D group=$group \
            --corner $::CORNER --samples $::SAMPLES -j 1 --out [file join $::FOLDER runs $group]]
    }
    puts "[llength $calls] signoff sim calls of $::SAMPLES samples at $::CORNER, $::JOBS at a time"
    set outputs [signoff_sims $calls $::JOBS]

    set lines [list "Mismatch sweep of the extracted core at $::CORNER, $::SAMPLES samples (signoff sim, fixed seeds)" \
        "Each group lets only its own devices vary; the variance share is its sigma squared over that of all." ""]
    lappend lines [format "%-18s %6s %6s  %8s %8s %8s %6s  %8s %8s %8s" group varied held \
        s21_mean s21_sigma s21_min share nf_mean nf_sigma nf_max]
    set all_s21 0
    set all_nf 0
    dict for {group patterns} $::GROUPS {
        set out [file join $::FOLDER runs $group]
        write_text [file join $out sim.log] [lindex $outputs [lsearch -exact [dict keys $::GROUPS] $group]]\n
        lassign [statistics [sample_values $out s21_mismatch_worst]] s21_mean s21_sigma s21_min
        lassign [statistics [sample_values $out nf_group_mismatch]] nf_mean nf_sigma - nf_max
        if {$group eq "all"} {
            set all_s21 $s21_sigma
            set all_nf $nf_sigma
            set below [llength [lsearch -all -inline -not -exact [lmap value [sample_values $out s21_mismatch_worst] {expr {$value < $::S21_LIMIT}}] 0]]
        }
        set share [expr {$all_s21 > 0 ? ($s21_sigma / $all_s21) ** 2 : 0.0}]
        lassign [dict get $counts $group] varied held
        lappend lines [format "%-18s %6d %6d  %8.3f %8.3f %8.3f %6.3f  %8.3f %8.3f %8.3f" $group $varied $held \
            $s21_mean $s21_sigma $s21_min $share $nf_mean $nf_sigma $nf_max]
    }
    lappend lines "" "samples of all under the $::S21_LIMIT dB limit: $below of $::SAMPLES" \
        "took [expr {[clock seconds] - $start}] s"
    write_text [file join $::FOLDER summary.txt] [join $lines \n]\n
    puts [join $lines \n]
}

# A smaller count can be given for a trial run
if {[llength $argv] == 1} {
    if {![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 2} {
        puts stderr "usage: mismatch_sweep.tcl ?SAMPLES?"
        exit 1
    }
    set SAMPLES [lindex $argv 0]
}

if {[catch main message]} {
    puts stderr "mismatch_sweep: $message"
    exit 1
}
