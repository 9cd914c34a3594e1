* startup.sp  supply ramp with the amplifier held in reset
*-----------------------------------------------------------------------
* celer_amp and bias_gen are driven directly, with rst and sig tied to
* the ramping supply through 1 kOhm as the logic would hold them. The
* logic is left out because its output bridges drive a fixed {vdd} and
* would not follow the ramp. The references and inputs are external and
* stay at their levels, and the bias currents ramp with the supply.
* Each code runs on a 1 us ramp and on the 10 ns ramp of the top bench,
* each case on its own supply. Start-up is counted from the end of each
* ramp.
.include $ROOT/spice/celer_amp.spice

.subckt sucase vdd c1=0 c2=0 c3=0 ramp=1u

* bias currents
Ibn     vdd   ibn   pwl(0 0 {ramp} 50u)
Ibp     ibp   0     pwl(0 0 {ramp} 50u)
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen

* references and inputs through 50 Ohm
Vrefh   refhs 0     1.25
Rrefh   refhs refh  50
Vrefl   refls 0     0.75
Rrefl   refls refl  50
Vinp    vinps 0     1.0
Rinp    vinps vinp  50
Vinn    vinns 0     1.0
Rinn    vinns vinn  50

* held switch states: sig and reset closed, high levels follow the supply
Rsig    vdd   sig   1k
Rsigb   0     sigb  1k
Rphi    0     phi   1k
Rphib   vdd   phib  1k
Rplo    0     plo   1k
Rplob   vdd   plob  1k
Rnhi    0     nhi   1k
Rnhib   vdd   nhib  1k
Rnlo    0     nlo   1k
Rnlob   vdd   nlob  1k
Rrst    vdd   rst   1k
Rrstb   0     rstb  1k
Rb0     0     b0    1k
Rb1     b1s   b1    1k
Rb2     b2s   b2    1k
Rb3     b3s   b3    1k
Eb1     b1s   0     vdd 0 {c1}
Eb2     b2s   0     vdd 0 {c2}
Eb3     b3s   0     vdd 0 {c3}

Xamp    vinp vinn refh refl outp outn
+       sig sigb phi phib plo plob nhi nhib nlo nlob rst rstb b0 b1 b2 b3
+       vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  celer_amp

* column bus and ADC sampling load
Cloadp  outp  0  5p
Cloadn  outn  0  5p
.ends

* supply ramps of 1 us and 10 ns
Vdd     vdd    0     pwl(0 0 1u {vdd})
Vddf    vddf   0     pwl(0 0 10n {vdd})

* codes 0 and 14 on each ramp
X0      vdd    sucase
X14     vdd    sucase c1=1 c2=1 c3=1
X0f     vddf   sucase ramp=10n
X14f    vddf   sucase c1=1 c2=1 c3=1 ramp=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3u 0 0.5n uic
wrdata startup.txt v(x0.outp) v(x0.outn) v(x14.outp) v(x14.outn) v(x0f.outp) v(x0f.outn) v(x14f.outp) v(x14f.outn) v(vdd)

* highest level of the cell gates, vgb and every bias line over each case's final supply
foreach node xamp.xcell.gp xamp.xcell.gn vgb vbn vbnc vbp vbpc vref tailbias tailcas pbias pcas xamp.sump xamp.sumn
  let peak = vecmax(v(x0.$node)) - vecmax(v(vdd))
  echo "supply_peak $node $&peak"
  let peak = vecmax(v(x14.$node)) - vecmax(v(vdd))
  echo "supply_peak $node $&peak"
  let peak = vecmax(v(x0f.$node)) - vecmax(v(vddf))
  echo "supply_peak $node $&peak"
  let peak = vecmax(v(x14f.$node)) - vecmax(v(vddf))
  echo "supply_peak $node $&peak"
end
.endc
.end
