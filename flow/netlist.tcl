# ----------------------------------------------------------------------------
# netlist.tcl   routed controller netlist for the gate-level run
# ----------------------------------------------------------------------------
# The flow's own 6_final.v leaves out every physical-only cell, antenna
# diodes included, so a diode's input would take no activity from the
# gate-level dump. This netlist keeps the diodes and leaves out fill alone.

read_db $::env(RUMFLO_DATABASE)

set fill {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master isFiller]} {
            lappend fill [$master getName]
        }
    }
}

write_verilog -remove_cells $fill $::env(RUMFLO_NETLIST)
