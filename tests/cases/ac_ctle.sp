* small-signal stand-in for ctle
* Values are global parameters, so a test can redefine them after the include.
* With u = VC/VDD and x = VG/VDD the differential response is
*   H(f) = 10^(G/20) (1 + k j(f/fp)/(1 + j f/fp)) / (1 + j f/fo)
* with the DC gain in dB G = g0 + shift u + shift2 u^2 + (range + range_vc u)(x + c x (1 - x)),
* c = bend + bend_vc u + bend_vc2 u^2, the boost path's weight
* k = k0 + k_vc u + k_vg x + k_vg2 x^2 + k_vc_vg u x, and the output pole fo = fo0 + fo_vg x + fo_vc u.
* G(VDD/2) - G(0) over G(VDD) - G(0) is 0.5 + c/4 at each VC, and the law is monotonic in x
* for c between -1 and 1.

.param ac_g0 = -8           $ DC gain at VC = VG = 0, dB
.param ac_shift = 0         $ change of the whole gain from VC = 0 to VDD, dB
.param ac_shift2 = 0        $ part of that change in u squared, dB
.param ac_range = 6         $ rise of the gain from VG = 0 to VDD at VC = 0, dB
.param ac_range_vc = 0      $ change of that rise from VC = 0 to VDD, dB
.param ac_bend = 0          $ c at VC = 0
.param ac_bend_vc = 0       $ change of c per unit u
.param ac_bend_vc2 = 0      $ change of c per unit u squared
.param ac_k0 = 0            $ boost path weight at VC = VG = 0
.param ac_k_vc = 3          $ change of k from VC = 0 to VDD
.param ac_k_vg = 0          $ change of k from VG = 0 to VDD
.param ac_k_vg2 = 0         $ part of k in x squared
.param ac_k_vc_vg = 0       $ part of k in u x
.param ac_fp = 200e6        $ boost path corner, Hz
.param ac_fo0 = 1.5e9       $ output pole at VC = VG = 0, Hz
.param ac_fo_vg = 0         $ change of the pole from VG = 0 to VDD, Hz
.param ac_fo_vc = 0         $ change of the pole from VC = 0 to VDD, Hz
.param ac_vocm = 1.4        $ output common mode, V

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* CONTROLS, AS FRACTIONS OF VDD
BU U VSS V = v(VC)/v(VDD)
BX X VSS V = v(VG)/v(VDD)
BC C VSS V = {ac_bend} + {ac_bend_vc}*v(U) + {ac_bend_vc2}*v(U)*v(U)
BG G VSS V = {ac_g0} + {ac_shift}*v(U) + {ac_shift2}*v(U)*v(U) + ({ac_range} + {ac_range_vc}*v(U))*(v(X) + v(C)*v(X)*(1 - v(X)))
BK K VSS V = {ac_k0} + {ac_k_vc}*v(U) + {ac_k_vg}*v(X) + {ac_k_vg2}*v(X)*v(X) + {ac_k_vc_vg}*v(U)*v(X)
BF F VSS V = {ac_fo0} + {ac_fo_vg}*v(X) + {ac_fo_vc}*v(U)

* FLAT AND BOOST PATHS: THE BOOST PATH IS A FIRST-ORDER HIGH-PASS AT fp
EVI VI VSS INP INN 1
CHP VI HP {1/(2*3.141592653589793*ac_fp)}
RHP HP VSS 1
BS S VSS V = v(VI) + v(K)*v(HP)

* OUTPUT POLE: A CONDUCTANCE 2 pi fo C0 ON C0, DRIVEN WITH THE SAME CONDUCTANCE
BIN VSS O I = 2*3.141592653589793e-12*v(F)*v(S)
BOUT O VSS I = 2*3.141592653589793e-12*v(F)*v(O)
CO O VSS 1p
RO O VSS 1e12

BOP OUTP VSS V = {ac_vocm} + 0.5*pow(10, v(G)/20)*v(O)
BON OUTN VSS V = {ac_vocm} - 0.5*pow(10, v(G)/20)*v(O)

.ends
