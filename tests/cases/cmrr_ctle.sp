* linear stand-in for ctle with a known imbalance
* Values are global parameters, so a test can redefine them after the include.
* A pair of VCCS of transconductance gm on a common tail of conductance gt, each drain loaded
* by RL to VDD. The INP side drives OUTN. The OUTP load is RL (1 + delta), with u = VC/VDD and
* x = VG/VDD in
*   delta = delta0 + delta_vc u + delta_vg x + delta_hump 4 u (1 - u),  gm = gm0 (1 + gm_vg x).
* Then Add = gm RL (1 + delta/2), Acd = -delta RL ic and Acc = -RL (1 + delta/2) ic with
* ic = gm gt/(2 gm + gt), so CMRR = (1 + delta/2)(1 + 2 gm/gt)/|delta|.

.param cmrr_gm0 = 10m        $ transconductance at VG = 0, S
.param cmrr_gm_vg = 0        $ change of gm from VG = 0 to VDD, as a fraction of gm0
.param cmrr_gt = 1m          $ tail conductance, S
.param cmrr_rl = 1k          $ load, ohm
.param cmrr_delta0 = 0.01    $ OUTP load over RL less 1, at VC = VG = 0
.param cmrr_delta_vc = 0     $ change of delta from VC = 0 to VDD
.param cmrr_delta_vg = 0     $ change of delta from VG = 0 to VDD
.param cmrr_delta_hump = 0   $ delta added at VC = VDD/2 and at neither end

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* CONTROLS, AS FRACTIONS OF VDD
BU U VSS V = v(VC)/v(VDD)
BX X VSS V = v(VG)/v(VDD)
BD D VSS V = {cmrr_delta0} + {cmrr_delta_vc}*v(U) + {cmrr_delta_vg}*v(X) + {cmrr_delta_hump}*4*v(U)*(1 - v(U))
BG G VSS V = {cmrr_gm0}*(1 + {cmrr_gm_vg}*v(X))

* PAIR AND TAIL
BP OUTN S I = v(G)*(v(INP) - v(S))
BN OUTP S I = v(G)*(v(INN) - v(S))
GT S VSS S VSS {cmrr_gt}

* LOADS
RLN VDD OUTN {cmrr_rl}
BLP VDD OUTP I = (v(VDD) - v(OUTP))/({cmrr_rl}*(1 + v(D)))

.ends
