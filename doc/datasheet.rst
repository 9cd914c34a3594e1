Celer-readout datasheet
=======================

Celer-readout is a fully differential column readout amplifier for a CMOS
image sensor on SKY130. It drives 5 pF of column bus and ADC sampling
capacitance on each side and settles a 1 V differential full-scale step to
0.1 % of its final value within 30 ns, from 1.7 to 1.9 V and -40 to 85 C.
A cross-coupled negative-capacitance cell at the output cancels part of
the load. On-chip logic tunes the cell's 4-bit code after reset: it steps
the loop, watches the output for a 3 % overshoot with a StrongARM
comparator, keeps the largest code that does not overshoot and backs off
one code.

1. Design
---------

The amplifier works in a capacitive gain-of-minus-one loop with 1 pF
input and feedback MIM capacitors on each side. A reset switch ties each
summing node to its output, so the input common mode follows the output's.
The input capacitors switch between the signal inputs and the two
references through transmission gates.

The table below lists the analog blocks, their devices and their bias
currents as the schematics set them. ncap_core and strongarm are drawn in
Magic, and every bench simulates them from their extracted layouts
(capacitance only). fc_ota, cmfb_amp, ncap_load, bias_gen and the
switches are schematics; fc_ota and cmfb_amp carry estimated wire loads
on their fold, cascode-gate, booster, sink and sense nodes until they are
drawn.

==========  ===========================================================  ======================
block       devices and role                                             bias
==========  ===========================================================  ======================
fc_ota      folded cascode with an lvt NMOS input pair and a cascoded    800 uA tail,
            tail, PMOS sources, lvt PMOS cascodes gain-boosted by a      1 mA each fold source,
            folded auxiliary amplifier per side, NMOS cascodes and       600 uA each sink,
            sinks, a third of the sink current driven by the             40 uA each booster
            common-mode feedback
cmfb_amp    two 0.5 MOhm res_high_po sense resistors with 100 fF         100 uA tail
            bypass and 750 kOhm to vcm, lvt pair against vcm, split
            load with a lag zero and a start-up switch
ncap_core   nfet_01v8_lvt pair whose gates are driven from the           125 uA each side
            opposite outputs through coupling MIMs and refreshed to
            vgb in S0, cascoded tails, 15 units of 50 fF cap_mim_m3_1
            in binary groups between the sources, switched on both
            plates
ncap_load   cascoded PMOS sources feeding the pair's drains              125 uA each side
bias_gen    cascoded mirrors from two bench currents, and a replica of   50 uA in, 50 uA out
            the cell's low-side stack that sets vgb; start-up
            followers on the cell's tail biases
strongarm   StrongARM with a neutralised NMOS pair of 12 um2 a device    clocked
            and a NAND SR latch, drawn; two instances on outp and two
            dummies on outn
==========  ===========================================================  ======================

The calibration logic (celer_cal) is SystemVerilog. In simulation it runs
in ngspice through d_cosim with Verilator, and its outputs reach the
analog blocks through sky130_fd_sc_hd cells at transistor level, so no
ideal edge drives a switch.

2. Pins
-------

The pins of celer_top are listed below.

==========  =========  ==================================================
pin         direction  function
==========  =========  ==================================================
vinp, vinn  in         signal inputs, levels 0.75 to 1.25 V
refh, refl  in         references, 1.25 and 0.75 V
vthr        in         comparator threshold, 1.265 V
ibn         in         50 uA bias current into the pin
ibp         out        50 uA bias current out of the pin
clk         in         160 MHz clock
rst_n       in         reset, active low, released synchronously
cal_en      in         calibrate after reset release when high
outp, outn  out        differential output, 1.0 V common mode
b0 to b3    out        cancellation code
done        out        calibration finished
vdd, vss    supply     1.7 to 1.9 V
==========  =========  ==================================================

3. Operating conditions
-----------------------

The conditions below are those under which every figure of this sheet
holds. The benches drive every input through a real source impedance with
real edges.

=============================  ==========================================
condition                      value
=============================  ==========================================
supply                         1.7 to 1.9 V
temperature                    -40 to 85 C
load                           5 pF per side
signal and reference sources   50 Ohm, 0.2 ns edges
clock                          160 MHz through 50 Ohm, 0.1 ns edges
bias currents                  50 uA into ibn and out of ibp
comparator threshold           1.265 V, 5 pF decoupling at the pin
full scale                     1 V differential (each output 0.75 to 1.25 V)
supply ramp at power-up        10 ns to 1 us, bias currents ramping with it
=============================  ==========================================

The two supply ramps are those of the top bench (10 ns, with the logic)
and the startup bench (1 us and 10 ns, reset held). Ramps between them
were not run.

The figures are taken at three corners. Five crossings of the same ranges
were run once outside the regular checks (section 5.3).

======  =======  ======  ===========  ================
corner  process  supply  temperature  resistors and MIM
======  =======  ======  ===========  ================
tt      tt       1.8 V   27 C         typical
slow    ss       1.7 V   -40 C        high
fast    ff       1.9 V   85 C         low
======  =======  ======  ===========  ================

4. Operation
------------

Each step cycle lasts 100 ns (16 clock periods) and has three states. In
normal operation the input capacitors stay on vinp and vinn, and the
source sets the three levels. In calibration the logic switches them
between refh and refl as the table shows.

========  =======  =============================  ===========  ===========
state     periods  input capacitors (p / n)       reset        outp / outn
========  =======  =============================  ===========  ===========
S0 reset  4        refl / refl                    closed       1.0 / 1.0 V
S1        4        refh / refl                    open         0.75 / 1.25 V
S2 step   8        refl / refh                    open         1.25 / 0.75 V
========  =======  =============================  ===========  ===========

Reset opens on a falling clock edge half a period before the selects
change, and every select pair breaks before it makes. The cell's gates are
refreshed to vgb while reset is closed and are AC-coupled to the opposite
outputs while it is open.

When cal_en is high at reset release, six warm-up cycles at code 0 let
the output common mode settle after power-up. Then each bit is tried MSB
first, in two step cycles of which the second is launched about a
quarter clock period (1.56 ns) later through a delay chain of kit cells.
Both comparators are strobed on both clock edges during the first 25 ns
of each trial's S2, so sixteen decisions about 1.56 ns apart look for
outp above vthr. The logic reads each decision one clock period after
its strobe, since the comparator's latch holds it, and its constraints
allow the comparator path 4.5 ns. That path took 2.1 ns at tt and 3.1 ns
at slow in a copy of the calflag deck of db8a49d with the strobe path
saved (schematic with the core and comparators extracted, Design
failures, section 37). A trial keeps its bit unless a decision flags. The
result less one (floor 0) is loaded into the code at done and held until
the next reset, and the cycles then run on the signal inputs. When cal_en
is low, the code stays 0 and the cycles run on the signal inputs from
reset release.

5. Electrical characteristics
-----------------------------

Every figure of this section comes from one ``signoff run`` of
signoff/celer.toml within the CI run named in each table's first line.
The transistor benches simulate every block from its schematic, with
ncap_core and strongarm from their extracted layouts; cmp holds the
extracted comparator alone. The worst column names the corner, or the
mismatch sample, with the least margin to the limit.

The tables of this section and of section 11, and README's table, come
from the CI run of ffb2a3b on 2026-12-25 (a clean clone with an empty
HOME), which took 32.4 minutes of wall time on 8 cores, the first 8 of them
shared with a make records run, and exited 0.
ncap_core and strongarm ended in SIGNOFF PASS and celer in SIGNOFF OPEN,
with all planted faults caught. The rows that failed are those of
signoff/pending: the locked rows of the second load range, which is not
built yet and shows as not run, and the project row startup_fast.

5.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The rows of the specification are listed below. The noise row is a
stretch row, estimated from .noise (section 9), and gates nothing.

.. begin generated table: specification

.. Generated by python3 doc/tables.py from the CI run of ffb2a3b; do not edit.

================================================  =================  ======  ======  ======  ======  ========  ===================  =======  =========================================  ==========
parameter                                         limit              tt      slow    fast    least   greatest  worst at             missed   netlists                                   note
================================================  =================  ======  ======  ======  ======  ========  ===================  =======  =========================================  ==========
gain error after calibration, tt                  at most 1 %        0.124                   0.124   0.124     tt                   0 of 1   schematic, core and comparators extracted
gain error after calibration                      at most 1 %        0.124   0.1126  0.1467  0.1126  0.1467    fast                 0 of 3   schematic, core and comparators extracted
settling to 0.1 %, calibrated code                at most 30 ns      13.92   11.88   16.13   11.88   16.13     fast                 0 of 3   schematic, core and comparators extracted
settling saved against code 0, tt                 at least 15 %      29.8                    29.8    29.8      tt                   0 of 1   schematic, core and comparators extracted
calibration time from reset release               at most 1.5 us     1.424   1.424   1.424   1.424   1.424     slow                 0 of 3   schematic, core and comparators extracted
supply power                                      at most 8 mW       5.367                   5.367   5.367     tt                   0 of 1   schematic, core and comparators extracted
loop phase margin, calibrated code                at least 60 deg    84.3    85.43   84.27   84.27   85.43     fast                 0 of 3   schematic, core and comparators extracted
loop phase margin, one code above                 at least 45 deg    83.81   84.83   83.89   83.81   84.83     tt                   0 of 3   schematic, core and comparators extracted
open-loop DC gain, real loads                     at least 60 dB     64.43   65.16   63.18   63.18   65.16     fast                 0 of 3   schematic, core extracted
CMFB loop phase margin                            at least 45 deg    67      71.51   61.33   61.33   71.51     fast                 0 of 3   schematic, core and comparators extracted
start-up after the supply ramp                    at most 1 us       0.2746  0.3429  0.2423  0.2423  0.3429    slow                 0 of 3   schematic, core extracted
amplifier input offset sigma                      at most 4 mV                               1.916   1.916     sigma of 30 samples  0 of 1   schematic, core extracted                  30 samples
comparator input offset sigma                     at most 4 mV                               2.005   2.005     sigma of 30 samples  0 of 1   extracted comparator                       30 samples
input noise, 1 Hz to 100 MHz (estimate)           at most 300 uVrms  171.7   154.3   191.6   154.3   191.6     fast                 0 of 3   schematic, core and comparators extracted  stretch
model settling against transistors                at most 10 %       2.785                   2.785   2.785     tt                   0 of 1   model against transistors
logic bench failures                              at most 0                                  0       0         no corner (RTL)      0 of 1   RTL
unknown outputs after reset                       at most 0                                  0       0         no corner (RTL)      0 of 1   RTL
route violations of the logic                     at most 0                                  0       0         slow and fast        0 of 1   routed logic
setup slack, slow and fast                        at least 0 ns                              0.3143  0.3143    slow and fast        0 of 1   routed logic
hold slack, slow and fast                         at least 0 ns                              0.0706  0.0706    slow and fast        0 of 1   routed logic
gain error after calibration, range 2             at most 1 %                                                                       not run  schematic, core and comparators extracted  pending
settling to 0.1 %, calibrated code, range 2       at most 30 ns                                                                     not run  schematic, core and comparators extracted  pending
settling saved against code 0, tt, range 2        at least 15 %                                                                     not run  schematic, core and comparators extracted  pending
calibration time from reset release, range 2      at most 1.5 us                                                                    not run  schematic, core and comparators extracted  pending
supply power, range 2                             at most 8 mW                                                                      not run  schematic, core and comparators extracted  pending
loop phase margin, calibrated code, range 2       at least 60 deg                                                                   not run  schematic, core and comparators extracted  pending
loop phase margin, one code above, range 2        at least 45 deg                                                                   not run  schematic, core and comparators extracted  pending
open-loop DC gain, real loads, range 2            at least 60 dB                                                                    not run  schematic, core extracted                  pending
CMFB loop phase margin, range 2                   at least 45 deg                                                                   not run  schematic, core and comparators extracted  pending
amplifier input offset sigma, range 2             at most 4 mV                                                                      not run  schematic, core extracted                  pending
input noise, 1 Hz to 100 MHz (estimate), range 2  at most 300 uVrms                                                                 not run  schematic, core and comparators extracted  stretch
model settling against transistors, range 2       at most 10 %                                                                      not run  model against transistors                  pending
================================================  =================  ======  ======  ======  ======  ========  ===================  =======  =========================================  ==========

.. end generated table

5.2 Project rows
~~~~~~~~~~~~~~~~

The rows below were added by the project to hold the calibration window,
the output common-mode dip and the calibrated step's overshoot (at every
corner and in each of the 16 tt samples), the comparator's kickback, the
cell's operating point, the booster and the model's poles.
The common-mode dip rows hold with the signal inputs reset at 0.75 V,
the calibration's own pattern; with them reset at 1.25 V, the top of
their range, the dip fails the 15 mV of those rows.

.. begin generated table: project

.. Generated by python3 doc/tables.py from the CI run of ffb2a3b; do not edit.

===================================================  ============================  ========  =======  =======  ========  ========  =========  =======  =========================================  ==========
parameter                                            limit                         tt        slow     fast     least     greatest  worst at   missed   netlists                                   note
===================================================  ============================  ========  =======  =======  ========  ========  =========  =======  =========================================  ==========
code with vthr lowered in two trials                 exactly 4                     4         4        4        4         4         tt         0 of 3   schematic, core and comparators extracted
flags of comparator A in that run                    at least 1                    4         4        4        4         4         tt         0 of 3   schematic, core and comparators extracted
late-cycle delay, shortest                           at least 1.06 ns              1.361     1.912    1.08     1.08      1.912     fast       0 of 3   schematic, core and comparators extracted
late-cycle delay, longest                            at most 2.06 ns               1.366     1.92     1.083    1.083     1.92      slow       0 of 3   schematic, core and comparators extracted
flags of comparator B in that run                    at least 1                    4         4        4        4         4         tt         0 of 3   schematic, core and comparators extracted
comparator kickback per evaluate phase               at most 3 fC                  1.912     1.616    2.213    1.616     2.213     fast       0 of 3   extracted comparator
vthr less outp at the strobes                        at least 4 mV                 16.03     12.27    18.25    12.27     18.25     slow       0 of 3   schematic, core and comparators extracted
comparator strobes after done                        at most 0                     0         0        0        0         0         tt         0 of 3   schematic, core and comparators extracted
settling saved against code 0                        at least 20 %                 29.8      36.52    22.56    22.56     36.52     fast       0 of 3   schematic, core and comparators extracted
settling saved, mismatch samples                     at least 15 %                                             28.24     31.22     sample 12  0 of 16  schematic, core and comparators extracted  16 samples
output common mode off its settled value in S2       at most 15 mV                 6.157     6.351    5.844    5.844     6.351     slow       0 of 3   schematic, core and comparators extracted
common mode off its settled value, samples           at most 15 mV                                             5.2       7.22      sample 8   0 of 16  schematic, core and comparators extracted  16 samples
overshoot of the calibrated step                     at most 0.1 %                 0.0065    0.06587  0.00129  0.00129   0.06587   slow       0 of 3   schematic, core and comparators extracted
overshoot of the calibrated step, samples            at most 0.1 %                                             0.00106   0.02134   sample 9   0 of 16  schematic, core and comparators extracted  16 samples
vthr less outp at the strobes, samples               at least 4 mV                                             11.68     20.89     sample 8   0 of 16  schematic, core and comparators extracted  16 samples
output creep after 30 ns                             at most 0.05 %                0.000679  0.00136  0.00114  0.000679  0.00136   slow       0 of 3   schematic, core and comparators extracted
common-mode tail at the first trial                  at most 0.5 mV                0.02606   0.01285  0.1671   0.01285   0.1671    fast       0 of 3   schematic, core and comparators extracted
cell conductance per side, S0                        at least -1 uS, at most 1 uS  -0.2787   -0.2985  -0.2695  -0.2985   -0.2695   slow       0 of 3   schematic, core and comparators extracted
cell conductance per side, S2 final state            at least -1 uS, at most 1 uS  -0.7716   -0.8035  -0.7728  -0.8035   -0.7716   slow       0 of 3   schematic, core and comparators extracted
cell devices inside saturation, S2                   at least 50 mV                75.58     76.48    58       58        76.48     fast       0 of 3   schematic, core and comparators extracted
booster loop phase margin                            at least 45 deg               73.66     76.34    72.21    72.21     76.34     fast       0 of 3   schematic, core and comparators extracted
cell theory against .ac                              at most 10 %                  2.215     2.286    2.433    2.215     2.433     fast       0 of 3   model against transistors
OTA fold pole                                        at least 650 MHz              1343      1773     1116     1116      1773      fast       0 of 3   model against transistors
booster doublet over loop crossover                  at least 1                    2.513     1.928    3.218    1.928     3.218     slow       0 of 3   model against transistors
CMFB loop phase margin, design target                at least 60 deg               67        71.51    61.33    61.33     71.51     fast       0 of 3   schematic, core and comparators extracted
start-up after either supply ramp                    at most 0.2 us                0.2746    0.3429   0.2423   0.2423    0.3429    slow       3 of 3   schematic, core extracted
cell gates and bias lines over the supply, power-up  at most 100 mV                -1.007    -0.8046  -2.494   -2.494    -0.8046   slow       0 of 3   schematic, core and comparators extracted
the same, 1 us and 10 ns ramps                       at most 100 mV                -1.134    -0.6763  -2.745   -2.745    -0.6763   slow       0 of 3   schematic, core extracted
===================================================  ============================  ========  =======  =======  ========  ========  =========  =======  =========================================  ==========

.. end generated table

5.3 Crossings
~~~~~~~~~~~~~

Each block's shortest bench and the top bench were run once at five
crossings of supply, temperature, process and passives (``make
crossings`` on commit ffb2a3b, 2026-12-25, 40 runs in 14.7 minutes,
outside CI), from the schematics with ncap_core and strongarm extracted.
No run failed. Two rows were missed: startup_fast at every crossing,
as at the corners (pending), and cell_sat at X3 (37.6 mV) and X5
(47.0 mV) against 50 mV, in a pair device of the revised cell. The full
record is
doc/crossings.rst.

================================  ======  ======  ======  ======  ======
figure                            X1      X2      X3      X4      X5
================================  ======  ======  ======  ======  ======
gain error (%)                    0.168   0.120   0.146   0.139   0.117
speedup over code 0 (%)           21.03   21.30   38.77   22.14   38.47
settling, calibrated (ns)         17.00   13.93   13.80   14.10   13.08
common-mode dip in S2 (mV)        3.87    7.46    5.91    5.95    5.86
vthr less outp (mV)               17.77   18.65   12.32   13.84   16.21
common-mode tail, first trial     0.033   0.333   0.327   0.069   0.154
(mV)
CMFB phase margin (deg)           60.46   63.28   71.69   62.87   70.22
DC gain (dB)                      62.72   64.80   63.86   63.78   64.61
cell saturation margin, S2 (mV)   66.2    71.3    37.6    76.7    47.0
gates over the supply, top (mV)   -2.4    -0.6    -1.4    -0.8    -2.6
start-up, 10 ns ramp (us)         0.217   0.239   0.358   0.226   0.349
================================  ======  ======  ======  ======  ======

The speedup has its least margin at X1 (ff, 1.7 V, 85 C), 21.03 %
against 15.51 % before the cell's revision (``make crossings`` on
660a1fc). Every calibration ended at code 14.

6. Settling
-----------

The plot below shows the 1 V differential step at code 0 and at the
calibrated code (14) at tt, and below it the settling error on a log
scale with the 0.1 % band. It was drawn by meas/mainjob.py (the plot of
``make run``) from the tt top run of the CI run of ffb2a3b, schematic
with the core and comparators extracted. In that run the calibrated step
settled to 0.1 % in 13.92 ns against 19.83 ns at code 0, a
speedup of 29.80 %.

.. image:: step_tt.png
   :width: 560

The code-0 reference is a step taken after a second reset, long after
power-up, as the calibrated step is. Settling is counted from the input
step to the last time the differential output leaves a band of 0.1 % of
its final value (1 mV).

7. Calibration
--------------

The calibration ended at code 14 at every corner and in every one of the
16 mismatch samples in the CI run of ffb2a3b (section 5). The search
flags an overshoot of 3 % of
the step, thirty times the 0.1 % band, so it acts as a guard against
gross ringing only. The model places the first flagged code at 31 (tt),
28 (slow) and 36 (fast) when the cell is extended beyond code 15, so every
trial passes and the result is 15 less one (model records, ``make
records``, signoff sim of ffb2a3b). An overshoot between 0.1 and 3 %
slows the step without being flagged, and the top codes are damped by
design rather than by the search.

The search therefore acts only on gross ringing: an overshoot above
3 % of the step at a trial code. Below that, nothing in the logic sees the
step, and the rows overshoot_cal (every corner) and overshoot_samples
(each of the 16 tt samples) hold the calibrated step's overshoot at 0.1 %
instead. The 16 tt samples overshot by 0.0011 to 0.0213 % at code 14
(CI run of ffb2a3b, schematic with the core and comparators extracted).

The same 16 samples were run at slow and at fast outside CI (``make
samples`` on commit c012710, before the cell and the common-mode loop of
this revision, doc/samples.rst, schematic with the core and comparators
extracted). They have not been run on the present circuit. Every sample
at both corners ended at code 14 and
met every limit: speedup 25.47 to 28.61 % (slow) and 16.53 to 17.53 %
(fast), overshoot at most 0.0082 % (slow), common-mode dip 4.59 to
7.14 mV (slow) and 4.16 to 5.49 mV (fast), thr_margin at least 11.14 mV.
The worst slow sample dips 7.14 mV, inside the design aim of 10 mV.

The plot below gives the settling time and overshoot against code from
the model at three corners, with transistor steps at codes 0, 7 and 14 at
tt (model records, signoff sim of ffb2a3b, extracted core).

.. image:: code_sweep.png
   :width: 560

Two rows of section 5 prove the flag path, which the nominal runs never
exercise. In the calflag bench vthr is lowered to 1.20 V in the b3 and b1
trials, so both comparators must flag and the search must end at code 4.
Its late-cycle delay row holds the second cycle of each trial between
1.06 and 2.06 ns behind the first.

The window between the settled outp and vthr (15 mV) is shared by the
comparator's and the CMFB's offsets, the static gain error, the
kickback and the common-mode excursion at the strobes. The row
thr_margin holds what is left at the strobe instants at each corner. The
dummies on outn share vthr, so each strobe kicks vthr harder than outp,
and the comparators decide against a threshold below vthr that
thr_margin does not include. With the output common-mode offset, a small
share of chips flags a settled output and calibrates below code 14.

The logic itself is checked apart from the analog blocks. Its Verilator
bench runs 89 plant cases of the overshoot against code (43 synthetic
cases with decisions that arrive 1 ns and again 4.5 ns after their
strobe, and 3 from the model) and checks every select edge, strobe, late
cycle, search result and held code, and an
Icarus test counts unknown outputs after reset. The stock OpenROAD flow
places and routes it on sky130hd with a 5 % derate at the slow and fast
corners. Their figures are the rows logic_bench, logic_reset and flow_*
of section 5.

8. Loop stability
-----------------

The loop bench runs the calibration, then holds the outputs and each cell
gate at their S2 final state, read from the same run's transient, and
breaks the loop for .ac at the calibrated code and one code above. It
fails when the .ac operating point departs from the transient by more
than 10 mV. The plot below gives the loop gain at the calibrated code at
tt from the loop bench and from the model (model records, signoff sim of
ffb2a3b, extracted core).

.. image:: loop_gain.png
   :width: 560

The common-mode loop, each booster loop and start-up from a 1 us supply
ramp are shown by the rows cmfb_pm, boost_pm and startup of section 5.
The common-mode loop is designed for 60 deg (row cmfb_pm_design), and
its budget, devices and start-up are given in doc/cmfb_loop.rst.

8.1 Power-up
~~~~~~~~~~~~

At power-up the bias lines start from the bench currents, and the cell's
tail biases would come last, because 25 uA charges about 7 pF of tail
gates. Two followers in bias_gen (M33, M34) charge them while a detector
(M31, M32) sees tailbias low, and M35 holds vgb at ground in that time,
so neither the replica's missing sink nor the outputs' rise through the
closed refresh switches can lift vgb and the cell gates. The detector
lets go one threshold step below tailbias, and the followers and M35 are
off in operation. The common-mode start-up switch in cmfb_amp keeps the
outputs from rising to the supply before cmc follows. The rows
gate_power_up (top bench, 10 ns ramp with the logic) and
gate_power_up_ramps (startup bench, 1 us and 10 ns ramps with reset held)
hold the highest level of gp, gn, vgb and every bias line at most
100 mV above the final supply. Before the repair gp reached 2.03 V at
slow against 1.7 V (Design failures, section 38). The summing nodes are
printed as sum_over_supply_mv and are not held by a row. The references
and inputs of the startup bench are present before the supply, so the
outputs and cell gates sit up to 80 mV above the first millivolts of the
ramp, and the bench's ideal bias currents carry vbn above the ramping
supply at slow, so the rows compare each node with the final supply.

9. Model
--------

The Python model (model/celer.py) evaluates the differential half circuit
with finite gain, slewing through the input pair's tanh, the OTA's fold
pole and the booster's doublet, the output conductance, the cell's
admittance against code and noise. Its parameters are fitted at each
corner from the OTA's .ac, DC and .noise and from the cell's .ac at every
code, in the same run (the model bench). The model_agreement row
compares its settling time with transistor steps at codes 0, 7 and 14 at
tt, and gives the worst of the three.

The cell's admittance follows the small-signal theory -sCx/(1 +
2sCx/gm) once the pair's capacitances, the coupling ratio, the switches'
resistance and the MIM bottom plates are added. The plot below compares
the theory with the .ac of the extracted core and its load at codes 0, 7
and 15 (model records, signoff sim of ffb2a3b). The row cell_theory holds
the worst error from 1 to 200 MHz at every code.

.. image:: cell_admittance.png
   :width: 560

9.1 Cancellation budget
~~~~~~~~~~~~~~~~~~~~~~~

Each code step adds one 50 fF unit between the pair's sources, which
ideally presents -2Cx per side. The model bench takes the cell's
small-signal theory at its S0 operating point (device parameters from an
ngspice .op, the MIMs as measured at the corner and the extracted
wiring) and removes the losses one after the other at 50 MHz, between
codes 0 and 15. The table below gives what each loss takes from the
step, in fF per side and code, for the cell of 335e851 (model/budget.py
run on the model bench's files of that commit, extracted core).

=========================================  =======  =======  =======
loss                                       tt       slow     fast
=========================================  =======  =======  =======
ideal -2Cx (unit MIM at the corner)        -100.0   -115.8   -85.7
gate load (coupling ratio 0.66, 0.70,      34.1     35.2     32.9
0.62)
body effect of the pair                    10.3     12.0     8.8
pair and tail output conductance           4.7      5.0      4.5
source-node capacitance                    2.5      2.6      2.4
finite gm (cell pole at 50 MHz)            4.5      5.2      3.8
switches and plate parasitics              -7.1     -7.1     -7.0
wiring between the plates                  -6.4     -6.4     -6.4
step per code                              -57.4    -69.3    -46.6
=========================================  =======  =======  =======

The gate load was the largest loss. About half of it was the pair's
gate-drain overlap, which the opposite swings of gate and drain multiply
by 1 + 1/a. The spread over the corners comes mostly from the MIM itself
(50.0 fF at tt, 57.9 at slow, 42.9 at fast). The source nodes' own
capacitance, the largest loss that review R16 suspected, takes only
2.5 fF, since it is the same at every code and acts on the step only
through the follower's pole.

The pair was narrowed from 120 to 80 um, the coupling MIMs were raised
from 0.30 to 0.35 pF (coupling ratio 0.77 at tt), and the tail cascodes
were lengthened from 0.75 to 1 um (Design failures, section 39). The table
below gives the budget of the present cell (``signoff sim`` of model at
tt on cd57441, and at slow and fast on fef8c2e, the same cell before its
rebase onto the bias_gen start-up change of 0805404; extracted core).

=========================================  =======  =======  =======
loss                                       tt       slow     fast
=========================================  =======  =======  =======
ideal -2Cx (unit MIM at the corner)        -100.0   -115.8   -85.7
gate load (coupling ratio 0.77, 0.79,      23.8     24.3     23.2
0.74)
body effect of the pair                    9.8      11.5     8.2
pair and tail output conductance           4.7      4.8      5.0
source-node capacitance                    3.6      3.7      3.3
finite gm (cell pole at 50 MHz)            5.0      5.8      4.1
switches and plate parasitics              -7.0     -7.1     -7.0
wiring between the plates                  -6.4     -6.4     -6.4
step per code                              -66.6    -79.1    -55.2
=========================================  =======  =======  =======

The step is held by the S2 headroom rather than by any one loss. In
the S2 final state the sources sit apart by 2·a·A·0.25 V, where A is
the follower's gain. The high-gate device needs its source below the
0.75 V output by its Vdsat and 50 mV, and the low-side tail needs about
0.27 V under the low source to keep its resistance above 1 MOhm. A
coupling ratio of 0.84 gave -74.7 fF at tt but left the low-side tail
cascode 72 mV above its Vdsat, and cell_g_s2 read -1.26 uS (Design
failures, section 39). Tying the pair's body to its source would raise
A by about 0.1 and widen the swing by the same share, so it meets the
same bound. Beyond it the step can grow only with a larger unit, which
lowers the cell's pole at code 15 in proportion, or with more current,
which raises the Vdsat of every device in the same stacks and the power
of both instances in the second load range. The pair's current was
therefore kept at 125 uA a side.

The table below gives the present cell in the amplifier (``signoff sim``
of top and loop on cd57441, no samples, schematic with the core and
comparators extracted; the loop bench at X1 on fef8c2e). The step per
code is the loop bench's, from the cell's S0 .ac at codes 0 and 15. The
cell of 335e851 stepped -57.4, -69.4 and -46.3 fF and saved 21.84, 26.53
and 16.87 % at tt, slow and fast, and 15.51 % at X1.

=============================  =======  =======  =======  =======
figure                         tt       slow     fast     X1
=============================  =======  =======  =======  =======
step per code (fF)             -66.6    -79.0    -55.2    -55.1
calibrated code                14       14       14       14
settling saved (%)             29.88    36.49    22.70    20.87
settling, calibrated (ns)      13.91    11.88    16.10    17.11
overshoot, calibrated (%)      0.0063   0.0644   0.0016   0.0065
cell_sat (mV)                  75.6     76.5     62.0     68.5
cell_g_s2 (uS)                 -0.78    -0.81    -0.78    -0.86
pm_cal, pm_above (deg)         84.3,    85.4,    84.2,    85.7,
                               83.8     84.8     83.8     85.3
=============================  =======  =======  =======  =======

The larger step moves the ring boundary down. At slow the model gives
code 15 an overshoot of 0.147 % and code 14 0.076 %, so the calibrated
step keeps the 0.1 % row by one code's back-off (``signoff sim`` of
model at slow on fef8c2e). The top bench at X2 (ff, 1.9 V, -40 C) saved
21.37 % on fef8c2e. The extracted core alone (``signoff run
signoff/ncap_core.toml`` on cd57441) steps -66.60, -79.03 and -55.24 fF
at tt, slow and fast.

The cell's pole at code 15, from the model's fit at the S2 final state,
fell from 175, 178 and 173 MHz to 166, 169 and 165 MHz at tt, slow and
fast, because the narrower pair has less gm and the longer tail
cascodes add capacitance on the sources. Against the model's crossover
at the calibrated code (80.9, 94.1 and 72.2 MHz) that is 2.05, 1.80 and
2.29 times, down from 2.26, 1.97 and 2.50 (``signoff sim`` of model on
cd57441 at tt and fef8c2e at slow and fast, against 335e851).

10. Offset and noise
--------------------

The amplifier's offset is taken in reset (unity gain) and the
comparator's with a slow ramp, each over 30 fixed-seed mismatch samples
at tt. The rows amp_offset and cmp_offset of section 5 give their sigma;
cmp_offset runs on the extracted comparator. Its sigma was 2.005 mV in
the CI run of 88abd43, which misses the drawn comparator's 2 mV aim by
0.005 mV. The row's limit is 4 mV.

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The noise row is therefore an estimate from .noise of the
loop at the S2 final state and the calibrated code, integrated from 1 Hz
to 100 MHz and referred to the input. It leaves out the sampled noise of
the switches and capacitors.

11. Layout
----------

ncap_core is drawn by layout/ncap_core.tcl in Magic. The pair is a
common-centroid ABBA row with dummies, the tails and their cascodes sit
beside it in the same order, and the 16 MIM sites form a 4 by 4
common-centroid array of 15 units and one dummy. The routing of the
source, tail and tail-cascode nets is mirrored about the block's axis.
Each PMOS refresh switch has its n-well tie on its own m2 stub, joined to
vgb by one short m2 jumper, so that the well can be moved to another net
by redrawing the jumper alone. The block measures 100.80 by 128.64 um
(12,967 um2).

``make pairs`` extracts the core (capacitance only) and prints each pair
of nets that the cell's symmetry needs; it runs in ``make test`` and fails
above 2 %. The figures below are its output on commit cd57441 (total
capacitance, and the part of it to ground, in fF).

=========  ======  ======  =====  =====  ==========
pair       p       n       p gnd  n gnd  difference
=========  ======  ======  =====  =====  ==========
outp/outn   56.67   56.86  10.13  10.16  -0.33 %
gp/gn       41.46   41.13  11.11  11.16  0.82 %
sp/sn      140.76  140.08  36.87  35.96  0.49 %
tp/tn      161.37  159.38  53.84  51.09  1.24 %
xp0/xn0     12.28   12.42   2.57   2.53  -1.13 %
xp1/xn1     27.21   27.22   5.04   5.20  -0.06 %
xp2/xn2     44.27   43.91  10.12   9.42  0.82 %
xp3/xn3     79.65   78.84  20.50  20.11  1.01 %
=========  ======  ======  =====  =====  ==========

The difference is taken to the pair's mean.

.. image:: ncap_core_layout.png
   :width: 420

Its own configuration (signoff/ncap_core.toml) checks it alone. The
table below gives that run's results.

.. begin generated table: layout

.. Generated by python3 doc/tables.py from the CI run of ffb2a3b; do not edit.

=======================================  ==================================  =====  ======  ======  ======  ========  ========  ======  ====================  ====
parameter                                limit                               tt     slow    fast    least   greatest  worst at  missed  netlists              note
=======================================  ==================================  =====  ======  ======  ======  ========  ========  ======  ====================  ====
cell capacitance step per code and side  at least -150 fF, at most -37.5 fF  -66.6  -79.03  -55.24  -79.03  -55.24    fast      0 of 3  extracted core alone
=======================================  ==================================  =====  ======  ======  ======  ========  ========  ======  ====================  ====

.. end generated table

strongarm is drawn by layout/strongarm.tcl in Magic. The input pair is
a common-centroid quad with dummies, the latch pairs and the neutralisers
are mirrored about one axis, and the clock and the outputs are routed
symmetrically. The block measures 39.76 by 59.64 um (2,371 um2).

.. image:: strongarm_layout.png
   :width: 300

Its own configuration (signoff/strongarm.toml) checks its systematic
offset on the extracted layout without mismatch, and its DRC and LVS. The
table below gives that run's results.

.. begin generated table: comparator

.. Generated by python3 doc/tables.py from the CI run of ffb2a3b; do not edit.

==================================  ================================  ========  =======  ========  ========  ========  ========  ======  ==========================  ====
parameter                           limit                             tt        slow     fast      least     greatest  worst at  missed  netlists                    note
==================================  ================================  ========  =======  ========  ========  ========  ========  ======  ==========================  ====
comparator offset without mismatch  at least -0.5 mV, at most 0.5 mV  -0.09033  -0.0708  -0.09033  -0.09033  -0.0708   tt        0 of 3  extracted comparator alone
==================================  ================================  ========  =======  ========  ========  ========  ========  ======  ==========================  ====

.. end generated table

12. Open items
--------------

The items below are not met, not yet run on the present circuit, or not
yet repaired. The rows among them stand in signoff/pending.

- signoff/celer.toml triples every time-out (patience = 3). The first CI
  run of the present circuit (5afbb70) had its top and loop runs time out
  at 30 minutes while the host took about half of every core. A run that
  does not finish still fails.
- After a 10 ns supply ramp the output common mode takes 0.24 to
  0.34 us at the three corners to settle within 10 mV of 1.0 V, against
  the 0.2 us of the project row startup_fast, which is pending. A flat
  sense divider (RB of 140 kOhm) gave 0.19 to 0.22 us but a 7.2 mV sigma
  of the output common mode, which the calibration window cannot take
  (Design failures, sections 42 and 43).
- The calibration ends 1.424 us after reset release, as before, against
  the 1.5 us row and the 1.2 us aim of review R14. Five warm-up cycles
  left a common-mode tail of 0.632 mV at X3 and 0.540 mV at X5 against
  0.5 mV (Design failures, section 44).
- The slow and fast sample record (``make samples``) is of commit
  c012710, before the logic's repair of Design failures, section 37. No
  trial flagged in any of its 32 samples, so the changed reads had
  nothing to act on there, but the samples have not been rerun.
- The second load range (10 pF per side, the pin long_bus) is not built.
  Its locked rows (function_long to model_agreement_long) are pending
  and are listed as not run in section 5.
- cell_sat misses at X3 (37.6 mV) and X5 (47.0 mV) against 50 mV
  (``make crossings`` on ffb2a3b), where the crossings of 660a1fc, with
  the cell before review R16, gave 62.2 and 67.1 mV. Not repaired
  (Design failures, section 45).
- The cell steps by -66.6 fF per code at tt against the -75 fF aim of
  review R16 (section 9.1). Its pole at code 15 is 1.8 to 2.3 times the
  loop crossover in the model, below the 2.5 times that the second load
  range will hold as a row.
- fc_ota and cmfb_amp are schematics with estimated wire loads; they are
  drawn next, with the model refitted and a transistor code sweep.
