* top.sp  whole circuit: calibration, calibrated step, code-0 step
*-----------------------------------------------------------------------
.include $ROOT/spice/celer_digital.spice
.include $ROOT/spice/celer_amp.spice
.include $ROOT/spice/celer_top.spice

.param trel1=20.3n trel2=1582.8n

* supply and bias currents
Vdd     vdd   0     pwl(0 0 10n {vdd})
Ibn     vdd   ibn   pwl(0 0 10n 50u)
Ibp     ibp   0     pwl(0 0 10n 50u)

* references and threshold through 50 Ohm
Vrefh   refhs 0     1.25
Rrefh   refhs refh  50
Vrefl   refls 0     0.75
Rrefl   refls refl  50
Vthr    thrs  0     1.265
Rthr    thrs  vthr  50

* clock, reset and mode through their source impedances
Vclk    clks  0     pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclk    clks  clk   50
Vrstn   rstns 0     pwl(0 0 {trel1} 0 {trel1+0.1n} {vdd} 1550n {vdd} 1550.1n 0 {trel2} 0 {trel2+0.1n} {vdd})
Rrstn   rstns rst_n 1k
Vcalen  calens 0    pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
Rcalen  calens cal_en 1k

* signal inputs
* The calibration runs from the first release, and the first cycle after
* done is the calibrated step (S1 at 1469.37 ns, S2 at 1494.37 ns). A
* second reset then clears the code, and the first cycle after it is the
* code-0 step (S1 at 1631.87 ns, S2 at 1656.87 ns), taken long after
* power-up and after a reset, as the calibrated one is. Levels move 0.5 ns
* after those edges with 0.2 ns ramps.
Vinp    vinps 0     pwl(0 0.75 1469.87n 0.75 1470.07n 1.25 1494.87n 1.25 1495.07n 0.75
+                       1632.37n 0.75 1632.57n 1.25 1657.37n 1.25 1657.57n 0.75)
Rinp    vinps vinp  50
Vinn    vinns 0     pwl(0 0.75 1494.87n 0.75 1495.07n 1.25 1544n 1.25 1544.2n 0.75
+                       1657.37n 0.75 1657.57n 1.25)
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
save v(outp) v(outn) v(vinp) v(vinn) v(vthr) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(xdut.rst) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xamp.xcell.sp) v(xdut.xamp.xcell.sn) i(vdd)
save v(vdd) v(xdut.xamp.xcell.gp) v(xdut.xamp.xcell.gn) v(xdut.vgb) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp)
+    v(xdut.vbpc) v(xdut.vref) v(xdut.tailbias) v(xdut.tailcas) v(xdut.pbias) v(xdut.pcas)
+    v(xdut.xamp.sump) v(xdut.xamp.sumn)
tran 50p 1.712u
wrdata top.txt v(outp) v(outn) v(vinp) v(vinn) v(vthr) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(xdut.rst) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xamp.xcell.sp) v(xdut.xamp.xcell.sn) i(vdd)

* highest level of the cell gates, vgb and every bias line over the final supply
foreach node xamp.xcell.gp xamp.xcell.gn vgb vbn vbnc vbp vbpc vref tailbias tailcas pbias pcas xamp.sump xamp.sumn
  let peak = vecmax(v(xdut.$node)) - vecmax(v(vdd))
  echo "supply_peak $node $&peak"
end
.endc
.end
