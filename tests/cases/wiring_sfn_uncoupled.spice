* layout/wiring.py: net SFN exists but carries no capacitance
.subckt core VSS INP INN OUTP OUTN GBP GBN
XM1 OUTN INP SFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.6
XM2 OUTP INN SFN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.6
C1 OUTP VSS 7f
C2 OUTN VSS 5f
C3 INP VSS 4f
C4 INN VSS 4f
C5 GBP VSS 3f
C6 GBN VSS 3f
C7 SFP VSS 2f
.ends core
