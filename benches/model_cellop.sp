* model_cellop.sp  operating point of the cell devices, array off and on
*-----------------------------------------------------------------------
* The cell and its load sit between bench sources at 1.0 V with refresh
* open, at code 0 and at code 15. The command reads every device's
* small-signal parameters from the two operating points.
* fill: includes

Vdd     vdd   0     {vdd}
Ibn     vdd   ibn   50u
Ibp     ibp   0     50u
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen
Vhigh   high  0     {vdd}

.subckt opcase vdd vgb tailbias tailcas pbias pcas high bits
Vdp     outp  0     1.0
Vdn     outn  0     1.0
Rrfr    0     rfr   1k
Rrfrb   high  rfrb  1k
Rbits   bits  b     1k
Xcell   outp outn vgb rfr rfrb b b b b tailbias tailcas 0  ncap_core
Xload   outp outn pbias pcas vdd  ncap_load
Lgp     xcell.gp   vgb      1G
Lgn     xcell.gn   vgb      1G
Lxp0    xcell.xp0  xcell.sp 1G
Lxp1    xcell.xp1  xcell.sp 1G
Lxp2    xcell.xp2  xcell.sp 1G
Lxp3    xcell.xp3  xcell.sp 1G
Lxn0    xcell.xn0  xcell.sn 1G
Lxn1    xcell.xn1  xcell.sn 1G
Lxn2    xcell.xn2  xcell.sn 1G
Lxn3    xcell.xn3  xcell.sn 1G
.ends

Xoff    vdd vgb tailbias tailcas pbias pcas high 0     opcase
Xon     vdd vgb tailbias tailcas pbias pcas high high  opcase

.control
set num_threads=1
op
* fill: show
.endc
.end
