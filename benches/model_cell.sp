* model_cell.sp  cell admittance and gate coupling at every code
*-----------------------------------------------------------------------
* Each code's core and PMOS load sit between bench sources with a
* differential AC drive, and the current into each output is sensed.
* Refresh is open, so each gate sits on vgb through 1 GH and each array
* plate on its source node through 1 GH. The command sets the outputs
* at 1.0 V, as refreshed in S0, or at the S2 final state (outp 1.25 V,
* outn 0.75 V), where each gate has followed the far output by the
* coupling ratio times 0.25 V.
* fill: includes

* supply and bias
Vdd     vdd   0     {vdd}
Ibn     vdd   ibn   50u
Ibp     ibp   0     50u
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen
Vhigh   high  0     {vdd}

.subckt cellcase vdd vgb tailbias tailcas pbias pcas high c0=0 c1=0 c2=0 c3=0 vp=1.0 vn=1.0 gp=0 gn=0
Vdp     dp    0     dc {vp} ac 0.5
Vdn     dn    0     dc {vn} ac 0.5 180
Vsp     dp    outp  0
Vsn     dn    outn  0
Rrfr    0     rfr   1k
Rrfrb   high  rfrb  1k
Rb0     bit0  b0    1k
Rb1     bit1  b1    1k
Rb2     bit2  b2    1k
Rb3     bit3  b3    1k
Vb0     bit0  0     {c0 * vdd}
Vb1     bit1  0     {c1 * vdd}
Vb2     bit2  0     {c2 * vdd}
Vb3     bit3  0     {c3 * vdd}
Xcell   outp outn vgb rfr rfrb b0 b1 b2 b3 tailbias tailcas 0  ncap_core
Xload   outp outn pbias pcas vdd  ncap_load
Lgp     xcell.gp   holdgp   1G
Vholdgp holdgp     vgb      {gp}
Lgn     xcell.gn   holdgn   1G
Vholdgn holdgn     vgb      {gn}
Lxp0    xcell.xp0  xcell.sp 1G
Lxp1    xcell.xp1  xcell.sp 1G
Lxp2    xcell.xp2  xcell.sp 1G
Lxp3    xcell.xp3  xcell.sp 1G
Lxn0    xcell.xn0  xcell.sn 1G
Lxn1    xcell.xn1  xcell.sn 1G
Lxn2    xcell.xn2  xcell.sn 1G
Lxn3    xcell.xn3  xcell.sn 1G
.ends

* fill: codes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 2g
* fill: writes
.endc
.end
