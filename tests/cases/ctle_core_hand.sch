v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads} 640 -360 0 0 0.4 0.4 {}
T {flat pair, split tails and Rdeg} -160 260 0 0 0.4 0.4 {}
T {boost pair} 570 260 0 0 0.4 0.4 {}
T {dummy pair} 1230 260 0 0 0.4 0.4 {}
T {cross-coupled pair} 1730 260 0 0 0.4 0.4 {}
N 640 -280 700 -280 {lab=VDD}
N 700 -280 880 -280 {lab=VDD}
N 880 -280 1060 -280 {lab=VDD}
N 1060 -280 1240 -280 {lab=VDD}
N 700 -280 700 -250 {lab=VDD}
N 880 -280 880 -250 {lab=VDD}
N 1060 -280 1060 -250 {lab=VDD}
N 1240 -280 1240 -250 {lab=VDD}
N 700 -190 700 -160 {lab=OUTN}
N 880 -190 880 -160 {lab=OUTN}
N 700 -160 880 -160 {lab=OUTN}
N 1060 -190 1060 -160 {lab=OUTP}
N 1240 -190 1240 -160 {lab=OUTP}
N 1060 -160 1240 -160 {lab=OUTP}
N 20 -60 20 -30 {lab=OUTN}
N 280 -60 280 -30 {lab=OUTP}
N 20 0 150 0 {lab=VSS}
N 150 0 280 0 {lab=VSS}
N 20 30 20 130 {lab=SFP}
N 280 30 280 130 {lab=SFN}
N 20 80 120 80 {lab=SFP}
N 180 80 280 80 {lab=SFN}
N -160 100 -160 130 {lab=IBF}
N -160 100 -70 100 {lab=IBF}
N -70 100 -70 160 {lab=IBF}
N -120 160 -70 160 {lab=IBF}
N -70 160 -20 160 {lab=IBF}
N -70 100 -70 45 {lab=IBF}
N -70 45 400 45 {lab=IBF}
N 400 45 400 160 {lab=IBF}
N 320 160 400 160 {lab=IBF}
N -160 160 -160 190 {lab=VSS}
N 20 160 20 190 {lab=VSS}
N 280 160 280 190 {lab=VSS}
N -160 190 -160 230 {lab=VSS}
N 20 190 20 230 {lab=VSS}
N 280 190 280 230 {lab=VSS}
N -160 230 20 230 {lab=VSS}
N 20 230 280 230 {lab=VSS}
N 500 0 540 0 {lab=GBP}
N 540 0 580 0 {lab=GBP}
N 500 -90 500 -60 {lab=INP}
N 500 60 500 90 {lab=VCM}
N 920 0 960 0 {lab=GBN}
N 960 0 1000 0 {lab=GBN}
N 1000 -90 1000 -60 {lab=INN}
N 1000 60 1000 90 {lab=VCM}
N 620 -60 620 -30 {lab=OUTN}
N 880 -60 880 -30 {lab=OUTP}
N 620 0 750 0 {lab=VSS}
N 750 0 880 0 {lab=VSS}
N 620 30 750 30 {lab=TB}
N 750 30 880 30 {lab=TB}
N 750 30 750 80 {lab=TB}
N 750 80 750 130 {lab=TB}
N 570 100 570 130 {lab=IBB}
N 570 100 660 100 {lab=IBB}
N 660 100 660 160 {lab=IBB}
N 610 160 660 160 {lab=IBB}
N 660 160 710 160 {lab=IBB}
N 570 160 570 190 {lab=VSS}
N 750 160 750 190 {lab=VSS}
N 570 190 570 230 {lab=VSS}
N 750 190 750 230 {lab=VSS}
N 570 230 750 230 {lab=VSS}
N 1280 -60 1280 -30 {lab=OUTN}
N 1540 -60 1540 -30 {lab=OUTP}
N 1280 0 1410 0 {lab=VSS}
N 1410 0 1540 0 {lab=VSS}
N 1280 30 1410 30 {lab=TD}
N 1410 30 1540 30 {lab=TD}
N 1410 30 1410 80 {lab=TD}
N 1410 80 1410 130 {lab=TD}
N 1230 100 1230 130 {lab=IBD}
N 1230 100 1320 100 {lab=IBD}
N 1320 100 1320 160 {lab=IBD}
N 1270 160 1320 160 {lab=IBD}
N 1320 160 1370 160 {lab=IBD}
N 1230 160 1230 190 {lab=VSS}
N 1410 160 1410 190 {lab=VSS}
N 1230 190 1230 230 {lab=VSS}
N 1410 190 1410 230 {lab=VSS}
N 1230 230 1410 230 {lab=VSS}
N 1780 -60 1780 -30 {lab=OUTN}
N 2040 -60 2040 -30 {lab=OUTP}
N 1780 0 1910 0 {lab=VSS}
N 1910 0 2040 0 {lab=VSS}
N 1780 30 1910 30 {lab=TX}
N 1910 30 2040 30 {lab=TX}
N 1910 30 1910 80 {lab=TX}
N 1910 80 1910 130 {lab=TX}
N 1730 100 1730 130 {lab=IBX}
N 1730 100 1820 100 {lab=IBX}
N 1820 100 1820 160 {lab=IBX}
N 1770 160 1820 160 {lab=IBX}
N 1820 160 1870 160 {lab=IBX}
N 1730 160 1730 190 {lab=VSS}
N 1910 160 1910 190 {lab=VSS}
N 1730 190 1730 230 {lab=VSS}
N 1910 190 1910 230 {lab=VSS}
N 1730 230 1910 230 {lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1060 -220 2 0 {name=RLP1
L=2.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 -220 2 0 {name=RLP2
L=2.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -220 2 0 {name=RLN1
L=2.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 -220 2 0 {name=RLN2
L=2.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1P
W=14.4
L=0.15
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M1N
W=14.4
L=0.15
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2P
W=28.8
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 1 {name=M2N
W=28.8
L=0.15
nf=8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -30 2 0 {name=CBP
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -30 2 1 {name=CBN
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 30 2 0 {name=RBP
L=1.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 30 2 1 {name=RBN
L=1.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4P
W=28.8
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 1 {name=M4N
W=28.8
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M3P
W=2.4
L=0.25
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2060 0 0 1 {name=M3N
W=2.4
L=0.25
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} -140 160 0 1 {name=MDF
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MTFP
W=44
L=0.5
nf=11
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
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 1 {name=MTFN
W=44
L=0.5
nf=11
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
C {sky130_fd_pr/nfet_01v8.sym} 590 160 0 1 {name=MDB
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 730 160 0 0 {name=MTB
W=80
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1250 160 0 1 {name=MDD
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1390 160 0 0 {name=MTD
W=80
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1750 160 0 1 {name=MDX
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1890 160 0 0 {name=MTX
W=8
L=0.5
nf=2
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
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 -170 0 0 {name=p4 lab=INN}
C {ipin.sym} -240 -140 0 0 {name=p5 lab=VCM}
C {ipin.sym} -240 -110 0 0 {name=p6 lab=IBF}
C {ipin.sym} -240 -80 0 0 {name=p7 lab=IBB}
C {ipin.sym} -240 -50 0 0 {name=p8 lab=IBD}
C {ipin.sym} -240 -20 0 0 {name=p9 lab=IBX}
C {opin.sym} 2200 -200 0 0 {name=p10 lab=OUTP}
C {opin.sym} 2200 -170 0 0 {name=p11 lab=OUTN}
C {lab_pin.sym} 640 -280 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 720 -220 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 900 -220 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 1080 -220 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 1260 -220 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 880 -160 0 1 {name=l6 lab=OUTN}
C {lab_pin.sym} 1240 -160 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 20 -60 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 280 -60 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 150 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 500 -90 0 0 {name=l16 lab=INP}
C {lab_pin.sym} 500 90 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=GBP}
C {lab_pin.sym} 1000 -90 0 1 {name=l20 lab=INN}
C {lab_pin.sym} 1000 90 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 980 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l23 lab=GBN}
C {lab_pin.sym} 620 -60 0 0 {name=l24 lab=OUTN}
C {lab_pin.sym} 880 -60 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 750 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 750 80 0 1 {name=l27 lab=TB}
C {lab_pin.sym} 570 100 0 0 {name=l28 lab=IBB}
C {lab_pin.sym} 570 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} 1580 0 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 1280 -60 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 1540 -60 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 1410 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1410 80 0 1 {name=l35 lab=TD}
C {lab_pin.sym} 1230 100 0 0 {name=l36 lab=IBD}
C {lab_pin.sym} 1230 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 2080 0 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1780 -60 0 0 {name=l40 lab=OUTN}
C {lab_pin.sym} 2040 -60 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1910 0 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1910 80 0 1 {name=l43 lab=TX}
C {lab_pin.sym} 1730 100 0 0 {name=l44 lab=IBX}
C {lab_pin.sym} 1730 230 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 80 1 0 {name=RDEG
L=1.83
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 60 3 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l47 lab=SFP}
C {lab_pin.sym} 280 80 0 1 {name=l48 lab=SFN}
C {lab_pin.sym} -160 100 0 0 {name=l49 lab=IBF}
C {lab_pin.sym} -160 230 0 0 {name=l50 lab=VSS}
T {gain shunt} 1440 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -220 0 0 {name=MSH
W=24
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 -250 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 1500 -190 0 1 {name=l52 lab=OUTN}
C {lab_pin.sym} 1460 -220 0 0 {name=l53 lab=VSH}
C {lab_pin.sym} 1500 -220 0 1 {name=l54 lab=VDD}
C {ipin.sym} -240 -125 0 0 {name=p12 lab=VSH}
