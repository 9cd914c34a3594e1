v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {bias_gen.sch  bias voltages from two bench currents} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=ibn}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=ibp}
C {opin.sym} -380 -380 0 0 {name=p3 lab=vbn}
C {opin.sym} -380 -350 0 0 {name=p4 lab=vbnc}
C {opin.sym} -380 -320 0 0 {name=p5 lab=vbp}
C {opin.sym} -380 -290 0 0 {name=p6 lab=vbpc}
C {opin.sym} -380 -260 0 0 {name=p7 lab=vref}
C {opin.sym} -380 -230 0 0 {name=p8 lab=vgb}
C {opin.sym} -380 -200 0 0 {name=p9 lab=tailbias}
C {opin.sym} -380 -170 0 0 {name=p10 lab=tailcas}
C {opin.sym} -380 -140 0 0 {name=p11 lab=pbias}
C {opin.sym} -380 -110 0 0 {name=p12 lab=pcas}
C {iopin.sym} -380 -80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -380 -50 0 0 {name=p14 lab=vss}
T {NMOS reference, wide swing, ibn flows in} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbnc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=xn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cascode of the OTA sink unit} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 L=1 W=22 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=xn}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {the OTA sink unit, 50 uA at Vds near 0.25 V} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=ibn}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=vss}
T {about 1 kOhm isolates the pin from the bias line} 460 -10 0 0 0.2 0.2 {}
T {PMOS reference, wide swing, ibp flows out} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M4 L=0.5 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=vref}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=vdd}
T {the OTA source unit, 50 uA; its drain is the fold-node replica} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l16 lab=vref}
C {lab_pin.sym} -20 500 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} 20 530 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 20 500 0 1 {name=l19 lab=vdd}
T {cascode unit, lvt for headroom} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=R3 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 330 0 1 {name=l20 lab=vbp}
C {lab_pin.sym} 400 390 0 1 {name=l21 lab=ibp}
C {lab_pin.sym} 380 360 0 0 {name=l22 lab=vss}
T {as R2} 460 350 0 0 0.2 0.2 {}
T {cascode gate references} 0 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M7 L=0.5 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 20 660 0 1 {name=l26 lab=vdd}
T {50 uA from the source unit, uncascoded so the loop of cascode biases can start} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M8 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=vbnc}
C {lab_pin.sym} -20 800 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l30 lab=vss}
T {weak diode sets the NMOS cascode gates} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M9 L=1 W=22 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=vbpc}
C {lab_pin.sym} 380 660 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 420 690 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l34 lab=vss}
T {50 uA from the sink unit, uncascoded} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M10 L=0.5 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l36 lab=vbpc}
C {lab_pin.sym} 420 830 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 420 800 0 1 {name=l38 lab=vdd}
T {lvt diode sets the PMOS cascode gates and vref, 20 to 60 mV above the source unit Vdsat} 460 790 0 0 0.2 0.2 {}
T {cell gate replica} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M11 L=0.5 W=5.25 nf=1 mult=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 20 990 0 1 {name=l41 lab=vgb}
C {lab_pin.sym} 20 960 0 1 {name=l42 lab=vdd}
T {18.75 uA, three quarters of the replica tail, so the follower M30
keeps some current under mismatch} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M12 L=0.25 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l43 lab=vgb}
C {lab_pin.sym} -20 1100 0 0 {name=l44 lab=vgb}
C {lab_pin.sym} 20 1130 0 1 {name=l45 lab=sr}
C {lab_pin.sym} 20 1100 0 1 {name=l46 lab=vss}
T {cell pair replica, one fifth; its source sits where
the cell sources rest in S0, so its gate is vgb} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 960 0 0 {name=M28 L=0.5 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -1220 960 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} -1180 990 0 1 {name=l49 lab=lr}
C {lab_pin.sym} -1180 960 0 1 {name=l208 lab=vdd}
T {source unit, 50 uA into the level diode} -1500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1100 0 0 {name=M29 L=0.25 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 1070 0 1 {name=l209 lab=lr}
C {lab_pin.sym} -1220 1100 0 0 {name=l210 lab=lr}
C {lab_pin.sym} -1180 1130 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -1180 1100 0 1 {name=l212 lab=vss}
T {Level diode. Short 1 um fingers at 25 uA/um keep
its Vgs nearly flat over temperature, so lr less
the Vgs of M30 stays near 0.45 V at every corner.} -1500 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 960 0 0 {name=M30 L=4 W=144 nf=8 mult=1 ad=20.88 as=26.1 pd=146.32 ps=182.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 930 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -420 960 0 0 {name=l214 lab=lr}
C {lab_pin.sym} -380 990 0 1 {name=l215 lab=sr}
C {lab_pin.sym} -380 960 0 1 {name=l216 lab=vss}
T {Follower that holds the replica source near 0.45 V,
the S0 cell source level that keeps both S2 sides
saturated at every corner. It takes the replica tail's
current beyond M11's, about 4.5 uA, in weak inversion,
so the current split moves sr by a few mV. Long for matching.} -700 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1100 0 0 {name=M26 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1070 0 1 {name=l200 lab=sr}
C {lab_pin.sym} -420 1100 0 0 {name=l201 lab=tailcas}
C {lab_pin.sym} -380 1130 0 1 {name=l202 lab=trr}
C {lab_pin.sym} -380 1100 0 1 {name=l203 lab=vss}
T {cell tail cascode replica, one fifth} -700 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1240 0 0 {name=M27 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1210 0 1 {name=l204 lab=trr}
C {lab_pin.sym} -420 1240 0 0 {name=l205 lab=tailbias}
C {lab_pin.sym} -380 1270 0 1 {name=l206 lab=vss}
C {lab_pin.sym} -380 1240 0 1 {name=l207 lab=vss}
T {cell tail sink replica, one fifth} -700 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C1 model=cap_mim_m3_1 W=11.1 L=11.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l50 lab=vgb}
C {lab_pin.sym} 400 1130 0 1 {name=l51 lab=vss}
T {0.25 pF holds vgb while the refresh switches
close. More slows vgb back from its start-up
overshoot, which the replica sinks with about 4.5 uA.} 460 1090 0 0 0.2 0.2 {}
T {cell tail references} 0 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M13 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l54 lab=ytc}
C {lab_pin.sym} 20 1400 0 1 {name=l55 lab=vdd}
T {half source unit, 25 uA} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=M14 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l56 lab=ytc}
C {lab_pin.sym} -20 1540 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 20 1570 0 1 {name=l58 lab=tailcas}
C {lab_pin.sym} 20 1540 0 1 {name=l59 lab=vdd}
T {half cascode unit} 60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M15 L=0.5 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l60 lab=tailcas}
C {lab_pin.sym} -20 1680 0 0 {name=l61 lab=tailcas}
C {lab_pin.sym} 20 1710 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 1680 0 1 {name=l63 lab=vss}
T {sets the cell tail cascode gate, leaving the tail sink about 80 mV above its Vdsat} 60 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M16 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 420 1430 0 1 {name=l66 lab=ytb}
C {lab_pin.sym} 420 1400 0 1 {name=l67 lab=vdd}
T {half source unit, 25 uA} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1540 0 0 {name=M17 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l68 lab=ytb}
C {lab_pin.sym} 380 1540 0 0 {name=l69 lab=vbpc}
C {lab_pin.sym} 420 1570 0 1 {name=l70 lab=tailbias}
C {lab_pin.sym} 420 1540 0 1 {name=l71 lab=vdd}
T {half cascode unit} 460 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=M18 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 1 {name=l72 lab=tailbias}
C {lab_pin.sym} 380 1680 0 0 {name=l73 lab=tailcas}
C {lab_pin.sym} 420 1710 0 1 {name=l74 lab=xt}
C {lab_pin.sym} 420 1680 0 1 {name=l75 lab=vss}
T {tail cascode replica} 460 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=M19 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l76 lab=xt}
C {lab_pin.sym} 380 1820 0 0 {name=l77 lab=tailbias}
C {lab_pin.sym} 420 1850 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l79 lab=vss}
T {tail sink replica, one fifth} 460 1810 0 0 0.2 0.2 {}
T {cell load references} 0 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M20 L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l81 lab=pbias}
C {lab_pin.sym} 20 2010 0 1 {name=l82 lab=yl}
C {lab_pin.sym} 20 1980 0 1 {name=l83 lab=vdd}
T {load source replica, one fifth of M1} 60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2120 0 0 {name=M21 L=0.5 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l84 lab=yl}
C {lab_pin.sym} -20 2120 0 0 {name=l85 lab=pcas}
C {lab_pin.sym} 20 2150 0 1 {name=l86 lab=pbias}
C {lab_pin.sym} 20 2120 0 1 {name=l87 lab=vdd}
T {load cascode replica} 60 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2260 0 0 {name=M22 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l88 lab=pbias}
C {lab_pin.sym} -20 2260 0 0 {name=l89 lab=vbnc}
C {lab_pin.sym} 20 2290 0 1 {name=l90 lab=zpb}
C {lab_pin.sym} 20 2260 0 1 {name=l91 lab=vss}
T {half cascode unit} 60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M23 L=1 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l92 lab=zpb}
C {lab_pin.sym} -20 2400 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 20 2430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l95 lab=vss}
T {half sink unit, 25 uA} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1980 0 0 {name=M24 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 380 1980 0 0 {name=l97 lab=pcas}
C {lab_pin.sym} 420 2010 0 1 {name=l98 lab=pcas}
C {lab_pin.sym} 420 1980 0 1 {name=l99 lab=vdd}
T {weak diode sets the load cascode gate} 460 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2120 0 0 {name=M25 L=1 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2090 0 1 {name=l100 lab=pcas}
C {lab_pin.sym} 380 2120 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 420 2150 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 2120 0 1 {name=l103 lab=vss}
T {half sink unit, uncascoded; pcas sits near 0.1 V at slow} 460 2110 0 0 0.2 0.2 {}
T {decoupling} 800 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l104 lab=vbn}
C {lab_pin.sym} 800 130 0 1 {name=l105 lab=vss}
T {0.5 pF keeps switching noise off the bias line} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l106 lab=vbnc}
C {lab_pin.sym} 1000 130 0 1 {name=l107 lab=vss}
T {0.5 pF keeps switching noise off the bias line} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l108 lab=vbp}
C {lab_pin.sym} 1200 130 0 1 {name=l109 lab=vdd}
T {0.5 pF keeps switching noise off the bias line} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 260 0 0 {name=C5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l110 lab=vbpc}
C {lab_pin.sym} 800 290 0 1 {name=l111 lab=vdd}
T {0.5 pF keeps switching noise off the bias line} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 260 0 0 {name=C6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=l112 lab=vref}
C {lab_pin.sym} 1000 290 0 1 {name=l113 lab=vdd}
T {0.5 pF keeps switching noise off the bias line} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C7 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l114 lab=tailbias}
C {lab_pin.sym} 1200 290 0 1 {name=l115 lab=vss}
T {0.5 pF keeps switching noise off the bias line} 1260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 420 0 0 {name=C8 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l116 lab=tailcas}
C {lab_pin.sym} 800 450 0 1 {name=l117 lab=vss}
T {0.5 pF keeps switching noise off the bias line} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 420 0 0 {name=C9 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l118 lab=pbias}
C {lab_pin.sym} 1000 450 0 1 {name=l119 lab=vdd}
T {0.5 pF keeps switching noise off the bias line} 1060 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=C10 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 1 {name=l120 lab=pcas}
C {lab_pin.sym} 1200 450 0 1 {name=l121 lab=vdd}
T {0.5 pF keeps switching noise off the bias line} 1260 410 0 0 0.2 0.2 {}
T {tail bias start-up} 1600 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 1620 1430 0 1 {name=l219 lab=tbx}
C {lab_pin.sym} 1620 1400 0 1 {name=l220 lab=vdd}
T {about 3.5 uA pull-up of the detector} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1540 0 0 {name=M32 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=l221 lab=tbx}
C {lab_pin.sym} 1580 1540 0 0 {name=l222 lab=tailbias}
C {lab_pin.sym} 1620 1570 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1620 1540 0 1 {name=l224 lab=vss}
T {lvt detector: trips one threshold step below
tailbias, whose diode is a regular nfet, so it
lets go before the line reaches its value} 1660 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M33 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l226 lab=tbx}
C {lab_pin.sym} 2020 1430 0 1 {name=l227 lab=tailbias}
C {lab_pin.sym} 2020 1400 0 1 {name=l228 lab=vss}
T {Followers charge the 7 pF of tail gates while
tailbias is low. Without them vgb and the cell
gates rose to the supply for 200 ns after power-up.} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1540 0 0 {name=M34 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1510 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1980 1540 0 0 {name=l230 lab=tbx}
C {lab_pin.sym} 2020 1570 0 1 {name=l231 lab=tailcas}
C {lab_pin.sym} 2020 1540 0 1 {name=l232 lab=vss}
T {tail cascode gates, 5 pF} 2060 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1680 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1650 0 1 {name=l233 lab=vgb}
C {lab_pin.sym} 1980 1680 0 0 {name=l234 lab=tbx}
C {lab_pin.sym} 2020 1710 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2020 1680 0 1 {name=l236 lab=vss}
T {Holds vgb low until the replica tail runs. The
replica sinks only 6 uA beyond M11, so charge
that the outputs couple through the closed
refresh switches at power-up would otherwise
lift vgb and the cell gates to the supply.} 2060 1670 0 0 0.2 0.2 {}
