# xschem setup for the LNA cells

# Pin the process here: the kit rc picks its DRC and menu scripts from
# env(PDK), which other flows on the same machine may set to another kit.
set ::env(PDK) ihp-sg13g2

# Stop with a non-zero code if the kit rc cannot be loaded. xschem would
# carry on after an rc error, exit 0 and write a netlist without devices.
if {![info exists ::env(PDK_ROOT)] ||
    ![file isfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: PDK_ROOT does not hold ihp-sg13g2"
  exit 1
}
if {[catch {source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc} message]} {
  puts stderr "xschemrc: kit rc failed: $message"
  exit 1
}

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist options
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
