* loop_cal.sp  celer_top calibration and the first step after done
*-----------------------------------------------------------------------
* Release and input steps are those of top.sp. The loop bench reads the
* S2 final state of the first cycle after done (S1 at 1469.37 ns, S2 from
* 1494.37 to 1544.37 ns), and the inputs move 0.5 ns after those edges.
* meas.loop replaces each fill line before the run.
* fill: includes

* supply and bias currents
Vdd     vdd    0      pwl(0 0 10n {vdd})
Ibn     vdd    ibn    pwl(0 0 10n 50u)
Ibp     ibp    0      pwl(0 0 10n 50u)

* references and threshold
Vrefh   refhs  0      1.25
Rrefh   refhs  refh   50
Vrefl   refls  0      0.75
Rrefl   refls  refl   50
Vthr    thrs   0      1.265
Rthr    thrs   vthr   50

* clock, reset and mode
Vclk    clks   0      pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclk    clks   clk    50
Vrstn   rstns  0      pwl(0 0 20.3n 0 20.4n {vdd})
Rrstn   rstns  rst_n  1k
Vcalen  calens 0      {vdd}
Rcalen  calens cal_en 1k

* signal inputs, one step cycle after done
Vinp    vinps  0      pwl(0 0.75 1469.87n 0.75 1470.07n 1.25 1494.87n 1.25 1495.07n 0.75)
Rinp    vinps  vinp   50
Vinn    vinns  0      pwl(0 0.75 1494.87n 0.75 1495.07n 1.25)
Rinn    vinns  vinn   50

Xdut    vinp vinn refh refl vthr ibn ibp clk rst_n cal_en
+       outp outn b0 b1 b2 b3 done vdd 0  celer_top

Cloadp  outp   0      5p
Cloadn  outn   0      5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* fill: save
tran 50p 1550n
* fill: write
.endc
.end
