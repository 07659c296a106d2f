v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: the equalizer core and its bias} -120 -300 0 0 0.4 0.4 {}
T {XCORE and XBIAS carry the X of a subcircuit call themselves, as their symbols' format is "@name @pinlist @symname"} -120 -260 0 0 0.2 0.2 {}
N 0 -120 0 -160 {lab=VDD}
N 0 -160 200 -160 {lab=VDD}
N 200 -160 400 -160 {lab=VDD}
N 400 -160 400 -120 {lab=VDD}
N 0 120 0 160 {lab=VSS}
N 0 160 200 160 {lab=VSS}
N 200 160 400 160 {lab=VSS}
N 400 160 400 120 {lab=VSS}
N 120 -60 180 -60 {lab=VCM}
N 180 -60 180 -20 {lab=VCM}
N 180 -20 230 -20 {lab=VCM}
N 230 -20 280 -20 {lab=VCM}
N 120 -40 160 -40 {lab=VSH}
N 160 -40 160 0 {lab=VSH}
N 160 0 220 0 {lab=VSH}
N 220 0 280 0 {lab=VSH}
N 120 20 200 20 {lab=IBF}
N 200 20 280 20 {lab=IBF}
N 120 40 200 40 {lab=IBB}
N 200 40 280 40 {lab=IBB}
N 120 60 200 60 {lab=IBD}
N 200 60 280 60 {lab=IBD}
N 120 80 200 80 {lab=IBX}
N 200 80 280 80 {lab=IBX}
C {ctle_core.sym} 400 0 0 0 {name=XCORE}
C {ctle_bias.sym} 0 0 0 0 {name=XBIAS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 -90 0 0 {name=p4 lab=INN}
C {opin.sym} 640 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} 640 -90 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -240 -60 0 0 {name=p7 lab=VC}
C {ipin.sym} -240 -30 0 0 {name=p8 lab=VG}
C {ipin.sym} -240 0 0 0 {name=p9 lab=PD}
C {lab_pin.sym} 200 -160 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 200 160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -120 -40 0 0 {name=l3 lab=VC}
C {lab_pin.sym} -120 -20 0 0 {name=l4 lab=VG}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 280 -60 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 280 -40 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 520 -20 0 1 {name=l8 lab=OUTP}
C {lab_pin.sym} 520 20 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 230 -20 0 1 {name=l10 lab=VCM}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=VSH}
C {lab_pin.sym} 200 20 0 1 {name=l12 lab=IBF}
C {lab_pin.sym} 200 40 0 1 {name=l13 lab=IBB}
C {lab_pin.sym} 200 60 0 1 {name=l14 lab=IBD}
C {lab_pin.sym} 200 80 0 1 {name=l15 lab=IBX}
