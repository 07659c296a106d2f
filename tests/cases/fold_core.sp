* stand-in for ctle_core whose output folds back and changes sign at 100 mV differential input

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX

* BIAS INPUTS
VSF IBF VSS 0
VSB IBB VSS 0
VSD IBD VSS 0
VSX IBX VSS 0

* LOADS
RLP VDD OUTP 500
RLN VDD OUTN 500
IDP OUTP VSS 500u
IDN OUTN VSS 500u

* FLAT PATH, 0 dB SMALL-SIGNAL
BFP OUTN VSS I = 1m*(v(INP) - v(INN))*(1 - 100*(v(INP) - v(INN))*(v(INP) - v(INN)))
BFN OUTP VSS I = 1m*(v(INN) - v(INP))*(1 - 100*(v(INP) - v(INN))*(v(INP) - v(INN)))

* FLAT SOURCE NODES
VSP SFP VSS 0.5
VSN SFN VSS 0.5

.ends
