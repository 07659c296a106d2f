v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and start-up} -40 -260 0 0 0.4 0.4 {}
T {power-down: PDB = not PD, and the switches PD and PDB drive} 900 -260 0 0 0.4 0.4 {}
T {flat and cross-coupled tails} -40 290 0 0 0.4 0.4 {}
T {common-mode replica} 340 290 0 0 0.4 0.4 {}
T {VC converter: VC against the DC1 divider, to IBB and IBD} 900 290 0 0 0.4 0.4 {}
T {VG converter: VG against the DG1 divider, to VSH} -40 1490 0 0 0.4 0.4 {}
T {shunt-gate replica} 900 1290 0 0 0.4 0.4 {}
N 400 480 400 490 {lab=CM0_1}
N 400 490 400 500 {lab=CM0_1}
N 400 1200 400 1210 {lab=CM0_10}
N 400 1210 400 1220 {lab=CM0_10}
N 400 560 400 570 {lab=CM0_2}
N 400 570 400 580 {lab=CM0_2}
N 400 640 400 650 {lab=CM0_3}
N 400 650 400 660 {lab=CM0_3}
N 400 720 400 730 {lab=CM0_4}
N 400 730 400 740 {lab=CM0_4}
N 400 800 400 810 {lab=CM0_5}
N 400 810 400 820 {lab=CM0_5}
N 400 880 400 890 {lab=CM0_6}
N 400 890 400 900 {lab=CM0_6}
N 400 960 400 970 {lab=CM0_7}
N 400 970 400 980 {lab=CM0_7}
N 400 1040 400 1050 {lab=CM0_8}
N 400 1050 400 1060 {lab=CM0_8}
N 400 1120 400 1130 {lab=CM0_9}
N 400 1130 400 1140 {lab=CM0_9}
N 600 480 600 490 {lab=CM1_1}
N 600 490 600 500 {lab=CM1_1}
N 600 1200 600 1210 {lab=CM1_10}
N 600 1210 600 1220 {lab=CM1_10}
N 600 560 600 570 {lab=CM1_2}
N 600 570 600 580 {lab=CM1_2}
N 600 640 600 650 {lab=CM1_3}
N 600 650 600 660 {lab=CM1_3}
N 600 720 600 730 {lab=CM1_4}
N 600 730 600 740 {lab=CM1_4}
N 600 800 600 810 {lab=CM1_5}
N 600 810 600 820 {lab=CM1_5}
N 600 880 600 890 {lab=CM1_6}
N 600 890 600 900 {lab=CM1_6}
N 600 960 600 970 {lab=CM1_7}
N 600 970 600 980 {lab=CM1_7}
N 600 1040 600 1050 {lab=CM1_8}
N 600 1050 600 1060 {lab=CM1_8}
N 600 1120 600 1130 {lab=CM1_9}
N 600 1130 600 1140 {lab=CM1_9}
N 1020 450 1080 450 {lab=CPB}
N 1080 450 1080 500 {lab=CPB}
N 1080 450 1140 450 {lab=CPB}
N 1080 500 1180 500 {lab=CPB}
N 1180 480 1180 500 {lab=CPB}
N 1180 500 1180 540 {lab=CPB}
N 1180 540 1180 570 {lab=CPB}
N 1300 480 1300 500 {lab=CPD}
N 1300 500 1300 540 {lab=CPD}
N 1300 500 1400 500 {lab=CPD}
N 1300 540 1300 570 {lab=CPD}
N 1340 450 1400 450 {lab=CPD}
N 1400 450 1400 500 {lab=CPD}
N 1400 450 1460 450 {lab=CPD}
N 60 1880 100 1880 {lab=DA}
N 100 1830 100 1880 {lab=DA}
N 100 1830 180 1830 {lab=DA}
N 100 1880 140 1880 {lab=DA}
N 180 1810 180 1830 {lab=DA}
N 180 1830 180 1850 {lab=DA}
N 300 1810 300 1830 {lab=DB}
N 300 1830 300 1850 {lab=DB}
N 300 1830 380 1830 {lab=DB}
N 340 1880 380 1880 {lab=DB}
N 380 1830 380 1880 {lab=DB}
N 380 1880 420 1880 {lab=DB}
N 1680 420 1680 430 {lab=DC1}
N 1680 430 1680 440 {lab=DC1}
N 1680 500 1680 510 {lab=DC2}
N 1680 510 1680 520 {lab=DC2}
N 1680 580 1680 595 {lab=DCS}
N 1680 595 1680 610 {lab=DCS}
N 800 1700 800 1710 {lab=DG1}
N 800 1710 800 1720 {lab=DG1}
N 800 1780 800 1795 {lab=DGS}
N 800 1795 800 1810 {lab=DGS}
N 80 -70 80 -40 {lab=NG}
N 80 -40 80 -30 {lab=NG}
N 80 -40 150 -40 {lab=NG}
N 120 0 150 0 {lab=NG}
N 150 -40 150 0 {lab=NG}
N 150 0 180 0 {lab=NG}
N 220 30 220 45 {lab=NS}
N 220 45 220 60 {lab=NS}
N 1000 1430 1000 1440 {lab=OR1}
N 1000 1440 1000 1450 {lab=OR1}
N 1000 1510 1000 1520 {lab=OR2}
N 1000 1520 1000 1530 {lab=OR2}
N 1000 1590 1000 1600 {lab=OR3}
N 1000 1600 1000 1610 {lab=OR3}
N 1000 1670 1000 1680 {lab=OR4}
N 1000 1680 1000 1690 {lab=OR4}
N 1000 1750 1000 1760 {lab=OR5}
N 1000 1760 1000 1770 {lab=OR5}
N 1000 1830 1000 1840 {lab=OR6}
N 1000 1840 1000 1850 {lab=OR6}
N 1000 1910 1000 1920 {lab=OR7}
N 1000 1920 1000 1930 {lab=OR7}
N 1000 1990 1000 2000 {lab=OR8}
N 1000 2000 1000 2010 {lab=OR8}
N 1000 2070 1000 2080 {lab=OR9}
N 1000 2080 1000 2090 {lab=OR9}
N 460 -100 460 -50 {lab=PD}
N 460 -100 480 -100 {lab=PD}
N 460 -50 460 0 {lab=PD}
N 460 0 480 0 {lab=PD}
N 940 -100 940 -50 {lab=PD}
N 940 -100 980 -100 {lab=PD}
N 940 -50 940 0 {lab=PD}
N 940 0 940 60 {lab=PD}
N 940 0 980 0 {lab=PD}
N 940 60 1180 60 {lab=PD}
N 1180 60 1180 120 {lab=PD}
N 1180 60 1340 60 {lab=PD}
N 1340 60 1340 120 {lab=PD}
N 1340 60 1500 60 {lab=PD}
N 1500 60 1500 120 {lab=PD}
N 1500 60 1660 60 {lab=PD}
N 1660 60 1660 120 {lab=PD}
N 1660 60 1820 60 {lab=PD}
N 1820 60 1820 120 {lab=PD}
N 1820 60 1980 60 {lab=PD}
N 1980 60 1980 120 {lab=PD}
N 1980 60 2140 60 {lab=PD}
N 2140 60 2140 120 {lab=PD}
N 2140 60 2300 60 {lab=PD}
N 2300 60 2300 120 {lab=PD}
N 2300 60 2460 60 {lab=PD}
N 2460 60 2460 120 {lab=PD}
N 2460 60 2620 60 {lab=PD}
N 2620 60 2620 120 {lab=PD}
N 2620 60 2780 60 {lab=PD}
N 2780 60 2780 120 {lab=PD}
N 1020 -70 1020 -50 {lab=PDB}
N 1020 -50 1020 -30 {lab=PDB}
N 1020 -50 1100 -50 {lab=PDB}
N 1100 -50 1100 -30 {lab=PDB}
N 1100 -30 1180 -30 {lab=PDB}
N 1180 -100 1180 -30 {lab=PDB}
N 1180 -30 1340 -30 {lab=PDB}
N 1340 -100 1340 -30 {lab=PDB}
N 1340 -30 1500 -30 {lab=PDB}
N 1500 -100 1500 -30 {lab=PDB}
N 120 -100 160 -100 {lab=PG}
N 160 -100 160 -60 {lab=PG}
N 160 -100 180 -100 {lab=PG}
N 160 -60 220 -60 {lab=PG}
N 220 -70 220 -60 {lab=PG}
N 220 -60 220 -30 {lab=PG}
N 460 1760 460 1790 {lab=PN}
N 460 1790 460 1850 {lab=PN}
N 460 1790 540 1790 {lab=PN}
N 500 1730 540 1730 {lab=PN}
N 540 1730 540 1790 {lab=PN}
N 540 1730 600 1730 {lab=PN}
N 1180 630 1180 645 {lab=SCA}
N 1180 645 1180 660 {lab=SCA}
N 1300 630 1300 645 {lab=SCB}
N 1300 645 1300 660 {lab=SCB}
N 180 1680 180 1700 {lab=SGA}
N 180 1700 180 1725 {lab=SGA}
N 180 1700 210 1700 {lab=SGA}
N 180 1725 180 1750 {lab=SGA}
N 270 1700 300 1700 {lab=SGB}
N 300 1680 300 1700 {lab=SGB}
N 300 1700 300 1725 {lab=SGB}
N 300 1725 300 1750 {lab=SGB}
N 980 400 980 420 {lab=SQ}
N 980 400 1180 400 {lab=SQ}
N 1180 400 1180 420 {lab=SQ}
N 1180 400 1300 400 {lab=SQ}
N 1300 400 1300 420 {lab=SQ}
N 1300 400 1500 400 {lab=SQ}
N 1500 400 1500 420 {lab=SQ}
N 1500 400 1660 400 {lab=SQ}
N 1660 360 1660 400 {lab=SQ}
N 520 -70 520 -50 {lab=SU}
N 520 -50 520 -30 {lab=SU}
N 520 -50 580 -50 {lab=SU}
N 580 -50 640 -50 {lab=SU}
N 640 -120 640 -50 {lab=SU}
N 640 -50 640 -30 {lab=SU}
N 1180 720 1180 740 {lab=TC}
N 1180 740 1240 740 {lab=TC}
N 1240 740 1240 760 {lab=TC}
N 1240 740 1300 740 {lab=TC}
N 1300 720 1300 740 {lab=TC}
N 400 1280 400 1300 {lab=VCM}
N 400 1300 500 1300 {lab=VCM}
N 500 1300 500 1320 {lab=VCM}
N 500 1300 600 1300 {lab=VCM}
N 600 1280 600 1300 {lab=VCM}
N 20 390 20 420 {lab=VDD}
N 20 390 180 390 {lab=VDD}
N 180 390 180 420 {lab=VDD}
N 400 400 400 420 {lab=VDD}
N 400 400 600 400 {lab=VDD}
N 600 400 600 420 {lab=VDD}
N 1000 2150 1000 2180 {lab=VOR}
N 1000 2180 1000 2210 {lab=VOR}
N 1000 2180 1140 2180 {lab=VOR}
N 1140 2180 1140 2210 {lab=VOR}
N 1140 2360 1140 2370 {lab=VSH}
N 1140 2370 1140 2380 {lab=VSH}
N 420 450 440 450 {lab=VSS}
N 420 530 440 530 {lab=VSS}
N 420 610 440 610 {lab=VSS}
N 420 690 440 690 {lab=VSS}
N 420 770 440 770 {lab=VSS}
N 420 850 440 850 {lab=VSS}
N 420 930 440 930 {lab=VSS}
N 420 1010 440 1010 {lab=VSS}
N 420 1090 440 1090 {lab=VSS}
N 420 1170 440 1170 {lab=VSS}
N 420 1250 440 1250 {lab=VSS}
N 440 450 440 530 {lab=VSS}
N 440 530 440 610 {lab=VSS}
N 440 610 440 690 {lab=VSS}
N 440 690 440 770 {lab=VSS}
N 440 770 440 850 {lab=VSS}
N 440 850 440 930 {lab=VSS}
N 440 930 440 1010 {lab=VSS}
N 440 1010 440 1090 {lab=VSS}
N 440 1090 440 1170 {lab=VSS}
N 440 1170 440 1250 {lab=VSS}
N 620 450 640 450 {lab=VSS}
N 620 530 640 530 {lab=VSS}
N 620 610 640 610 {lab=VSS}
N 620 690 640 690 {lab=VSS}
N 620 770 640 770 {lab=VSS}
N 620 850 640 850 {lab=VSS}
N 620 930 640 930 {lab=VSS}
N 620 1010 640 1010 {lab=VSS}
N 620 1090 640 1090 {lab=VSS}
N 620 1170 640 1170 {lab=VSS}
N 620 1250 640 1250 {lab=VSS}
N 640 450 640 530 {lab=VSS}
N 640 530 640 610 {lab=VSS}
N 640 610 640 690 {lab=VSS}
N 640 690 640 770 {lab=VSS}
N 640 770 640 850 {lab=VSS}
N 640 850 640 930 {lab=VSS}
N 640 930 640 1010 {lab=VSS}
N 640 1010 640 1090 {lab=VSS}
N 640 1090 640 1170 {lab=VSS}
N 640 1170 640 1250 {lab=VSS}
N 820 1670 840 1670 {lab=VSS}
N 820 1750 840 1750 {lab=VSS}
N 840 1670 840 1750 {lab=VSS}
N 1020 1400 1040 1400 {lab=VSS}
N 1020 1480 1040 1480 {lab=VSS}
N 1020 1560 1040 1560 {lab=VSS}
N 1020 1640 1040 1640 {lab=VSS}
N 1020 1720 1040 1720 {lab=VSS}
N 1020 1800 1040 1800 {lab=VSS}
N 1020 1880 1040 1880 {lab=VSS}
N 1020 1960 1040 1960 {lab=VSS}
N 1020 2040 1040 2040 {lab=VSS}
N 1020 2120 1040 2120 {lab=VSS}
N 1040 1400 1040 1480 {lab=VSS}
N 1040 1480 1040 1560 {lab=VSS}
N 1040 1560 1040 1640 {lab=VSS}
N 1040 1640 1040 1720 {lab=VSS}
N 1040 1720 1040 1800 {lab=VSS}
N 1040 1800 1040 1880 {lab=VSS}
N 1040 1880 1040 1960 {lab=VSS}
N 1040 1960 1040 2040 {lab=VSS}
N 1040 2040 1040 2120 {lab=VSS}
N 1700 390 1720 390 {lab=VSS}
N 1700 470 1720 470 {lab=VSS}
N 1700 550 1720 550 {lab=VSS}
N 1720 390 1720 470 {lab=VSS}
N 1720 470 1720 550 {lab=VSS}
N 1140 2440 1140 2455 {lab=VSW}
N 1140 2455 1140 2470 {lab=VSW}
N 1080 2240 1080 2290 {lab=VT1}
N 1080 2240 1100 2240 {lab=VT1}
N 1080 2290 1140 2290 {lab=VT1}
N 1140 2270 1140 2290 {lab=VT1}
N 1140 2290 1140 2300 {lab=VT1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MIP
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 1 {name=MPA
W=20
L=0.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPB
W=20
L=0.5
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=MNA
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB
W=16
L=0.5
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
C {sky130_fd_pr/res_high_po_1p41.sym} 220 90 2 0 {name=RS
L=9.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MS2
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MS3
W=0.42
L=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS4
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPDP
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MPDN
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 120 0 0 {name=MZIBF
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1520 120 0 0 {name=MZIBX
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 120 0 0 {name=MZIBB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1840 120 0 0 {name=MZIBD
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MZDA
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 120 0 0 {name=MZDB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 120 0 0 {name=MZSGA
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 120 0 0 {name=MZSGB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2640 120 0 0 {name=MZCPB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=MZCPD
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=MPSH
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPF
W=20
L=0.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 160 450 0 0 {name=MPX
W=20
L=0.5
nf=5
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
C {sky130_fd_pr/res_high_po_1p41.sym} 400 450 2 0 {name=RCM0_0
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 530 2 0 {name=RCM0_1
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 610 2 0 {name=RCM0_2
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 690 2 0 {name=RCM0_3
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 770 2 0 {name=RCM0_4
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 850 2 0 {name=RCM0_5
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 930 2 0 {name=RCM0_6
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1010 2 0 {name=RCM0_7
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1090 2 0 {name=RCM0_8
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1170 2 0 {name=RCM0_9
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1250 2 0 {name=RCM0_10
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 450 2 0 {name=RCM1_0
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 530 2 0 {name=RCM1_1
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 610 2 0 {name=RCM1_2
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 690 2 0 {name=RCM1_3
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 770 2 0 {name=RCM1_4
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 850 2 0 {name=RCM1_5
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 930 2 0 {name=RCM1_6
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1010 2 0 {name=RCM1_7
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1090 2 0 {name=RCM1_8
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1170 2 0 {name=RCM1_9
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1250 2 0 {name=RCM1_10
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 480 1350 0 0 {name=MNCM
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 390 2 0 {name=RDC0
L=5.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 470 2 0 {name=RDC1
L=5.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 550 2 0 {name=RDC2
L=5.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1660 640 0 0 {name=MSWC
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 790 0 0 {name=MCT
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1180 690 2 0 {name=RCA
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 690 2 1 {name=RCB
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 600 0 0 {name=MCA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 600 0 1 {name=MCB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1640 330 0 0 {name=MSQ
W=24
L=0.5
nf=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 450 0 0 {name=MCPB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 1 {name=MCQB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 450 0 1 {name=MCPD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 450 0 0 {name=MCQD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1670 2 0 {name=RDG0
L=5.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1750 2 0 {name=RDG1
L=5.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 780 1840 0 0 {name=MSWG
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 160 1650 0 0 {name=MGTA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 1650 0 1 {name=MGTB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1700 1 0 {name=RGS
L=8.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1780 0 0 {name=MGA
W=16
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1780 0 1 {name=MGB
W=16
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 1880 0 0 {name=MDA
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 320 1880 0 1 {name=MDB
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 40 1880 0 1 {name=MOA
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 440 1880 0 0 {name=MOB
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 480 1730 0 1 {name=MPN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 1730 0 0 {name=MPO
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -100 0 0 {name=MPPN
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1400 2 0 {name=ROR0
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1480 2 0 {name=ROR1
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1560 2 0 {name=ROR2
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1640 2 0 {name=ROR3
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1720 2 0 {name=ROR4
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1800 2 0 {name=ROR5
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1880 2 0 {name=ROR6
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1960 2 0 {name=ROR7
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2040 2 0 {name=ROR8
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2120 2 0 {name=ROR9
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 980 2240 0 0 {name=MNOR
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
C {sky130_fd_pr/pfet_01v8.sym} 1120 2240 0 0 {name=MREP
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 2330 2 1 {name=RT1
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 2410 2 1 {name=RT2
L=22
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2500 0 0 {name=MSWT
W=2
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
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VC}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=VG}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -150 0 0 {name=p6 lab=VCM}
C {opin.sym} -400 -120 0 0 {name=p7 lab=VSH}
C {opin.sym} -400 -90 0 0 {name=p8 lab=IBF}
C {opin.sym} -400 -60 0 0 {name=p9 lab=IBB}
C {opin.sym} -400 -30 0 0 {name=p10 lab=IBD}
C {opin.sym} -400 0 0 0 {name=p11 lab=IBX}
C {lab_pin.sym} 80 -40 0 0 {name=l1 lab=NG}
C {lab_pin.sym} 220 -60 0 1 {name=l2 lab=PG}
C {lab_pin.sym} 220 45 0 1 {name=l3 lab=NS}
C {lab_pin.sym} 580 -50 0 0 {name=l4 lab=SU}
C {lab_pin.sym} 460 -50 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 940 -50 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 1020 -50 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 20 390 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 400 490 0 0 {name=l9 lab=CM0_1}
C {lab_pin.sym} 400 570 0 0 {name=l10 lab=CM0_2}
C {lab_pin.sym} 400 650 0 0 {name=l11 lab=CM0_3}
C {lab_pin.sym} 400 730 0 0 {name=l12 lab=CM0_4}
C {lab_pin.sym} 400 810 0 0 {name=l13 lab=CM0_5}
C {lab_pin.sym} 400 890 0 0 {name=l14 lab=CM0_6}
C {lab_pin.sym} 400 970 0 0 {name=l15 lab=CM0_7}
C {lab_pin.sym} 400 1050 0 0 {name=l16 lab=CM0_8}
C {lab_pin.sym} 400 1130 0 0 {name=l17 lab=CM0_9}
C {lab_pin.sym} 400 1210 0 0 {name=l18 lab=CM0_10}
C {lab_pin.sym} 440 1250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 600 490 0 0 {name=l20 lab=CM1_1}
C {lab_pin.sym} 600 570 0 0 {name=l21 lab=CM1_2}
C {lab_pin.sym} 600 650 0 0 {name=l22 lab=CM1_3}
C {lab_pin.sym} 600 730 0 0 {name=l23 lab=CM1_4}
C {lab_pin.sym} 600 810 0 0 {name=l24 lab=CM1_5}
C {lab_pin.sym} 600 890 0 0 {name=l25 lab=CM1_6}
C {lab_pin.sym} 600 970 0 0 {name=l26 lab=CM1_7}
C {lab_pin.sym} 600 1050 0 0 {name=l27 lab=CM1_8}
C {lab_pin.sym} 600 1130 0 0 {name=l28 lab=CM1_9}
C {lab_pin.sym} 600 1210 0 0 {name=l29 lab=CM1_10}
C {lab_pin.sym} 640 1250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 400 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=l32 lab=VCM}
C {lab_pin.sym} 980 400 0 0 {name=l33 lab=SQ}
C {lab_pin.sym} 1660 300 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 1180 540 0 1 {name=l36 lab=CPB}
C {lab_pin.sym} 1300 540 0 0 {name=l37 lab=CPD}
C {lab_pin.sym} 1180 645 0 0 {name=l38 lab=SCA}
C {lab_pin.sym} 1300 645 0 1 {name=l39 lab=SCB}
C {lab_pin.sym} 1240 740 0 1 {name=l40 lab=TC}
C {lab_pin.sym} 1680 430 0 0 {name=l41 lab=DC1}
C {lab_pin.sym} 1680 510 0 0 {name=l42 lab=DC2}
C {lab_pin.sym} 1720 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1680 595 0 0 {name=l44 lab=DCS}
C {lab_pin.sym} 180 1725 0 0 {name=l45 lab=SGA}
C {lab_pin.sym} 300 1725 0 1 {name=l46 lab=SGB}
C {lab_pin.sym} 180 1830 0 1 {name=l47 lab=DA}
C {lab_pin.sym} 300 1830 0 0 {name=l48 lab=DB}
C {lab_pin.sym} 460 1790 0 0 {name=l49 lab=PN}
C {lab_pin.sym} 800 1710 0 0 {name=l50 lab=DG1}
C {lab_pin.sym} 840 1750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 800 1795 0 0 {name=l52 lab=DGS}
C {lab_pin.sym} 1000 1440 0 0 {name=l53 lab=OR1}
C {lab_pin.sym} 1000 1520 0 0 {name=l54 lab=OR2}
C {lab_pin.sym} 1000 1600 0 0 {name=l55 lab=OR3}
C {lab_pin.sym} 1000 1680 0 0 {name=l56 lab=OR4}
C {lab_pin.sym} 1000 1760 0 0 {name=l57 lab=OR5}
C {lab_pin.sym} 1000 1840 0 0 {name=l58 lab=OR6}
C {lab_pin.sym} 1000 1920 0 0 {name=l59 lab=OR7}
C {lab_pin.sym} 1000 2000 0 0 {name=l60 lab=OR8}
C {lab_pin.sym} 1000 2080 0 0 {name=l61 lab=OR9}
C {lab_pin.sym} 1040 2120 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1140 2180 0 1 {name=l63 lab=VOR}
C {lab_pin.sym} 1080 2290 0 0 {name=l64 lab=VT1}
C {lab_pin.sym} 1140 2370 0 0 {name=l65 lab=VSH}
C {lab_pin.sym} 1140 2455 0 0 {name=l66 lab=VSW}
C {lab_pin.sym} 1000 1370 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1020 -130 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 80 -130 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 80 30 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 240 90 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 680 -150 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 680 -90 0 1 {name=l82 lab=NG}
C {lab_pin.sym} 680 -120 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l84 lab=NG}
C {lab_pin.sym} 640 30 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 520 -100 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l91 lab=PG}
C {lab_pin.sym} 1220 -130 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1220 90 0 1 {name=l94 lab=NG}
C {lab_pin.sym} 1220 150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1380 90 0 1 {name=l97 lab=IBF}
C {lab_pin.sym} 1380 150 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1380 120 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1540 90 0 1 {name=l100 lab=IBX}
C {lab_pin.sym} 1540 150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1540 120 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1700 90 0 1 {name=l103 lab=IBB}
C {lab_pin.sym} 1700 150 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1700 120 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1860 90 0 1 {name=l106 lab=IBD}
C {lab_pin.sym} 1860 150 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1860 120 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2020 90 0 1 {name=l109 lab=DA}
C {lab_pin.sym} 2020 150 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2020 120 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2180 90 0 1 {name=l112 lab=DB}
C {lab_pin.sym} 2180 150 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2180 120 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2340 90 0 1 {name=l115 lab=SGA}
C {lab_pin.sym} 2340 150 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2340 120 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2500 90 0 1 {name=l118 lab=SGB}
C {lab_pin.sym} 2500 150 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2500 120 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2660 90 0 1 {name=l121 lab=CPB}
C {lab_pin.sym} 2660 150 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2660 120 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2820 90 0 1 {name=l124 lab=CPD}
C {lab_pin.sym} 2820 150 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2820 120 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1380 -70 0 1 {name=l127 lab=VSH}
C {lab_pin.sym} 1380 -130 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1380 -100 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l130 lab=IBF}
C {lab_pin.sym} -20 450 0 0 {name=l131 lab=PG}
C {lab_pin.sym} 20 450 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 180 480 0 1 {name=l133 lab=IBX}
C {lab_pin.sym} 140 450 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 180 450 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 460 1350 0 0 {name=l136 lab=NG}
C {lab_pin.sym} 500 1380 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 500 1350 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1680 360 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1640 640 0 0 {name=l140 lab=PDB}
C {lab_pin.sym} 1680 670 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1680 640 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1200 790 0 0 {name=l143 lab=NG}
C {lab_pin.sym} 1240 820 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1240 790 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1200 690 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1280 690 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l148 lab=VC}
C {lab_pin.sym} 1180 600 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l150 lab=DC1}
C {lab_pin.sym} 1300 600 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1660 330 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1180 450 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 980 480 0 0 {name=l154 lab=IBB}
C {lab_pin.sym} 980 450 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1300 450 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 1500 480 0 1 {name=l157 lab=IBD}
C {lab_pin.sym} 1500 450 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 800 1640 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 760 1840 0 0 {name=l160 lab=PDB}
C {lab_pin.sym} 800 1870 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 800 1840 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 140 1650 0 0 {name=l163 lab=PG}
C {lab_pin.sym} 180 1620 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 180 1650 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 340 1650 0 1 {name=l166 lab=PG}
C {lab_pin.sym} 300 1620 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 300 1650 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 240 1680 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 140 1780 0 0 {name=l170 lab=VG}
C {lab_pin.sym} 180 1780 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 340 1780 0 1 {name=l172 lab=DG1}
C {lab_pin.sym} 300 1780 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 180 1910 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 180 1880 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 300 1910 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 300 1880 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 1850 0 0 {name=l178 lab=VSH}
C {lab_pin.sym} 20 1910 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 20 1880 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 460 1910 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 460 1880 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 460 1700 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 460 1730 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 640 1760 0 1 {name=l185 lab=VSH}
C {lab_pin.sym} 640 1700 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 640 1730 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1540 -70 0 1 {name=l188 lab=PN}
C {lab_pin.sym} 1540 -130 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1540 -100 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 960 2240 0 0 {name=l191 lab=NG}
C {lab_pin.sym} 1000 2270 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1000 2240 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1140 2240 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 1120 2330 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1120 2410 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1100 2500 0 0 {name=l197 lab=PDB}
C {lab_pin.sym} 1140 2530 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1140 2500 0 1 {name=l199 lab=VSS}
