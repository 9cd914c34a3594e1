* calflag.sp  calibration with the threshold lowered in chosen trials
*-----------------------------------------------------------------------
* vthr drops to 1.20 V, below the settled outp, during the trials of b3
* and b1 only. Every decision of those trials must then read "above", so
* a working path ends at code 4 (b3 and b1 cleared, found 5, less one)
* with both comparators flagging. A dead strobe or stuck comparator keeps
* 14 or flags on one side only.
.include $ROOT/spice/celer_digital.spice
.include $ROOT/spice/celer_amp.spice
.include $ROOT/spice/celer_top.spice

.param trel=20.3n

* supply and bias currents
Vdd     vdd   0     pwl(0 0 10n {vdd})
Ibn     vdd   ibn   pwl(0 0 10n 50u)
Ibp     ibp   0     pwl(0 0 10n 50u)

* references and threshold through 50 Ohm
Vrefh   refhs 0     1.25
Rrefh   refhs refh  50
Vrefl   refls 0     0.75
Rrefl   refls refl  50
* trial cycles of b3 from 644.37 ns and of b1 from 1044.37 ns, 200 ns each,
* after six warm-up cycles
Vthr    thrs  0     pwl(0 1.265 640n 1.265 640.2n 1.20 840n 1.20 840.2n 1.265
+                       1040n 1.265 1040.2n 1.20 1240n 1.20 1240.2n 1.265)
Rthr    thrs  vthr  50

* clock, reset and mode through their source impedances
Vclk    clks  0     pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclk    clks  clk   50
Vrstn   rstns 0     pwl(0 0 {trel} 0 {trel+0.1n} {vdd})
Rrstn   rstns rst_n 1k
Vcalen  calens 0    {vdd}
Rcalen  calens cal_en 1k

* signal inputs, unused while calibrating
Vinp    vinps 0     0.75
Rinp    vinps vinp  50
Vinn    vinns 0     0.75
Rinn    vinns vinn  50

Xdut    vinp vinn refh refl vthr ibn ibp clk rst_n cal_en
+       outp outn b0 b1 b2 b3 done vdd 0  celer_top

* column bus and ADC sampling load
Cloadp  outp  0  5p
Cloadn  outn  0  5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(vthr) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(xdut.q_a) v(xdut.q_b) v(xdut.nhi)
tran 50p 1.46u
wrdata calflag.txt v(outp) v(vthr) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(xdut.q_a) v(xdut.q_b) v(xdut.nhi)
.endc
.end
