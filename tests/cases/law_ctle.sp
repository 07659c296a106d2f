* gain-law stand-in for ctle
* Values are global parameters, so a test can redefine them after the include.
* With u = VC/VDD and x = VG/VDD the DC gain in dB is
*   G = g0 + shift u + (range + range_vc u) (x + c x (1 - x)),  c = bend + bend_vc u + bend_vc2 u^2,
* so G(VDD/2) - G(0) over G(VDD) - G(0) is 0.5 + c/4 at each VC. The law is monotonic in x
* for c between -1 and 1.

.param law_g0 = -8          $ DC gain at VC = VG = 0, dB
.param law_shift = 0        $ change of the whole gain from VC = 0 to VDD, dB
.param law_range = 6        $ rise of the gain from VG = 0 to VDD at VC = 0, dB
.param law_range_vc = 0     $ change of that rise from VC = 0 to VDD, dB
.param law_bend = 0.2       $ c at VC = 0
.param law_bend_vc = 0      $ change of c per unit u
.param law_bend_vc2 = 0     $ change of c per unit u squared
.param law_vocm = 1.4       $ output common mode, V

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* CONTROLS, AS FRACTIONS OF VDD
BU U VSS V = v(VC)/v(VDD)
BX X VSS V = v(VG)/v(VDD)
BC C VSS V = {law_bend} + {law_bend_vc}*v(U) + {law_bend_vc2}*v(U)*v(U)

* GAIN IN DB, AND OUTPUTS
BG G VSS V = {law_g0} + {law_shift}*v(U) + ({law_range} + {law_range_vc}*v(U))*(v(X) + v(C)*v(X)*(1 - v(X)))
BOP OUTP VSS V = {law_vocm} + 0.5*pow(10, v(G)/20)*(v(INP) - v(INN))
BON OUTN VSS V = {law_vocm} - 0.5*pow(10, v(G)/20)*(v(INP) - v(INN))

.ends
