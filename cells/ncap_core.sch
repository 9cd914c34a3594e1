v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ncap_core.sch
Negative-capacitance pair, tails and switched capacitor array
------------------------------------------------------------} -200 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -1100 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -1060 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -1020 0 0 {name=p3 lab=vgb}
C {ipin.sym} -600 -980 0 0 {name=p4 lab=rfr}
C {ipin.sym} -600 -940 0 0 {name=p5 lab=rfrb}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=b0}
C {ipin.sym} -600 -860 0 0 {name=p7 lab=b1}
C {ipin.sym} -600 -820 0 0 {name=p8 lab=b2}
C {ipin.sym} -600 -780 0 0 {name=p9 lab=b3}
C {ipin.sym} -600 -740 0 0 {name=p10 lab=tailbias}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=tailcas}
C {iopin.sym} -600 -660 0 0 {name=p12 lab=vss}
T {Cross-coupled pair} -200 -1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1000 0 0 {name=M1 L=0.25 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 -970 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vss}
T {80 um at 125 uA, Vdsat near 0.07 V. Narrower than
the first 120 um to cut the gate load (mostly Miller
Cgd), which set the coupling ratio and loaded the
outputs.
100 uA rang in one mismatch sample in 16.} 60 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1000 0 0 {name=M2 L=0.25 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 580 -1000 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 620 -970 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 620 -1000 0 0 {name=l8 lab=vss}
T {matches M1} 660 -1020 0 0 0.2 0.2 {}
T {Gate coupling and refresh} -200 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -760 0 0 {name=C1 model=cap_mim_m3_1 W=13.1 L=13.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -790 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 0 -730 0 0 {name=l10 lab=outn}
T {about 0.35 pF, coupling ratio near 0.77.
A larger ratio widens the source swing, and the
low side's tail cascode then drops below 1 MOhm in S2} 40 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -760 0 0 {name=C2 model=cap_mim_m3_1 W=13.1 L=13.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -790 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 600 -730 0 0 {name=l12 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -640 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -670 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 130 -640 0 0 {name=l14 lab=rfr}
C {lab_pin.sym} 170 -610 0 0 {name=l15 lab=vgb}
C {lab_pin.sym} 170 -640 0 0 {name=l16 lab=vss}
T {refresh, NMOS half
conducts at fast only} 210 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -520 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -550 0 0 {name=l17 lab=vgb}
C {lab_pin.sym} 130 -520 0 0 {name=l18 lab=rfrb}
C {lab_pin.sym} 170 -490 0 0 {name=l19 lab=gp}
C {lab_pin.sym} 170 -520 0 0 {name=l20 lab=vgb}
T {Refresh. The well sits on vgb, through one
jumper in the layout, because the cell has no vdd.} 210 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -640 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -670 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 730 -640 0 0 {name=l22 lab=rfr}
C {lab_pin.sym} 770 -610 0 0 {name=l23 lab=vgb}
C {lab_pin.sym} 770 -640 0 0 {name=l24 lab=vss}
T {as M3} 810 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -520 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -550 0 0 {name=l25 lab=vgb}
C {lab_pin.sym} 730 -520 0 0 {name=l26 lab=rfrb}
C {lab_pin.sym} 770 -490 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 770 -520 0 0 {name=l28 lab=vgb}
T {as M4} 810 -540 0 0 0.2 0.2 {}
T {Cascoded tails} -200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M7 L=1 W=480 nf=32 mult=1 ad=69.6 as=73.95 pd=489.28 ps=519.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l29 lab=sp}
C {lab_pin.sym} -20 -320 0 0 {name=l30 lab=tailcas}
C {lab_pin.sym} 20 -290 0 0 {name=l31 lab=tp}
C {lab_pin.sym} 20 -320 0 0 {name=l32 lab=vss}
T {Vdsat near 0.065 V. L 1 rather than 0.75, since
the wider source swing leaves this device 70 mV
above Vdsat in S2 and the tail must stay above 1 MOhm} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M8 L=1 W=480 nf=32 mult=1 ad=69.6 as=73.95 pd=489.28 ps=519.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l33 lab=tp}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=tailbias}
C {lab_pin.sym} 20 -170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l36 lab=vss}
T {125 uA sink, Vdsat near 0.065 V,
L 1 for ro} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=M9 L=1 W=480 nf=32 mult=1 ad=69.6 as=73.95 pd=489.28 ps=519.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -350 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 580 -320 0 0 {name=l38 lab=tailcas}
C {lab_pin.sym} 620 -290 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 620 -320 0 0 {name=l40 lab=vss}
T {as M7} 660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M10 L=1 W=480 nf=32 mult=1 ad=69.6 as=73.95 pd=489.28 ps=519.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=tn}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=tailbias}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=vss}
T {as M8} 660 -220 0 0 0.2 0.2 {}
T {Binary capacitor array} -200 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M11 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l45 lab=sp}
C {lab_pin.sym} -20 80 0 0 {name=l46 lab=b0}
C {lab_pin.sym} 20 110 0 0 {name=l47 lab=xp0}
C {lab_pin.sym} 20 80 0 0 {name=l48 lab=vss}
T {Switch W scales with the units,
so every group has one RC.} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 80 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 180 80 0 0 {name=l50 lab=b0}
C {lab_pin.sym} 220 110 0 0 {name=l51 lab=xn0}
C {lab_pin.sym} 220 80 0 0 {name=l52 lab=vss}
T {as the switch beside it} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l53 lab=xp0}
C {lab_pin.sym} 0 330 0 0 {name=l54 lab=xn0}
T {50 fF unit} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 80 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 1380 80 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 1420 110 0 0 {name=l57 lab=xp1}
C {lab_pin.sym} 1420 80 0 0 {name=l58 lab=vss}
T {2 units} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 80 0 0 {name=M14 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 50 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 1580 80 0 0 {name=l60 lab=b1}
C {lab_pin.sym} 1620 110 0 0 {name=l61 lab=xn1}
C {lab_pin.sym} 1620 80 0 0 {name=l62 lab=vss}
T {as the switch beside it} 1660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l63 lab=xp1}
C {lab_pin.sym} 1400 330 0 0 {name=l64 lab=xn1}
T {50 fF unit} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l65 lab=xp1}
C {lab_pin.sym} 1500 330 0 0 {name=l66 lab=xn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 80 0 0 {name=M15 L=0.15 W=8.0 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 50 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 2780 80 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 2820 110 0 0 {name=l69 lab=xp2}
C {lab_pin.sym} 2820 80 0 0 {name=l70 lab=vss}
T {4 units} 2860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 80 0 0 {name=M16 L=0.15 W=8.0 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 50 0 0 {name=l71 lab=sn}
C {lab_pin.sym} 2980 80 0 0 {name=l72 lab=b2}
C {lab_pin.sym} 3020 110 0 0 {name=l73 lab=xn2}
C {lab_pin.sym} 3020 80 0 0 {name=l74 lab=vss}
T {as the switch beside it} 3060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=C6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l75 lab=xp2}
C {lab_pin.sym} 2800 330 0 0 {name=l76 lab=xn2}
T {50 fF unit} 2840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=C7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=l77 lab=xp2}
C {lab_pin.sym} 2900 330 0 0 {name=l78 lab=xn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=C8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l79 lab=xp2}
C {lab_pin.sym} 3000 330 0 0 {name=l80 lab=xn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 300 0 0 {name=C9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 270 0 0 {name=l81 lab=xp2}
C {lab_pin.sym} 3100 330 0 0 {name=l82 lab=xn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 80 0 0 {name=M17 L=0.15 W=16.0 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 50 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 4180 80 0 0 {name=l84 lab=b3}
C {lab_pin.sym} 4220 110 0 0 {name=l85 lab=xp3}
C {lab_pin.sym} 4220 80 0 0 {name=l86 lab=vss}
T {8 units} 4260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 80 0 0 {name=M18 L=0.15 W=16.0 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 50 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 4380 80 0 0 {name=l88 lab=b3}
C {lab_pin.sym} 4420 110 0 0 {name=l89 lab=xn3}
C {lab_pin.sym} 4420 80 0 0 {name=l90 lab=vss}
T {as the switch beside it} 4460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 300 0 0 {name=C10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 270 0 0 {name=l91 lab=xp3}
C {lab_pin.sym} 4200 330 0 0 {name=l92 lab=xn3}
T {50 fF unit} 4240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 300 0 0 {name=C11 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 270 0 0 {name=l93 lab=xp3}
C {lab_pin.sym} 4300 330 0 0 {name=l94 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 300 0 0 {name=C12 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 270 0 0 {name=l95 lab=xp3}
C {lab_pin.sym} 4400 330 0 0 {name=l96 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 300 0 0 {name=C13 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l97 lab=xp3}
C {lab_pin.sym} 4500 330 0 0 {name=l98 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 300 0 0 {name=C14 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 270 0 0 {name=l99 lab=xp3}
C {lab_pin.sym} 4600 330 0 0 {name=l100 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 300 0 0 {name=C15 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 270 0 0 {name=l101 lab=xp3}
C {lab_pin.sym} 4700 330 0 0 {name=l102 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 300 0 0 {name=C16 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 270 0 0 {name=l103 lab=xp3}
C {lab_pin.sym} 4800 330 0 0 {name=l104 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 300 0 0 {name=C17 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 270 0 0 {name=l105 lab=xp3}
C {lab_pin.sym} 4900 330 0 0 {name=l106 lab=xn3}
