* layout/wiring.py: line 4 lacks its value
.subckt core VSS OUTP OUTN
C1 OUTP VSS 7f
C2 OUTN VSS
C3 OUTP OUTN 1f
.ends core
