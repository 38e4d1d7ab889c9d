# ladder_array: R-2R ladder, termination and divider on one grid
source [file join [file dirname [info script]] core.tcl]

# single tiles by impact on DNL and INL, as scripts/allocate.py reports it
set schematic [file normalize cells/generated/ladder_array.sch]
run_cell ladder_array.tcl {
    start_cell ladder_array
    draw ladder_array $schematic 5 2 1.0 0.6 {series4 series3 series0 series1 series2 divbottom} {} {}
}
