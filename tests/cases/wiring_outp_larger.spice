* layout/wiring.py: OUTP 7 + 2 x 1 = 9 fF is the larger side, OUTN 5 + 2 = 7 fF
.subckt core VSS OUTP OUTN
C1 OUTP VSS 7f
C2 OUTN VSS 5f
C3 OUTP OUTN 1f
.ends core
