# Tests of the LNA model, its testbench and the model bench harness

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root tests model_sweep.tcl]
set work [file join $root build model]
file mkdir $work

# Harness

proc compile {image top args} {
    set sources [list model/lna_model_pkg.sv model/lna_model.sv model/lna_model_bench.sv model/$top.sv]
    exec iverilog -g2012 -Wall {*}$args -o $image {*}$sources 2>@1
}

# Runs vvp and returns its exit status and its output
proc simulate {image args} {
    set status 0
    if {[catch {exec vvp -n $image {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc expect_stop {result phrase} {
    lassign $result status output
    if {$status == 0} {
        error "vvp exited 0"
    }
    if {[string first $phrase $output] < 0} {
        error "no \"$phrase\" in: $output"
    }
}

proc last_line {text} {
    lindex [split [string trimright $text \n] \n] end
}

proc param {path key} {
    foreach line [split [read_text $path] \n] {
        if {[lindex $line 0] eq $key} {
            return [lindex $line 1]
        }
    }
    error "$path has no $key"
}

proc near {figure expected limit what} {
    if {!([string is double -strict $figure] && abs($figure - $expected) <= $limit)} {
        error "$what is $figure, expected $expected within $limit"
    }
}

# Builds

set testbench [file join $work lna_model_tb.vvp]
set other_seeds [file join $work lna_model_tb_seeds.vvp]
set harness [file join $work lna_model_run.vvp]
set built 1
foreach {image top options} [list \
        $testbench lna_model_tb {} \
        $other_seeds lna_model_tb {-Plna_model_tb.MODEL_SEED=3 -Plna_model_tb.SOURCE_SEED=4} \
        $harness lna_model_run {}] {
    if {[catch {compile $image $top {*}$options} message]} {
        set built 0
        incr failed
        puts "FAIL iverilog $top: $message"
    }
}
if {!$built} {
    puts "FAIL"
    exit 1
}

# Testbench on every parameter case

set params [lsort [glob -nocomplain -directory $cases model_params_*.txt]]
check "parameter cases present" {
    if {[llength $params] < 4} {
        error "found [llength $params] model_params_*.txt cases"
    }
}
set outputs [dict create]
foreach path $params {
    set name [file tail $path]
    check "testbench passes $name" {
        lassign [simulate $testbench +lna_params=$path] status output
        dict set outputs $path $output
        puts $output
        if {$status != 0 || [last_line $output] ne "PASS"} {
            error "exit $status, last line \"[last_line $output]\""
        }
    }
}

# Garbled files stop the model

set garbled [lsort [glob -nocomplain -directory $cases model_garbled_*.txt]]
check "garbled cases present" {
    if {[llength $garbled] == 0} {
        error "no model_garbled_*.txt cases"
    }
}
foreach path $garbled {
    set name [file tail $path]
    check "model stops on $name" {
        if {![regexp -line {^# expect: (.+)$} [read_text $path] -> phrase]} {
            error "no \"# expect:\" line"
        }
        set result [simulate $testbench +lna_params=$path]
        expect_stop $result "lna_model_tb.bench.model: $path"
        expect_stop $result $phrase
    }
}

set typical [file join $cases model_params_expansion.txt]

check "model stops without +lna_params" {
    expect_stop [simulate $testbench] "lna_model_tb.bench.model: no parameter file"
}

check "model stops on a missing file" {
    set path [file join $cases model_params_not_there.txt]
    expect_stop [simulate $testbench +lna_params=$path] "cannot open parameter file $path"
}

# Seeds

check "same seeds repeat exactly" {
    lassign [simulate $testbench +lna_params=$typical] status output
    if {$output ne [dict get $outputs $typical]} {
        error "second run printed other figures"
    }
}

check "other seeds pass with other figures" {
    lassign [simulate $other_seeds +lna_params=$typical] status output
    if {$status != 0 || [last_line $output] ne "PASS"} {
        error "exit $status, last line \"[last_line $output]\""
    }
    if {$output eq [dict get $outputs $typical]} {
        error "seeds 3 and 4 printed the figures of seeds 1 and 2"
    }
}

# Harness: figures and sweep file

set sweep [file join $work sweep_expansion.txt]
file delete $sweep
lassign [simulate $harness +lna_params=$typical +sweep=$sweep] run_status run_output
puts $run_output

check "harness exits 0" {
    if {$run_status != 0} {
        error "exit $run_status"
    }
}

check "harness prints the three figures" {
    set figures [regexp -all -inline -line {^\S+ = \S+$} $run_output]
    set names {}
    foreach line $figures {
        lappend names [lindex $line 0]
    }
    if {$names ne {s21_db s21_phase_deg nf_db}} {
        error "figure lines are: $figures"
    }
    foreach line $figures {
        set figure([lindex $line 0]) [lindex $line 2]
    }
    near $figure(s21_db) [param $typical gain_db] 0.05 s21_db
    near $figure(s21_phase_deg) [param $typical phase_deg] 0.1 s21_phase_deg
    near $figure(nf_db) [param $typical nf_db] 0.2 nf_db
}

check "sweep file rows" {
    set pin_max [param $typical pin_max_dbm]
    set lines [split [string trimright [read_text $sweep] \n] \n]
    if {[lsearch -exact $lines "# pin_dbm pout_dbm gain_db phase_deg beyond_fit"] < 0} {
        error "no column header"
    }
    set rows {}
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    if {[llength $rows] != 301} {
        error "[llength $rows] rows, expected 301"
    }
    set index 0
    set previous_pout -1e9
    foreach row $rows {
        if {[llength $row] != 5} {
            error "row $index has [llength $row] fields: $row"
        }
        foreach field $row {
            if {![string is double -strict $field]} {
                error "row $index is garbled: $row"
            }
        }
        lassign $row pin pout gain phase beyond
        near $pin [expr {$pin_max - 25.0 + 0.1 * $index}] 0.005 "pin of row $index"
        near $pout [expr {$pin + $gain}] 0.0002 "pout of row $index"
        set expected_beyond [expr {$index > 250 ? 1 : 0}]
        if {$beyond != $expected_beyond} {
            error "beyond_fit is $beyond at $pin dBm"
        }
        if {$pout < $previous_pout - 0.01} {
            error "output falls from $previous_pout to $pout dBm at $pin dBm"
        }
        set previous_pout $pout
        incr index
    }
    near [lindex $rows 0 2] [param $typical gain_db] 0.05 "gain at the lowest level"
}

# The noiseless sweep in tests/model_sweep.tcl makes the sweep cases of fit_test.tcl,
# so it is held to the model here.
check "sweep file matches the noiseless sweep" {
    set expected [model_sweep [read_model_params $typical]]
    set rows [lsearch -all -inline -not [split [string trimright [read_text $sweep] \n] \n] #*]
    if {[llength $rows] != [llength $expected]} {
        error "[llength $rows] rows, expected [llength $expected]"
    }
    set worst_gain 0.0
    set worst_phase 0.0
    foreach row $rows want $expected {
        lassign $row pin pout gain phase beyond
        lassign $want want_pin want_pout want_gain want_phase want_beyond
        near $pin $want_pin 0.005 "pin"
        near $gain $want_gain 0.01 "gain at $pin dBm"
        near $phase $want_phase 0.05 "phase at $pin dBm"
        if {$beyond != $want_beyond} {
            error "beyond_fit is $beyond at $pin dBm, expected $want_beyond"
        }
        set worst_gain [expr {max($worst_gain, abs($gain - $want_gain))}]
        set worst_phase [expr {max($worst_phase, abs($phase - $want_phase))}]
    }
    puts [format "  largest difference %.4f dB, %.4f deg" $worst_gain $worst_phase]
}

check "harness stops without +sweep" {
    expect_stop [simulate $harness +lna_params=$typical] "lna_model_run: no sweep file"
}

check "harness stops on an unwritable sweep file" {
    set path [file join $work no_such_folder sweep.txt]
    expect_stop [simulate $harness +lna_params=$typical +sweep=$path] "cannot write $path"
}

check "harness stops on a garbled file" {
    set path [file join $cases model_garbled_value.txt]
    expect_stop [simulate $harness +lna_params=$path +sweep=[file join $work sweep_garbled.txt]] \
        "lna_model_run.bench.model: $path"
}

# Harness on the fit of the extracted core's levels at the typical corner

set levels [file join $cases levels_typical_extracted.txt]
set extracted_params [file join $work typical_extracted.params]
set extracted_sweep [file join $work typical_extracted_sweep.txt]
file delete $extracted_params $extracted_sweep

check "model P1dB of the typical-corner fit" {
    set fit [exec [info nameofexecutable] model/fit.tcl fit $levels -nf 2.5 -corner tt \
        -out $extracted_params]
    if {![regexp -line {^direct_ip1db_dbm = (\S+)$} $fit -> direct]} {
        error "no direct_ip1db_dbm in: $fit"
    }
    lassign [simulate $harness +lna_params=$extracted_params +sweep=$extracted_sweep] status output
    if {$status != 0} {
        error "harness exit $status: $output"
    }
    set p1db [exec [info nameofexecutable] model/fit.tcl p1db $extracted_sweep $levels]
    if {![regexp -line {^ip1db_dbm = (\S+)$} $p1db -> ip1db]
            || ![regexp -line {^ip1db_bound = (\S+)$} $p1db -> bound]} {
        error "no ip1db_dbm or ip1db_bound in: $p1db"
    }
    puts "  direct_ip1db_dbm = $direct, ip1db_dbm = $ip1db"
    near $direct -22.8747 0.0001 direct_ip1db_dbm
    near $ip1db $direct 0.1 ip1db_dbm
    if {$bound != 0} {
        error "ip1db_bound is $bound"
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    puts "FAIL"
    exit 1
}
puts "PASS"
