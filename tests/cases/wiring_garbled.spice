* layout/wiring.py: the value on line 5 cannot be read
.subckt core VSS OUTP OUTN
C1 OUTP VSS 7f
C2 OUTN VSS 5f
C3 OUTP OUTN ten
.ends core
