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
 refh, refl ── vcm divider ───┴── cmfb_amp ◄─ 0.5 MOhm sense ◄─┤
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
| rtl/tb/celer_cal_tb.sv | self-checking Verilator bench of the logic on a plant model |
| rtl/tb/celer_cal_reset_tb.sv | Icarus test for unknown logic outputs around reset |
| layout/ncap_core.tcl | Magic script that draws ncap_core |
| model/celer.py | Python settling model: OTA, loop, cell theory, search |
| model/bench.py | model bench: block runs, parameters, transistor steps |
| model/records.py | code sweep, corner and offset records, plant cases, plots |
| flow/ | stock OpenROAD flow settings and constraints of celer_cal |
| benches/ | plain ngspice decks; the command benches fill their `* fill:` lines |
| meas/ | measurements that print each bench's figures |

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

The table below gives every row of `signoff/celer.toml` from one CI run,
named in its first line, at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V,
-40 C, high R and C) and fast (ff, 1.9 V, 85 C, low R and C). ncap_core is
its extracted layout (capacitance only), and every other block is its
schematic. Mismatch rows use fixed-seed samples at tt. Each row shows its
worst figure, where it was taken and the range over the corners or
samples. The datasheet (doc/datasheet.rst) gives every corner.

<!-- begin generated table: summary -->
<!-- end generated table -->

The same run signs off the drawn core alone (`signoff run
signoff/ncap_core.toml`): Magic and KLayout DRC, LVS and the capacitance
step per code of the extracted core (doc/datasheet.rst, section 11).

The calibration finds code 14 at every corner and in every mismatch
sample. The code-0 reference is a step taken after a second reset, long
after power-up, as the calibrated step is. Start-up is counted from the
end of the 1 us supply ramp. Two of the 16 mismatch samples miss the
15 % speedup, because their loops are fast already at code 0 and code 14
overshoots by less than the 3 % that the search sees (doc/failures.rst,
sections 28 and 29). That row stands in `signoff/pending`.
Every block's shortest bench and the top bench also met every row at the
five crossings of supply, temperature, process and passives
(`doc/crossings.rst`, commit 44d787a, outside CI).

![Step at tt](doc/step_tt.png)

The plot is written by `make run` (meas/mainjob.py) from a tt run of the
top bench of commit 44d787a, with the extracted core. It shows the 1 V
differential step at code 0 and at the calibrated code (14).

![ncap_core layout](doc/ncap_core_layout.png)

The layout plot is written by `make plot` (layout/plot_layout.py) from the
GDS that layout/ncap_core.tcl builds.

## 4. Use

Two commands do all the set-up. Both need the tools of the chip machine
(ngspice 45, xschem, Verilator, Icarus Verilog, Magic, netgen, KLayout,
OpenROAD with its flow scripts, Yosys, the sky130A PDK under PDK_ROOT) and the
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

The logic bench runs the calibration logic alone against a plant model of
the overshoot at each code, with every select edge, strobe, late cycle and
search result checked, and the reset test counts unknown outputs around
reset. Together they take about 15 s, most of it the Verilator build, and
print the two figures of the logic rows. The bench reads its plant cases
from `rtl/tb/plant_cases.txt`, which `make records` writes from the model,
and a missing file counts as a failure. A file given by hand after the folder
takes its place, in the same format: `#` starts a comment line, and each
other line is a case name and the overshoot in % at codes 0 to 15.

    make logic
    python3 -m meas.logic build/logic tests/cases/logic_cases.txt

The logic is placed and routed by the stock OpenROAD flow on sky130hd
(`flow/`, two cores, about two minutes), and its route violations and
worst setup and hold slack over the slow and fast corners are printed.
The flow bench of the signoff configuration runs the same script.

    make flow

The model bench runs the OTA, the cell at every code and the transistor
steps at codes 0, 7 and the calibrated code through signoff, fits the
model's parameters and prints its agreement with the transistors. `make
records` runs it at the three corners, with the loop bench at typical, and
rewrites `doc/model_records.rst`, `rtl/tb/plant_cases.txt` and the plots
of the code sweep, the cell's admittance and the loop gain. It takes about
ten minutes on four cores, outside CI.

    make records

The tables of the datasheet and of section 3 are generated from the
values that a `signoff run` of both configurations leaves in
build/signoff. RUN names that run in the tables' first line.

    make datasheet RUN="CI run of 1234abc"

## 5. Documents

- doc/datasheet.rst: the datasheet, with its plots; its tables come from doc/tables.py
- doc/model_records.rst: code sweep, ring boundary, corners and offsets from the model, generated
- doc/design_review.rst: review findings, fixes and the tests that cover them
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: block and top benches at the five crossings, generated
- doc/ncap_core_layout.png: the drawn core, generated by layout/plot_layout.py
