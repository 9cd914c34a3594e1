* loop_ac.sp  S2 loop gain, cell admittance and noise at one hold
*-----------------------------------------------------------------------
* The amplifier is held in the S2 final state of the calibration run, at
* the calibrated code. Tian probes break the loop at the OTA inputs.
* meas.loop replaces each fill line before the run.
* fill: includes
* Every operating point of this deck needs gmin stepping, so the first
* Newton pass is skipped. At ff and -40 C its failure left the .noise run
* unsolved.
.options sparse keepopinfo noopiter

* supply and bias
Vdd     vdd    0      {vdd}
Ibn     vdd    ibn    50u
Ibp     ibp    0      50u
Xbias   ibn ibp vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0  bias_gen

* references and threshold
Vrefh   refhs  0      1.25
Rrefh   refhs  refh   50
Vrefl   refls  0      0.75
Rrefl   refls  refl   50
Vthr    thrs   0      1.265
Rthr    thrs   vthr   50
Xcthr   vthr   0      sky130_fd_pr__cap_mim_m3_1 W=49.8 L=49.8 MF=1

* inputs at the final levels of an S2 step (0.75 V and 1.25 V)
* At 1.0 V on both the sig gates are at their weakest, and at slow their
* resistance with Cin puts a pole near 10 MHz.
Vcm     cm     0      1.0
Vdiff   dp     cm     dc -0.5 ac 0
Ep      vinps  cm     dp cm  0.5
En      vinns  cm     dp cm -0.5
Rinp    vinps  vinp   50
Rinn    vinns  vinn   50

* held switch enables, comparator clocks and code
* fill: sources

Xamp    vinp vinn refh refl outp outn
+       sig sigb phi phib plo plob nhi nhib nlo nlob rst rstb b0 b1 b2 b3
+       vbn vbnc vbp vbpc vref vgb tailbias tailcas pbias pcas vdd 0
+       sump sumn ainp ainn cellp celln  celer_amp_cut

* comparators on outp, dummies on outn
Xcmpa   outp vthr clk_a q_a qa_n vdd 0  strongarm
Xcmpb   outp vthr clk_b q_b qb_n vdd 0  strongarm
Xdmya   outn vthr clk_a da_p da_n vdd 0  strongarm
Xdmyb   outn vthr clk_b db_p db_n vdd 0  strongarm
Cwqa    q_a    0      10f
Cwqb    q_b    0      10f

* cell current sense
Vsp     outp   cellp  0
Vsn     outn   celln  0

* column bus and ADC sampling load
Cloadp  outp   0      5p
Cloadn  outn   0      5p

* DC hold of the S2 final state
* Each output is held to its summing node, each cell gate to vgb and each
* bit's capacitor plate to its cell source, through 1 GH and a source set
* from the transient. Reset and refresh would otherwise hold these nodes,
* and the plates of the bits that are off float behind their switches.
* The holds are open above 1 kHz.
* fill: state_holds

* Idle comparators, clocks low
* Each latch output, tail and inner latch node is held at its transient
* level. In DC these nodes rest on leakage alone, and each latch also has
* an undecided solution. At ff and -40 C the .noise run, in which every
* device gains drain and source nodes, then found no operating point.
* fill: comparator_holds

* Tian probes, one per side with opposite signs
Vprp    ainp   sump   dc 0 ac 0 0
Vprn    ainn   sumn   dc 0 ac 0 180
Iprp    0      ainp   dc 0 ac 0 0
Iprn    0      ainn   dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cell devices at the S2 hold
op
wrdata op_s2.txt v(outp) v(outn) v(sump) v(sumn) v(xamp.xcell.gp) v(xamp.xcell.gn) v(xamp.xcell.sp) v(xamp.xcell.sn)
echo show of devices begins
show m : id vds vdsat
echo show of devices ends

* ngspice devices are silent in transient, so the noise of the clocked
* amplifier is an estimate from .noise of the held S2 state
* The holds are raised for the noise run because at 1 GH their resonance
* with the capacitors lies near 4 Hz, inside the band.
* fill: raise_holds
alter @vdiff[acmag] = 1
noise v(outp,outn) vdiff dec 20 1 100meg
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
setplot previous
wrdata op_noise.txt v(outp) v(outn) v(sump) v(sumn) v(xamp.xcell.gp) v(xamp.xcell.gn) v(xamp.xcell.sp) v(xamp.xcell.sn)
alter @vdiff[acmag] = 0
* fill: lower_holds

* loop gain at each code
* fill: code_runs

* cell admittance at the S2 hold and in S0
* fill: s2_state
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
* fill: cell_runs
.endc
.end
