* layout/wiring.py: a schematic netlist without C elements
.subckt core VSS OUTP OUTN
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=2.96
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=2.96
.ends core
