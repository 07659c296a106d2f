v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VC dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VG dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PD dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VCM dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=VSH dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IBF dir=out}
B 5 117.5 37.5 122.5 42.5 {name=IBB dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IBD dir=out}
B 5 117.5 77.5 122.5 82.5 {name=IBX dir=out}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
T {VDD} 0 -97.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 82.5 0 0 0.2 0.2 {hcenter=true}
T {VC} -95 -47.5 0 0 0.2 0.2 {}
T {VG} -95 -27.5 0 0 0.2 0.2 {}
T {PD} -95 -7.5 0 0 0.2 0.2 {}
T {VCM} 95 -67.5 0 1 0.2 0.2 {}
T {VSH} 95 -47.5 0 1 0.2 0.2 {}
T {IBF} 95 12.5 0 1 0.2 0.2 {}
T {IBB} 95 32.5 0 1 0.2 0.2 {}
T {IBD} 95 52.5 0 1 0.2 0.2 {}
T {IBX} 95 72.5 0 1 0.2 0.2 {}
