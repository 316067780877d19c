# project symbols first, then the stock device library
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/sym
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
