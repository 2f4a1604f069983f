# Integration views of the macro from signoff sim runs on the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools helpers.tcl]
source [file join $root tools signoff_runs.tcl]
cd $root

set TOUCHSTONE build/touchstone
set VIEWS build/views
set READBACK_CORNERS {tt slow_hbt_fast_rc_hot fast_cold}
set READBACK_S21_DB 0.05
set READBACK_NF_DB 0.1
set PYTHON build/venv/bin/python

# Parallel signoff sim runs, each one ngspice thread
proc jobs {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        set cores 2
    }
    expr {min($cores, 8)}
}

# Modes as {name ib1_ua ib2_ua}
proc modes {} {
    lassign [lowgain_pair {}] lowgain_ib1 lowgain_ib2
    list [list nominal {*}$::NOMINAL_PAIR] [list lowgain $lowgain_ib1 $lowgain_ib2] \
        [list sensitivity {*}[mode_pair sensitivity]]
}

proc touchstone_name {mode corner} {
    file join $::TOUCHSTONE lna_${mode}_$corner.s2p
}

# One Touchstone file for every corner and mode
proc make_touchstone {} {
    set corners [corners tools/touchstone.toml]
    file delete -force $::TOUCHSTONE
    set lines [list "# Touchstone files of the lna macro on the extracted core, at 24.125 GHz (tools/views.tcl touchstone)" \
        "# file mode corner s21_db nf50_db nfmin_db gopt_mag gopt_deg rn_norm"]
    foreach mode [modes] {
        lassign $mode name ib1 ib2
        set out [file join $::TOUCHSTONE runs $name]
        set output [signoff_sim tools/touchstone.toml touchstone --corner [join $corners ,] \
            --at ib1_ua=$ib1 --at ib2_ua=$ib2 --samples 0 -j [jobs] --out $out]
        write_text [file join $out sim.log] $output\n
        foreach corner $corners {
            lassign [pair_run $output $out touchstone $corner $ib1 $ib2] figures folder
            set target [touchstone_name $name $corner]
            set written [file join $folder lna.s2p]
            if {![file isfile $written]} {
                fail "the touchstone run at $corner in the $name mode wrote no $written"
            }
            file copy -force $written $target
            set row [list [file tail $target] $name $corner]
            foreach figure {s21_db nf50_db nfmin_db gopt_mag gopt_deg rn_norm} {
                lappend row [figure $figures $figure "touchstone at $corner in the $name mode"]
            }
            lappend lines [join $row " "]
        }
    }
    write_text [file join $::TOUCHSTONE summary.txt] [join $lines \n]\n
    puts [join $lines \n]
}

# Read-back of the typical, a hot and a cold file of each mode by scikit-rf,
# against the sparam and noise benches run afresh at the same points
proc readback {} {
    if {![file executable $::PYTHON]} {
        fail "no $::PYTHON with scikit-rf; make venv installs it (.ci/run does)"
    }
    set out [file join $::TOUCHSTONE readback]
    file delete -force $out
    set lines [list "# file corner mode s21_db nf_db (sparam and noise benches, signoff sim)"]
    foreach mode [modes] {
        lassign $mode name ib1 ib2
        set runs [file join $out $name]
        set output [signoff_sim signoff/lna.toml sparam noise --corner [join $::READBACK_CORNERS ,] \
            --at ib1_ua=$ib1 --at ib2_ua=$ib2 --samples 0 -j [jobs] --out $runs]
        write_text [file join $runs sim.log] $output\n
        foreach corner $::READBACK_CORNERS {
            set file [touchstone_name $name $corner]
            if {![file isfile $file]} {
                fail "no $file, run make touchstone first"
            }
            set row [list $file $corner $name]
            foreach {bench name_of_figure} {sparam s21_db noise nf_db} {
                set figures [lindex [pair_run $output $runs $bench $corner $ib1 $ib2] 0]
                lappend row [figure $figures $name_of_figure "$bench at $corner in the $name mode"]
            }
            lappend lines [join $row " "]
        }
    }
    set expected [file join $out expected.txt]
    write_text $expected [join $lines \n]\n
    set status [catch {exec $::PYTHON tests/touchstone_readback.py $expected \
        -s21-db $::READBACK_S21_DB -nf-db $::READBACK_NF_DB 2>@1} report]
    puts $report
    if {$status} {
        fail "the read-back of the Touchstone files failed"
    }
}

proc copy_view {source target} {
    if {![file isfile $source]} {
        fail "no $source to copy into the views"
    }
    file mkdir [file dirname $target]
    file copy -force $source $target
}

# Model parameters of every corner and mode
proc model_views {folder} {
    set corners [corners signoff/lna.toml]
    set made {}
    foreach mode [modes] {
        lassign $mode name ib1 ib2
        set out [file join build view_runs model_$name]
        set output [signoff_sim signoff/lna.toml model --corner [join $corners ,] \
            --at ib1_ua=$ib1 --at ib2_ua=$ib2 --samples 0 -j [jobs] --out $out]
        write_text [file join $out sim.log] $output\n
        foreach corner $corners {
            lassign [pair_run $output $out model $corner $ib1 $ib2] figures run
            set target [file join $folder model lna_model_${name}_$corner.txt]
            copy_view [file join $run params.txt] $target
            lappend made [list $target "model parameters, $name mode (IB1 $ib1 uA, IB2 $ib2 uA), $corner" \
                "signoff sim signoff/lna.toml model --corner $corner --at ib1_ua=$ib1 --at ib2_ua=$ib2 (benches/model.tcl on the extracted core)"]
        }
    }
    return $made
}

# Every view in one folder, with a manifest of what made each file
proc make_views {} {
    set folder $::VIEWS
    file delete -force $folder
    set entries {}
    foreach {source target what run} {
        build/gds/lna_core.gds gds/lna_core.gds "drawn core, GDSII" "make layout (layout/lna_core.py in KLayout)"
        build/lef/lna_core.lef lef/lna_core.lef "LEF abstract of the core, CLASS BLOCK" "make layout (layout/lna_core.py in KLayout)"
        build/extracted/lna_core.spice extracted/lna_core.spice "core netlist with extracted wiring capacitance" "signoff extract signoff/lna_core.toml lna_core"
        spice/lna.spice spice/lna.spice "macro netlist: core, coil models at the datasheet's defaults and coil leads" "committed source"
        model/lna_model_pkg.sv model/lna_model_pkg.sv "real-number model package and parameter reader" "committed source"
        model/lna_model.sv model/lna_model.sv "real-number model" "committed source"
    } {
        copy_view $source [file join $folder $target]
        lappend entries [list [file join $folder $target] $what $run]
    }
    foreach mode [modes] {
        lassign $mode name ib1 ib2
        foreach corner [corners tools/touchstone.toml] {
            set source [touchstone_name $name $corner]
            set target [file join $folder touchstone [file tail $source]]
            copy_view $source $target
            lappend entries [list $target "Touchstone 1.1, S 1 to 75 GHz, noise 18 to 30 GHz, $name mode (IB1 $ib1 uA, IB2 $ib2 uA), $corner" \
                "signoff sim tools/touchstone.toml touchstone --corner $corner --at ib1_ua=$ib1 --at ib2_ua=$ib2 (make touchstone)"]
        }
    }
    lappend entries {*}[model_views $folder]

    set lines [list "# views of lna_core and the lna macro (tools/views.tcl views)" "# file | what it is | the run that made it"]
    foreach entry $entries {
        lassign $entry path what run
        lappend lines "[string range $path [string length $folder/] end] | $what | $run"
    }
    write_text [file join $folder manifest.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[catch {
    switch -- [lindex $argv 0] {
        touchstone {make_touchstone}
        readback {readback}
        views {make_views}
        default {fail "usage: views.tcl touchstone|readback|views"}
    }
} message]} {
    puts stderr "views: $message"
    exit 1
}
