* stand-in for ctle_core whose gain dips under -3 dB near 1 GHz and recovers before 20 GHz

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM IBF IBB IBD IBX

* BIAS INPUTS
VSF IBF VSS 0
VSB IBB VSS 0
VSD IBD VSS 0
VSX IBX VSS 0

* LOADS
RLP VDD OUTP 50
RLN VDD OUTN 50
IDP OUTP VSS 8m
IDN OUTN VSS 8m

* FLAT PATH, 0 dB
GFP OUTN VSS INP INN 10m
GFN OUTP VSS INN INP 10m

* SERIES TRAPS, RESONANT AT 1 GHZ
LTP OUTP TP 10n
CTP TP TPR 2.533p
RTP TPR VSS 5
LTN OUTN TN 10n
CTN TN TNR 2.533p
RTN TNR VSS 5

.ends
