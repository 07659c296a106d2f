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
.param lin_von = 1.2        $ VSH under which the shunt conducts
.param lin_ksh = 1.5m       $ shunt conductance per volt of VSH under lin_von
.param lin_ksb = 0          $ relative change of the shunt conductance per ampere into IBB
.param lin_csh = 0          $ shunt capacitance per volt of VSH under lin_von
.param lin_kob = 0          $ conductance across the outputs per ampere into IBB
.param lin_chump = 0        $ capacitance across the outputs at the top of the hump
.param lin_ghump = 0        $ conductance across the outputs per ampere into IBB at the top of the hump
.param lin_isv = 0          $ supply current at VSH = VDD, in proportion to VSH
.param lin_ihump = 0        $ supply current at the top of the hump

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX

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

* SHUNT AND HUMP
* The hump is 4x(1 - x) with x = VSH/VDD, zero at both ends and one at VDD/2.
BDRIVE DRIVE VSS V = max(0, {lin_von} - v(VSH))
BHUMP HUMP VSS V = 4*v(VSH)/v(VDD)*(1 - v(VSH)/v(VDD))
BSH OUTP OUTN I = ({lin_ksh}*v(DRIVE)*(1 + {lin_ksb}*i(VSB)) + ({lin_kob} + {lin_ghump}*v(HUMP))*i(VSB))*(v(OUTP) - v(OUTN))

* The capacitance across the outputs is a copy of the current in a 1 pF reference that
* sees the output difference, scaled by the wanted capacitance over 1 pF.
ECR CR VSS OUTP OUTN 1
VCR CR CRC 0
CCR CRC VSS 1p
BCS OUTP OUTN I = ({lin_csh}*v(DRIVE) + {lin_chump}*v(HUMP))/1p*i(VCR)

* SUPPLY CURRENT SET BY VSH
BSUP VDD VSS I = {lin_isv}*v(VSH)/v(VDD) + {lin_ihump}*v(HUMP)

* FLAT SOURCE NODES
VSP SFP VSS 0.5
VSN SFN VSS 0.5

.ends
