v {xschem version=3.4.7 file_version=1.2
M1 closes its attribute block twice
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
}}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=D}
