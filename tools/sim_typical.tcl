# Runs the benches at typical in plain ngspice and prints their figures.

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2

# post-processing of each bench, read from the sign-off configuration so that
# both run the very same command
set channel [open [file join $root signoff lna.toml]]
set config [read $channel]
close $channel
set post {}
foreach block [regexp -all -inline -indices {\[\[bench\]\]} $config] {
    set text [string range $config [lindex $block 1] end]
    regexp {^(.*?)(\n\[|$)} $text -> text
    if {[regexp -line {^name = "([^"]+)"} $text -> name]} {
        set command ""
        regexp -line {^post = "(.*)"$} $text -> command
        dict set post $name [string map {\\\" \"} $command]
    }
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

    # The post commands read the run's core netlist as cells.spice, as in a
    # signoff run folder.
    file copy -force [file join $root build extracted lna_core.spice] [file join $folder cells.spice]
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

    set command [dict get $post $bench]
    if {$command ne ""} {
        cd $root
        set ::env(SIGNOFF_DIR) $folder
        if {[catch {exec bash -e -o pipefail -c $command} output]} {
            puts stderr "$bench: post-processing failed: $output"
            exit 1
        }
        lappend values {*}[figures $output]
    }
    foreach {name value} $values {
        lappend table [list $bench.$name $value]
    }
}

# results table
puts [format "%-34s %s" figure "typical (extracted core)"]
foreach row $table {
    puts [format "%-34s %.4g" {*}$row]
}
