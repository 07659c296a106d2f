* layout/wiring.py: net SFN does not exist
.subckt core VSS INP INN OUTP OUTN GBP GBN
C1 OUTP VSS 7f
C2 OUTN VSS 5f
C3 INP VSS 4f
C4 INN VSS 4f
C5 GBP VSS 3f
C6 GBN VSS 3f
C7 SFP VSS 2f
.ends core
