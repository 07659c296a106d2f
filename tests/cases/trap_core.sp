* stand-in for ctle_core whose gain dips under -3 dB near 1 GHz and recovers before 100 GHz

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX

* BIAS INPUTS
VSF IBF VSS 0
VSB IBB VSS 0
VSD IBD VSS 0
VSX IBX VSS 0

* LOADS
RLP VDD OUTP 5
RLN VDD OUTN 5
IDP OUTP VSS 8m
IDN OUTN VSS 8m

* FLAT PATH, 0 dB
GFP OUTN VSS INP INN 200m
GFN OUTP VSS INN INP 200m

* SHUNT, ABOUT 7 DB OF GAIN RANGE
BSH OUTP OUTN I = 100m*max(0, 1.2 - v(VSH))*(v(OUTP) - v(OUTN))

* SERIES TRAPS, RESONANT AT 1 GHZ
LTP OUTP TP 10n
CTP TP TPR 2.533p
RTP TPR VSS 0.5
LTN OUTN TN 10n
CTN TN TNR 2.533p
RTN TNR VSS 0.5

* FLAT SOURCE NODES
VSP SFP VSS 0.5
VSN SFN VSS 0.5

.ends
