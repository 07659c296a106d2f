* tanh stand-in for ctle, for the large-signal bench over VG
* Values are global parameters, so a test can redefine them after the include.
* The differential output is a(VG) (Vs tanh(vid/Vs) - fold vid^3), so the small-signal gain is
* a(VG) and the compression at a peak P is 20 log10((P/Vs)/tanh(P/Vs)) whatever a(VG), with
*   Vs = vs (1 + curve (VG - vg_least)^2) (1 + vc_tilt VC).

.param tanh_a0 = 0.4        $ small-signal gain at VG = 0
.param tanh_a_vg = 1        $ rise of the gain per volt of VG, relative to tanh_a0
.param tanh_vs = 0.3        $ least limit voltage Vs
.param tanh_vg_least = 0.9  $ VG at which Vs is least
.param tanh_curve = 0       $ rise of Vs per square volt of VG away from tanh_vg_least, relative
.param tanh_vc_tilt = 0     $ rise of Vs per volt of VC, relative
.param tanh_fold = 0        $ cubic term that folds the output back, per volt cubed
.param tanh_vocm = 1.4      $ output common mode, V

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* GAIN AND LIMIT VOLTAGE
BA A VSS V = {tanh_a0}*(1 + {tanh_a_vg}*v(VG))
BVS VS VSS V = {tanh_vs}*(1 + {tanh_curve}*(v(VG) - {tanh_vg_least})*(v(VG) - {tanh_vg_least}))*(1 + {tanh_vc_tilt}*v(VC))

* OUTPUTS
BD D VSS V = v(A)*(v(VS)*tanh((v(INP) - v(INN))/v(VS)) - {tanh_fold}*(v(INP) - v(INN))*(v(INP) - v(INN))*(v(INP) - v(INN)))
BOP OUTP VSS V = {tanh_vocm} + 0.5*v(D)
BON OUTN VSS V = {tanh_vocm} - 0.5*v(D)

.ends
