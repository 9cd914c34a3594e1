Design failures
===============

Each failure met while building the first cut, with its cause and the fix.
Figures are from schematic runs (``signoff sim`` of development benches,
not kept in CI) at the corner named, unless a section names another run.

1. Cell refresh switch off at slow
----------------------------------

An NMOS refresh switch with its gate at vdd could not pass vgb (1.2 to
1.45 V), because Vgs was 0.3 to 0.7 V against a body-raised threshold of
about 0.7 V. The refresh is now a transmission gate (rfr and rfrb), with
the PMOS well on vgb.

2. Cell load cascode in triode at the 1.25 V output
---------------------------------------------------

The pcas reference diode was first too weak, then too strong. It is now a
pfet_01v8 of 2/1 at 25 uA, which leaves about 0.27 V on the load source at
slow.

3. vgb replica too low
----------------------

The first replica gave 0.91 V because its level resistor was about 7 kOhm.
The res_high_po was lengthened. In bias_gen the replica later moved to
50 uA (one fifth of a pair device, 10.5 kOhm) with 1 pF of decoupling,
because 25 uA into 2 pF made vgb, and with it the output common mode,
settle over hundreds of nanoseconds after power-up.

4. CMFB pair starved
--------------------

pfet_01v8 mirror loads needed a 1.6 V source-gate drop, so the CMFB pair
ran in triode. The loads are pfet_01v8_lvt.

5. Booster reference undefined
------------------------------

The first vref replica set two current sources against each other. vbp and
vref now come from one wide-swing branch fed by the ibp bench current.

6. Output common-mode error and slow start-up from the CMFB
-----------------------------------------------------------

A plain diode at cmc gave the CMFB about 2 mS and a systematic common-mode
error of 10 mV. A split load with an AC-coupled device raised the DC gain
about 20 times, but its lag made start-up slow. The lag was cut from 80 to
20 ns at a cost of about 8 degrees of CMFB phase margin. The sense node
still has a slow pole: 1 MOhm halves drive the pair's 0.5 pF of gate
through only 0.2 pF of bypass. Larger bypass MIMs and a smaller pair
brought start-up from 0.39 to 0.04 us at tt, but the larger bypass also
couples each cycle's input common-mode step onto the sense node, and the
output common mode then sat 25 mV high through calibration, so every trial
flagged and the code fell to 0. The original sizes were restored.

7. Booster phase margin misread
-------------------------------

The first booster loop bench left the input sources active and read
100 degrees where the margin was 48. With the bench mended, a smaller
booster mirror and 100 fF on each cascode gate give 71 to 78 degrees.

8. Comparator offset misread from a latch glitch
------------------------------------------------

Both StrongARM outputs dip to about 0.7 V before regeneration, so the SR
latch output can glitch and a threshold crossing of q read as a decision.
The cmp bench now registers q on the falling clock edge, as the logic does.
The latch is also fed through inverters, so its state no longer loads the
two StrongARM outputs unequally.

9. Comparator kickback
----------------------

The input pair's channel charge gave 42 fC per strobe, and with the
threshold decoupled by only 2 pF it moved vthr by 20 mV and every decision
read "above". Two neutralising devices (gate on each input, source and
drain on the clock) cancel the net charge to under 1 fC at tt, and vthr
carries 5 pF on chip. The excursion inside the evaluate phase remains
about 36 fC.

10. Build of the co-simulation library
--------------------------------------

vlnggen names its output after a .v source, so with .sv sources it wrote
``.so``, and ngspice exits 0 when Verilator fails. The Makefile renames
the output, which also stops the build when Verilator failed.

11. Reset switch off at slow
----------------------------

At ss, 1.7 V and -40 C the reset transmission gate, built of regular
devices, was off with both ends near 1.0 V (NMOS Vgs 0.7 V, PMOS Vsg 1.0 V
against thresholds near 0.8 and 1.0 V). The summing nodes were never reset,
and the outputs carried a 94 mV differential offset, which moved the
settled outp 60 mV below vthr in every trial. The step gain still read
correctly, because the offset was the same before and after the step. The
unit gate is now nfet_01v8_lvt and pfet_01v8_lvt.

12. Cell conductance inside a step cycle
----------------------------------------

With the gates AC-coupled, the cell's conductance within a cycle is
-11 to -115 uS per side (ncap_core and ncap_load alone), against a plan
budget of -0.4 uS. The low-gate tail has only 0.28 to 0.39 V, where a
cascoded 250 uA tail reaches 0.05 to 0.35 MOhm, and the high-gate device
enters triode in S2. In the loop bench this shows as a right-half-plane
open-loop pole at a few hundred kHz, which the closed loop stabilises. Gain
error at fast is 0.978 % against the 1 % row (top bench, CI run of commit
60129c9). The cause was the tail cascode bias, which left the tail sink at
0.12 V against its 0.17 V Vdsat. The cell was redrawn as section 16 says.

13. Core layout: generator cells redrawn in place
-------------------------------------------------

magic::gencell redraws an existing instance of the same name, and names
each new cell after a short hash of its parameters. Reusing one scratch
instance name to size devices rewrote cells that were already placed, and
two parameter sets once shared a cell, which left two devices drawn on top
of each other. Every generated device now gets its own instance name, and
the finger pitch is computed instead of measured from extra variants.

14. Core layout: m3 beside the MIM plates
-----------------------------------------

Magic's capm.11 rule wants 1.34 um between a capm and any m3 edge except its
own plate's outline, so the first bottom-plate stubs, the 0.8 um column gaps
and the array tracks failed with 720 errors, while KLayout's deck passed.
Bottom plates now leave through the generator's m4 strip, the columns are
1.3 um apart, and m3 tracks and collectors keep at least 1.34 um from every
capm.

15. Comparator read "above" from both outputs low at slow
----------------------------------------------------------

At ss, 1.7 V and -40 C both StrongARM outputs of the first cut fell to
about 0.7 V and stayed there for more than the evaluate phase, because the
L = 0.5 latch, near threshold at that level, regenerated too slowly. Both
SR-latch inverters then read low, q rose whatever the input, and the
register took that value as it fell back: a false decision that the cmp
bench read as a correct offset of -0.2 mV. The first resizing for offset
(pair 32/0.5, NMOS latch 4/1) made it worse, reading "above" 9 mV below
the threshold. The latch is now short and wide (NMOS 12/0.25, PMOS
8/0.15), which parts the outputs 0.8 ns after the strobe at slow, and the
cmp bench prints decide_ns, the time for the outputs of the decided strobe
to part by half the supply, which fails when they do not part before the
register edge.

16. Speedup lost with a settled code-0 reference
------------------------------------------------

With the code-0 step taken after a reset, long after power-up, the first
cut's speedup fell to 12.97 % at tt (signoff sim of commit d9a9516, top,
schematic). Its settling tail showed why: the loop's time constant fell
only from 2.37 to 2.10 ns at code 14, because at the S2 final state the
high-gate pair device sat 0.10 V inside triode and gave up its gm. The pair,
tail cascode and tail sink were made wide enough for about 0.06 V of
Vdsat, the tail cascode bias now leaves the sink 65 to 100 mV in
saturation, and vgb comes from a replica of the pair and its tail stack.
Every cell device then keeps at least 50 mV of saturation at the S2 final
state, and the speedup at tt rose to 29.1 % (signoff sim of commit
fe3b242, top, tt, extracted core).

17. More cell current settled slower
------------------------------------

Raising the cell current from 155 to 200 uA, at equal or at higher
current density, made the calibrated step 0.3 to 0.4 ns slower at tt and
fast in schematic step runs outside CI, and lowering it to 100 uA made it
1.4 ns faster at tt. A lower gm leaves more of the cell's negative
conductance near the loop crossover, which shortens the settling until the
loop rings. At 80 uA the ring boundary moved inside the array at tt, and
code 15 settled 3.6 ns slower than code 14. The cell runs at 100 uA, where
only code 15 at slow settles slower than code 14, and the search backs
off from it. The current was later raised to 125 uA (section 24).

18. Common-mode tail from start-up
----------------------------------

The output common mode was still 1.8 mV (tt) and 3.0 mV (slow) above its
settled cycle at the first trial (top bench, schematic). Two slow modes
caused it. The 1 MOhm sense resistors and their bypass capacitors hold any
common-mode step for about 100 ns, and the outputs rise to 1.68 V during
power-up. vgb overshoots to 1.78 V at power-up, and its 1 pF was pulled
back by only the 2.5 uA that the replica tail sinks beyond its feed, so it
took about 1 us to settle. The sense resistors are now 0.5 MOhm (DC gain
63.2 dB at fast against 66.4 dB with 1 MOhm, ol bench, schematic) and vgb
carries 0.25 pF.

19. Common-mode overshoot where the strobes fall (open)
-------------------------------------------------------

During slewing the output common mode dips by 10 to 30 mV and then
overshoots by 6 to 8 mV 15 to 21 ns into S2, inside the strobe window.
A faster CMFB mirror (L = 1 or a quarter of the width), larger bypass
capacitors (200 and 400 fF) and 25 % more fold current were tried in
schematic step runs outside CI. None took more than 2.5 mV off the peak
without raising the static common-mode error by 1 to 2 mV or slowing the
calibrated step by 0.4 ns or more, so the CMFB is unchanged and the
window margin at the strobes is held by the row thr_margin.



20. Loop bench stopped before done
----------------------------------

After the calibration moved to power-up with six warm-up cycles, the loop
bench still released reset at 369.05 ns and stopped at 1.32 us, so done
never rose inside its record and the bench failed at every corner. The
release and the input steps now match the top bench, and the bench finds
the S2 final instant from done and the reset switch in its own record.

21. First-cut cell at the S2 final state
----------------------------------------

The loop bench now holds the S2 final state read from its own transient
(outputs at 1.25 and 0.75 V, gp about 0.235 V below vgb and gn about
0.225 V above it at tt). There the high-gate pair device is in triode at
every corner, one side's conductance is far more negative than in S0, and
the cell keeps only 11 to 39 % of its S0 capacitance. The loop phase
margin rises by 1 to 4 degrees because less of the cell is left. The table
below gives the loop bench's figures at code 14 (schematic, ``signoff sim``
with ``--samples 0``).

====== =========== ============= ================ ===================
corner cell_sat_mv G per side S0 G per side S2    C per side S0 / S2
====== =========== ============= ================ ===================
tt     -104.8      -15.1 uS      -37.7 / +5.4 uS  -1096 / -238 fF
slow   -104.0      -11.7 uS      -22.0 / +6.5 uS  -1288 / -139 fF
fast   -84.0       -20.9 uS      -86.4 / +2.0 uS  -924 / -356 fF
====== =========== ============= ================ ===================

The budget is at most 1 uS per side and at least 50 mV of saturation.
These figures are from the first-cut cell, and the cell was redrawn as
section 16 says.

22. ngspice plot names and sweeps
---------------------------------

With ``.options keepopinfo``, .noise also keeps its operating point as a
plot, and its spectrum is no longer the plot noise1, so ``setplot noise1``
failed. The loop bench steps back from the current plot with ``setplot
previous`` after each analysis. ngspice 45 also returns a single point
for ``ac lin 2``, so the cell runs sweep three points.

23. vgb replica too near its saturation edge
--------------------------------------------

The first vgb replica was fed nine tenths of its tail current so that it
would rest at the saturation edge of its tail stack. Over 16 fixed-seed
mismatch samples of the whole calibration at tt, three samples missed the
15 % speedup (-0.3, 4.2 and 8.2 %), and two of them had the cell sources
0.5 to 0.64 V up (signoff sim of commit dc8db6b, top, 16 samples,
schematic with the extracted core). Near its edge the replica's source
moves steeply with the ratio of the two currents, so a few percent of
current mismatch lifted vgb by up to 90 mV and pushed the high-gate pair
device out of saturation. The replica is now fed three quarters of its
tail current, its resistor was raised from 50 to 66 squares, and the cell
sources spread by 0.28 to 0.33 V over 16 seeds in schematic step runs
outside CI.

24. A mismatch sample rang at 100 uA of cell current
----------------------------------------------------

With the cell at 100 uA, one of 16 fixed-seed mismatch samples of the
whole calibration at tt kept code 14 with a 0.66 % overshoot, below the
3 % that the comparators look for, and settled only 4.6 % faster than at
code 0 (CI run of commit 199e949, sample 6). Rerunning that sample's own
deck with the cell at 125 uA gave 22.5 % without overshoot, and the
nominal tt and fast corners gave 22.8 and 17.9 % (the same deck with the
cell and its replicas resized, schematic with the extracted core, outside
CI). The cell now runs at 125 uA.


25. Loop bench without a .noise operating point at ff and -40 C
---------------------------------------------------------------

At X2 (ff, 1.9 V, -40 C, low R and C) the loop bench stopped because the
operating point of its .noise run failed. Gmin stepping, source stepping
and the transient operating point all failed, while the .op and every .ac
run of the same deck converged (``signoff sim`` of the loop bench at X2,
commit 276c42d). The .noise circuit is not the .ac circuit. The models use
tnoimod=1 and the netlists give nrd=nrs=0, so in a noise analysis ngspice
adds a drain and a source node to every MOSFET, tied by 1e3 S, which the
425 conductance warnings of that run record. The raised holds and the ac
source of the noise run play no part, because it also fails with the .ac
hold values.

The weak nodes are in the four comparators, which idle with their clocks
low. Their tails and the inner node of each decided latch (n2) rest on
leakage alone. They moved by 15 to 20 mV when gshunt was lowered from
1e-12 to 1e-13 S, while the amplifier's nodes moved by less than 1 uV.
Each output latch also has an undecided DC solution, and the .op left all
four at 0.85 V on both outputs, although the transient holds them decided.
Without the comparators the .noise operating point converged, and with a
gshunt of 1e-13 S or more it converged too. Every operating point that
converged agreed within 1 uV on the checked nodes, so the amplifier has no
second operating point. The failure depends on the solver's path. It shows
only with the compatibility mode (ngbehavior=hsa) that ``signoff`` sets,
and the same deck converged at -50 and -35 C.

The bench now reads each comparator's latch outputs, tail, n1 and n2 from
its transient and holds them through 1 GH, as it holds the outputs, gates
and plates, and it fails when a latch holds no decision. Every operating
point of the deck needed gmin stepping, so the first Newton pass is
skipped (``.option noopiter``). The .noise operating point stays under the
10 mV check against the transient.

The whole loop deck of the X2 run was then rerun at ff from -55 to 85 C,
at tt, ss, fs and sf at -40 C, and at tt and 27 C (14 points with the X2
hold values, outside CI). The table below lists the points where the
.noise operating point needed more than dynamic gmin stepping. Every
other operating point converged by dynamic gmin stepping.

==============  ================================================================
deck            points that fell back
==============  ================================================================
before          ff -40 C (failed), ff -45 C, tt 27 C (transient operating point)
holds only      ff -45 C
noopiter only   ff -20 C
both            none
==============  ================================================================

With both, the X2 run passes. At tt, slow and fast the figures moved by
at most 0.01 deg of phase margin, 0.06 MHz of crossover and 0.01 uVrms of
noise against each run's own deck without the change.
26. vgb offset from a poly resistor at hot corners
--------------------------------------------------

The crossing runs of commit 55ef18e missed cell_sat at X3 (16.9 mV) and
X5 (-10.5 mV), the two crossings at 85 C with high R (Crossing runs,
section 4). Rerun on commit 276c42d, the loop bench named the high-gate pair
device (gate gn, drain outn) at both, while the low-gate tail cascode still
had 147 and 194 mV. At tt, slow and fast the tail sink was the limit (67.5,
68.7 and 67.1 mV), which the tail cascode bias sets and vgb does not move.
vgb was the replica gate raised by 18.75 uA through 66 squares of
res_high_po. That offset was 0.46 V at tt, but the resistor's corner and
temperature made it 0.52 V at X3 and 0.55 V at X5, which put vgb 70 and
120 mV above the centre of its window.

A deck of bias_gen and the extracted core alone, with the outputs and gates
held at the loop bench's S2 final state, gave the same margins within 4 mV
and was used to sweep vgb outside CI. The S0 source level of the cell that
keeps both S2 sides 60 mV inside saturation lies between 0.42 and 0.46 V at
every corner and crossing, while the pair's gate-source voltage moves by
0.15 V over them. A diode of the pair's type in place of R1 adds a second
gate-source voltage with body effect. Dense sizes left vgb 0.1 to 0.2 V too
high, and wide ones in weak inversion moved so far with temperature that
even at their best level they kept at most 42 mV.

The replica now holds its source at that level instead of adding an offset
above its gate. The lvt follower M30 (144/4) drives the replica source from
the level diode M29 (nfet_01v8, 2/0.25 in two fingers, 50 uA from M28), and
the replica pair device M12 is diode-connected at vgb. The short, dense
level diode is nearly flat over temperature and moves with process as the
follower does, so the replica source stays between 0.41 and 0.47 V. The
follower takes only the replica tail's current beyond M11's, about 4.5 uA,
in weak inversion, so a few percent of current mismatch moves vgb by a few
millivolts. Over 16 fixed-seed mismatch samples at tt the spread of vgb fell
from 17 to 10 mV (sigma, the same deck). R1 is removed.

A first sizing with the follower 96 um wide left the low-gate tail cascode
only 75 mV inside saturation, where its impedance falls, and cell_g_s2 read
-0.97 uS at X5 (loop bench). Widening the follower to 144 um raised vgb by
16 mV and gave the cascode about 90 mV.

The table below gives the loop bench's figures with the follower (signoff
sim with ``--samples 0`` of the circuit of commit 6a07b55, schematic with
the extracted core), the device
that limits cell_sat, and cell_sat with R1 (the runs named above, and the
crossing runs for X1 and X4).

====== ============= =========== ============ ============ ===============
corner cell_sat, R1  cell_sat    cell_g_s0    cell_g_s2    limiting device
====== ============= =========== ============ ============ ===============
tt     67.5 mV       67.1 mV     -0.326 uS    -0.676 uS    tail sink
slow   68.7 mV       67.8 mV     -0.356 uS    -0.775 uS    tail sink
fast   67.1 mV       67.3 mV     -0.306 uS    -0.617 uS    tail sink
X1     66.8 mV       67.1 mV     -0.311 uS    -0.653 uS    tail sink
X2     not measured  63.0 mV     -0.362 uS    -0.657 uS    tail sink
X3     16.9 mV       71.1 mV     -0.301 uS    -0.707 uS    high-gate pair
X4     67.5 mV       68.1 mV     -0.324 uS    -0.608 uS    tail sink
X5     -10.5 mV      67.0 mV     -0.338 uS    -0.790 uS    tail sink
====== ============= =========== ============ ============ ===============

The top bench at tt and slow (signoff sim of the same circuit, schematic
with the extracted core) still meets every row, with a speedup of
23.0 and 33.2 % and 4.60 mW at tt, where the level diode adds 0.09 mW.
Start-up takes 0.19 us at tt, as before, and 0.44 us at slow. The ncap_cell
bench of the drawn core, with its bias parameters taken from the new
bias_gen, gives a step of -56.2 fF at tt.
27. Gain and settling lost at 1.7 V and 85 C
--------------------------------------------

At X1 (ff, 1.7 V, 85 C) the top bench gave a gain error of 0.272 % and a
speedup of 12.3 %, and at X3 (ss, 1.7 V, 85 C) a gain error of 0.231 %
(crossing runs of commit 55ef18e). The ol bench at X1 read 62.4 dB at
mid-scale but 52.7 dB with the outputs at 1.25 and 0.75 V. Its operating
point at the 1.25 V output, with 0.45 V left to vdd, showed two PMOS
stacks out of headroom:

- The booster holds the fold node at vref, which sat 0.353 V below vdd,
  while MP1 needs only 0.234 V of Vdsat. MPC1 kept 0.096 V against a
  Vdsat of 0.30 V and was in triode.
- The load cascode of ncap_load (M2) kept 0.107 V against 0.225 V, because
  its source M1 has 0.272 V of Vdsat at 85 C and pcas leaves it 0.38 V.

vdd - vref is the source-gate voltage of the lvt diode M10 in bias_gen
less that of M5, and M10 runs at a high current density, so vref fell
furthest when hot. The headroom budget in section 4 of the Celer-readout architecture
was worked at -40 C alone.

A step deck with codes 0 and 14 held and three 100 ns cycles, outside CI,
separated the two causes at X1. A booster reference raised by 0.1 V cut
the code-14 settling from 20.0 to 15.7 ns and the gain error only from
0.272 to 0.243 %, and an ideal 125 uA load cut the gain error to 0.190 %
without changing the settling. The triode cascode and its booster gave
the slow tail, and the load gave most of the gain error.

M10 is now 3.5 um wide (was 2.7 um), which leaves the PMOS source unit
and MP1 20 mV (slow) to 60 mV (X1) above Vdsat, and MPC1
and MPC2 are 320 um wide (was 160 um). At X1 the booster loop now crosses
over at 103 MHz instead of 163 MHz with 77.8 degrees of margin (boost
bench), and the ol bench reads 62.0 dB at mid-scale and 53.5 dB at the
output extremes. The top bench gave the figures below after the change
(``signoff sim`` of the circuit of commit 1225431, schematic with the
extracted core).

=========  ==============  ========  =============  =======
corner     gain error      settling  code-0 settle  speedup
=========  ==============  ========  =============  =======
X1         0.247 %         17.70 ns  21.43 ns       17.4 %
X3         0.221 %         15.96 ns  22.54 ns       29.2 %
tt         0.131 %         14.42 ns  19.31 ns       25.3 %
slow       0.126 %         11.84 ns  18.05 ns       34.4 %
fast       0.156 %         16.57 ns  20.44 ns       18.9 %
=========  ==============  ========  =============  =======

The load cascode is still in triode at the 1.25 V output at X1 and X3, so
the gain error there stays above 0.2 % (open). The load source needs a
lower current density, which the pbias replica (M20) sets, and pcas must
rise with it. In the same step deck, M20 at 20 um, M21 at 36 um and M24
at 5 um in bias_gen, with the load sources at 100 um and the load
cascodes at 180 um, gave 0.179 % at X1 and 0.149 % at X3 and kept both
load devices saturated at the 1.25 V output.

28. A mismatch sample whose loop is faster at every code
--------------------------------------------------------

With the follower-held vgb, sample 6 of the 16 fixed-seed mismatch samples
of the whole calibration at tt saved 14.75 %, and the other fifteen saved
21.6 to 36.7 % (``signoff sim`` of commit 1c03492, top, tt, 16 samples,
schematic with the extracted core). Its calibrated step settled in
15.31 ns, as the nominal run's did (15.22 ns), but its code-0 step settled
in 17.96 ns against the nominal 19.77 ns. The error of the step 10 ns after
the input moved was -3.2 % at code 0 against -6.2 % nominal, so this
sample's loop is faster at every code. Code 14 is then past its best
damping and overshoots by 0.31 %, whose decay sets the settling time, but
the comparators look for a 3 % overshoot, so the search keeps code 14 and
backs off only from code 15.

The table below lists the three attempts recorded on this sample's row.

=====================================  ============  ============================
design                                 sample 6      run
=====================================  ============  ============================
cell at 100 uA                         4.6 %         CI run of commit 199e949
cell at 125 uA, poly offset on vgb     12.9 %        signoff sim of commit 55ef18e
cell at 125 uA, follower-held vgb      14.75 %       signoff sim of commit 1c03492
=====================================  ============  ============================

The loss is the search's threshold against the spread of the loop's speed,
not the cell, so the row stays open with its best figure. A threshold
nearer the ring boundary would change the calibration's rule of a 3 %
overshoot less one code.

29. Wider OTA cascodes widened the speedup's spread
---------------------------------------------------

After the PMOS cascodes of the OTA were doubled and vref raised (section
27), the nominal tt run saved 26.1 %, but two of the 16 mismatch samples
of the whole calibration missed the 15 % row (CI run of commit 66fddc1,
schematic with the extracted core). Sample 6 settled in 16.52 ns at code
14 with a 0.66 % overshoot and in 16.08 ns at code 0, which is -2.7 %, and
sample 12 settled in 15.65 and 17.68 ns with a 0.17 % overshoot (11.5 %).
The other fourteen saved 15.2 to 33.4 %. As in section 28, both samples
are fast already at code 0 (16.1 and 17.7 ns against 19.3 ns nominal), so
code 14 is past its best damping while its overshoot stays far below the
3 % that the comparators look for. Which mismatch makes the loop faster
was not found. The small booster devices (the 1 um mirror MBP7 and MBP8)
set the fold node and so the cascodes' operating point, which the wider
cascodes made more sensitive, but this was not simulated. The row stays
open with its best figure of 14.75 % (section 28), from the design before
this change, which missed the speedup at X1 instead.

Both samples were the deepest common-mode dips, whose source was found
later and removed (section 32). The row is met since.

30. Model settling slower than the transistors
----------------------------------------------

The first model took the OTA's transconductance as one pole fitted from
10 kHz to 1 GHz, a plain tanh for the input pair, the input switches'
resistance at 1.0 V and the cell's admittance with both outputs at 1.0 V.
At tt it settled 8.4, 9.8 and 16.4 % slower than the transistor steps at
codes 0, 7 and 14 (model bench, signoff sim of the work tree that became
002a6e1, before that commit).
The tanh has a softer knee than the pair's DC sweep, the switches sit at
refl on one side and refh on the other in S2 (181 Ohm at refl and 386 Ohm
at refh for the two gates in parallel, against 381 Ohm at 1.0 V), and the last 0.1 % settles at the S2
final state. With a knee exponent fitted to the DC sweep, the mean of the
two switch resistances and the cell fitted at the final state, the worst
error fell to 12.3 %. The one-pole fit still missed about 3 degrees of
phase between 30 and 100 MHz, close to the 78 MHz crossover. That is the
booster's doublet in the transconductance (zero at 133 MHz, pole at
125 MHz at tt), so the model damped the loop more than the circuit did,
most at code 14. The transconductance is now fitted with the fold pole
and the doublet, and the worst error is 5.6 % at code 14 (model bench,
signoff sim of 242445b, against the 10 % of model_agreement).

31. Edge times one time step late in the top measurement
--------------------------------------------------------

The CI run of 1fa88e4 took 31.4 minutes against the aim of 30 (an
earlier session's record). To shorten it, the top bench's transient step
was held to 200 ps instead of the 50 ps of its print step (commit
8298d57). At tt, slow and fast the settling times moved by at most
0.02 ns against 50 ps, and one top run took 0.6 to 0.75 of the time
(signoff sim of the top bench with each step limit in work trees on
1fa88e4, no samples, schematic with the extracted core). In the CI run of
8298d57 (28.4 minutes, same netlists) mismatch sample 4 then saved 14.87 % and missed the
speedup row, where a 50 ps run of the same sample had saved 15.15 %
(signoff sim of 1fa88e4, tt, samples 1 to 4, schematic with the extracted
core).

The two records of sample 4, read side by side, gave the same
differential output within 0.02 mV around the last exit from the 1 mV
band, but S2 windows that started 23 ps apart (1494.444 ns at 50 ps
against 1494.421 ns at 200 ps). The measurement took each edge of rst,
the clocks and the reset release at the first sample past the crossing,
which lags by up to one time step. The settling time counts from that
edge, so the calibrated step's 15.17 ns became 15.21 ns. The strobe
instants of thr_margin had the same lag, and that figure had scattered by
1.2 mV between step limits (9.25 mV at 50 ps, 10.46 mV at 25 ps, tt).

The edges are now interpolated between the two samples around each
crossing (meas/post.py, edges). Measured again from the same records,
sample 4 saves 15.13 % at 50 ps and 15.01 % at 200 ps, and thr_margin at
tt is 10.68 and 10.67 mV. The speedup of samples 1 to 4 and the nominal
run still differed by up to 0.12 % between the two step limits, and
breakpoints every 50 ps over the two measured S2 windows cut that only to
0.06 % (signoff sim of a work tree on 8298d57 with two pulse sources for
the breakpoints, tt, samples 1 to 4, not committed). Sample 4 lies 0.13 % above the row, so the step went back to
50 ps. The CI run of f3afb28, at 50 ps with the interpolated edges, then
took 26.8 minutes, against 28.4 minutes for the CI run of 8298d57 at
200 ps on the same machine and day, so the 31.4 minutes were not the
step's alone. The run-to-run spread of CI's wall time was not measured.

32. Output common-mode dip from a cascode cut off in slewing
------------------------------------------------------------

The output common mode fell 15.0 mV below its settled value in the first
10 ns of the calibrated step's S2 in the nominal tt run, 43.1 mV in
mismatch sample 6 and 13.6 mV in sample 13, and as far at code 0 (14.4,
46.0 and 12.9 mV). These are probe runs of the top deck that ``signoff
sim`` of commit 038136c wrote at tt, with the nodes and drain currents of
the OTA, the CMFB, the cell and the bias saved (seeds 6 and 13 with
mismatch, schematic with the extracted core, outside CI).

Read side by side, the three runs part at the fold. In sample 6 the fold
sources MP1 and MP2 carried 767 uA each against 800 uA in the nominal
run, because vbp sat 5.3 mV higher (0.5996 against 0.5943 V), while the
input tail MT carried 799 uA in both. The cmc sinks made up the
difference at rest (165 against 198 uA). In slewing the pair steers the
whole tail into one side, and the common source rises by 0.15 V, so MT
gave 33 uA more. M2 then drew 832 uA from a fold node that MP2 fed with
767 uA, and the cascode MPC2 was cut off from 1 to 8 ns into S2. In the
nominal run it fell to 3 uA and was back by 5 ns. When the pair left
slewing, the current of MPC1 fell with M1 while foldn was still being
recharged and MPC2 still off, so 8 ns into S2 the two cascodes delivered
212 uA less than at rest, against 35 uA in the nominal run. That deficit
is the dip. Sample 13 (fold sources at 800 and 810 uA) ran as the
nominal one. The boosters' 1 um mirrors railed with their fold nodes and
recovered after them, so they followed the cut-off and did not cause it.

The estimated wire loads of the OTA and the CMFB, added first, left the
dip at 15.6 mV nominal and 44.8 mV in sample 6 (the same probe runs with
those capacitors). Two changes then took the common-mode current out
where it arose:

- The fold sources carry 1 mA, 1.25 times the tail, and the sinks
  600 uA, so a slewing pair leaves each cascode about 100 uA even with
  the fold sources 4 % low. With this change alone sample 6 dipped
  15.7 mV, samples 4 and 12 15.3 and 14.8 mV, and the nominal run
  13.6 mV (probe runs and ``signoff sim`` of the work tree on 038136c).
- What remained was the pair's total current, which rose by 110 fC over
  the first 4 ns of S2, 79 fC of it from the output conductance of MT as
  the common source rose. The tail is now cascoded (MTC), biased by a
  diode of its own 0.2 V above the Vgs of MTC at every corner, so the
  drain of MT stays near 0.2 V. MT was widened to 360 um to keep 800 uA
  at that drain voltage, and the NMOS cascodes to 90/0.75 um for output
  resistance.

The booster pairs were doubled to 16 um and their mirrors widened to 4 um
for matching. With every change in place the 16 fixed-seed samples at tt
dipped 4.7 to 6.4 mV, overshot by under 0.0001 % at code 14 and saved
21.4 to 23.0 %, and thr_margin was at least 12.0 mV (``signoff sim`` of
the work tree that became 3c87238, top, tt, 16 samples, schematic with
both drawn blocks extracted). The nominal runs dipped 5.4 mV (tt),
5.9 mV (slow) and 4.8 mV (fast).

The dip had shortened the settling that it disturbed. Without it the
calibrated step settles in 16.0 ns at tt against 14.3 ns before, and the
code-0 step in 20.4 ns against 19.3 ns, so the nominal speedup fell from
26.1 to 21.8 % and the fast one from 18.8 to 16.4 %. The added supply
current raised the power from 4.61 to 5.33 mW at tt.

33. Comparator offset of the first drawn layout
-----------------------------------------------

The first extraction of layout/strongarm.tcl gave a systematic offset of
-0.97 mV (tt), -0.83 mV (slow) and -1.07 mV (fast) against the 0.5 mV of
strongarm's own row (``signoff sim`` of signoff/strongarm.toml,
strongarm_offset bench, extracted layout, not committed). At zero input
x1 reached 0.9 V 0.18 ps before x2, and outb - outa was already +73 mV
0.3 ns after the strobe, where the schematic gave a few millivolts. The
extraction gave x1 0.21 fF less than x2 and outa 0.17 fF less than outb.
Mirrored buses of unequal length, a tail bus that crossed only the x2
strap, and outer tracks of neighbouring rows coupling to one side (inn to
outb, outa to q) made the difference. Each bus now spans its mirror's
taps, the tail's metal3 continues up through the pair row, supply tracks
run along every row and the latch rows are symmetric top to bottom. The
two differences fell to 0.014 and 0.023 fF and the offset to -0.07 to
-0.09 mV.

The -0.567 mV that the cmp bench reads at fast on the schematic is the
bench's own. Its inp settles through 100 Ohm and vthr through 50 Ohm, and
it reads the input half a period before the flip, which falls inside the
kickback transient. With vthr also through 100 Ohm it read 0.025 mV,
and strongarm's bisection bench, whose inputs are driven alike, reads
0.012 mV on the schematic. The cmp bench is kept as it is, because its
row is the spread over mismatch.

34. Comparator kickback through the neutraliser wiring
------------------------------------------------------

The same layout, with its offset repaired, kicked 7.43 fC (tt), 6.82 fC
(slow) and 8.03 fC (fast) back into the output node per evaluate phase,
against 3 fC in the window budget and 0.81 fC on the schematic at fast
(cmp bench of signoff/celer.toml, extracted comparator). The running
charge through the sense source ended at -7.43 fC at tt, and +3.01 fC
with the 5.80 fF between inp and clk deleted from the extracted netlist,
about 1.8 fC for each femtofarad, near the clock swing. The neutralisers'
inp gate tracks ran beside the clock tracks, and the inp bus beside the
clock bus. M19 and M20 are now contacted from below only, a vss track
runs between their input tracks and the clock, and the input buses sit
between vdd and vss. inp to clk fell to 2.67 fF and the kickback to 1.62
to 2.21 fC. About 2 fF of what is left lies inside the neutraliser
devices.

35. Core source and tail nets unequal
-------------------------------------

The capacitance-only extraction of ncap_core gave sp 131.4 fF against sn
121.3 fF and tp 147.0 fF against tn 131.8 fF, and the array's plates
differed by up to 30 % (xp0 7.6 fF against xn0 10.2 fF), because the p
side carried longer wiring (review R12). Three causes were found in
extractions of variant layouts:

- The straps of each ABBA row were ordered by name, which put tp at the
  row's centre and tn off it, and sp and sn likewise. A strap's distance
  from the centre moved about 8 fF a row to ground with equal metal on
  each layer. The p nets now lie below vss and the n nets above it in
  mirror order, drains outermost.
- The outer (A) strap of a row spans the whole row and the inner (B) strap
  only its middle. Each strap now spans its own taps and its partner's
  mirror image.
- A unit's bottom plate faces the substrate with about 1 fF that its top
  plate lacks, and the b0 to b3 gate tracks ran in m2 under the bottom
  plates only. The gate tracks now run between the track groups, and two
  m2 fingers (0.4 um wide, 5.0 um pitch) hang from each top plate, sized
  by extraction at the nominal corner.

Every pair now matches within 1.4 % (tp 144.7 against tn 142.7 fF), as
make pairs prints, and the core is 100.80 by 130.14 um.

36. Warm-up not shortened
-------------------------

Review R11 asked for the fewest warm-up cycles that leave the output
common mode within 0.5 mV of its final value at the MSB trial, aiming at
a calibration of 1.25 us. Trial copies of commit 038136c with the
warm-up cut to five and four cycles, and the top bench's times moved
with it, gave cm_warm of 0.159, 1.287 and 0.117 mV (tt, slow, fast) with
five cycles and 0.273, 6.683 and 0.079 mV with four (``signoff sim``,
top, no samples, schematic with the extracted core). Six cycles gave
0.121 to 0.259 mV at the three corners and the five crossings in runs of
the same commit, so they stay the fewest, and the calibration stays at
1.424 us.

In slow decks run to 800 ns with inner nodes saved, the outputs sat at
1.5 to 1.65 V until about 260 ns while cmc slewed up, then the common
mode undershot to 0.85 V at 270 ns and recovered with a time constant of
about 58 ns, 45, 9.9, 1.8 and 0.3 mV off in the S0 of cycles 3 to 6. The
CMFB's sense node meanwhile stayed within 0.2 mV of its final value,
which points to the sense network's pole and zero (100 fF across
0.5 MOhm, about 50 ns, longer at slow). A shorter warm-up needs a faster
sense network or an earlier CMFB start-up, which trade against cmfb_pm
and the static common-mode error (review R3), and was not tried. Note
that in the same decks the cell gates and vgb rose above the supply in
the power-up transient (gp 2.3 V and vgb 2.0 V at 1.7 V, 100 to 140 ns
after the ramp), which no row holds.

37. Flag-path calibration ends at code 0 at slow
------------------------------------------------

In the CI runs of 58fd760 and 8e4e2cf the calflag bench, which lowers
vthr to 1.20 V in the b3 and b1 trials, ended at code 0 at slow against
the 4 that the row cal_flags_code asks; tt and fast ended at 4. The row
was met in the CI run of f3afb28, before fc_ota's redesign and the drawn
comparator. ``signoff sim`` of calflag at db8a49d, at slow and at tt
with the extracted core and comparator, gave the same codes.

The analog waveforms of the two runs match. At both corners q_a and q_b
rise once in each of the four cycles with vthr lowered and in no other
(q_a at 708.37, 808.37, 1108.37 and 1208.37 ns at tt, 709.31, 809.31,
1109.31 and 1209.29 ns at slow), and outp lies between 1.2545 and
1.2556 V at every strobe of the trials. At slow, b2 fell at 1044.4 ns
and b0 at 1444.4 ns, at the ends of trials in which no decision rose, so
the logic counted a hit that the comparators did not make. The flags
figures count comparator edges, not the logic's reads, which is why they
showed 4 at both corners.

The SR latch holds the last trial's "above" until the first strobe of
the next trial. A second run of the same deck at each corner, with the
strobe path saved (outside signoff), timed that strobe at 894 to 900 ns.
From the clock buffer's edge, the and2_4 strobe gate took 0.92 ns at tt
and 1.41 ns at slow to reach half supply: it charges the neutralisers
(M19 and M20, W 21 um, L 0.5 um, gate on the input and channel on clk)
of two comparators, and clk_a rose in 1.16 ns and 1.72 ns from 10 to
90 %. The StrongARM and its latch then took 1.12 and 1.56 ns, and the
buf_1 0.10 and 0.16 ns. The logic read A on the falling edge and B on
the rising edge half a period after each strobe. At slow qa_buf fell
40 ps before the falling edge that read it, and qb_buf fell at
900.264 ns, 94 ps after the rising edge at 900.170 ns, so the logic read
B's stale "above", set hit and cleared b2, and b0 in the same way after
b1. At tt both had about 1 ns to spare. The flow's constraints had
allowed 1.5 ns for this path; their comment counted the StrongARM at
0.31 to 0.89 ns over the crossings.

Repair: the logic reads each decision one whole period after its strobe,
on the edge that strobes the next one, since the latch holds it through
the reset phase. Two registers keep the enable of the strobe that a read
belongs to, and each read goes into a register of its own before the hit
register. The flow's constraints allow the path 4.5 ns. The RTL bench
runs every synthetic case again with decisions that arrive 4.5 ns after
their strobe. On the earlier logic 16 of those 43 late cases failed
(3984 checks) and every quick case passed; on the repaired logic all 89
cases passed.

The added registers moved the placement, and the flow's worst setup
slack at slow fell from 0.08 ns (CI run of 8e4e2cf) to -0.20 ns, on the
half-period paths from the rising-edge state to the falling-edge
registers (p_lo, select_fall and en_a, through the phase increment and
the cycle compares), in runs of the flow bench by hand on the work tree
that became c50f325. The compares on
phase and cycle that those registers need are now registered one state
ahead, and the repairs aim 0.2 ns above zero, since detailed routing
took up to 0.2 ns after them. The slow corner's setup slack was then
0.31 ns and the fast corner's hold slack 0.07 ns.

``signoff sim`` of calflag at slow on the repaired logic, with the
extracted core and comparator, ended at code 4 with four flags on each
comparator and a calibration of 1.424 us, as before.
In the CI run of 88abd43 calflag ended at code 4 at tt, slow and fast,
with four flags on each comparator at each corner, and the flow's worst
setup and hold slack were 0.31 and 0.07 ns.

38. Cell gates above the supply after power-up
----------------------------------------------

With the supply ramped in 10 ns (the top bench), vgb reached 1.799 V at
tt and 1.70 V at slow within 65 ns and stayed there until 150 to 290 ns,
and the cell gates reached 2.03 V (gp) and 2.02 V (gn) at slow against a
1.7 V supply. Waveforms of gp, gn, vgb, every bias line, the outputs and
cmc over the first 300 ns of the top deck (ngspice on the deck that
``signoff sim`` wrote at tt and at slow, commit 335e851, schematic with
the core extracted) showed two paths. First, tailbias rose with the
25 uA of its diode branch into about 7 pF of tail gates (the cell's
two 480 um tails and their replicas), so it reached 0.59 V only at
190 ns (tt) and 250 ns (slow). The vgb replica's tail runs from
tailbias, so nothing pulled vgb down while M11 pulled it up, and the
refresh switches held gp and gn at vgb. Second, the refresh opened at
68 ns with gp at 1.14 V at slow, and in the next 20 ns the output common
mode rose from 0.66 to 1.6 V, because the common-mode loop had not yet
started (section 42). The coupling capacitors carried that rise onto the
floating gates.

Repair of the first path: two source followers (M33 on tailbias, M34 on
tailcas) charge the tail gates while a detector (lvt M32 against a
3.5 uA pull-up M31) sees tailbias low. The detector lets go one
threshold step below tailbias, whose diode is a regular nfet, so the
followers are off in operation and leave tailbias and tailcas unchanged
(0.589 and 0.761 V at tt, as before). In the same run tailbias reached
0.6 V by 65 ns at tt and slow, vgb no longer rose above 1.667 V (tt) and
1.673 V (slow), and gp stayed below 1.673 V at tt. At slow gp still
reached 1.934 V through the second path.

The second path closed with the common-mode start-up of sections 41
and 42. On the merge of both (commit 10eef4e) the top bench kept every
cell gate, vgb and bias line below the final supply at tt, slow and
fast (gate_over_supply_mv of -1.0, -0.8 and -2.6 mV, ``signoff sim`` of
top, schematic with the core and comparators extracted). The startup
bench, whose reset and refresh stay closed throughout, still showed a
third case: with the 10 ns ramp at slow gp reached 1.835 V (0.136 V over
the supply), because the outputs rose from 0.2 to 1.0 V within 40 ns
while the refresh switches tied gp and gn to vgb, and the replica can
sink only about 6 uA beyond M11's 18.75 uA, so vgb rose to 1.71 V and
fell back only over the next 20 ns. Repair: M35 holds vgb at ground while the same
detector sees tailbias low, so the outputs' charge goes to ground, and
vgb rises from M11's current once the replica's tail runs. The startup
bench then gave -1.1, -0.7 and -2.7 mV at tt, slow and fast (commit
3ec5ebc, schematic with the core extracted). The rows gate_power_up and
gate_power_up_ramps hold the figure at 100 mV.

39. Wider source swing breaks the low-side tail in S2
-----------------------------------------------------

Review R16 asked for a larger cancellation per code. The budget of
section 9.1 of the datasheet showed the gate load as the largest loss,
so the first attempt narrowed the pair from 120 to 80 um, which cut the
Miller part of its gate load, and raised the coupling MIMs from 0.30 to
0.55 pF. The coupling ratio rose from 0.66 to 0.84 and the step per
code to -74.7 fF at tt (``signoff sim`` of loop and model on the work
tree after 85732ab, before the branch's rebase onto 5947d4f, schematic
with the extracted core). cell_g_s2 then read -1.26 uS on the p side
against the 1 uS row.

In that run the S2 final state put sp at 0.267 V and sn at 0.617 V,
against 0.306 and 0.581 V before. The low side's tail cascode was left
with 136 mV across it, 72 mV above its Vdsat, where its output
resistance falls steeply, and the cell's conductance (-a/R_tail) grew
with both the coupling ratio and the falling tail resistance. The least
saturation margin moved from the tail sink (67 mV) to the high-gate
device (61 mV).

A second attempt lengthened the tail cascodes from 0.75 to 1 um (W 480,
and bias_gen's replicas alike). cell_g_s2 improved only to -1.13 uS at
tt and -1.17 uS at slow (``signoff sim`` of loop on the same work tree
with that change). A sweep of the extracted core alone at tt, held at
the loop bench's S2 state (ngspice on that run's netlist), showed that 15 mV more on the low source (gates 15 mV higher) gave
-0.90 uS, while 40 mV less on tailcas gave nothing, because the sink
then lost what the cascode gained. The stack below the low source, not
the cascode's length, sets the tail resistance in S2.

The source swing per side is therefore bounded in S2 from both ends: by
the high-gate device's saturation at the 0.75 V output, and by the tail
stack under the low source. The coupling MIMs were brought back to
0.35 pF (13.1 um), which gives a coupling ratio of about 0.77 with the
narrower pair. The loop bench then gave a step of -66.6 fF per code,
cell_g_s2 of -0.78 uS and cell_sat of 75.6 mV at tt, and -55.2 fF,
-0.78 uS and 62.0 mV at fast (``signoff sim`` of loop on cd57441,
schematic with the extracted core). The -75 fF aim of R16 is not
reached.

40. Model steps released during vgb's power-up overshoot
--------------------------------------------------------

With the first attempt of section 39, the model bench's transistor step
at code 14 settled in 16.89 ns against 13.49 ns from the model, and
model_agreement read 20.1 % (``signoff sim`` of model at tt, the same
work tree, schematic with the extracted core). The error decayed
with a tail of about 2.5 ns that the earlier cell did not show.

A copy of the model bench's step deck at code 14, with the cell's nodes
saved, showed the cause. The deck ramps the supply in 10 ns and opened
the reset at 300 ns, when vgb was still coming down from its power-up
overshoot (1.76 V at 100 ns, 1.24 V at 300 ns, 1.082 V from about
400 ns). The gates were refreshed 0.16 V high, so at the end of S2 the
high-gate device held its source at 0.720 V under a 0.751 V drain and
worked in triode. The earlier, smaller swing had hidden this.

The step deck now opens the reset at 600 ns, and the model bench's
cycle times moved with it. On cd57441 the transistors then settled in
19.05, 16.86 and 12.69 ns at codes 0, 7 and 14 against 18.94, 16.77 and
13.05 ns from the model, and model_agreement read 2.88 % (``signoff sim``
of model at tt, schematic with the extracted core). The power-up
overshoot itself is review R15.

41. Common-mode loop under its 60 deg target
---------------------------------------------

Review R13 found the common-mode loop at 55.5 deg at tt, 61.0 at slow,
48.85 at fast and 48.57 at X1, against a design target of 60 deg.
``signoff sim`` of cmfb at fast on 335e851 (schematic with the core and
comparators extracted) gave 48.85 deg at 19.8 MHz. The loop was then cut
at cmc in a copy of that deck, with the gate load of the cmc-fed sinks
kept on the driving side, and each stage read from one .ac run. At the
crossover the lag beyond the output integrator came from three places.
The da node gave 14 deg, because M3 and M5 (16/2 each, lvt) put about
0.36 pF on a 0.2 mS diode, a pole near 80 MHz. The cmc stage gave 17 to
22 deg from the lag network (R3 and C3 on the gate of M8) and the cmc
pole. The sense network gave 5 deg from its pole and zero near 1.3 and
3.2 MHz, set by C1 and C2 across R1 and R2 with the pair's 0.26 pF gate
load on the sense node.

Repair: M3 to M5 are 8/1, the same W/L at a quarter of the area, which
moves the da pole to about 400 MHz and gave 9 deg at fast in the cut
deck. RB (140 kOhm, res_high_po) from the sense node to vcm makes the
divider flat, since R1 || R2 times C1 + C2 then about equals RB times
the gate load. That removed the sense network's lag and gave 7 deg more.
With both, cmfb_pm was 69.4 deg at fast, 73.4 at tt, 76.3 at slow and
68.9 to 78.0 deg at the five crossings (``signoff sim`` of cmfb on the
work tree of 682b111, schematic with the core and comparators
extracted).

The flat divider costs DC gain. The sense network's gain at low
frequency falls from 1 to about 0.4, so the common-mode loop's gain at
10 kHz falls from about 67 dB to 57 dB, and every offset of the CMFB
amplifier appears about 2.5 times larger at the output. The copy of M3
into M5 at unequal drain voltages (da against cmc) now leaves the held
output common mode at 0.992 V at fast and 1.001 V at slow in the cmfb
deck, and the top bench at fast gave thr_margin of 23.5 mV against
13.99 to 15.09 mV over the corners in the CI run of 88abd43. The spread
over mismatch is worse, as section 40 shows.

42. Common mode held off by the CMFB lag network after power-up
----------------------------------------------------------------

Review R14 found the outputs at 1.5 to 1.75 V for 150 to 260 ns after
power-up and a common-mode tail of about 58 ns, which set six warm-up
cycles (section 36). The startup deck of 335e851 at slow, run outside
signoff with the CMFB's inner nodes saved, showed the cause for both the
1 us ramp and a 10 ns ramp. While the outputs sat high, M1 took the whole
tail and M5 drove 100 uA into cmc, yet cmc rose at only 1.3 to 2.3 mV/ns.
The rising cmc lifted gb through C3 by R3 times C3 times its slope
(50 to 57 mV above vbn), and M8 took the extra current. Below the lag
zero, cmc therefore behaved as a node of gm8 times R3 times C3, about
10 pF. Once cmc arrived, the outputs undershot to 0.64 V at slow and
recovered with the sense network's 50 ns time constant.

Repair: RB (section 41) removes the sense network's tail. A start-up
switch in cmfb_amp shorts R3 while M1 carries more than 60 % of the
tail. M9, a quarter copy of M3, is compared with M10 (0.3 of a vbn unit),
two inverters drive the gate of M11 to the rail, and M11 (lvt, 4/0.15)
ties gb to vbn. C3 then charges directly and cmc slews at tens of
millivolts per nanosecond. The startup bench gained a 10 ns ramp case
beside the 1 us one.

Three alternatives were tried in copies of the slow deck with the 10 ns
ramp (code 0 only, 0.2 ns steps). With M11 driven straight from the
comparator, it never turned on at slow, having 0.55 V of gate drive with
its source at vbn. A switch from gb to cmc instead latched, because with
M8 as a diode the loop balances only with M1 near 65 to 70 % of the
tail, above the trip. A second comparator on db for the falling
direction set up a limit cycle near 10 MHz, because without its lag
network the loop has a cmc pole near 8 MHz. Trips at 75, 60 and 55 %
gave 0.20, 0.195 and 0.158 us in those copies. The 60 % trip was kept,
because M1 carries about 51 % of the tail at balance at every corner
and a 55 % trip leaves only about three sigma for the comparator's
mismatch.

The 10 ns ramp still misses the 0.2 us aim. ``signoff sim`` of startup
(work tree of 682b111, schematic with the core extracted) gave 0.225 us
at slow and 0.211 us at tt after the 10 ns ramp, and 0.140 and 0.032 us
after the 1 us ramp. In the tt record the common mode reaches 1.0 V
80 ns after the ramp, rings to 0.954 and 1.042 V, and then returns from
0.978 V with a time constant near 40 ns. A slow copy of the deck with
inner nodes saved showed the switch closed for 10 ns only. cmc overshot
meanwhile, and falling back it pulled gb 94 mV below vbn through C3.
The ringing and the tail are the lag network recovering from that charge
through R3 with the switch open. The 60 deg margin was kept in every
attempt, since a faster lag zero (R3 halved) cost 11 deg at fast.

43. Output common-mode spread after the flat divider
----------------------------------------------------

The offset bench at tt (30 samples, ``signoff sim`` on the work tree of
682b111, schematic with the core extracted) prints the output common
mode against vcm in each sample. Its sigma was 9.43 mV (-22.4 to
+18.4 mV), against 2.35 mV (-5.0 to +4.8 mV) on 335e851 in the same
bench. The amplifier's input offset sigma went from 1.88 to 2.01 mV,
still inside the 4 mV row. With outp 0.25 V above the common mode at the
trial strobes, a spread of this size eats the 15 mV calibration window,
and the thr_margin row of the 16 tt samples is likely to fail.

Two causes add. RB makes the divider's gain at DC about 0.4, so every
offset of the pair, the loads and the cmc stage appears 2.5 times larger
at the output. The loads M3 to M5 at 8/1 have a quarter of the former
area. Two copies of the amplifier on 335e851 with parts of the new
cmfb_amp, each run through the offset bench at tt and cmfb at fast, show
the trade.

=================================================  ============  ==============
cmfb_amp                                           pm_deg, fast  cm sigma, tt
=================================================  ============  ==============
335e851                                            48.85         2.35 mV
682b111 (loads 8/1, RB, start-up switch)           69.39         9.43 mV
loads 16/2, RB, start-up switch                    61.72         6.50 mV
loads 8/1, start-up switch, no RB                  59.56         3.40 mV
=================================================  ============  ==============

No variant meets both 60 deg and the old spread. Not repaired. A
divider that stays flat with a gain near 1 needs C1 and C2 large against
the pair's 0.26 pF gate load, and RB then grows with them. One such
trial (C1 and C2 of 200 fF, RB 390 kOhm) gave 66.5 deg at fast and X1 in
a copy of the cmfb deck, but 0.51 us after the 10 ns ramp at slow, and
its spread was not run.

On the merge with the new cell (386e040) the offset bench gave a common
mode sigma of 7.23 mV (-15.6 to +13.3 mV). Repair: RB lengthened to
750 kOhm, which leaves the divider a DC gain of 0.75 and compensates
about half of the sense lag. In a clone of 386e040 with that RB (the
cmfb_amp of 3ec5ebc) the offset bench at tt gave 3.48 mV (-7.5 to
+6.4 mV) with the amplifier's offset sigma at 1.82 mV, and cmfb gave
67.0, 71.5 and 61.3 deg at tt, slow and fast and 60.5 deg at X1. The
cost is start-up after the 10 ns ramp, which the flat divider had
shortened: 0.27, 0.34 and 0.24 us at tt, slow and fast against 0.22,
0.22 and 0.19 us with 140 kOhm (``signoff sim`` of startup on the same
trees, schematic with the core extracted). The output common mode's
accuracy is kept ahead of that figure, since it sets the calibration
window, and startup_fast stays pending.


44. Four warm-up cycles short at X5
-----------------------------------

With four warm-up cycles, ``signoff sim`` of top on 682b111 (schematic
with the core and comparators extracted) met cm_warm at tt, slow, fast,
X1 to X4 (0.003 to 0.317 mV) but gave 0.628 mV at X5 (ff, 1.9 V, 85 C,
high R and C). In that record the output common mode in the S0 of
cycles 1 to 5 was 0.8469, 0.9602, 0.9874, 0.9917 and 0.9922 V against
0.9923 V at the last trial, so the tail was still 0.6 mV at the fourth
cycle and 0.1 mV at the fifth. The warm-up is five cycles, and the
calibration ends 1.324 us after reset release. With five cycles on
9439a0f cm_warm was 0.157 mV at tt, 0.016 at slow, 0.051 at fast, 0.108
at X1, 0.217 at X3 and 0.047 at X5. X2 and X4 were not run again.

With the 750 kOhm RB of section 43 the sense network keeps half of its
lag, and the common-mode tail after power-up grows with it. ``signoff
sim`` of top on 3ec5ebc (five warm-up cycles, schematic with the core
and comparators extracted) gave cm_warm of 0.075, 0.160 and 0.163 mV at
tt, slow and fast and 0.030 mV at X1, but 0.632 mV at X3 and 0.540 mV
at X5. Four cycles on the same circuit gave 0.867 mV at slow and
2.04 mV at X5. The warm-up is back to six cycles (commit fbb77c2), with
the logic, the benches' timed edges and the calibration time of 1.424 us
as on 335e851.

45. Cell pair out of its saturation margin at X3 and X5
-------------------------------------------------------

``make crossings`` on ffb2a3b (schematic with the core and comparators
extracted) gave cell_sat of 37.6 mV at X3 (ss, 1.7 V, 85 C, high R and
C) and 47.0 mV at X5 (ff, 1.9 V, 85 C, high R and C) against 50 mV,
where the crossings of 660a1fc, with the cell before review R16, gave
62.2 and 67.1 mV. The corners keep 58.0 to 76.5 mV (CI run of ffb2a3b).
The loop bench names the least margin in a finger of M2, the pair device
whose drain is outn, which sits at 0.75 V in the S2 final state while
its gate is coupled up from outp. Both misses are hot, and the revised
cell's coupling ratio (0.77 against 0.66) raises that gate by about
27 mV more in S2 (section 39). The operating points behind the
figure were not read further, and the cell is not repaired. The case
stands in signoff/pending until it is.
