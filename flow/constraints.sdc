# Timing constraints of the slice logic (dqslice_logic) for the OpenROAD flow on sky130hd.
# Times in ns, loads in pF.

# CLOCKS
# clk_word and clk250 come from one source: clk_word rises with every fourth clk250 rise
# (dqslice_word_tick.sv), so the two are timed as one synchronous family and every path between
# them gets the shortest edge pair, one clk250 cycle.
set word_period 16.0
set load_period 4.0
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk250 -period $load_period [get_ports clk250]
# rclk is deser's byte clock, DQS/4 at 2.0 Gb/s: 250 MHz, with no fixed phase to clk250
create_clock -name rclk -period 4.0 [get_ports rclk]

# jitter of the clock sources; the strobe-derived rclk carries the DQS jitter after the delay line
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net delay, early and late, for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# every data input is taken as driven by a small buffer; clocks arrive from the clock buffers of
# the phase generator and of the clock source, which the tree builder buffers again
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# code lines and tap selects run across the slice to the delay line's switches, and pg_rst to the
# phase generator: the 20 fF of the longest inter-block routes in the architecture's route table;
# tx_d runs to ser8 beside the logic, 13 fF as the table's routes between deser and the logic;
# the controller's ports get 10 fF
set sdl_lines [get_ports {therm_d[*] therm_e[*] therm_m[*] sel_d[*] sel_e[*] pg_rst}]
set_load 0.020 $sdl_lines
set_load 0.013 [get_ports {tx_d[*]}]
set_load 0.010 [get_ports {rx_word[*] rx_valid status[*] reg_rdata[*]}]

# DESER INPUTS
# deser's outputs change 0.30 to 0.55 ns after rclk rises (its clock-to-out, architecture), and the
# FIFO takes them on rclk's fall, 2 ns after the rise
set deser_inputs [get_ports {rx_d[*] rx_e[*] rx_tog}]
set_input_delay -clock rclk -max 0.55 $deser_inputs
set_input_delay -clock rclk -min 0.30 $deser_inputs

# CONTROLLER PORTS ON THE WORD CLOCK
# the controller's registers launch and take these on clk_word: a quarter of the word for its
# clock-to-out and wire on each side, and at least 0.1 ns of its clock-to-out for hold
set word_inputs [get_ports {tx_word[*] rd_en reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_word -max 4.0 $word_inputs
set_input_delay -clock clk_word -min 0.1 $word_inputs
set word_outputs [get_ports {rx_word[*] rx_valid status[*] reg_rdata[*]}]
set_output_delay -clock clk_word -max 4.0 $word_outputs
set_output_delay -clock clk_word -min 0.0 $word_outputs

# SERIALISER INPUT
# ser8 loads tx_d on its ck250, the same clk250: 1 ns (a quarter cycle) for its set-up and wire
set_output_delay -clock clk250 -max 1.0 [get_ports {tx_d[*]}]
set_output_delay -clock clk250 -min 0.0 [get_ports {tx_d[*]}]

# DELAY LINE CODES
# the data and edge codes move at most one unit a word, so their lines and the tap selects have a
# whole word to settle at the delay line; pg_rst pulses only in an idle gap, on the word clock
set word_codes [get_ports {therm_d[*] therm_e[*] sel_d[*] sel_e[*] pg_rst}]
set_output_delay -clock clk_word -max 0.0 $word_codes
set_output_delay -clock clk_word -min 0.0 $word_codes
# the master code steps once a clk250 cycle (dqslice_master_loop.sv), and its register is on
# clk250, so its lines get one whole clk250 cycle, not a word
set_output_delay -clock clk250 -max 0.0 [get_ports {therm_m[*]}]
set_output_delay -clock clk250 -min 0.0 [get_ports {therm_m[*]}]

# CROSSINGS
# rclk to clk250, the FIFO of dqslice_rx_fifo.sv, its only crossing. Bounds, not clock groups,
# because both halves rely on one:
# - the Gray-coded write pointer into its two-flop synchroniser: its bits may reach the first flop
#   at different times, and a bound of one rclk period (the least time between two pointer moves)
#   keeps every bit of one move ahead of the next move, so the synchroniser takes a pointer or the
#   one before it, never a mix of two moves
# - the FIFO memory, written on the same rclk edge as the pointer, to the read registers: the read
#   takes a word no sooner than two clk250 edges after the pointer reached the synchroniser, so a
#   memory path settled within one clk250 cycle is read settled
# No hold check applies: the two clocks have no fixed phase.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks clk250]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks clk250]

# mpd_r and mpd_f come from the delay line's detector flops, clocked by the strobe, and enter the
# two-flop synchroniser of dqslice_master_loop.sv. The master loop counts four clk250 cycles from a
# step to its own votes (MASTER_LATENCY_CYCLES), one of them for the detector flop to the
# synchroniser: this path must stay within one clk250 cycle.
set_max_delay 4.0 -from [get_ports {mpd_r mpd_f}]
set_false_path -hold -from [get_ports {mpd_r mpd_f}]

# rst_n is asserted at any time and clears the registers at once; its release reaches the clk_word
# and clk250 registers through the reset synchronisers of dqslice_reset_sync.sv, and the
# rclk-domain registers only while the strobe is idle and rclk stopped (architecture), so no clock
# edge meets it. The bound of one clk250 cycle keeps its fan-out of some 150 registers buffered.
set_max_delay 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
