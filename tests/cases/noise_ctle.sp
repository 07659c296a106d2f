* linear noise stand-in for ctle
* Values are global parameters, so a test can redefine them after the include.
* The differential output is g/(1 + j f/fg) times the input plus h times the voltage of RN,
* a resistor shunted by CN. The input-referred density is therefore
*   4kT R h^2 (1 + (f/fg)^2) / (g^2 (1 + (f/fc)^2)),  fc = 1/(2 pi R CN),
* which integrates in closed form. The signal pole is a capacitor on a conductance made by a
* VCCS on its own node, so that it adds no noise of its own.

.param stand_g = 2          $ gain at low frequency, V/V
.param stand_fg = 1e9       $ pole of the signal path, Hz
.param stand_r = 10k        $ noise resistor, ohm
.param stand_fc = 200e6     $ corner of the noise resistor with CN, Hz
.param stand_h = 1          $ gain from the noise resistor to the output, V/V
.param stand_vocm = 1.4     $ output common mode, V

.subckt ctle VDD VSS INP INN OUTP OUTN VC VG PD

* SIGNAL PATH, ONE POLE
GS VSS SIG INP INN {stand_g*1m}
GL SIG VSS SIG VSS 1m
CS SIG VSS {1m/(2*3.141592653589793*stand_fg)}

* NOISE SOURCE
RN NR VSS {stand_r}
CN NR VSS {1/(2*3.141592653589793*stand_r*stand_fc)}

* OUTPUTS: OUTN AT THE COMMON MODE, OUTP ABOVE IT BY THE SIGNAL AND THE NOISE
ECM CM VSS VDD VSS {stand_vocm/1.8}
VON OUTN CM 0
EOS MID CM SIG VSS 1
EON OUTP MID NR VSS {stand_h}

.ends
