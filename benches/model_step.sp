* model_step.sp  amplifier steps at the codes that the model is held to
*-----------------------------------------------------------------------
* One signal cycle after a long reset, at each compared code: the reset
* opens at 600 ns (S1), the inputs take half a step 0.5 ns later, and the
* full 1 V differential step follows 25 ns later (S2). vgb comes down from
* its power-up overshoot only near 400 ns, so an earlier release starts
* the cell's gates up to 0.15 V high. The reset reaches
* the switches through the product's buffers. Each case has its own
* bias generator, references and 5 pF loads.
* fill: includes

.subckt stepcase vinps vinns rsts vdd c0=0 c1=0 c2=0 c3=0
Ibn     vdd   ibn   pwl(0 0 10n 50u)
Ibp     ibp   0     pwl(0 0 10n 50u)
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen

* references and inputs through 50 Ohm
Vrefh   refhs 0     1.25
Rrefh   refhs refh  50
Vrefl   refls 0     0.75
Rrefl   refls refl  50
Rinp    vinps vinp  50
Rinn    vinns vinn  50

* held selects: sig made, references open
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
Vb0     b0s   0     {c0 * vdd}
Rb0     b0s   b0    1k
Vb1     b1s   0     {c1 * vdd}
Rb1     b1s   b1    1k
Vb2     b2s   0     {c2 * vdd}
Rb2     b2s   b2    1k
Vb3     b3s   0     {c3 * vdd}
Rb3     b3s   b3    1k

* reset through the product's drivers
Xrstp   rsts  0 0 vdd vdd rst   sky130_fd_sc_hd__buf_4
Xrstn   rsts  0 0 vdd vdd rstb  sky130_fd_sc_hd__inv_4

Xamp    vinp vinn refh refl outp outn
+       sig sigb phi phib plo plob nhi nhib nlo nlob rst rstb b0 b1 b2 b3
+       vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  celer_amp

Cloadp  outp  0  5p
Cloadn  outn  0  5p
.ends

Vdd     vdd   0     pwl(0 0 10n {vdd})
Vrst    rstv  0     pwl(0 0 10n {vdd} 600n {vdd} 600.1n 0)
Rrst    rstv  rsts  50
Vinp    vinps 0     pwl(0 0.75 600.5n 0.75 600.7n 1.25 625.5n 1.25 625.7n 0.75)
Vinn    vinns 0     pwl(0 0.75 625.5n 0.75 625.7n 1.25)

* fill: codes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* fill: run
.endc
.end
