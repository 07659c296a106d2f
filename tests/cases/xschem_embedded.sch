v {xschem version=3.4.7 file_version=1.2
An embedded symbol between two instances, whose own records are not instances of the schematic
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=0.15
nf=2
model=nfet_01v8
spiceprefix=X
}
C {stage.sym} 200 0 0 0 {name=x1 embed=true}
[
v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -2.5 -22.5 2.5 -17.5 {name=A dir=in}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=9
L=9
nf=9}
]
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
W=4
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
