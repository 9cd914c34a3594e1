# ----------------------------------------------------------------------
# constraint.sdc  Clock, port budgets and derates of celer_cal
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- clock
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.15 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------- drivers and loads
set switches [get_ports {sig p_hi p_lo n_hi n_lo rst late}]
set strobes  [get_ports {en_a en_b}]
set results  [get_ports {code[*] done}]

# The co-simulation feeds clk through a clkbuf_4 and every other input
# through a buf_1, and the chip is expected to do the same.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    -pin X [get_ports {rst_n cal_en dec_a dec_b}]

# Each select drives a buf_4 and an inv_4 (11.4 fF), p_lo and n_hi also
# their delay chains, and about 20 fF of wire reaches the analog block.
# The strobe gates (and2_4), the code drivers (buf_4), the done buffer
# (buf_2) and the late muxes (two mux2_1 selects) take 7 fF at most.
set_load 0.035 $switches
set_load 0.025 [concat $strobes $results]

# ---------------------------------------------------------------- inputs
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# A decision follows its strobe through the and2_4 gate, which charges the
# neutralisers of two comparators, the StrongARM, the SR latch and a buf_1:
# 2.1 ns at tt and 3.1 ns at slow with 10 mV of overdrive (calflag bench,
# Design failures, section 37). It is read one period after its strobe,
# and 4.5 ns are allowed. A strobes while clk is high and B while it is
# low, so dec_b counts from the falling edge.
set_input_delay {*}$outside -max 4.5 [get_ports dec_a]
set_input_delay {*}$outside -min 0.3 [get_ports dec_a]
set_input_delay {*}$outside -clock_fall -max 4.5 [get_ports dec_b]
set_input_delay {*}$outside -clock_fall -min 0.3 [get_ports dec_b]

# cal_en comes from a control register of the chip on clk, which is given
# a third of the period for its clock-to-output delay and route. rst_n is
# released asynchronously and synchronised here, and the same budget keeps
# the recovery and removal checks of the synchroniser in bounds.
set_input_delay {*}$outside -max 2.0 [get_ports {cal_en rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {cal_en rst_n}]

# cal_en reaches the falling-edge registers only through next_calibrate,
# which selects() ignores until started is set and which follows calibrate
# from then on. No falling edge ever takes cal_en.
set_false_path -from [get_ports cal_en] -fall_to [get_clocks clk]

# ---------------------------------------------------------------- outputs
# A select breaks on a falling edge and makes on the next rising one.
# Each edge must reach the port 1.0 ns before the opposite edge, so that
# the buf_4 or inv_4 driver and the switch have turned off before the
# other switch of the pair turns on. late selects between the delayed and
# direct make edges and is held to the same budget.
set_output_delay {*}$outside -max 1.0 $switches
set_output_delay {*}$outside -max 1.0 -clock_fall -add_delay $switches
set_output_delay {*}$outside -min 0.0 $switches
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $switches

# en_a gates clk while it is high and en_b while it is low. Each must be
# steady 0.5 ns before its gate opens, to cover the gate's clock running
# ahead of the registers' tree, and must not change before the gate has
# closed.
set_output_delay {*}$outside -max 0.5 [get_ports en_a]
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay [get_ports en_a]
set_output_delay {*}$outside -max 0.5 -clock_fall [get_ports en_b]
set_output_delay {*}$outside -min 0.0 -add_delay [get_ports en_b]

# The code and done are read phases later. 2.0 ns of the period are kept
# for the buf_4 drivers and the cell's switches to settle.
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results
