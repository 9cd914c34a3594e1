v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmfb_amp.sch
Resistive-sense common-mode feedback amplifier
------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 40 -380 0 0 {name=p1 lab=outp}
C {ipin.sym} 180 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} 320 -380 0 0 {name=p3 lab=vcm}
C {opin.sym} 460 -380 0 0 {name=p4 lab=cmc}
C {ipin.sym} 600 -380 0 0 {name=p5 lab=vbn}
C {ipin.sym} 740 -380 0 0 {name=p6 lab=vbnc}
C {iopin.sym} 880 -380 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1020 -380 0 0 {name=p8 lab=vss}
T {Sense network} 0 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 60 -140 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -170 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 -110 0 0 {name=l2 sig_type=std_logic lab=sense}
C {lab_pin.sym} 40 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
T {0.5 MOhm sense, bypassed by C1 and C2} 130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 -140 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -170 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 -110 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 560 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
T {matches R1} 650 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -140 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -170 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 -110 0 0 {name=l8 sig_type=std_logic lab=sense}
T {100 fF bypass} 1170 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -140 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -110 0 0 {name=l10 sig_type=std_logic lab=sense}
T {matches C1} 1690 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2140 -140 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2140 -170 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2140 -110 0 0 {name=l12 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2120 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
T {100 kOhm, lag zero near 8 MHz} 2210 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -140 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2660 -170 0 0 {name=l14 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2660 -110 0 0 {name=l15 sig_type=std_logic lab=gb}
T {200 fF, couples cmc to M8} 2730 -100 0 0 0.2 0.2 {}
T {Error amplifier} 0 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 160 0 0 {name=MT L=1 W=44 nf=2 mult=1 ad=6.38 as=12.76 pd=44.58 ps=89.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 160 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 190 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l19 sig_type=std_logic lab=vss}
T {100 uA, 2 vbn units} 130 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 160 0 0 {name=M1 L=1.2 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l20 sig_type=std_logic lab=da}
C {lab_pin.sym} 560 160 0 1 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 600 190 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 160 0 0 {name=l23 sig_type=std_logic lab=vss}
T {58 um2 for 0.9 mV sigma, weak inversion} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=M2 L=1.2 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l24 sig_type=std_logic lab=db}
C {lab_pin.sym} 1080 160 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 190 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 160 0 0 {name=l27 sig_type=std_logic lab=vss}
T {matches M1} 1170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 160 0 0 {name=M3 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 160 0 1 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} 1640 190 0 0 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 1640 160 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {L 1, a quarter of the gate area: the da pole near 400 MHz} 1690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 160 0 0 {name=M4 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 130 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 160 0 1 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 2160 190 0 0 {name=l34 sig_type=std_logic lab=db}
C {lab_pin.sym} 2160 160 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {matches M3, equal drain voltages} 2210 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 160 0 0 {name=M5 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 130 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 160 0 1 {name=l37 sig_type=std_logic lab=da}
C {lab_pin.sym} 2680 190 0 0 {name=l38 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2680 160 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {copies M1 current into cmc} 2730 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 160 0 0 {name=M6 L=1 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 130 0 0 {name=l40 sig_type=std_logic lab=cx}
C {lab_pin.sym} 3160 160 0 1 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 3200 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 160 0 0 {name=l43 sig_type=std_logic lab=vss}
T {2.5 uA diode, 5 percent of the DC path} 3250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 160 0 0 {name=M8 L=1 W=20.9 nf=1 mult=1 ad=6.061 as=6.061 pd=42.38 ps=42.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 130 0 0 {name=l44 sig_type=std_logic lab=cx}
C {lab_pin.sym} 3680 160 0 1 {name=l45 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3720 190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 160 0 0 {name=l47 sig_type=std_logic lab=vss}
T {47.5 uA at vbn, joins the diode above 8 MHz} 3770 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4220 160 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 130 0 0 {name=l48 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 4200 160 0 1 {name=l49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4240 190 0 0 {name=l50 sig_type=std_logic lab=cx}
C {lab_pin.sym} 4240 160 0 0 {name=l51 sig_type=std_logic lab=vss}
T {cascode, same gate as the sink cascodes} 4290 200 0 0 0.2 0.2 {}
T {Wire load estimate} 0 320 0 0 0.35 0.35 {}
C {capa.sym} 60 440 0 0 {name=Cwsense m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 410 0 0 {name=l52 sig_type=std_logic lab=sense}
C {lab_pin.sym} 60 470 0 0 {name=l53 sig_type=std_logic lab=vss}
T {sense node joins both resistor heads and MIMs and the pair gate, about 100 um} 60 500 0 0 0.2 0.2 {}
T {Partly compensated divider} 0 560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 60 680 0 0 {name=RB W=0.35 L=750 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 650 0 0 {name=l56 sig_type=std_logic lab=sense}
C {lab_pin.sym} 60 710 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 40 680 0 1 {name=l58 sig_type=std_logic lab=vss}
T {750 kOhm to vcm halves the sense network's lag.
140 kOhm flattened it fully but, at a DC gain of
0.36, multiplied the CMFB offsets into a 7 to
9 mV output common-mode sigma; 750 kOhm keeps
a DC gain of 0.75 and a sigma near 3.5 mV.} 130 720 0 0 0.2 0.2 {}
T {Start-up switch} 0 880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1000 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 970 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1000 0 1 {name=l61 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 1030 0 0 {name=l62 sig_type=std_logic lab=trip}
C {lab_pin.sym} 80 1000 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {quarter copy of M3} 130 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=M10 L=1 W=6.6 nf=1 mult=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l64 sig_type=std_logic lab=trip}
C {lab_pin.sym} 560 1000 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 1030 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1000 0 0 {name=l67 sig_type=std_logic lab=vss}
T {0.3 vbn unit: trip rises once M1 takes 60 % of the tail} 650 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1000 0 1 {name=l69 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1120 1030 0 0 {name=l70 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1120 1000 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {inverter} 1170 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1000 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 970 0 0 {name=l72 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1600 1000 0 1 {name=l73 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1640 1030 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
T {inverter} 1690 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1000 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 970 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1000 0 1 {name=l77 sig_type=std_logic lab=swn}
C {lab_pin.sym} 2160 1030 0 0 {name=l78 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2160 1000 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {rail-to-rail gate drive for M11} 2210 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1000 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 970 0 0 {name=l80 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2640 1000 0 1 {name=l81 sig_type=std_logic lab=swn}
C {lab_pin.sym} 2680 1030 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {inverter} 2730 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 1000 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3200 970 0 0 {name=l84 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3160 1000 0 1 {name=l85 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3200 1030 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3200 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
T {Shorts R3 while the CM error is large. C3 then
charges directly, and cmc is no longer held back
by M8 taking the current that lifts gb.} 3250 1040 0 0 0.2 0.2 {}
