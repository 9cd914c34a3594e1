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
RB             750 kOhm to vcm             DC gain of the divider 0.75, half of the
                                           sense network's lag compensated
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

The static error sets RB. A flat divider (140 kOhm, DC gain about 0.36)
removed the sense network's lag but multiplied every offset of the CMFB
amplifier and of the cmc stage by about 2.8 at the output: the offset
bench at tt (30 samples, ``signoff sim`` on 386e040, schematic with the
core extracted) gave an output common-mode error (cm_error_mv) with a
sigma of 7.23 mV, against 2.35 mV on 335e851, and outp at the trial
strobes would have left the 15 mV calibration window. With 750 kOhm the
same bench gave 3.48 mV (-7.5 to +6.4 mV) and an input offset sigma of
1.82 mV (Design failures, section 43). The budget above was taken with
the flat divider; the 750 kOhm divider adds back about half of its
sense lag, 2 to 3 deg at the crossover.

The loop's margin and crossover are listed below, with the crossover as
a ratio to the differential loop's crossover. The common-mode figures
come from ``signoff sim`` of cmfb on 3ec5ebc, with the core and
comparators extracted, and the differential crossovers from the loop
bench on 682b111, whose differential path is the same. doc/crossings.rst
gives the common-mode margin at X1 to X5.

========  ==========  ==============  ==================  =============
case      pm_deg      crossover MHz   differential MHz    ratio
========  ==========  ==============  ==================  =============
tt        67.00       20.75           73.23               0.28
slow      71.51       22.99           85.33               0.27
fast      61.33       19.32           65.32               0.30
X1        60.46       18.09           61.98               0.29
========  ==========  ==============  ==================  =============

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

The start-up figures below come from ``signoff sim`` of startup with the
cells of 3ec5ebc (schematic with the core extracted), counted from the
end of each ramp until the output common mode stays within 10 mV of
1.0 V and the difference within 10 mV of zero.

========  =================  =================  ============
case      1 us ramp, us      10 ns ramp, us     startup_us
========  =================  =================  ============
tt        0                  0.275              0.275
slow      0.098              0.343              0.343
fast      0                  0.242              0.242
========  =================  =================  ============

Before this revision the 1 us ramp gave 0.44 us at slow. The 10 ns ramp
misses the 0.2 us row at the three corners, and the row startup_fast is
pending. With the flat divider it gave 0.22, 0.22 and 0.19 us on the
same cells (Design failures, section 43). In a slow copy of the deck with
inner nodes saved, on 682b111, the switch was closed for 10 ns only (84
to 94 ns). cmc overshot meanwhile, and as it fell back it pulled gb
94 mV below vbn through C3. The ringing and the tail that follow are the
lag network recovering from that charge through R3, with the switch
open, and the sense network's remaining lag lengthens the tail.
