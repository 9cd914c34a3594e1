v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ncap_load.sch
Cascoded PMOS sources for the pair drains
------------------------------------------------------------} -200 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -1100 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -1060 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -1020 0 0 {name=p3 lab=pbias}
C {ipin.sym} -600 -980 0 0 {name=p4 lab=pcas}
C {iopin.sym} -600 -940 0 0 {name=p5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=M1 L=1 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -970 0 0 {name=l3 lab=dp}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
T {125 uA source, L 1 for ro} 60 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -880 0 0 {name=M2 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -910 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -20 -880 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 -850 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 20 -880 0 0 {name=l8 lab=vdd}
T {cascode, Vsd near 0.2 V
at 1.25 V out} 60 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=M3 L=1 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -1000 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -970 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 620 -1000 0 0 {name=l12 lab=vdd}
T {as M1} 660 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -880 0 0 {name=M4 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -910 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 580 -880 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 620 -850 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 620 -880 0 0 {name=l16 lab=vdd}
T {as M2} 660 -900 0 0 0.2 0.2 {}
