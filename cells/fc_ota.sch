v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
fc_ota.sch
Folded-cascode OTA with boosted PMOS cascodes
------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 40 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} 180 -380 0 0 {name=p2 lab=inn}
C {opin.sym} 320 -380 0 0 {name=p3 lab=outp}
C {opin.sym} 460 -380 0 0 {name=p4 lab=outn}
C {ipin.sym} 600 -380 0 0 {name=p5 lab=cmc}
C {ipin.sym} 740 -380 0 0 {name=p6 lab=vbn}
C {ipin.sym} 880 -380 0 0 {name=p7 lab=vbnc}
C {ipin.sym} 1020 -380 0 0 {name=p8 lab=vbp}
C {ipin.sym} 1160 -380 0 0 {name=p9 lab=vbpc}
C {ipin.sym} 1300 -380 0 0 {name=p10 lab=vref}
C {iopin.sym} 1440 -380 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1580 -380 0 0 {name=p12 lab=vss}
T {Input pair} 0 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -140 0 0 {name=MT L=1 W=360 nf=16 mult=1 ad=52.2 as=58.725 pd=364.64 ps=410.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -170 0 0 {name=l1 sig_type=std_logic lab=tailx}
C {lab_pin.sym} 40 -140 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -110 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -140 0 0 {name=l4 sig_type=std_logic lab=vss}
T {800 uA with its drain held near 0.2 V by MTC, Vdsat 0.11 V at ss and 0.15 V at ff} 130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -140 0 0 {name=M1 L=0.4 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -170 0 0 {name=l5 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 560 -140 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -110 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -140 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt for tail room, gm 5.8 mS, 32 um2 for 1.6 mV} 650 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -140 0 0 {name=M2 L=0.4 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l9 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1080 -140 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 -110 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 -140 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches M1} 1170 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -140 0 0 {name=MTC L=0.5 W=200 nf=8 mult=1 ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -170 0 0 {name=l159 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1600 -140 0 1 {name=l160 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1640 -110 0 0 {name=l161 sig_type=std_logic lab=tailx}
C {lab_pin.sym} 1640 -140 0 0 {name=l162 sig_type=std_logic lab=vss}
T {holds the drain of MT still while the common source jumps in a step} 1690 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -140 0 0 {name=MTB1 L=0.5 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -170 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -140 0 1 {name=l164 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2160 -110 0 0 {name=l165 sig_type=std_logic lab=ytb}
C {lab_pin.sym} 2160 -140 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {12.5 uA, 0.25 vbp unit} 2210 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -140 0 0 {name=MTB2 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 -170 0 0 {name=l167 sig_type=std_logic lab=ytb}
C {lab_pin.sym} 2640 -140 0 1 {name=l168 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2680 -110 0 0 {name=l169 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2680 -140 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {cascode of MTB1} 2730 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -140 0 0 {name=MTB3 L=1.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 -170 0 0 {name=l171 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3160 -140 0 1 {name=l172 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3200 -110 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 -140 0 0 {name=l174 sig_type=std_logic lab=vss}
T {long diode, 0.2 V above the Vgs of MTC at every corner} 3250 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -140 0 0 {name=CTB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -170 0 0 {name=l175 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3700 -110 0 0 {name=l176 sig_type=std_logic lab=vss}
T {holds vbt under the tail transients} 3770 -100 0 0 0.2 0.2 {}
T {PMOS sources and cascodes} 0 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 160 0 0 {name=MP1 L=0.5 W=280 nf=16 mult=1 ad=40.6 as=45.675 pd=284.64 ps=320.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 160 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 190 0 0 {name=l15 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 80 160 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 mA, 20 vbp units: 1.25 times the tail, so a slewing pair never cuts its cascode off} 130 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=MP2 L=0.5 W=280 nf=16 mult=1 ad=40.6 as=45.675 pd=284.64 ps=320.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 160 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 190 0 0 {name=l19 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 600 160 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matches MP1} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 160 0 0 {name=MPC1 L=0.35 W=320 nf=32 mult=1 ad=46.4 as=49.3 pd=329.28 ps=349.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l21 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1080 160 0 1 {name=l22 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1120 190 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 160 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {lvt, 320 wide for about 0.15 V of Vdsat near a 1.25 V output at 85 C} 1170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 160 0 0 {name=MPC2 L=0.35 W=320 nf=32 mult=1 ad=46.4 as=49.3 pd=329.28 ps=349.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 130 0 0 {name=l25 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1600 160 0 1 {name=l26 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1640 190 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1640 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matches MPC1} 1690 200 0 0 0.2 0.2 {}
T {NMOS cascodes and sinks} 0 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 460 0 0 {name=MNC1 L=0.75 W=90 nf=6 mult=1 ad=13.05 as=17.4 pd=91.74 ps=122.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 430 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 40 460 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 80 490 0 0 {name=l31 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 80 460 0 0 {name=l32 sig_type=std_logic lab=vss}
T {600 uA, L 0.75 for output resistance} 130 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 460 0 0 {name=MNC2 L=0.75 W=90 nf=6 mult=1 ad=13.05 as=17.4 pd=91.74 ps=122.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 430 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 460 0 1 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 490 0 0 {name=l35 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 600 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches MNC1} 650 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=MNS1 L=1 W=176 nf=8 mult=1 ad=25.52 as=31.9 pd=178.32 ps=222.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l37 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1080 460 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {fixed 400 uA, 8 vbn units, L 1 for output resistance} 1170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 460 0 0 {name=MNS2 L=0.5 W=44 nf=4 mult=1 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 430 0 0 {name=l41 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1600 460 0 1 {name=l42 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1640 490 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 460 0 0 {name=l44 sig_type=std_logic lab=vss}
T {200 uA from cmc, short L keeps the cmc pole high} 1690 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 460 0 0 {name=MNS3 L=1 W=176 nf=8 mult=1 ad=25.52 as=31.9 pd=178.32 ps=222.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 430 0 0 {name=l45 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2120 460 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2160 490 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 460 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matches MNS1} 2210 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 460 0 0 {name=MNS4 L=0.5 W=44 nf=4 mult=1 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 430 0 0 {name=l49 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2640 460 0 1 {name=l50 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2680 490 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 460 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches MNS2} 2730 500 0 0 0.2 0.2 {}
T {Booster, outp side} 0 640 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 760 0 0 {name=MBPT L=1 W=17.6 nf=1 mult=1 ad=5.104 as=5.104 pd=35.78 ps=35.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 730 0 0 {name=l53 sig_type=std_logic lab=btailp}
C {lab_pin.sym} 40 760 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 790 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 760 0 0 {name=l56 sig_type=std_logic lab=vss}
T {40 uA, 0.8 vbn unit} 130 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 760 0 0 {name=MBP1 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l57 sig_type=std_logic lab=bxp}
C {lab_pin.sym} 560 760 0 1 {name=l58 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 600 790 0 0 {name=l59 sig_type=std_logic lab=btailp}
C {lab_pin.sym} 600 760 0 0 {name=l60 sig_type=std_logic lab=vss}
T {compares the fold node with vref, 8 um2 for 1.8 mV} 650 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=MBP2 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 0 {name=l61 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1080 760 0 1 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 790 0 0 {name=l63 sig_type=std_logic lab=btailp}
C {lab_pin.sym} 1120 760 0 0 {name=l64 sig_type=std_logic lab=vss}
T {vref side} 1170 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 760 0 0 {name=MBP3 L=0.5 W=11.2 nf=1 mult=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 730 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 760 0 1 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1640 790 0 0 {name=l67 sig_type=std_logic lab=bxp}
C {lab_pin.sym} 1640 760 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {40 uA, 0.8 vbp unit} 1690 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 760 0 0 {name=MBP4 L=0.5 W=11.2 nf=1 mult=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 730 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 760 0 1 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2160 790 0 0 {name=l71 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2160 760 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {matches MBP3} 2210 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 760 0 0 {name=MBP5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 730 0 0 {name=l73 sig_type=std_logic lab=bxp}
C {lab_pin.sym} 2640 760 0 1 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2680 790 0 0 {name=l75 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2680 760 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {vref replica density, output reaches the cascode gate} 2730 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 760 0 0 {name=MBP6 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3200 730 0 0 {name=l77 sig_type=std_logic lab=byp}
C {lab_pin.sym} 3160 760 0 1 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3200 790 0 0 {name=l79 sig_type=std_logic lab=bmp}
C {lab_pin.sym} 3200 760 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {matches MBP5} 3250 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 760 0 0 {name=MBP7 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 730 0 0 {name=l81 sig_type=std_logic lab=bmp}
C {lab_pin.sym} 3680 760 0 1 {name=l82 sig_type=std_logic lab=bmp}
C {lab_pin.sym} 3720 790 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 760 0 0 {name=l84 sig_type=std_logic lab=vss}
T {4 um wide for 3.5 mV, its pole still near 1 GHz} 3770 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4220 760 0 0 {name=MBP8 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 730 0 0 {name=l85 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 4200 760 0 1 {name=l86 sig_type=std_logic lab=bmp}
C {lab_pin.sym} 4240 790 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 760 0 0 {name=l88 sig_type=std_logic lab=vss}
T {matches MBP7} 4290 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4740 760 0 0 {name=CBP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4740 730 0 0 {name=l89 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 4740 790 0 0 {name=l90 sig_type=std_logic lab=vss}
T {100 fF beside the cascode gate, booster unity gain near 110 MHz at tt} 4810 800 0 0 0.2 0.2 {}
T {Booster, outn side} 0 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1060 0 0 {name=MBNT L=1 W=17.6 nf=1 mult=1 ad=5.104 as=5.104 pd=35.78 ps=35.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1030 0 0 {name=l91 sig_type=std_logic lab=btailn}
C {lab_pin.sym} 40 1060 0 1 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 1090 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1060 0 0 {name=l94 sig_type=std_logic lab=vss}
T {40 uA, 0.8 vbn unit} 130 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1060 0 0 {name=MBN1 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1030 0 0 {name=l95 sig_type=std_logic lab=bxn}
C {lab_pin.sym} 560 1060 0 1 {name=l96 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 600 1090 0 0 {name=l97 sig_type=std_logic lab=btailn}
C {lab_pin.sym} 600 1060 0 0 {name=l98 sig_type=std_logic lab=vss}
T {compares the fold node with vref, 8 um2 for 1.8 mV} 650 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MBN2 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l99 sig_type=std_logic lab=byn}
C {lab_pin.sym} 1080 1060 0 1 {name=l100 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 1090 0 0 {name=l101 sig_type=std_logic lab=btailn}
C {lab_pin.sym} 1120 1060 0 0 {name=l102 sig_type=std_logic lab=vss}
T {vref side} 1170 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1060 0 0 {name=MBN3 L=0.5 W=11.2 nf=1 mult=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1030 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1060 0 1 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1640 1090 0 0 {name=l105 sig_type=std_logic lab=bxn}
C {lab_pin.sym} 1640 1060 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {40 uA, 0.8 vbp unit} 1690 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1060 0 0 {name=MBN4 L=0.5 W=11.2 nf=1 mult=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1030 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1060 0 1 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2160 1090 0 0 {name=l109 sig_type=std_logic lab=byn}
C {lab_pin.sym} 2160 1060 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {matches MBN3} 2210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1060 0 0 {name=MBN5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 1030 0 0 {name=l111 sig_type=std_logic lab=bxn}
C {lab_pin.sym} 2640 1060 0 1 {name=l112 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2680 1090 0 0 {name=l113 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2680 1060 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {vref replica density, output reaches the cascode gate} 2730 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 1060 0 0 {name=MBN6 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3200 1030 0 0 {name=l115 sig_type=std_logic lab=byn}
C {lab_pin.sym} 3160 1060 0 1 {name=l116 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3200 1090 0 0 {name=l117 sig_type=std_logic lab=bmn}
C {lab_pin.sym} 3200 1060 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {matches MBN5} 3250 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1060 0 0 {name=MBN7 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1030 0 0 {name=l119 sig_type=std_logic lab=bmn}
C {lab_pin.sym} 3680 1060 0 1 {name=l120 sig_type=std_logic lab=bmn}
C {lab_pin.sym} 3720 1090 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 1060 0 0 {name=l122 sig_type=std_logic lab=vss}
T {4 um wide for 3.5 mV, its pole still near 1 GHz} 3770 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4220 1060 0 0 {name=MBN8 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 1030 0 0 {name=l123 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 4200 1060 0 1 {name=l124 sig_type=std_logic lab=bmn}
C {lab_pin.sym} 4240 1090 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 1060 0 0 {name=l126 sig_type=std_logic lab=vss}
T {matches MBN7} 4290 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4740 1060 0 0 {name=CBN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4740 1030 0 0 {name=l127 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 4740 1090 0 0 {name=l128 sig_type=std_logic lab=vss}
T {100 fF beside the cascode gate, booster unity gain near 110 MHz at tt} 4810 1100 0 0 0.2 0.2 {}
T {Wire load estimates} 0 1240 0 0 0.35 0.35 {}
C {capa.sym} 60 1360 0 0 {name=Cwfp m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 1330 0 0 {name=l129 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 60 1390 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 320 1360 0 0 {name=Cwfn m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1330 0 0 {name=l131 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 320 1390 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 580 1360 0 0 {name=Cwgp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 1330 0 0 {name=l133 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 580 1390 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 840 1360 0 0 {name=Cwgn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1330 0 0 {name=l135 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 840 1390 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1100 1360 0 0 {name=Cwsp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 1330 0 0 {name=l137 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1100 1390 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1360 1360 0 0 {name=Cwsn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 1330 0 0 {name=l139 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1360 1390 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1620 1360 0 0 {name=Cwt m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1620 1330 0 0 {name=l141 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 1390 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1880 1360 0 0 {name=Cwbxp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 1330 0 0 {name=l143 sig_type=std_logic lab=bxp}
C {lab_pin.sym} 1880 1390 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 2140 1360 0 0 {name=Cwbyp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2140 1330 0 0 {name=l145 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2140 1390 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1360 0 0 {name=Cwbmp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1330 0 0 {name=l147 sig_type=std_logic lab=bmp}
C {lab_pin.sym} 2400 1390 0 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 2660 1360 0 0 {name=Cwbtp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2660 1330 0 0 {name=l149 sig_type=std_logic lab=btailp}
C {lab_pin.sym} 2660 1390 0 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 2920 1360 0 0 {name=Cwbxn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2920 1330 0 0 {name=l151 sig_type=std_logic lab=bxn}
C {lab_pin.sym} 2920 1390 0 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 3180 1360 0 0 {name=Cwbyn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3180 1330 0 0 {name=l153 sig_type=std_logic lab=byn}
C {lab_pin.sym} 3180 1390 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 3440 1360 0 0 {name=Cwbmn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3440 1330 0 0 {name=l155 sig_type=std_logic lab=bmn}
C {lab_pin.sym} 3440 1390 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 3700 1360 0 0 {name=Cwbtn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 1330 0 0 {name=l157 sig_type=std_logic lab=btailn}
C {lab_pin.sym} 3700 1390 0 0 {name=l158 sig_type=std_logic lab=vss}
T {Routing of a drawn OTA at about 0.15 fF/um: fold nodes 150 um, cascode gates and sinks 100 um, tail 130 um, MT to MTC 70 um, booster nodes 30 um} 60 1420 0 0 0.2 0.2 {}
C {capa.sym} 3960 1360 0 0 {name=Cwtx m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 1330 0 0 {name=l177 sig_type=std_logic lab=tailx}
C {lab_pin.sym} 3960 1390 0 0 {name=l178 sig_type=std_logic lab=vss}
