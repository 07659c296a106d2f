* behavioural stand-in for ctle, with the ports of the top cell
* Values are global parameters, so a test can redefine them after the include.
*
* Each quantity q set by the controls is q*shape, with x = VC/VDD and y = VG/VDD:
*   shape = 1 + q_c*x + q_g*y + q_hc*4x(1 - x) + q_hg*4y(1 - y)
* so the hump terms are zero at both ends of a control and largest at VDD/2.
* The cell is on when PD is under VDD/2, and switches at once at that level. A stuck cell,
* top_tran_awake = 0, is awake only at time 0, that is in an .op, as a failed start-up can be.

.param top_idd = 3m          $ supply current, PD low
.param top_idd_c = 0
.param top_idd_g = 0
.param top_idd_hc = 0
.param top_idd_hg = 0
.param top_ipd = 100n        $ supply current, PD high
.param top_ipd_c = 0
.param top_ipd_g = 0
.param top_ipd_hc = 0
.param top_ipd_hg = 0
.param top_vocm = 1.3        $ output common mode, PD low
.param top_vocm_c = 0
.param top_vocm_g = 0
.param top_vocm_hc = 0
.param top_vocm_hg = 0
.param top_tau = 20n         $ time constant of the output common mode after PD falls
.param top_tau_c = 0
.param top_tau_g = 0
.param top_tau_hc = 0
.param top_tau_hg = 0
.param top_taua = 30n        $ time constant of the differential gain after PD falls
.param top_taua_c = 0
.param top_taua_g = 0
.param top_taua_hc = 0
.param top_taua_hg = 0
.param top_gain = 2          $ differential gain once awake
.param top_vpd_drop = 0      $ output common mode under VDD with PD high
.param top_cm_drift = 0      $ output common-mode drift after PD falls, V per us
.param top_amp_drift = 0     $ differential gain drift after PD falls, per us
.param top_ring = 0          $ output common-mode ringing amplitude after PD falls, V
.param top_fring = 10meg     $ its frequency
.param top_tran_awake = 1    $ 0 leaves the cell asleep in a transient after PD falls, while an .op with PD low is awake

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* CONTROLS
* The guards keep the first Newton step, at all nodes zero, from dividing by zero.
BX X VSS V = v(VC, VSS)/max(v(VDD, VSS), 1m)
BY Y VSS V = v(VG, VSS)/max(v(VDD, VSS), 1m)
BON ON VSS V = v(PD, VSS) < 0.5*v(VDD, VSS) ? (time > 0 ? {top_tran_awake} : 1) : 0

* SHAPES
BSIDD SIDD VSS V = 1 + {top_idd_c}*v(X) + {top_idd_g}*v(Y) + {top_idd_hc}*4*v(X)*(1 - v(X)) + {top_idd_hg}*4*v(Y)*(1 - v(Y))
BSIPD SIPD VSS V = 1 + {top_ipd_c}*v(X) + {top_ipd_g}*v(Y) + {top_ipd_hc}*4*v(X)*(1 - v(X)) + {top_ipd_hg}*4*v(Y)*(1 - v(Y))
BSCM SCM VSS V = 1 + {top_vocm_c}*v(X) + {top_vocm_g}*v(Y) + {top_vocm_hc}*4*v(X)*(1 - v(X)) + {top_vocm_hg}*4*v(Y)*(1 - v(Y))
BSTAU STAU VSS V = 1 + {top_tau_c}*v(X) + {top_tau_g}*v(Y) + {top_tau_hc}*4*v(X)*(1 - v(X)) + {top_tau_hg}*4*v(Y)*(1 - v(Y))
BSTAUA STAUA VSS V = 1 + {top_taua_c}*v(X) + {top_taua_g}*v(Y) + {top_taua_hc}*4*v(X)*(1 - v(X)) + {top_taua_hg}*4*v(Y)*(1 - v(Y))

* SUPPLY CURRENT
BSUP VDD VSS I = v(ON)*{top_idd}*v(SIDD) + (1 - v(ON))*{top_ipd}*v(SIPD)

* OUTPUT COMMON MODE
* CM follows its target with the time constant tau: dv/dt = (target - v)/tau.
BCMT CMT VSS V = v(ON)*{top_vocm}*v(SCM) + (1 - v(ON))*(v(VDD, VSS) - {top_vpd_drop})
CCM CM VSS 1p
BCM VSS CM I = 1p*(v(CMT) - v(CM))/max({top_tau}*v(STAU), 1p)

* DIFFERENTIAL GAIN ENVELOPE, 0 WITH PD HIGH AND 1 AWAKE
CEN EN VSS 1p
BEN VSS EN I = 1p*(v(ON) - v(EN))/max({top_taua}*v(STAUA), 1p)

* TIME AWAKE IN US, FOR THE DRIFTS
CRAMP RAMP VSS 1p
RRAMP RAMP VSS 1T
BRAMP VSS RAMP I = 1p*1e6*v(ON)

* OUTPUTS
BOP OUTP VSS V = v(CM) + {top_cm_drift}*v(RAMP) + {top_ring}*v(ON)*sin(6.283185307179586*{top_fring}*time)
+ + 0.5*{top_gain}*(v(EN) + {top_amp_drift}*v(RAMP))*v(INP, INN)
BOM OUTN VSS V = v(CM) + {top_cm_drift}*v(RAMP) + {top_ring}*v(ON)*sin(6.283185307179586*{top_fring}*time)
+ - 0.5*{top_gain}*(v(EN) + {top_amp_drift}*v(RAMP))*v(INP, INN)

.ends
