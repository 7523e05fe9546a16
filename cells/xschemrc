# xschem start-up for the leaf cells of the core clock PLL: netlists each schematic as a subcircuit
# with the project's own FinFET symbols (nfet.sym, pfet.sym) and xschem's stock devices (labels, pins,
# capacitors, resistors). Sourced by the Makefile through --rcfile; nothing here depends on HOME.
set cells_dir [file normalize [file dirname [info script]]]
set XSCHEM_LIBRARY_PATH "$cells_dir:${XSCHEM_SHAREDIR}/xschem_library/devices"
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
