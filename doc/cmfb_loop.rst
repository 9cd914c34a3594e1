Common-mode loop
================

The common-mode loop holds the output common mode at vcm, 1.0 V from the
reference divider. cmfb_amp senses the outputs through R1 and R2
(0.5 MOhm each, res_high_po) bypassed by C1 and C2 (100 fF each), compares
the sense node with vcm in an lvt pair, and copies the sense side's
current from M3 into cmc through M5. cmc drives a third of the sink
current of fc_ota (MNS2 and MNS4). At cmc, M6 is a weak diode and M8
joins it above the lag zero through C3 and R3, which gives the loop its
gain at low frequency.

1. Design
---------

The devices that set the loop's dynamics are listed below with their
values in the schematic of cmfb_amp.

=============  ==========================  ===================================================
device         value                       role
=============  ==========================  ===================================================
R1, R2         0.5 MOhm each               sense resistors
C1, C2         100 fF each                 bypass of the sense resistors
RB             140 kOhm to vcm             makes the divider flat (R1 || R2 times C1 + C2
                                           about equals RB times the sense node's load)
M1, M2         lvt, 48/1.2, 50 uA each     pair, 0.9 mV sigma
M3, M4, M5     lvt PMOS, 8/1               load diodes and the copy into cmc, da pole near
                                           400 MHz
M6             1.1/1, about 3 uA           diode at cmc below the lag zero
M8, R3, C3     20.9/1, 100 kOhm, 200 fF    lag network, zero near 5 MHz
M9 to M15      see section 3               start-up switch across R3
=============  ==========================  ===================================================

2. Loop budget
--------------

The loop was cut at cmc in copies of the cmfb deck (state mid, code 14),
with the gate load of MNS2 and MNS4 kept on the driving side, and each
stage read from one .ac run. The table gives the stages at slow and at
X1 (ff, 1.7 V, 85 C), the corners with the largest and the smallest
margin before the change. Gains are in dB and phases are the lag each
stage adds at the loop's crossover.

============================================  ===========  ===========
figure                                        slow         X1
============================================  ===========  ===========
fc_ota, cmc to output common mode, 10 kHz     45.7 dB      46.1 dB
fc_ota at the crossover                       7.9 dB       8.3 dB
sense network, 10 kHz                         -8.0 dB      -8.1 dB
sense network at the crossover                -6.7 dB      -7.4 dB
sense network, phase at the crossover         +0.8 deg     +0.7 deg
error amplifier (da over sense)               3.2 dB       3.5 dB
error amplifier, lag at the crossover         2.2 deg      2.5 deg
cmc stage (cmc over da), 10 kHz               16.8 dB      15.1 dB
cmc stage at the crossover                    -5.2 dB      -4.9 dB
cmc stage, lag at the crossover               14.3 deg     20.4 deg
loop gain at 10 kHz                           57.6 dB      56.6 dB
crossover of the cut loop                     23.8 MHz     18.9 MHz
phase margin of the cut loop                  76.6 deg     69.7 deg
============================================  ===========  ===========

The output node gives the integrator, and the sink cascode node adds no
pole below 1 GHz. The da pole (gm of M3 over the gates of M3 and M5)
costs 2 to 3 deg. The cmc stage costs most, because the lag zero near
5 MHz lies a quarter of the crossover away and the cmc pole ((gm6 plus
the part of gm8 that C3 passes) over about 0.4 pF, 160 to 190 MHz) adds
the rest. The sense network is flat within 1.4 dB from DC to the
crossover.

The bypass capacitors load each output with 100 fF against the 6.1 pF
that each side presents, 1.6 %, unchanged by this revision. RB carries
no differential signal, since the sense node is a common-mode node.

The static error is the cost of the flat divider. Its gain at DC is
about 0.4 instead of 1, so every offset of the CMFB amplifier and of the
cmc stage appears about 2.5 times larger at the output. The offset bench
at tt (30 samples, ``signoff sim`` on 682b111, schematic with the core
extracted) gave an output common-mode error (cm_error_mv) with a sigma
of 9.43 mV, from -22.4 to +18.4 mV, against 2.35 mV on 335e851. The
amplifier's input offset sigma went from 1.88 to 2.01 mV, inside its
4 mV row. That common-mode spread moves outp at the trial strobes and
eats the 15 mV calibration window, so the design is not ready for the
mismatch samples (Design failures, section 43). The held output common
mode of the cmfb deck (state mid, no mismatch) is listed below. It
falls at fast because M5 copies M3 at a larger drain voltage there (cmc
against da).

The loop's margin and crossover at each corner and crossing are listed
below, with the crossover as a ratio to the differential loop's
crossover. The common-mode figures come from ``signoff sim`` of cmfb on
the work tree of 682b111, with the core and comparators extracted. The
differential crossovers come from the loop bench on the same work tree
at the three corners and from the crossing runs of 660a1fc
(doc/crossings.rst) at X1 to X5, since the differential path is
unchanged.

========  ==========  ==============  ==================  =============  ===========
case      pm_deg      crossover MHz   differential MHz    ratio          held CM V
========  ==========  ==============  ==================  =============  ===========
tt        73.38       20.95           73.23               0.29           0.9969
slow      76.30       23.52           85.33               0.28           1.0009
fast      69.39       19.17           65.32               0.29           0.9920
X1        68.85       17.94           61.98               0.29           0.9970
X2        69.64       25.21           84.81               0.30           0.9933
X3        77.96       17.33           63.32               0.27           1.0019
X4        70.19       22.94           81.98               0.28           1.0009
X5        75.61       19.58           67.49               0.29           0.9920
========  ==========  ==============  ==================  =============  ===========

Before this revision the same bench gave 55.5 deg at tt, 61.0 at slow,
48.85 at fast and 48.57 at X1 (CI run of 335e851).

3. Start-up
-----------

After power-up the outputs rise with the PMOS sources before cmc can
follow. Without help, cmc then climbs at 1 to 2 mV/ns, because each
millivolt it rises lifts gb through C3 and M8 takes the current that
would charge cmc. Below the lag zero cmc looks like a node of gm8 times
R3 times C3, about 10 pF.

The start-up switch removes that while the error is large. M9, a
quarter copy of M3, sources into trip against M10 (0.3 of a vbn unit),
so trip rises once M1 carries more than 60 % of the 100 uA tail. Two
inverters (M12 to M15) drive sw from rail to rail, and M11 (lvt, 4/0.15)
then ties gb to vbn. cmc slews with M5's full current into its own and
C3's capacitance. At balance M1 carries about 51 % of the tail at every
corner, and the held decks show trip below 0.2 V and sw at ground, so
the switch stays open in operation. A 5 mV common-mode dip in a
full-scale step moves the sense node by about 2 mV, a few percent of
the tail (an estimate, not a run). The switch acts only while the outputs are
high. A second comparator for the falling direction set up a limit
cycle, because with the switch closed the loop has no lag network and a
cmc pole near 8 MHz.

4. Results
----------

The start-up figures below come from ``signoff sim`` of startup on the
work tree of 682b111 (schematic with the core extracted), counted from
the end of each ramp until the output common mode stays within 10 mV of
1.0 V and the difference within 10 mV of zero.

========  =================  =================  ============
case      1 us ramp, us      10 ns ramp, us     startup_us
========  =================  =================  ============
tt        0.032              0.211              0.211
slow      0.140              0.225              0.225
fast      0.055              0.220              0.220
X1        0                  0.204              0.204
X2        0.032              0.217              0.217
X3        0.103              0.157              0.157
X4        0.038              0.210              0.210
X5        0.116              0.145              0.145
========  =================  =================  ============

Before this revision the 1 us ramp gave 0.44 us at slow. The 10 ns ramp
misses the 0.2 us row at every case but X3 and X5. In the tt record the common
mode reaches 1.0 V 80 ns after the ramp, rings between 0.954 and
1.042 V, and returns from 0.978 V with a time constant near 40 ns. In a
slow copy of the deck with inner nodes saved, the switch was closed for
10 ns only (84 to 94 ns). cmc overshot meanwhile, and as it fell back it
pulled gb 94 mV below vbn through C3. The ringing and the tail that
follow are the lag network recovering from that charge through R3, with
the switch open.
