v {xschem version=3.4.7 file_version=1.2
Quoted values and a text that name W, an expression W and a repeated W, beside plain values to replace
}
G {}
K {}
V {}
S {}
E {}
T {W=99 in a text \{braced\} is not an attribute} 0 -200 0 0 0.4 0.4 {}
N 0 -60 0 -30 {lab=D}
N 0 30 0 60 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1
note="W=99 nf=99"
W=2
L=0.15 nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M2
W="'2 * 1.2'"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M3
W=1.2
L=0.15
nf=1
W=2.4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R1
L=2.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {res.sym} 800 0 0 0 {name=R2
value=10k
footprint=1206
device=resistor
m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=D}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=VSS}
