# Runs the benches at typical in plain ngspice and prints their figures.

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2

# post-processing of each bench, as signoff/lna.toml runs it
set post {
    sparam  {sparam sparam.raw}
    noise   {noise noise.raw}
    tran    {tran tran.raw -f0 24.125e9 -rs 50 -rl 50 -quiet 110e-9 120e-9 -tone 122e-9 128e-9 -silent 131e-9 136e-9}
    core_dc {}
}

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

set table {}
foreach bench $argv {
    if {![dict exists $post $bench]} {
        puts stderr "unknown bench $bench"
        exit 1
    }
    set folder [file join $root build sim $bench]
    file mkdir $folder
    file copy -force $kit [file join $folder .spiceinit]
    cd $folder

    # ngspice exits 0 after many errors, so its log is read as well
    if {[catch {exec ngspice -b [file join $root benches $bench.spice] > run.log 2>@1} message]} {
        puts stderr "$bench: ngspice failed, see $folder/run.log"
        exit 1
    }
    set log [read [set channel [open run.log]]][close $channel]
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        puts stderr "$bench: $line"
        exit 1
    }
    set values [figures $log]

    set arguments [dict get $post $bench]
    if {$arguments ne ""} {
        cd $root
        set arguments [lreplace $arguments 1 1 [file join $folder [lindex $arguments 1]]]
        if {[catch {exec tclsh [file join $root benches measure.tcl] {*}$arguments} output]} {
            puts stderr "$bench: measure.tcl failed: $output"
            exit 1
        }
        lappend values {*}[figures $output]
    }
    foreach {name value} $values {
        lappend table [list $bench.$name $value]
    }
}

# results table
puts [format "%-34s %s" figure "typical (schematic)"]
foreach row $table {
    puts [format "%-34s %.4g" {*}$row]
}
