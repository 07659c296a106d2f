# KIT SETUP
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
