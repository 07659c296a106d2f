* layout/wiring.py: hand-computed case
* OUTP: 10 + 2.5 to others, 1.5 + 0.5 between -> 12.5 + 2 x 2 = 16.5 fF (the larger)
* OUTN: 11 + 0.2 to others -> 11.2 + 4 = 15.2 fF
* INP: 4 to others (the 50 fF to GBP lies across XCBP), 1 between -> 6 fF
* INN: 4.5 to others -> 6.5 fF (the larger)
* GBP: 3 to others, 0.25 between -> 3.5 fF (the larger); GBN: 2 -> 2.5 fF
* SFP: 5 + 0.2 to others, 1 between -> 7.2 fF; SFN: 6 -> 8 fF (the larger)
.subckt core VDD VSS INP INN OUTP OUTN GBP GBN
XCBP GBP INP sky130_fd_pr__cap_mim_m3_1 l=24 w=24
XCBN GBN INN sky130_fd_pr__cap_mim_m3_1 l=24 w=24
XM1 OUTN INP SFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.6
XM2 OUTP INN SFN VSS sky130_fd_pr__nfet_01v8 l=0.15
+ w=3.6
C1 OUTP VSS 10f
C2 VDD OUTP 2.5e-15
C3 OUTN VSS 11fF
C4 OUTP OUTN 1.5f
C5 OUTN OUTP 500a
C6 INP VSS 0.004p
C7 INN VSS 4.5f
C8 INP INN 1f
C9 GBP INP 50f
C10 GBP GBN 0.25f
C11 GBP VSS 3f
C12 VSS GBN 2f
C13 SFP SFN 1f
C14 SFP VSS 5f
C15 SFN VSS 6f
C16 OUTN SFP 0.2f
.ends core
