# gain_network: both arms as mirror images about the centre column
source [file join [file dirname [info script]] core.tcl]

set schematic [file normalize cells/generated/gain_network.sch]
run_cell gain_network.tcl {
    start_cell gain_network
    draw gain_network $schematic 2 2 2.0 0.6 {} {1a 1b 2a 2b} {n {1a 2a} p {1b 2b}}
}
