# project symbols, then the kit setup
set project_symbols [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$project_symbols
