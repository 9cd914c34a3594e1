# Celer-readout

Celer-readout is a self-calibrating, fully differential column amplifier for
a CMOS image sensor on SKY130. It drives 5 pF of column bus and ADC sampling
capacitance on each side and settles a 1 V differential full-scale step to
0.1 % in well under 30 ns. A cross-coupled negative-capacitance cell at the
output cancels part of the load, and on-chip logic tunes the cell's 4-bit
code after reset: it steps the loop, watches the output for a 3 % overshoot
with a StrongARM comparator, keeps the largest code that does not
overshoot, and backs off one code.

## 1. Block diagram

The amplifier works in a capacitive gain-of-minus-one loop (Cin = Cf =
1 pF) with a reset switch that sets each summing node to its output.

```
 vinp ─┬─[sig]─┐              ┌─────────── Cf 1 pF ───────────┐
 refh ─┼─[hi ]─┼── Cin 1 pF ──┤ sump                     outp ├──┬── 5 pF
 refl ─┴─[lo ]─┘              │ ┌──[reset]───────────────────┤  │
                              ├─┤ fc_ota  folded cascode,     ├─ ncap_core + ncap_load
 (mirror for the n side)      │ │ boosted PMOS cascodes       │  (code b3..b0)
                              │ └─────────────────────────────┤
 refh, refl ── vcm divider ───┴── cmfb_amp ◄── 1 MOhm sense ◄─┤
 ibn, ibp ── bias_gen ── every bias and vgb                   └── strongarm A, B ◄── vthr
 clk, rst_n, cal_en ── celer_cal (SystemVerilog, d_cosim) ── kit-cell drivers ── b3..b0, done
```

The leaf cells are xschem schematics in `cells/`. The levels above are
hand-written SPICE in `spice/`, and the logic is SystemVerilog in `rtl/`.

| file | contents |
|---|---|
| cells/fc_ota.sch | folded-cascode OTA, lvt input pair, gain-boosted PMOS cascodes |
| cells/cmfb_amp.sch | continuous-time CMFB with 0.5 MOhm res_high_po sense |
| cells/ncap_core.sch | AC-coupled nfet_01v8_lvt pair, cascoded tails, 15 x 50 fF MIM array (drawn) |
| cells/ncap_load.sch | cascoded PMOS sources of the cell |
| cells/bias_gen.sch | bias voltages and the vgb replica of the cell's low-side stack from two 50 uA bench currents |
| cells/strongarm.sch | StrongARM comparator with NAND SR latch |
| cells/tgate.sch | transmission gate unit |
| spice/celer_amp.spice | amplifier: switches, capacitors, OTA, CMFB, cell, vcm divider |
| spice/celer_top.spice | amplifier, bias, comparators and logic |
| spice/celer_digital.spice | d_cosim logic with its kit-cell drivers and clock gates |
| rtl/celer_cal.sv | calibration logic |
| layout/ncap_core.tcl | Magic script that draws ncap_core |

## 2. Pins

The pins of celer_top are listed below.

| pin | direction | function |
|---|---|---|
| vinp, vinn | in | signal inputs, 0.75 and 1.25 V levels |
| refh, refl | in | references, 1.25 and 0.75 V |
| vthr | in | comparator threshold, 1.265 V |
| ibn | in | 50 uA bias current into the pin |
| ibp | out | 50 uA bias current out of the pin |
| clk | in | 160 MHz clock |
| rst_n | in | reset, active low, released synchronously |
| cal_en | in | calibrate after reset release when high |
| outp, outn | out | differential output, 1.0 V common mode |
| b0 to b3 | out | cancellation code |
| done | out | calibration finished |
| vdd, vss | supply | 1.7 to 1.9 V |

## 3. Results

Every figure below comes from the schematic (no layout is drawn yet) and
was made by one `signoff run signoff/celer.toml` of commit 60129c9 in a clean
clone through `.ci/run` on 2026-12-23, at the corners tt (1.8 V, 27 C), slow
(ss, 1.7 V, -40 C, high R and C) and fast (ff, 1.9 V, 85 C, low R and C).
Mismatch rows use 30 fixed-seed samples at tt. The table gives the worst
corner and the range over the corners.

| row | limit | worst | corner | range | bench |
|---|---|---|---|---|---|
| gain error after calibration | at most 1 % | 0.978 % | fast | 0.184 to 0.978 | top |
| settling to 0.1 %, calibrated code | at most 30 ns | 18.4 ns | fast | 17.2 to 18.4 | top |
| settling saved against code 0 | at least 15 % | 16.2 % | tt | tt only | top |
| calibration time from reset release | at most 1.5 us | 0.925 us | slow | 0.925 | top |
| supply power | at most 8 mW | 4.99 mW | tt | tt only | top |
| loop phase margin, calibrated code | at least 60 deg | 86.1 deg | fast | 86.1 to 92.5 | loop |
| loop phase margin, one code above | at least 45 deg | 85.8 deg | fast | 85.8 to 92.2 | loop |
| open-loop DC gain, real loads | at least 60 dB | 62.4 dB | fast | 62.4 to 63.7 | ol |
| CMFB loop phase margin | at least 45 deg | 56.6 deg | fast | 56.6 to 65.1 | cmfb |
| start-up after the 1 us supply ramp | at most 1 us | 0.71 us | slow | 0.16 to 0.71 | startup |
| amplifier input offset sigma | at most 4 mV | 1.53 mV | tt | 30 samples | offset |
| comparator input offset sigma | at most 4 mV | 3.56 mV | tt | 30 samples | cmp |
| input noise, 1 Hz to 100 MHz (stretch, .noise estimate) | at most 300 uVrms | 172 uVrms | fast | 128 to 172 | loop |
| booster loop phase margin (project row) | at least 45 deg | 70.9 deg | fast | 70.9 to 75.6 | boost |
| code with vthr lowered in two trials (project row) | exactly 4 | 4 | all | 4 | calflag |
| late-cycle delay of the second step (project rows) | 1.06 to 2.06 ns | 1.07 / 1.93 ns | fast / slow | 1.07 to 1.93 | calflag |
| vthr less the settled outp (project row) | at least 4 mV | 8.0 mV | slow | 8.0 to 11.5 | top |
| cell tail stack at the S2 final state (project row) | at least 300 mV | 301 mV | fast | 301 to 383 | top |

The calibration found code 14 at tt and fast and code 6 at slow, where the
cell cancels more and code 8 and above overshoot by 3 %. Start-up is counted
from the end of the 1 us supply ramp, when the supply has reached its final
value; counted from the start of the ramp it is 1.16 to 1.71 us. The model, the logic bench
and reset test, the logic's flow, the drawn core and the planted faults are
not built yet, and their rows stand in `signoff/pending`. Two weak points
are known. The gain error at fast (0.978 %) comes from the cell's negative
conductance inside a step cycle (Design failures, section 12), and the
comparator's offset sigma (3.56 mV) is larger than the 2 mV that the
calibration window budget assumed.

![Step at tt](doc/step_tt.png)

The plot is written by `make run` (meas/mainjob.py) from a tt run of the
top bench on the schematic of the circuit in commit 60129c9. It shows the
1 V differential step at code 0 and at the calibrated code (14).

## 4. Use

Two commands do all the set-up. Both need the tools of the chip machine
(ngspice 45, xschem, Verilator, Magic, netgen, KLayout, the sky130A PDK
under PDK_ROOT) and the
`signoff` command, which is the project's sign-off tool. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing
stands in `signoff/pending`.

The main job runs the whole circuit at typical: calibration after power-up,
the full-scale step at the calibrated code, a second reset and the same
step at code 0. It prints the figures and writes `doc/step_tt.png`.

    make run

The tests build the netlists and the co-simulation library from source, run
the project's own tests in `tests/cases`, run `signoff run` on each
configuration in `signoff/`, and print `signoff/pending`.

    .ci/run        # installs what it uses, then make test

`make test` runs the same checks on a machine that already has the Python
packages (pytest, numpy, scipy, matplotlib).

The crossings of the supply, temperature, process and passive corners run
outside CI and rewrite `doc/crossings.rst`. The layout plot is made from
the built GDS with the klayout module of `$PYTHON_EXE`.

    make crossings
    make plot

## 5. Documents

- doc/design_review.rst: review findings, fixes and the tests that cover them
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: block and top benches at the five crossings, generated
- doc/ncap_core_layout.png: the drawn core, generated by layout/plot_layout.py
