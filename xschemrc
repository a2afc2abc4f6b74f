# ==============================================================================
# xschemrc    symbol paths for the lane's leaf cells
# ==============================================================================
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
