* boost.sp  booster loop margins in four held states
*-----------------------------------------------------------------------
* Four copies of the amplifier at code 14, each with its own bias, are
* held in the states reset, mid, high and low. The plates of the bits that
* are off float behind their switches, so each is held on its cell source
* through 1 GH. With reset and refresh open, the summing nodes and cell
* gates are held the same way. The holds are open above 1 kHz.
* meas.stability replaces each fill line before the run.
* fill: includes
.options sparse

Vdd           vdd              0                {vdd}

*-----------------------------------------------------------------------
* state reset
*-----------------------------------------------------------------------
Ibn_reset     vdd              ibn_reset        50u
Ibp_reset     ibp_reset        0                50u
Xbias_reset   ibn_reset ibp_reset vbn_reset vbnc_reset vbp_reset vbpc_reset vref_reset vgb_reset tailbias_reset tailcas_reset
+             pbias_reset pcas_reset vdd 0  bias_gen

Vrefh_reset   refhs_reset      0                1.25
Rrefh_reset   refhs_reset      refh_reset       50
Vrefl_reset   refls_reset      0                0.75
Rrefl_reset   refls_reset      refl_reset       50
Vthr_reset    thrs_reset       0                1.265
Rthr_reset    thrs_reset       vthr_reset       50
Xcthr_reset   vthr_reset       0                sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* inputs, switch enables and code
Rinp_reset    vinps_reset      vinp_reset       50
Rinn_reset    vinns_reset      vinn_reset       50
* fill: sources_reset

Xamp_reset    vinp_reset vinn_reset refh_reset refl_reset outp_reset outn_reset
+             sig_reset sigb_reset phi_reset phib_reset plo_reset plob_reset nhi_reset nhib_reset nlo_reset nlob_reset rst_reset rstb_reset
+             b0_reset b1_reset b2_reset b3_reset vbn_reset vbnc_reset vbp_reset vbpc_reset vref_reset vgb_reset tailbias_reset tailcas_reset
+             pbias_reset pcas_reset vdd 0 gatep_reset cascp_reset gaten_reset cascn_reset  celer_amp_boost

Xcmpa_reset   outp_reset vthr_reset clk_a_reset qa_reset qan_reset vdd 0  strongarm
Xcmpb_reset   outp_reset vthr_reset clk_b_reset qb_reset qbn_reset vdd 0  strongarm
Cwqa_reset    qa_reset         0                10f
Cwqb_reset    qb_reset         0                10f
Cloadp_reset  outp_reset       0                5p
Cloadn_reset  outn_reset       0                5p

* plate holds
Lxp0_reset    xamp_reset.xcell.xp0    xamp_reset.xcell.sp     1G
Lxp1_reset    xamp_reset.xcell.xp1    xamp_reset.xcell.sp     1G
Lxp2_reset    xamp_reset.xcell.xp2    xamp_reset.xcell.sp     1G
Lxp3_reset    xamp_reset.xcell.xp3    xamp_reset.xcell.sp     1G
Lxn0_reset    xamp_reset.xcell.xn0    xamp_reset.xcell.sn     1G
Lxn1_reset    xamp_reset.xcell.xn1    xamp_reset.xcell.sn     1G
Lxn2_reset    xamp_reset.xcell.xn2    xamp_reset.xcell.sn     1G
Lxn3_reset    xamp_reset.xcell.xn3    xamp_reset.xcell.sn     1G

*-----------------------------------------------------------------------
* state mid
*-----------------------------------------------------------------------
Ibn_mid       vdd              ibn_mid          50u
Ibp_mid       ibp_mid          0                50u
Xbias_mid     ibn_mid ibp_mid vbn_mid vbnc_mid vbp_mid vbpc_mid vref_mid vgb_mid tailbias_mid tailcas_mid
+             pbias_mid pcas_mid vdd 0  bias_gen

Vrefh_mid     refhs_mid        0                1.25
Rrefh_mid     refhs_mid        refh_mid         50
Vrefl_mid     refls_mid        0                0.75
Rrefl_mid     refls_mid        refl_mid         50
Vthr_mid      thrs_mid         0                1.265
Rthr_mid      thrs_mid         vthr_mid         50
Xcthr_mid     vthr_mid         0                sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* inputs, switch enables and code
Rinp_mid      vinps_mid        vinp_mid         50
Rinn_mid      vinns_mid        vinn_mid         50
* fill: sources_mid

Xamp_mid      vinp_mid vinn_mid refh_mid refl_mid outp_mid outn_mid
+             sig_mid sigb_mid phi_mid phib_mid plo_mid plob_mid nhi_mid nhib_mid nlo_mid nlob_mid rst_mid rstb_mid
+             b0_mid b1_mid b2_mid b3_mid vbn_mid vbnc_mid vbp_mid vbpc_mid vref_mid vgb_mid tailbias_mid tailcas_mid
+             pbias_mid pcas_mid vdd 0 gatep_mid cascp_mid gaten_mid cascn_mid  celer_amp_boost

Xcmpa_mid     outp_mid vthr_mid clk_a_mid qa_mid qan_mid vdd 0  strongarm
Xcmpb_mid     outp_mid vthr_mid clk_b_mid qb_mid qbn_mid vdd 0  strongarm
Cwqa_mid      qa_mid           0                10f
Cwqb_mid      qb_mid           0                10f
Cloadp_mid    outp_mid         0                5p
Cloadn_mid    outn_mid         0                5p

* plate holds
Lxp0_mid      xamp_mid.xcell.xp0      xamp_mid.xcell.sp       1G
Lxp1_mid      xamp_mid.xcell.xp1      xamp_mid.xcell.sp       1G
Lxp2_mid      xamp_mid.xcell.xp2      xamp_mid.xcell.sp       1G
Lxp3_mid      xamp_mid.xcell.xp3      xamp_mid.xcell.sp       1G
Lxn0_mid      xamp_mid.xcell.xn0      xamp_mid.xcell.sn       1G
Lxn1_mid      xamp_mid.xcell.xn1      xamp_mid.xcell.sn       1G
Lxn2_mid      xamp_mid.xcell.xn2      xamp_mid.xcell.sn       1G
Lxn3_mid      xamp_mid.xcell.xn3      xamp_mid.xcell.sn       1G

* summing node and gate holds
Lhp_mid       hp_mid                  xamp_mid.sump           1G
Lhn_mid       hn_mid                  xamp_mid.sumn           1G
Lgp_mid       xamp_mid.xcell.gp       vgb_mid                 1G
Lgn_mid       xamp_mid.xcell.gn       vgb_mid                 1G
* fill: holds_mid

*-----------------------------------------------------------------------
* state high
*-----------------------------------------------------------------------
Ibn_high      vdd              ibn_high         50u
Ibp_high      ibp_high         0                50u
Xbias_high    ibn_high ibp_high vbn_high vbnc_high vbp_high vbpc_high vref_high vgb_high tailbias_high tailcas_high
+             pbias_high pcas_high vdd 0  bias_gen

Vrefh_high    refhs_high       0                1.25
Rrefh_high    refhs_high       refh_high        50
Vrefl_high    refls_high       0                0.75
Rrefl_high    refls_high       refl_high        50
Vthr_high     thrs_high        0                1.265
Rthr_high     thrs_high        vthr_high        50
Xcthr_high    vthr_high        0                sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* inputs, switch enables and code
Rinp_high     vinps_high       vinp_high        50
Rinn_high     vinns_high       vinn_high        50
* fill: sources_high

Xamp_high     vinp_high vinn_high refh_high refl_high outp_high outn_high
+             sig_high sigb_high phi_high phib_high plo_high plob_high nhi_high nhib_high nlo_high nlob_high rst_high rstb_high
+             b0_high b1_high b2_high b3_high vbn_high vbnc_high vbp_high vbpc_high vref_high vgb_high tailbias_high tailcas_high
+             pbias_high pcas_high vdd 0 gatep_high cascp_high gaten_high cascn_high  celer_amp_boost

Xcmpa_high    outp_high vthr_high clk_a_high qa_high qan_high vdd 0  strongarm
Xcmpb_high    outp_high vthr_high clk_b_high qb_high qbn_high vdd 0  strongarm
Cwqa_high     qa_high          0                10f
Cwqb_high     qb_high          0                10f
Cloadp_high   outp_high        0                5p
Cloadn_high   outn_high        0                5p

* plate holds
Lxp0_high     xamp_high.xcell.xp0     xamp_high.xcell.sp      1G
Lxp1_high     xamp_high.xcell.xp1     xamp_high.xcell.sp      1G
Lxp2_high     xamp_high.xcell.xp2     xamp_high.xcell.sp      1G
Lxp3_high     xamp_high.xcell.xp3     xamp_high.xcell.sp      1G
Lxn0_high     xamp_high.xcell.xn0     xamp_high.xcell.sn      1G
Lxn1_high     xamp_high.xcell.xn1     xamp_high.xcell.sn      1G
Lxn2_high     xamp_high.xcell.xn2     xamp_high.xcell.sn      1G
Lxn3_high     xamp_high.xcell.xn3     xamp_high.xcell.sn      1G

* summing node and gate holds
Lhp_high      hp_high                 xamp_high.sump          1G
Lhn_high      hn_high                 xamp_high.sumn          1G
Lgp_high      xamp_high.xcell.gp      vgb_high                1G
Lgn_high      xamp_high.xcell.gn      vgb_high                1G
* fill: holds_high

*-----------------------------------------------------------------------
* state low
*-----------------------------------------------------------------------
Ibn_low       vdd              ibn_low          50u
Ibp_low       ibp_low          0                50u
Xbias_low     ibn_low ibp_low vbn_low vbnc_low vbp_low vbpc_low vref_low vgb_low tailbias_low tailcas_low
+             pbias_low pcas_low vdd 0  bias_gen

Vrefh_low     refhs_low        0                1.25
Rrefh_low     refhs_low        refh_low         50
Vrefl_low     refls_low        0                0.75
Rrefl_low     refls_low        refl_low         50
Vthr_low      thrs_low         0                1.265
Rthr_low      thrs_low         vthr_low         50
Xcthr_low     vthr_low         0                sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* inputs, switch enables and code
Rinp_low      vinps_low        vinp_low         50
Rinn_low      vinns_low        vinn_low         50
* fill: sources_low

Xamp_low      vinp_low vinn_low refh_low refl_low outp_low outn_low
+             sig_low sigb_low phi_low phib_low plo_low plob_low nhi_low nhib_low nlo_low nlob_low rst_low rstb_low
+             b0_low b1_low b2_low b3_low vbn_low vbnc_low vbp_low vbpc_low vref_low vgb_low tailbias_low tailcas_low
+             pbias_low pcas_low vdd 0 gatep_low cascp_low gaten_low cascn_low  celer_amp_boost

Xcmpa_low     outp_low vthr_low clk_a_low qa_low qan_low vdd 0  strongarm
Xcmpb_low     outp_low vthr_low clk_b_low qb_low qbn_low vdd 0  strongarm
Cwqa_low      qa_low           0                10f
Cwqb_low      qb_low           0                10f
Cloadp_low    outp_low         0                5p
Cloadn_low    outn_low         0                5p

* plate holds
Lxp0_low      xamp_low.xcell.xp0      xamp_low.xcell.sp       1G
Lxp1_low      xamp_low.xcell.xp1      xamp_low.xcell.sp       1G
Lxp2_low      xamp_low.xcell.xp2      xamp_low.xcell.sp       1G
Lxp3_low      xamp_low.xcell.xp3      xamp_low.xcell.sp       1G
Lxn0_low      xamp_low.xcell.xn0      xamp_low.xcell.sn       1G
Lxn1_low      xamp_low.xcell.xn1      xamp_low.xcell.sn       1G
Lxn2_low      xamp_low.xcell.xn2      xamp_low.xcell.sn       1G
Lxn3_low      xamp_low.xcell.xn3      xamp_low.xcell.sn       1G

* summing node and gate holds
Lhp_low       hp_low                  xamp_low.sump           1G
Lhn_low       hn_low                  xamp_low.sumn           1G
Lgp_low       xamp_low.xcell.gp       vgb_low                 1G
Lgn_low       xamp_low.xcell.gn       vgb_low                 1G
* fill: holds_low

*-----------------------------------------------------------------------
* Tian probes
*-----------------------------------------------------------------------
* Each probe breaks a booster loop between the booster output (gate) and
* the cascode gates (casc).
Vpp_reset      cascp_reset      gatep_reset      dc 0 ac 0
Ipp_reset      0                cascp_reset      dc 0 ac 0
Vpp_mid        cascp_mid        gatep_mid        dc 0 ac 0
Ipp_mid        0                cascp_mid        dc 0 ac 0
Vpp_high       cascp_high       gatep_high       dc 0 ac 0
Ipp_high       0                cascp_high       dc 0 ac 0
Vpp_low        cascp_low        gatep_low        dc 0 ac 0
Ipp_low        0                cascp_low        dc 0 ac 0
Vpn_reset      cascn_reset      gaten_reset      dc 0 ac 0
Ipn_reset      0                cascn_reset      dc 0 ac 0
Vpn_mid        cascn_mid        gaten_mid        dc 0 ac 0
Ipn_mid        0                cascn_mid        dc 0 ac 0
Vpn_high       cascn_high       gaten_high       dc 0 ac 0
Ipn_high       0                cascn_high       dc 0 ac 0
Vpn_low        cascn_low        gaten_low        dc 0 ac 0
Ipn_low        0                cascn_low        dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* held outputs
op
wrdata dc.txt v(outp_reset) v(outn_reset) v(outp_mid) v(outn_mid) v(outp_high) v(outn_high) v(outp_low) v(outn_low)

* side p probes driven, the others closed
alter @vpp_reset[acmag] = 1
alter @ipp_reset[acmag] = 0
alter @vpp_mid[acmag] = 1
alter @ipp_mid[acmag] = 0
alter @vpp_high[acmag] = 1
alter @ipp_high[acmag] = 0
alter @vpp_low[acmag] = 1
alter @ipp_low[acmag] = 0
ac dec 40 10k 10g
wrdata boost_p_v.txt i(vpp_reset) v(cascp_reset) i(vpp_mid) v(cascp_mid) i(vpp_high) v(cascp_high) i(vpp_low) v(cascp_low)
alter @vpp_reset[acmag] = 0
alter @ipp_reset[acmag] = 1
alter @vpp_mid[acmag] = 0
alter @ipp_mid[acmag] = 1
alter @vpp_high[acmag] = 0
alter @ipp_high[acmag] = 1
alter @vpp_low[acmag] = 0
alter @ipp_low[acmag] = 1
ac dec 40 10k 10g
wrdata boost_p_i.txt i(vpp_reset) v(cascp_reset) i(vpp_mid) v(cascp_mid) i(vpp_high) v(cascp_high) i(vpp_low) v(cascp_low)
alter @vpp_reset[acmag] = 0
alter @ipp_reset[acmag] = 0
alter @vpp_mid[acmag] = 0
alter @ipp_mid[acmag] = 0
alter @vpp_high[acmag] = 0
alter @ipp_high[acmag] = 0
alter @vpp_low[acmag] = 0
alter @ipp_low[acmag] = 0

* side n probes driven, the others closed
alter @vpn_reset[acmag] = 1
alter @ipn_reset[acmag] = 0
alter @vpn_mid[acmag] = 1
alter @ipn_mid[acmag] = 0
alter @vpn_high[acmag] = 1
alter @ipn_high[acmag] = 0
alter @vpn_low[acmag] = 1
alter @ipn_low[acmag] = 0
ac dec 40 10k 10g
wrdata boost_n_v.txt i(vpn_reset) v(cascn_reset) i(vpn_mid) v(cascn_mid) i(vpn_high) v(cascn_high) i(vpn_low) v(cascn_low)
alter @vpn_reset[acmag] = 0
alter @ipn_reset[acmag] = 1
alter @vpn_mid[acmag] = 0
alter @ipn_mid[acmag] = 1
alter @vpn_high[acmag] = 0
alter @ipn_high[acmag] = 1
alter @vpn_low[acmag] = 0
alter @ipn_low[acmag] = 1
ac dec 40 10k 10g
wrdata boost_n_i.txt i(vpn_reset) v(cascn_reset) i(vpn_mid) v(cascn_mid) i(vpn_high) v(cascn_high) i(vpn_low) v(cascn_low)
alter @vpn_reset[acmag] = 0
alter @ipn_reset[acmag] = 0
alter @vpn_mid[acmag] = 0
alter @ipn_mid[acmag] = 0
alter @vpn_high[acmag] = 0
alter @ipn_high[acmag] = 0
alter @vpn_low[acmag] = 0
alter @ipn_low[acmag] = 0
.endc
.end
