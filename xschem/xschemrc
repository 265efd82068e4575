# xschemrc: kit set-up plus the Licta cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# leaves netlist as .subckt so signoff can drop them in
set top_is_subckt 1
set netlist_dir [pwd]
