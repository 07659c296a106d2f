* linear stand-in for ctle_core
* Values are global parameters, so a test can redefine them after the include.

.param lin_rl = 500         $ load per side, ohm
.param lin_cout = 60f       $ own output capacitance per side
.param lin_cin = 100f       $ input capacitance per side
.param lin_cb = 40f         $ boost coupling capacitor
.param lin_rb = 20k         $ boost gate bias resistor to VCM
.param lin_kf = 64          $ flat-pair gm per ampere into IBF
.param lin_kb = 192         $ boost-pair gm per ampere into IBB
.param lin_kx = 8           $ cross-coupled gm per device per ampere into IBX
.param lin_kdc = 6          $ load current per side per ampere of all bias inputs
.param lin_kdb = 6          $ the same for IBB alone, so the two settings can draw unequal currents

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM IBF IBB IBD IBX

* BIAS INPUTS
VSF IBF VSS 0
VSB IBB VSS 0
VSD IBD VSS 0
VSX IBX VSS 0

* LOADS
RLP VDD OUTP {lin_rl}
RLN VDD OUTN {lin_rl}
COP OUTP VSS {lin_cout}
CON OUTN VSS {lin_cout}
BDP OUTP VSS I = {lin_kdc}*(i(VSF) + i(VSD) + i(VSX)) + {lin_kdb}*i(VSB)
BDN OUTN VSS I = {lin_kdc}*(i(VSF) + i(VSD) + i(VSX)) + {lin_kdb}*i(VSB)

* INPUTS
CIP INP VSS {lin_cin}
CIN INN VSS {lin_cin}

* FLAT PATH
BFP OUTN VSS I = {lin_kf/2}*i(VSF)*(v(INP) - v(INN))
BFN OUTP VSS I = {lin_kf/2}*i(VSF)*(v(INN) - v(INP))

* BOOST PATH
CBP INP GBP {lin_cb}
CBN INN GBN {lin_cb}
RBP GBP VCM {lin_rb}
RBN GBN VCM {lin_rb}
BBP OUTN VSS I = {lin_kb/2}*i(VSB)*(v(GBP) - v(GBN))
BBN OUTP VSS I = {lin_kb/2}*i(VSB)*(v(GBN) - v(GBP))

* CROSS-COUPLED PAIR
BXP OUTN VSS I = {lin_kx/2}*i(VSX)*(v(OUTP) - v(OUTN))
BXN OUTP VSS I = {lin_kx/2}*i(VSX)*(v(OUTN) - v(OUTP))

.ends
