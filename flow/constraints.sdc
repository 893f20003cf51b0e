# Citmora encoder: clkd, the comparators' thermometer t[3:0], the code to the modulator.
# Units are the kit's Liberty units: ns and pF.

# CLOCK
# clkd rises when phi2 falls, once a conversion at 80 MS/s. The name clk_period is
# the one ORFS reads for synthesis.
set clk_period 12.5
create_clock -name clkd -period $clk_period [get_ports clkd]
# Margin for clkd's jitter and edge from the clock driver.
set_clock_uncertainty -setup 0.2 [get_clocks clkd]
set_clock_uncertainty -hold 0.05 [get_clocks clkd]
# The clock driver's buffer (xclkd in cells/clock_driver.sch) drives clkd.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clkd]

# THERMOMETER INPUTS
# The latches are released about 3.1 ns before phi2 falls (0.4 ns after phi1 falls,
# in the benches' clocks), so no decision comes earlier than 2.9 ns before that
# fall; they resolve within about 1.5 ns (doc/failures.md), so t is settled about
# 1.4 ns before phi2 falls, and clkd rises a little after that fall. The max input
# delay of period - 1.0 ns keeps 0.4 ns of it for slower decisions near a
# threshold. The latches reset about 0.2 ns after clkd rises and t holds until then:
# the min input delay is 0.2 ns, from the clkd port, ahead of the clock tree.
set t_ports [get_ports {t[*]}]
set_input_delay -clock clkd -max [expr {$clk_period - 1.0}] $t_ports
set_input_delay -clock clkd -min 0.2 $t_ports
# Each comparator's output inverter is about a minimum inverter.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $t_ports

# RESET
# rst_n is asynchronous, released once after the supply is up. Its path to each of
# the seven registers, recovery time included, is bounded to 2 ns, so that all leave
# reset before the same clkd edge unless the release falls within 2 ns of one. The
# release has no removal (hold) check, since its timing to clkd is unknown.
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# An outside pin, taken to be driven by a small buffer.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# CODE OUTPUT
# The modulator's logic takes code[2:0] on the next clkd edge: 20% of the period is
# kept for its wiring and setup, and its hold needs nothing after the edge.
set code_ports [get_ports {code[*]}]
set_output_delay -clock clkd -max [expr {0.2 * $clk_period}] $code_ports
set_output_delay -clock clkd -min 0.0 $code_ports
# A few gate inputs and their wiring.
set_load 0.01 $code_ports

# DERATE
# 5% on every cell and net delay, early and late, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
