# Timing constraints of the decoder (rtl/adamod_dec.sv) for the stock OpenROAD flow.
#
# CLK is the modulator's clock, 1.28 MHz (T = 781.25 ns), high for the first half.  The
# decoder samples the thermometer code on CLK's fall (the ADAMOD architecture, Blocks and
# ports and Timing): the comparators fire on PHI1D, a few ns after CLK rises, resolve within
# their 300 ns budget (architecture, Blocks and ports: comparator), and their SR latches
# hold the code until they fire again in the next cycle.  So the code is taken as settled at
# most 320 ns after CLK rises (a budget of 20 ns for the clock phases and wires above the
# comparators' 300 ns), and as changing no earlier than CLK's rise itself.
#
# The outputs (code, y) go to the SoC's logic on the same clock; it is given 20% of the
# period for its wires and set-up before the next falling edge.  rst_n comes from the SoC,
# released at most 20% of the period after CLK rises.
#
# Every delay is derated by 5% (late paths 1.05, early paths 0.95), cells and nets, data
# and clock: the specification's derate for the slow and fast corners.

set clk_period 781.25
set io_pct 0.2

create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks CLK]
set_clock_transition 1.0 [get_clocks CLK]

set therm_in [get_ports {therm[*]}]
set_input_delay -max 320 -clock CLK $therm_in
set_input_delay -min 0 -clock CLK $therm_in
set_input_delay -max [expr {$clk_period * $io_pct}] -clock CLK [get_ports rst_n]
set_input_delay -min 0 -clock CLK [get_ports rst_n]
# The comparators' SR latches drive the code through the wires above the array.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_input_transition 1.0 [get_ports clk]

set outs [all_outputs]
set_output_delay -max [expr {$clk_period * $io_pct}] -clock CLK -clock_fall $outs
set_output_delay -min 0 -clock CLK -clock_fall $outs
set_load 0.02 $outs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
