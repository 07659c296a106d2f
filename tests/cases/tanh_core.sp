* tanh stand-in for ctle_core
* Values are global parameters, so a test can redefine them after the include.

.param tanh_rl = 500        $ load per side, ohm
.param tanh_kf = 64         $ flat-pair gm per ampere into IBF
.param tanh_vs = 0.3        $ limit voltage Vs of the flat pair at tanh_iref
.param tanh_iref = 37.5u    $ current into IBF at which Vs is tanh_vs
.param tanh_power = 0.5     $ Vs goes as (IBF/tanh_iref) to this power
.param tanh_kdc = 6         $ load current per side per ampere of all bias inputs

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM IBF IBB IBD IBX

* BIAS INPUTS
VSF IBF VSS 0
VSB IBB VSS 0
VSD IBD VSS 0
VSX IBX VSS 0

* LOADS
RLP VDD OUTP {tanh_rl}
RLN VDD OUTN {tanh_rl}
BDP OUTP VSS I = {tanh_kdc}*(i(VSF) + i(VSB) + i(VSD) + i(VSX))
BDN OUTN VSS I = {tanh_kdc}*(i(VSF) + i(VSB) + i(VSD) + i(VSX))

* LIMIT VOLTAGE
* The tail current is floored at 1 pA because Newton starts it at zero, where Vs is zero or infinite.
BVS VS VSS V = {tanh_vs}*pow(max(i(VSF), 1e-12)/{tanh_iref}, {tanh_power})

* FLAT PATH
BFP OUTN VSS I = {tanh_kf/2}*i(VSF)*v(VS)*tanh((v(INP) - v(INN))/v(VS))
BFN OUTP VSS I = {tanh_kf/2}*i(VSF)*v(VS)*tanh((v(INN) - v(INP))/v(VS))

.ends
