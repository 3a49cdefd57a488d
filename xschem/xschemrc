# project symbols first: xschem's own devices library also holds a delay_line.sym
set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

set netlist_type spice
set top_is_subckt 1
