set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library:[file dirname [file normalize [info script]]]
set top_is_subckt 1
set netlist_type spice
