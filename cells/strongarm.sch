v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {strongarm.sch  StrongARM comparator with NAND SR latch} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -380 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -410 0 0 {name=p2 lab=inn}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=clk}
C {opin.sym} -380 -350 0 0 {name=p4 lab=q}
C {opin.sym} -380 -320 0 0 {name=p5 lab=qb}
C {iopin.sym} -380 -290 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -260 0 0 {name=p7 lab=vss}
T {input pair} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {12 um2 per device: 1.5 mV of the 1.95 mV offset sigma at tt; 16 um2 would double the kick peak} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {matched to M1} 460 -10 0 0 0.2 0.2 {}
T {clocked tail} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {short and wide, resolves well inside half a period} 60 190 0 0 0.2 0.2 {}
T {regenerative latch} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M3 L=0.25 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=outa}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
T {W/L 48 at L 0.25: resolves in 0.8 ns at slow; 3 um2 and the pair's gain keep its offset share at 0.7 mV} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M4 L=0.25 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=outb}
C {lab_pin.sym} 380 360 0 0 {name=l18 lab=outa}
C {lab_pin.sym} 420 390 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 420 360 0 1 {name=l20 lab=vss}
T {matched to M3} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=outa}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vdd}
T {short and wide: holds the outputs above the inverter trip while the latch resolves at slow} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=outa}
C {lab_pin.sym} 420 530 0 1 {name=l27 lab=outb}
C {lab_pin.sym} 420 500 0 1 {name=l28 lab=vdd}
T {matched to M5} 460 490 0 0 0.2 0.2 {}
T {precharge} 0 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 690 0 1 {name=l31 lab=outa}
C {lab_pin.sym} 20 660 0 1 {name=l32 lab=vdd}
T {minimum size, loads the latch little} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 660 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 690 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 420 660 0 1 {name=l36 lab=vdd}
T {as M7} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vdd}
T {as M7} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 420 830 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 420 800 0 1 {name=l44 lab=vdd}
T {as M7} 460 790 0 0 0.2 0.2 {}
T {equal, state-independent loads on outa and outb} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l46 lab=outa}
C {lab_pin.sym} 20 990 0 1 {name=l47 lab=ia}
C {lab_pin.sym} 20 960 0 1 {name=l48 lab=vdd}
T {minimum gate; the latch state must not load outa} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l49 lab=ia}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 20 1130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l52 lab=vss}
T {as M21} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 960 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 420 990 0 1 {name=l55 lab=ib}
C {lab_pin.sym} 420 960 0 1 {name=l56 lab=vdd}
T {matched to M21} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 380 1100 0 0 {name=l58 lab=outb}
C {lab_pin.sym} 420 1130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l60 lab=vss}
T {matched to M22} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l62 lab=ia}
C {lab_pin.sym} 820 990 0 1 {name=l63 lab=sa}
C {lab_pin.sym} 820 960 0 1 {name=l64 lab=vdd}
T {minimum inverter} 860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=ia}
C {lab_pin.sym} 820 1130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l68 lab=vss}
T {minimum inverter} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1220 990 0 1 {name=l71 lab=sb}
C {lab_pin.sym} 1220 960 0 1 {name=l72 lab=vdd}
T {minimum inverter} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 1180 1100 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 1220 1130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l76 lab=vss}
T {minimum inverter} 1260 1090 0 0 0.2 0.2 {}
T {NAND SR latch, q high when inp is above inn} 0 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1260 0 0 {name=l78 lab=sa}
C {lab_pin.sym} 20 1290 0 1 {name=l79 lab=q}
C {lab_pin.sym} 20 1260 0 1 {name=l80 lab=vdd}
T {minimum gate} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 380 1260 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 420 1290 0 1 {name=l83 lab=q}
C {lab_pin.sym} 420 1260 0 1 {name=l84 lab=vdd}
T {as M11} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 lab=q}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=sa}
C {lab_pin.sym} 20 1430 0 1 {name=l87 lab=n1}
C {lab_pin.sym} 20 1400 0 1 {name=l88 lab=vss}
T {as M11} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l89 lab=n1}
C {lab_pin.sym} 380 1400 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 420 1430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l92 lab=vss}
T {as M11} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1260 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1260 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 820 1290 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 820 1260 0 1 {name=l96 lab=vdd}
T {mirror of M11} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1260 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 1260 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1220 1290 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 1220 1260 0 1 {name=l100 lab=vdd}
T {as M11} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 780 1400 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 820 1430 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 820 1400 0 1 {name=l104 lab=vss}
T {as M11} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l105 lab=n2}
C {lab_pin.sym} 1180 1400 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1220 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l108 lab=vss}
T {as M11} 1260 1390 0 0 0.2 0.2 {}
T {kickback neutralisers, channel collapses as the pair turns on} 0 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M19 L=0.5 W=21 nf=7 mult=1 ad=3.48 as=3.48 pd=26.32 ps=26.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l109 lab=clk}
C {lab_pin.sym} -20 1560 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 20 1590 0 1 {name=l111 lab=clk}
C {lab_pin.sym} 20 1560 0 1 {name=l112 lab=vss}
T {cancels the pair's channel charge at the clock edge (7/8 of the pair's W, zero net kick near 7/8 by sweep at tt)} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=M20 L=0.5 W=21 nf=7 mult=1 ad=3.48 as=3.48 pd=26.32 ps=26.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l113 lab=clk}
C {lab_pin.sym} 380 1560 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 420 1590 0 1 {name=l115 lab=clk}
C {lab_pin.sym} 420 1560 0 1 {name=l116 lab=vss}
T {matched to M19} 460 1550 0 0 0.2 0.2 {}
