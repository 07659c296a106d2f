* tanh stand-in for ctle_core
* Values are global parameters, so a test can redefine them after the include.

.param tanh_rl = 500        $ load per side, ohm
.param tanh_kf = 64         $ flat-pair gm per ampere into IBF
.param tanh_vs = 0.3        $ least limit voltage Vs of the flat pair
.param tanh_vsh_least = 0.9 $ VSH at which Vs is least
.param tanh_curve = 0       $ rise of Vs per square volt of VSH away from tanh_vsh_least, relative
.param tanh_kdc = 6         $ load current per side per ampere of all bias inputs
.param tanh_vtail = 0.5     $ flat source nodes at zero input and VSH = 0
.param tanh_follow = 0.5    $ movement of a flat source node per volt of its own gate
.param tanh_skew = 0        $ SFN above SFP
.param tanh_tilt = 0        $ rise of both source nodes per volt of VSH

.subckt ctle_core VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX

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
BVS VS VSS V = {tanh_vs}*(1 + {tanh_curve}*(v(VSH) - {tanh_vsh_least})*(v(VSH) - {tanh_vsh_least}))

* FLAT PATH
BFP OUTN VSS I = {tanh_kf/2}*i(VSF)*v(VS)*tanh((v(INP) - v(INN))/v(VS))
BFN OUTP VSS I = {tanh_kf/2}*i(VSF)*v(VS)*tanh((v(INN) - v(INP))/v(VS))

* FLAT SOURCE NODES
BSP SFP VSS V = {tanh_vtail} + {tanh_tilt}*v(VSH) + {tanh_follow}*(v(INP) - v(INN))/2
BSN SFN VSS V = {tanh_vtail} + {tanh_skew} + {tanh_tilt}*v(VSH) - {tanh_follow}*(v(INP) - v(INN))/2

.ends
