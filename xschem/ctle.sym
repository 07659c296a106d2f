v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VC dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VG dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=in}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
T {VDD} 0 -77.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62.5 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -47.5 0 0 0.2 0.2 {}
T {INN} -95 -27.5 0 0 0.2 0.2 {}
T {VC} -95 12.5 0 0 0.2 0.2 {}
T {VG} -95 32.5 0 0 0.2 0.2 {}
T {PD} -95 52.5 0 0 0.2 0.2 {}
T {OUTP} 95 -27.5 0 1 0.2 0.2 {}
T {OUTN} 95 12.5 0 1 0.2 0.2 {}
