* model_ota.sp  OTA transconductance, admittances, slew current and noise
*-----------------------------------------------------------------------
* Each case holds its OTA at DC through 1 GH from the outputs to the
* inputs (0.11 V up, so sump = sumn = 1.11 V as in S2) and drives or
* shorts its nodes through 1 F, so the loop is open at every analysis
* frequency. The CMFB amplifier senses the outputs as in celer_amp.
* fill: includes

* supply, bias currents and common-mode reference
Vdd     vdd   0     {vdd}
Ibn     vdd   ibn   50u
Ibp     ibp   0     50u
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen
Vcm     vcm   0     1.0

.subckt otacase inp inn outp outn vbn vbnc vbp vbpc vref vcm vdd
Xota    inp inn outp outn cmc vbn vbnc vbp vbpc vref vdd 0  fc_ota
Xcmfb   outp outn vcm cmc vbn vbnc vdd 0  cmfb_amp
Lp      outp  holdp  1G
Vholdp  holdp inp    -0.11
Ln      outn  holdn  1G
Vholdn  holdn inn    -0.11
.ends

* transconductance and input admittance: inputs driven, outputs shorted
Xgm     gip gin gop gon vbn vbnc vbp vbpc vref vcm vdd  otacase
Vgip    gips  0     dc 0 ac 0.5
Cgip    gips  gip   1
Vgin    gins  0     dc 0 ac 0.5 180
Cgin    gins  gin   1
Vgop    gops  0     0
Cgop    gop   gops  1
Vgon    gons  0     0
Cgon    gon   gons  1

* output admittance: inputs shorted, outputs driven
Xyo     yip yin yop yon vbn vbnc vbp vbpc vref vcm vdd  otacase
Cyip    yip   0     1
Cyin    yin   0     1
Vyop    yops  0     dc 0 ac 0.5
Cyop    yops  yop   1
Vyon    yons  0     dc 0 ac 0.5 180
Cyon    yons  yon   1

* noise: inputs driven from one source, outputs open into the load
Xnz     nip nin nop non vbn vbnc vbp vbpc vref vcm vdd  otacase
Vnz     nzs   0     dc 0 ac 1
Enzp    nzp   0     nzs 0 0.5
Enzn    nzn   0     nzs 0 -0.5
Cnip    nzp   nip   1
Cnin    nzn   nin   1
Cnop    nop   0     5p
Cnon    non   0     5p

* slew current: outputs held at 1.0 V, inputs at 1.11 V +/- vid/2
Xsl     sip sin sop son vbn vbnc vbp vbpc vref vcm vdd  otacase_held
Vsl     sid   0     0
Vslcm   slcm  0     1.11
Esip    sip   slcm  sid 0 0.5
Esin    sin   slcm  sid 0 -0.5
Vsop    sop   0     1.0
Vson    son   0     1.0

.subckt otacase_held inp inn outp outn vbn vbnc vbp vbpc vref vcm vdd
Xota    inp inn outp outn cmc vbn vbnc vbp vbpc vref vdd 0  fc_ota
Xcmfb   outp outn vcm cmc vbn vbnc vdd 0  cmfb_amp
.ends

* passives: feedback MIM, array unit and gate coupling MIM
Vcap    caps  0     dc 0 ac 1
Xcf     caps  0     sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Vunit   units 0     dc 0 ac 1
Xunit   units 0     sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Vcoupling cous 0    dc 0 ac 1
Xcoupling cous 0    sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1 MF=1

* input switches: two unit gates in parallel, made, at refl and at refh
Vhigh   high  0     {vdd}
Vtlo    tlos  0     0.75
Vtloi   tlos  tloa  0
Xtlo1   tloa  tlob  high 0 vdd 0  tgate
Xtlo2   tloa  tlob  high 0 vdd 0  tgate
Itlo    tlob  0     10u
Vthi    this  0     1.25
Vthii   this  thia  0
Xthi1   thia  thib  high 0 vdd 0  tgate
Xthi2   thia  thib  high 0 vdd 0  tgate
Ithi    thib  0     10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rswitch_low = (v(tloa) - v(tlob)) / 10u
let rswitch_high = (v(thia) - v(thib)) / 10u
echo "rswitch_low = $&rswitch_low"
echo "rswitch_high = $&rswitch_high"
ac dec 20 10k 2g
wrdata ota_ac.txt i(vgop) i(vgon) i(vgip) v(gip) v(gin) i(vyop) i(vyon) v(yop) v(yon) i(vcap) i(vunit) i(vcoupling)
dc vsl -0.6 0.6 0.01
wrdata ota_dc.txt i(vsop) i(vson)
noise v(nop, non) vnz dec 10 1 100meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
