# Tests of benches/measure.tcl on pads and hand-written rawfiles, and of tools/device_names.tcl

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set script benches/measure.tcl
set work [file join $root build tests measure-[pid]]
file delete -force $work
file mkdir $work

# Harness

# Rows of a drive table, after its two comment lines
proc drive_rows {args} {
    lassign [run_script drive {*}$args] code out err
    if {$code != 0} {
        error "exit code $code: [string trim $err]"
    }
    set lines [split [string trimright $out \n] \n]
    if {![string match "# *" [lindex $lines 0]]
            || [lindex $lines 1] ne "# pin_dbm gain_db phase_deg vbe_peak_v vce_peak_v"} {
        error "table does not begin with its two comment lines: [lrange $lines 0 1]"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5} {
            error "not a row of five figures: '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number in row '$line'"
            }
        }
        lappend rows $values
    }
    return $rows
}

# Pad formulas
# A source of Rs drives a pi pad (shunt R1, series R2, shunt R3) into RL.

proc parallel {a b} {
    expr {$a * $b / ($a + $b)}
}

proc pad_input_resistance {r1 r2 r3 load} {
    parallel $r1 [expr {$r2 + [parallel $r3 $load]}]
}

proc pad_voltage_ratio {r1 r2 r3 rs rl} {
    set input [pad_input_resistance $r1 $r2 $r3 $rl]
    set output [parallel $r3 $rl]
    expr {$input / ($rs + $input) * $output / ($r2 + $output)}
}

proc reflection_db {resistance} {
    expr {20.0 * log10(abs(($resistance - 50.0) / ($resistance + 50.0)))}
}

# The pads in the decks use these values.
set pad3(shunt) 292.4
set pad3(series) 17.61
set pad6(shunt) 150.5
set pad6(series) 37.35
set pad3_loss [expr {10.0 ** (3.0 / 10.0)}]

# S-parameters

check "sparam: matched 3 dB pad" {
    simulate pad_3db_sparam.cir
    set result [figures sparam [output pad_3db_sparam.raw]]
    set s21 [expr {20.0 * log10(2.0 * [pad_voltage_ratio $pad3(shunt) $pad3(series) $pad3(shunt) 50 50])}]
    expect_near $result s21_db $s21 0.02
    expect_near $result s21_db -3.0 0.02
    expect_near $result s21_low_db -3.0 0.02
    expect_near $result s21_high_db -3.0 0.02
    expect_near $result s21_min_db $s21 0.02
    expect_below $result s11_max_db -30
    expect_below $result s22_max_db -30
    # A matched reciprocal pad has mu = 1 / |S21|^2.
    expect_near $result mu_min $pad3_loss 0.01
}

# S11 = (Z1 - 50) / (Z1 + 50) with Z1 = 25 + R1 || (R2 + R3 || 50), and
# S22 from Z2 = R3 || (R2 + R1 || (25 + 50)). They differ by about 6 dB.
check "sparam: 25 ohm in series at port 1 only" {
    simulate pad_3db_series_port1_sparam.cir
    set result [figures sparam [output pad_3db_series_port1_sparam.raw]]
    set port1 [expr {25.0 + [pad_input_resistance $pad3(shunt) $pad3(series) $pad3(shunt) 50.0]}]
    set port2 [pad_input_resistance $pad3(shunt) $pad3(series) $pad3(shunt) 75.0]
    expect_near $result s11_max_db [reflection_db $port1] 0.02
    expect_near $result s22_max_db [reflection_db $port2] 0.02
}

# In band, S21 is 5 and 10, S11 is 0.5 and 0.25, S22 is 0.25 and 0.2, with
# worse values outside the band. S12 is zero, so mu = 1 / |S22| and is 2 at
# one of 20 and 30 GHz and 2.5 at the other. S11 is 0.9j there, which
# catches a missing conjugate. Points at 0.5 and 80 GHz lie outside the mu range.
foreach {file worst_ghz low_s21 high_s21} {
    sparam_worst_low_frequency.txt 20 5.0 10.0
    sparam_worst_high_frequency.txt 30 10.0 5.0
} {
    check "sparam: worst picks in $file" {
        set result [figures sparam [case $file]]
        expect_near $result s21_min_db [expr {20.0 * log10(5.0)}] 1e-3
        expect_near $result s21_low_db [expr {20.0 * log10($low_s21)}] 1e-3
        expect_near $result s21_high_db [expr {20.0 * log10($high_s21)}] 1e-3
        expect_near $result s11_max_db [expr {20.0 * log10(0.5)}] 1e-3
        expect_near $result s22_max_db [expr {20.0 * log10(0.25)}] 1e-3
        expect_near $result s21_db [expr {10.0 * log10(5.0) + 10.0 * log10(10.0)}] 1e-3
        expect_near $result mu_min 2.0 1e-3
        expect_near $result mu_min_ghz $worst_ghz 1e-6
    }
}

# Noise
# A matched pad of loss L at temperature T has F = 1 + (L - 1) T / T0.

foreach {deck kelvin} {pad_3db_noise_290k.cir 290.0 pad_3db_noise_85c.cir 358.15} {
    check "noise: matched 3 dB pad at $kelvin K" {
        simulate $deck
        set result [figures noise [output [file rootname $deck].raw]]
        set factor [expr {1.0 + ($pad3_loss - 1.0) * $kelvin / 290.0}]
        expect_near $result nf_db [expr {10.0 * log10($factor)}] 0.02
        expect_near $result noise_hz 24.125e9 1.0
        set sum 0.0
        dict for {name value} $result {
            if {[string match share_* $name]} {
                set sum [expr {$sum + $value}]
            }
        }
        if {abs($sum - 1.0) > 0.005} {
            error "shares add up to $sum"
        }
        foreach resistor {r1 r2 r3} {
            if {![dict exists $result share_$resistor]} {
                error "share_$resistor not printed"
            }
        }
    }
}

# The file holds e_in^2 = 4 k T0 R0, so F = 2. Its parts carry spaces and one
# repeats, and the device below 1e-4 must go into share_rest.
check "noise: known shares in noise_known_shares.txt" {
    set result [figures noise [case noise_known_shares.txt]]
    expect_near $result nf_db [expr {10.0 * log10(2.0)}] 1e-3
    set expected {
        share_q_xlna_xc_xs1_xq1a_qnpn13g2 0.6
        share_n_xlna_xc_xrt_nr1 0.39
        share_r1 0.00995
        share_rest 5e-5
    }
    dict for {name value} $expected {
        expect_near $result $name $value [expr {1e-3 * $value}]
    }
    set printed [lsearch -all -inline [dict keys $result] share_*]
    if {$printed ne [dict keys $expected]} {
        error "shares printed as $printed"
    }
}

check "noise: 85 C reads higher than 290 K" {
    simulate pad_3db_noise_290k.cir
    simulate pad_3db_noise_85c.cir
    set cold [dict get [figures noise [output pad_3db_noise_290k.raw]] nf_db]
    set hot [dict get [figures noise [output pad_3db_noise_85c.raw]] nf_db]
    if {$hot - $cold < 0.4} {
        error "nf_db $cold at 290 K and $hot at 85 C"
    }
}

# Shares by schematic name
# The core of noise_core_shares.txt is names_extracted.spice, with X0 as
# stage.Rc and X1 as stage.Qa. X1 has its own noise and its substrate
# resistor's, and Rfloat0 is below the floor.

set core_shares {
    share_stage_qa 0.5
    share_stage_rc 0.25
    share_coils_lb_rdc 0.1
    share_stage_qa_rsub 0.1
    share_rbond 0.04995
    share_rest 5e-5
}

proc expect_shares {result expected} {
    dict for {name value} $expected {
        expect_near $result $name $value [expr {1e-3 * $value}]
    }
    set printed [lsort [lsearch -all -inline [dict keys $result] share_*]]
    if {$printed ne [lsort [dict keys $expected]]} {
        error "shares printed as $printed"
    }
}

check "noise: shares of a hand-written map under schematic names" {
    set result [figures noise [case noise_core_shares.txt] \
        -names [case names_two_devices.names] -netlist [case names_extracted.spice]]
    expect_near $result nf_db [expr {10.0 * log10(2.0)}] 1e-3
    expect_shares $result $core_shares
}

check "noise: ngspice names without a map" {
    set result [figures noise [case noise_core_shares.txt]]
    expect_shares $result {
        share_q_xlna_xcore_x1_qnpn13g2 0.5
        share_n_xlna_xcore_x0_nr1 0.25
        share_r_xlna_xcoils_xlb_rdc 0.1
        share_r_xlna_xcore_x1_rsub 0.1
        share_rbond 0.04995
        share_rest 5e-5
    }
}

check "fail: map recorded from another extraction" {
    expect_failure_with "made from another extraction" noise [case noise_core_shares.txt] \
        -names [case names_stale.names] -netlist [case names_extracted.spice]
}

check "fail: share of a device that the map leaves out" {
    expect_failure_with "x0, which the device map does not list" noise [case noise_core_shares.txt] \
        -names [case names_without_x0.names] -netlist [case names_extracted.spice]
}

check "fail: map without its netlist" {
    expect_failure_with "go together" noise [case noise_core_shares.txt] -names [case names_two_devices.names]
}

check "fail: missing map" {
    expect_failure_with "device map not found" noise [case noise_core_shares.txt] \
        -names [output no_such.names] -netlist [case names_extracted.spice]
}

# Device map
# names_extracted.spice is names_schematic.spice renumbered, with Rc's ends
# swapped, sizes as the extraction prints them and the net E left unnamed.
# Qa and Qb are parallel and identical.

# Exit code, stdout and stderr of tools/device_names.tcl
proc device_names {args} {
    set ::script tools/device_names.tcl
    try {
        run_script {*}$args
    } finally {
        set ::script benches/measure.tcl
    }
}

# Extracted name -> schematic name, from the device lines of a map
proc map_names {path} {
    set names [dict create]
    foreach line [split [read_text $path] \n] {
        if {$line ne "" && ![string match #* $line]} {
            dict set names [lindex $line 0] [lindex $line 1]
        }
    }
    return $names
}

check "device names: tiny core with two parallel HBTs" {
    set map [output names_extracted.names]
    lassign [device_names [case names_extracted.spice] [case names_schematic.spice] $map] code out err
    if {$code != 0} {
        error "exit code $code: [string trim $err]"
    }
    set expected {
        X0 stage.Rc X1 stage.Qa X2 Cin X3 stage.Qb X4 Re Xstage_XRb stage.Rb X5 stage.Cm
    }
    if {[map_names $map] ne [list {*}$expected]} {
        error "map names [map_names $map]"
    }
    set text [read_text $map]
    if {![regexp -line {^# Generated by tools/device_names.tcl } $text]} {
        error "no header naming the script"
    }
    if {![regexp -line {^# X1 and X3 .* in that order$} $text]} {
        error "no comment on the parallel HBTs matched in order"
    }
    if {![regexp -line {^X2 +Cin +IN GND cap_cmim l=72.99999u w=72.99999u$} $text]} {
        error "X2 not recorded as extracted"
    }
}

check "device names: generated map names the shares" {
    set map [output names_extracted.names]
    lassign [device_names [case names_extracted.spice] [case names_schematic.spice] $map] code out err
    if {$code != 0} {
        error "exit code $code: [string trim $err]"
    }
    expect_shares [figures noise [case noise_core_shares.txt] -names $map \
        -netlist [case names_extracted.spice]] $core_shares
}

foreach {file text} {
    names_extracted_unmatched.spice "X6 (IN GND cap_cmim l=20u w=20u) has no match"
    names_extracted_three_parallel.spice "matched twice"
} {
    check "fail: device names of $file" {
        set map [output [file rootname $file].names]
        lassign [device_names [case $file] [case names_schematic.spice] $map] code out err
        if {$code != 1} {
            error "exit code $code, expected 1"
        }
        if {[string first $text $err] < 0} {
            error "message does not mention '$text': [string trim $err]"
        }
        if {[file exists $map]} {
            error "map written on failure"
        }
    }
}

# Transient
# The 6 dB pad sits between 50 ohm ports, the supply is 2.0 V across 1 kohm,
# and the ring probes carry 3 mV and 1 mV at 5 GHz late in the run.

set windows {-quiet 0.05e-9 0.25e-9 -tone 0.5e-9 2.2e-9 -silent 2.6e-9 3.6e-9}
set tran_options [list -f0 24.125e9 -rs 50 -rl 50 {*}$windows]

foreach file {pad_6db_tran.raw pad_6db_tran_rings_swapped.raw} {
    check "tran: matched 6 dB pad in $file" {
        simulate pad_6db_tran.cir
        set result [figures tran [output $file] {*}$tran_options]
        set ratio [pad_voltage_ratio $pad6(shunt) $pad6(series) $pad6(shunt) 50.0 50.0]
        expect_near $result gain_db [expr {10.0 * log10(4.0 * $ratio ** 2)}] 0.05
        expect_near $result gain_db -6.0 0.05
        expect_near $result power_mw 4.0 0.02
        expect_near $result ring_test_mv 3.0 0.02
        expect_near $result ring_small_mv 1.0 0.02
        expect_near $result ring_max_mv 3.0 0.02
    }
}

check "tran: gain scales with the load resistance" {
    simulate pad_6db_tran.cir
    set result [figures tran [output pad_6db_tran.raw] -f0 24.125e9 -rs 50 -rl 25 {*}$windows]
    expect_near $result gain_db [expr {-6.0 + 10.0 * log10(2.0)}] 0.05
}

# Probe before and after a burst
# The path's voltage gain steps between 0.5 and 0.4 at 2 ns, so with 50 ohm at
# both ports the gain is 0 dB on one side and 20 log10(0.8) - 0 = -1.94 dB
# lower on the other.

set probe_options {-f0 24.125e9 -rs 50 -rl 50 -before 0.5e-9 1.5e-9 -after 2.5e-9 3.5e-9}
set probe_step [expr {20.0 * log10(0.4 / 0.5)}]

check "probe: gain falls after the burst" {
    simulate probe_down.cir
    set result [figures probe [output probe_down.raw] {*}$probe_options]
    expect_near $result probe_gain_db 0.0 0.01
    expect_near $result recovered_gain_db $probe_step 0.01
    expect_near $result gain_shift_db $probe_step 0.01
}

check "probe: gain rises after the burst" {
    simulate probe_up.cir
    set result [figures probe [output probe_up.raw] {*}$probe_options]
    expect_near $result probe_gain_db $probe_step 0.01
    expect_near $result recovered_gain_db 0.0 0.01
    expect_near $result gain_shift_db [expr {-$probe_step}] 0.01
}

check "probe: windows swapped give the opposite shift" {
    simulate probe_down.cir
    set result [figures probe [output probe_down.raw] -f0 24.125e9 -rs 50 -rl 50 \
        -before 2.5e-9 3.5e-9 -after 0.5e-9 1.5e-9]
    expect_near $result gain_shift_db [expr {-$probe_step}] 0.01
}

check "probe: gain scales with the load resistance" {
    simulate probe_down.cir
    set result [figures probe [output probe_down.raw] -f0 24.125e9 -rs 50 -rl 25 \
        -before 0.5e-9 1.5e-9 -after 2.5e-9 3.5e-9]
    expect_near $result probe_gain_db [expr {10.0 * log10(2.0)}] 0.01
    expect_near $result gain_shift_db $probe_step 0.01
}

check "fail: probe of a missing rawfile" {
    expect_failure probe [output no_such_probe.raw] {*}$probe_options
}

check "fail: probe window past the end of the data" {
    simulate probe_down.cir
    expect_failure probe [output probe_down.raw] -f0 24.125e9 -rs 50 -rl 50 \
        -before 0.5e-9 1.5e-9 -after 2.5e-9 4.0e-9
}

check "fail: probe without its after window" {
    simulate probe_down.cir
    expect_failure probe [output probe_down.raw] -f0 24.125e9 -rs 50 -rl 50 -before 0.5e-9 1.5e-9
}

check "fail: probe on the solver grid before linearize" {
    simulate pad_6db_tran.cir
    expect_failure probe [output pad_6db_tran_solver_grid.raw] {*}$probe_options
}

check "fail: probe of S-parameters" {
    simulate pad_3db_sparam.cir
    expect_failure probe [output pad_3db_sparam.raw] {*}$probe_options
}

# Drive levels
# The source steps through -20, -30 and -12 dBm available from 50 ohm, and a
# series inductor of 50 ohm at f0 comes ahead of the 6 dB pad. The pad's input
# is close to 50 ohm, so the inductor sets a phase of about -26.6 degrees and
# adds about 1 dB to the pad's loss. The probes are DC values plus a scaled
# copy of v(src), so each one peaks at DC + |scale| times the source amplitude.

set drive(f0) 24.125e9
set drive(inductance) 329.85e-12
set drive(windows) {{0.3e-9 0.9e-9} {1.4e-9 2.0e-9} {2.5e-9 3.1e-9}}
set drive(levels) {-20.0 -30.0 -12.0}
set drive(vbe) {0.85 0.5 0.80 1.5}
set drive(vce) {1.50 -2.0 1.55 1.0}

proc source_amplitude {dbm rs} {
    expr {sqrt(8.0 * $rs * 1e-3 * 10.0 ** ($dbm / 10.0))}
}

proc probe_peak {pairs amplitude} {
    set peak -Inf
    foreach {dc scale} $pairs {
        set peak [expr {max($peak, $dc + abs($scale) * $amplitude)}]
    }
    return $peak
}

# Gain and phase of the series inductor and pad between 50 ohm ports
proc drive_network {} {
    set reactance [expr {2.0 * acos(-1.0) * $::drive(f0) * $::drive(inductance)}]
    set input [pad_input_resistance $::pad6(shunt) $::pad6(series) $::pad6(shunt) 50.0]
    set output [parallel $::pad6(shunt) 50.0]
    set pad [expr {$output / ($::pad6(series) + $output)}]
    set ratio_squared [expr {$input ** 2 / (($input + 50.0) ** 2 + $reactance ** 2) * $pad ** 2}]
    list [expr {10.0 * log10(4.0 * $ratio_squared)}] \
        [expr {-atan2($reactance, $input + 50.0) * 180.0 / acos(-1.0)}]
}

proc drive_options {order args} {
    set options [list -f0 $::drive(f0) {*}$args]
    foreach index $order {
        lappend options -level {*}[lindex $::drive(windows) $index]
    }
    return $options
}

# Row n belongs to window n of order
proc expect_drive_rows {rows order rs rl} {
    if {[llength $rows] != [llength $order]} {
        error "[llength $rows] rows for [llength $order] windows"
    }
    lassign [drive_network] gain phase
    set gain [expr {$gain + 10.0 * log10($rs / $rl)}]
    foreach row $rows index $order {
        set dbm [lindex $::drive(levels) $index]
        set amplitude [source_amplitude $dbm 50.0]
        set expected [list \
            pin_dbm [expr {$dbm - 10.0 * log10($rs / 50.0)}] 0.05 \
            gain_db $gain 0.02 \
            phase_deg $phase 0.1 \
            vbe_peak_v [probe_peak $::drive(vbe) $amplitude] 0.002 \
            vce_peak_v [probe_peak $::drive(vce) $amplitude] 0.002]
        foreach value $row {name target tolerance} $expected {
            if {abs($value - $target) > $tolerance} {
                error "$dbm dBm level: $name = $value, expected [format %.4f $target] within $tolerance"
            }
        }
    }
}

check "drive: levels of the stepped pad" {
    simulate pad_drive.cir
    set rows [drive_rows [output pad_drive.raw] {*}[drive_options {0 1 2} -rs 50 -rl 50]]
    expect_drive_rows $rows {0 1 2} 50.0 50.0
}

check "drive: rows follow the -level options, not time" {
    simulate pad_drive.cir
    set rows [drive_rows [output pad_drive.raw] {*}[drive_options {2 0 1} -rs 50 -rl 50]]
    expect_drive_rows $rows {2 0 1} 50.0 50.0
}

check "drive: power and gain follow -rs and -rl" {
    simulate pad_drive.cir
    set rows [drive_rows [output pad_drive.raw] {*}[drive_options {0 1 2} -rs 100 -rl 50]]
    expect_drive_rows $rows {0 1 2} 100.0 50.0
    set rows [drive_rows [output pad_drive.raw] {*}[drive_options {0 1 2} -rs 50 -rl 25]]
    expect_drive_rows $rows {0 1 2} 50.0 25.0
}

# Mode changes
# The hand-made traces run nominal from 0, then standby from 1 us, nominal from
# 2 us and low gain from 3 us, with 10 ns edges. After the wake-up the stages
# rise as 1 - exp(-t/tau) with tau 50 and 80 ns, so each settles to 2% at
# tau ln 50. In low gain they fall from 2.5 to 1.25 mA with 20 ns and rise from
# 1.5 to 2.15 mA with 30 ns. The supply falls linearly through standby and
# averages 45.45 uA from 1.5 to 1.6 us.

proc modes_options {args} {
    set schedule {-state nominal 0 -state standby 1e-6 -state nominal 2e-6 -state lowgain 3e-6 -end 4e-6}
    if {[llength $args] > 0} {
        set schedule $args
    }
    list -settled [case modes_settled.log] -edge 10e-9 {*}$schedule -supply 1.5e-6 1.6e-6
}

set modes_figures {
    settle_standby_to_nominal_stage1_ns settle_standby_to_nominal_stage2_ns
    settle_nominal_to_lowgain_stage1_ns settle_nominal_to_lowgain_stage2_ns
    standby_supply_ua vbe_peak_max vcb_peak_max vce_peak_fed_max vce_peak_q2 vce_peak_q4
}

check "modes: exponentials settle at their known times" {
    set result [figures modes [case modes_exponential.txt] {*}[modes_options]]
    if {[dict keys $result] ne [list {*}$modes_figures]} {
        error "figures printed as [dict keys $result]"
    }
    expect_near $result settle_standby_to_nominal_stage1_ns [expr {50.0 * log(50.0)}] 0.5
    expect_near $result settle_standby_to_nominal_stage2_ns [expr {80.0 * log(50.0)}] 0.5
    expect_near $result settle_nominal_to_lowgain_stage1_ns [expr {20.0 * log(50.0)}] 0.5
    expect_near $result settle_nominal_to_lowgain_stage2_ns [expr {30.0 * log(0.65 / (0.02 * 2.15))}] 0.5
    expect_near $result standby_supply_ua [expr {100.0 * 0.45 / 0.99}] 1e-3
}

# Q2's VCE is the highest of all, so it must stay out of the fed figure. The
# VCB peak lies in standby, so the peaks cover the whole run.
check "modes: device peaks over the whole run" {
    set result [figures modes [case modes_exponential.txt] {*}[modes_options]]
    expect_near $result vbe_peak_max 0.87 1e-6
    expect_near $result vcb_peak_max 1.1 1e-6
    expect_near $result vce_peak_fed_max 1.3 1e-6
    expect_near $result vce_peak_q2 1.9 1e-6
    expect_near $result vce_peak_q4 1.7 1e-6
}

# Stage 1 enters its band at 49 ns, leaves it above at 75 ns and is back in
# for good at 125 ns.
check "modes: an overshoot counts to its last exit" {
    set result [figures modes [case modes_overshoot.txt] {*}[modes_options]]
    expect_near $result settle_standby_to_nominal_stage1_ns 125.0 0.01
    expect_near $result settle_standby_to_nominal_stage2_ns [expr {80.0 * log(50.0)}] 0.5
}

# Failures

check "fail: missing rawfile" {
    expect_failure sparam [output no_such_file.raw]
}

foreach file {sparam_truncated.txt sparam_garbled_number.txt sparam_without_s21.txt sparam_one_point_in_band.txt} {
    check "fail: $file" {
        expect_failure sparam [case $file]
    }
}

foreach file {noise_integrated_plot.txt noise_device_missing.txt noise_off_frequency.txt} {
    check "fail: $file" {
        expect_failure noise [case $file]
    }
}

check "fail: S-parameters read as noise" {
    simulate pad_3db_sparam.cir
    expect_failure noise [output pad_3db_sparam.raw]
}

check "fail: noise read as S-parameters" {
    simulate pad_3db_noise_290k.cir
    expect_failure sparam [output pad_3db_noise_290k.raw]
}

check "fail: tran on the solver grid before linearize" {
    simulate pad_6db_tran.cir
    expect_failure tran [output pad_6db_tran_solver_grid.raw] {*}$tran_options
}

check "fail: silent window past the end of the data" {
    simulate pad_6db_tran.cir
    expect_failure tran [output pad_6db_tran.raw] -f0 24.125e9 -rs 50 -rl 50 \
        -quiet 0.05e-9 0.25e-9 -tone 0.5e-9 2.2e-9 -silent 2.6e-9 4.0e-9
}

check "fail: tone window shorter than 10 periods" {
    simulate pad_6db_tran.cir
    expect_failure tran [output pad_6db_tran.raw] -f0 24.125e9 -rs 50 -rl 50 \
        -quiet 0.05e-9 0.25e-9 -tone 0.5e-9 0.8e-9 -silent 2.6e-9 3.6e-9
}

check "fail: missing tran option" {
    simulate pad_6db_tran.cir
    expect_failure tran [output pad_6db_tran.raw] -f0 24.125e9 -rs 50 {*}$windows
}

check "fail: tran option that is not a number" {
    simulate pad_6db_tran.cir
    expect_failure tran [output pad_6db_tran.raw] -f0 24.125G -rs 50 -rl 50 {*}$windows
}

check "fail: drive with two -level windows" {
    simulate pad_drive.cir
    expect_failure_with "at least three -level windows" \
        drive [output pad_drive.raw] {*}[drive_options {0 1} -rs 50 -rl 50]
}

check "fail: drive window past the end of the data" {
    simulate pad_drive.cir
    expect_failure_with "outside the data" drive [output pad_drive.raw] \
        {*}[drive_options {0 1} -rs 50 -rl 50] -level 2.6e-9 3.4e-9
}

check "fail: drive window shorter than 10 periods" {
    simulate pad_drive.cir
    expect_failure_with "fewer than 10" drive [output pad_drive.raw] \
        {*}[drive_options {0 1} -rs 50 -rl 50] -level 2.5e-9 2.85e-9
}

check "fail: drive without vbe probes" {
    simulate pad_drive.cir
    expect_failure_with "no vbe_* vectors" \
        drive [output pad_drive_no_vbe.raw] {*}[drive_options {0 1 2} -rs 50 -rl 50]
}

check "fail: drive without vce probes" {
    expect_failure_with "no vce_* vectors" \
        drive [case drive_no_vce.txt] {*}[drive_options {0 1 2} -rs 50 -rl 50]
}

check "fail: missing drive option" {
    simulate pad_drive.cir
    expect_failure_with "option -rl is missing" \
        drive [output pad_drive.raw] {*}[drive_options {0 1 2} -rs 50]
}

check "fail: drive option that is not a number" {
    simulate pad_drive.cir
    expect_failure_with "option -rs needs a positive number" \
        drive [output pad_drive.raw] {*}[drive_options {0 1 2} -rs 50ohm -rl 50]
}

check "fail: drive window that is not a number" {
    simulate pad_drive.cir
    expect_failure_with "option -level needs two numbers" drive [output pad_drive.raw] \
        {*}[drive_options {0 1} -rs 50 -rl 50] -level 2.5n 3.1n
}

check "fail: drive on the solver grid before linearize" {
    simulate pad_drive.cir
    expect_failure_with "not uniform" \
        drive [output pad_drive_solver_grid.raw] {*}[drive_options {0 1 2} -rs 50 -rl 50]
}

check "fail: missing drive rawfile" {
    expect_failure_with "rawfile not found" \
        drive [output no_such_file.raw] {*}[drive_options {0 1 2} -rs 50 -rl 50]
}

check "fail: modes trace still outside its band at the end of its state" {
    expect_failure_with "stage2 is outside 2% of 2.15 mA at the end of the lowgain state" \
        modes [case modes_never_settles.txt] {*}[modes_options]
}

check "fail: modes trace that reaches its band in the last quarter of its state" {
    expect_failure_with "too late to count as settled" modes [case modes_settles_late.txt] {*}[modes_options]
}

check "fail: modes run that does not start at its operating point" {
    expect_failure_with "did not start at the nominal operating point" \
        modes [case modes_off_operating_point.txt] {*}[modes_options]
}

check "fail: modes rawfile with a garbled number" {
    expect_failure_with "bad value '2.5m'" modes [case modes_garbled_number.txt] {*}[modes_options]
}

check "fail: missing modes rawfile" {
    expect_failure_with "rawfile not found" modes [output no_such_file.raw] {*}[modes_options]
}

check "fail: missing deck log" {
    expect_failure_with "deck log not found" modes [case modes_exponential.txt] \
        {*}[lreplace [modes_options] 1 1 [output no_such.log]]
}

check "fail: deck log without the low-gain operating point" {
    expect_failure_with "no settled_stage1_lowgain_ma" modes [case modes_exponential.txt] \
        {*}[lreplace [modes_options] 1 1 [case modes_settled_no_lowgain.log]]
}

check "fail: modes schedule that is not the deck's" {
    expect_failure_with "v(drive_ib1) moves" modes [case modes_exponential.txt] \
        {*}[modes_options -state nominal 0 -state standby 1e-6 -state nominal 2e-6 -state lowgain 3.1e-6 -end 4e-6]
}

check "fail: modes schedule that ends before the data" {
    expect_failure_with "the last state ends at 3.9e-6 s" modes [case modes_exponential.txt] \
        {*}[modes_options -state nominal 0 -state standby 1e-6 -state nominal 2e-6 -state lowgain 3e-6 -end 3.9e-6]
}

check "fail: supply window outside standby" {
    expect_failure_with "lies in no standby state" modes [case modes_exponential.txt] \
        {*}[lreplace [modes_options] end-1 end 2.5e-6 2.6e-6]
}

check "op: direct operating point" {
    set result [figures op [case op_direct.log]]
    if {[dict get $result op_converged] != 1} {
        error "op_converged is [dict get $result op_converged]"
    }
}

check "op: operating point after gmin stepping" {
    set result [figures op [case op_gmin.log]]
    if {[dict get $result op_converged] != 1} {
        error "op_converged is [dict get $result op_converged]"
    }
}

check "fail: operating point from the transient fallback" {
    expect_failure_with "fell back to a transient" op [case op_transient.log]
}

check "fail: deck log with no analysis" {
    expect_failure_with "ran no analysis" op [case op_no_analysis.log]
}

check "fail: missing deck log for op" {
    expect_failure_with "deck log not found" op [output no_such_op.log]
}

summary "rawfiles and logs"
