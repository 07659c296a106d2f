* layout/wiring.py: a voltage source on line 5 is no part of an extracted netlist
.subckt core VSS OUTP OUTN
C1 OUTP VSS 7f
C2 OUTN VSS 5f
V1 OUTP OUTN 0
.ends core
