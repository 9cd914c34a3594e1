* ol.sp  loaded amplifier open-loop gain at DC
*-----------------------------------------------------------------------
* Each output is tied to its own summing node through 1 GH and a bench
* source, so the DC loop sets the output levels while the loop is open
* at 0.1 Hz. The ncap_core gates have no DC path with refresh open and
* are held the same way, at vgb at mid-scale and at their S2 voltages in
* the +/-0.5 V cases. sump = sumn = 1.11 V as in S2.
.include $ROOT/spice/celer_amp.spice

.subckt olcase vdd c0=0 c1=0 c2=0 c3=0 vd=0
.param vsum=1.11

* bias currents
Ibn     vdd   ibn   50u
Ibp     ibp   0     50u
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen

* references and inputs through 50 Ohm
Vrefh   refhs 0     1.25
Rrefh   refhs refh  50
Vrefl   refls 0     0.75
Rrefl   refls refl  50
Vinp    vinps 0     dc 1.0 ac 0.5
Rinp    vinps vinp  50
Vinn    vinns 0     dc 1.0 ac 0.5 180
Rinn    vinns vinn  50

* held switch states: sig closed, reset and refresh open
Vhigh   high  0     {vdd}
Rsig    high  sig   1k
Rsigb   0     sigb  1k
Rphi    0     phi   1k
Rphib   high  phib  1k
Rplo    0     plo   1k
Rplob   high  plob  1k
Rnhi    0     nhi   1k
Rnhib   high  nhib  1k
Rnlo    0     nlo   1k
Rnlob   high  nlob  1k
Rrst    0     rst   1k
Rrstb   high  rstb  1k
Vb0     b0s   0     {c0*vdd}
Rb0     b0s   b0    1k
Vb1     b1s   0     {c1*vdd}
Rb1     b1s   b1    1k
Vb2     b2s   0     {c2*vdd}
Rb2     b2s   b2    1k
Vb3     b3s   0     {c3*vdd}
Rb3     b3s   b3    1k

Xamp    vinp vinn refh refl outp outn
+       sig sigb phi phib plo plob nhi nhib nlo nlob rst rstb b0 b1 b2 b3
+       vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  celer_amp

* DC hold of the outputs and the cell gates
Lp      outp  holdp         1G
Vholdp  holdp xamp.sump     {vd/2 + 1.0 - vsum}
Ln      outn  holdn         1G
Vholdn  holdn xamp.sumn     {-vd/2 + 1.0 - vsum}
Lgp     xamp.xcell.gp  holdgp        1G
Vholdgp holdgp         vgb           0
Lgn     xamp.xcell.gn  holdgn        1G
Vholdgn holdgn         vgb           0

* column bus and ADC sampling load
Cloadp  outp  0  5p
Cloadn  outn  0  5p
.ends

Vdd     vdd   0     {vdd}

* codes 0 and 14 at mid-scale and at -0.5 V and +0.5 V differential output
Xmid0   vdd  olcase vd=0
Xneg0   vdd  olcase vd=-0.5
Xpos0   vdd  olcase vd=0.5
Xmid14  vdd  olcase c1=1 c2=1 c3=1 vd=0
Xneg14  vdd  olcase c1=1 c2=1 c3=1 vd=-0.5
Xpos14  vdd  olcase c1=1 c2=1 c3=1 vd=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate coupling at mid-scale, where the holds are open
ac lin 1 1meg 1meg
wrdata ol_coupling.txt
+ v(xmid0.xamp.xcell.gp) v(xmid0.outn) v(xmid0.xamp.xcell.gn) v(xmid0.outp)
+ v(xmid14.xamp.xcell.gp) v(xmid14.outn) v(xmid14.xamp.xcell.gn) v(xmid14.outp)
let ap0 = real(v(xmid0.xamp.xcell.gp) / v(xmid0.outn))
let an0 = real(v(xmid0.xamp.xcell.gn) / v(xmid0.outp))
let ap14 = real(v(xmid14.xamp.xcell.gp) / v(xmid14.outn))
let an14 = real(v(xmid14.xamp.xcell.gn) / v(xmid14.outp))

* S2 gate holds: each gate follows the far output's 0.25 V swing from S0
* A transient of the held cases would need the reset and refresh sequence
* that this DC bench lacks, so the gates are set from the coupling. This
* leaves out the refresh switch's charge injection and the larger gate
* capacitance of a device in triode, and lands within 11 mV of the loop
* bench's transient. The alters must run while the .ac plot holding the
* ratios is current.
alter @v.xneg0.vholdgp[dc] = 0.25 * ap0
alter @v.xneg0.vholdgn[dc] = -0.25 * an0
alter @v.xpos0.vholdgp[dc] = -0.25 * ap0
alter @v.xpos0.vholdgn[dc] = 0.25 * an0
alter @v.xneg14.vholdgp[dc] = 0.25 * ap14
alter @v.xneg14.vholdgn[dc] = -0.25 * an14
alter @v.xpos14.vholdgp[dc] = -0.25 * ap14
alter @v.xpos14.vholdgn[dc] = 0.25 * an14

* held state and DC gain
op
wrdata ol_gates.txt
+ v(xmid0.xamp.xcell.gp) v(xmid0.xamp.xcell.gn) v(xmid0.vgb)
+ v(xneg0.xamp.xcell.gp) v(xneg0.xamp.xcell.gn) v(xneg0.vgb)
+ v(xpos0.xamp.xcell.gp) v(xpos0.xamp.xcell.gn) v(xpos0.vgb)
+ v(xmid14.xamp.xcell.gp) v(xmid14.xamp.xcell.gn) v(xmid14.vgb)
+ v(xneg14.xamp.xcell.gp) v(xneg14.xamp.xcell.gn) v(xneg14.vgb)
+ v(xpos14.xamp.xcell.gp) v(xpos14.xamp.xcell.gn) v(xpos14.vgb)
ac lin 1 0.1 0.1
wrdata ol.txt
+ v(xmid0.outp) v(xmid0.outn) v(xmid0.xamp.sump) v(xmid0.xamp.sumn)
+ v(xneg0.outp) v(xneg0.outn) v(xneg0.xamp.sump) v(xneg0.xamp.sumn)
+ v(xpos0.outp) v(xpos0.outn) v(xpos0.xamp.sump) v(xpos0.xamp.sumn)
+ v(xmid14.outp) v(xmid14.outn) v(xmid14.xamp.sump) v(xmid14.xamp.sumn)
+ v(xneg14.outp) v(xneg14.outn) v(xneg14.xamp.sump) v(xneg14.xamp.sumn)
+ v(xpos14.outp) v(xpos14.outn) v(xpos14.xamp.sump) v(xpos14.xamp.sumn)
.endc
.end
