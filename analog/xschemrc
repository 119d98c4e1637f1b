# xschem settings for klockring's leaf cells: the project's own device symbols first,
# then xschem's stock pins and labels.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
# Each leaf netlists as one .subckt whose ports follow the order of its pin symbols.
set top_is_subckt 1
set spiceprefix 1
set netlist_type spice
