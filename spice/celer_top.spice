* ---------------------------------------------------------------------------
* celer_top.spice  Amplifier, bias, comparators and calibration logic
* ---------------------------------------------------------------------------

.subckt celer_top vinp vinn refh refl vthr ibn ibp clk rst_n cal_en
+ outp outn b0 b1 b2 b3 done vdd vss

* ------------------------------------------------------------ analog
Xamp    vinp vinn refh refl outp outn
+       sig sigb phi phib plo plob nhi nhib nlo nlob rst rstb b0 b1 b2 b3
+       vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd vss  celer_amp
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd vss  bias_gen

* ------------------------------------------------------------ overshoot comparators
Xcmpa   outp vthr clk_a q_a qa_n vdd vss  strongarm
Xcmpb   outp vthr clk_b q_b qb_n vdd vss  strongarm
* Dummies on outn match the load and the kickback that outp sees, so the
* differential output carries neither.
Xdmya   outn vthr clk_a da_p da_n vdd vss  strongarm
Xdmyb   outn vthr clk_b db_p db_n vdd vss  strongarm
* about 5 pF keeps the threshold still under kickback
Xcthr   vthr vss  sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* ------------------------------------------------------------ logic and drivers
Xdig    clk rst_n cal_en q_a q_b clk_a clk_b rst rstb sig sigb
+       phi phib plo plob nhi nhib nlo nlob b0 b1 b2 b3 done vdd vss  celer_digital

* ------------------------------------------------------------ wire load estimates
Cwqa    q_a    vss  10f
Cwqb    q_b    vss  10f
Cwcka   clk_a  vss  20f
Cwckb   clk_b  vss  20f
Cwrst   rst    vss  40f
Cwrstb  rstb   vss  40f
Cwb0    b0     vss  20f
Cwb1    b1     vss  20f
Cwb2    b2     vss  20f
Cwb3    b3     vss  20f
.ends celer_top
