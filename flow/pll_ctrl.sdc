current_design pll_ctrl

set period 20.0
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 0.25 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.10 [get_clocks ref_clk]
set_clock_transition 0.15 [get_clocks ref_clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# register port and mode pins
# The PHY drives them from its own ref_clk flops across the macro, taken as 6 ns of the 20 ns
# cycle, and holds them at least 0.5 ns after the edge. rdata, locked and cal_fail get the same
# budget into the PHY's capturing flops.
set phy_inputs [get_ports {addr[*] wdata[*] we standby ratio[*]}]
set phy_outputs [get_ports {rdata[*] locked cal_fail}]
set_input_delay -clock ref_clk -max 6.0 $phy_inputs
set_input_delay -clock ref_clk -min 0.5 $phy_inputs
set_output_delay -clock ref_clk -max 6.0 $phy_outputs
set_output_delay -clock ref_clk -min 0.0 $phy_outputs

# detector and lock window
# Sampled on the falling edge. In lock up and dn pulses end within 1 ns of the rising edge and
# late clears 0.2 to 0.35 ns after it, so 4 ns leaves room for a settling error of a few ns
# while the earliest change, late's clear, gives the hold bound.
set detector_inputs [get_ports {up dn late}]
set_input_delay -clock ref_clk -max 4.0 $detector_inputs
set_input_delay -clock ref_clk -min 0.2 $detector_inputs

# comparators
# vhi and vlo come from comparators clocked by the reference inside the core at a phase that is
# not characterised, and enter two-flop synchronisers. The route is bounded to half a cycle
# instead of being cut, so the two flags reach their first stages close together.
set comparator_inputs [get_ports {vhi vlo}]
set_input_delay -clock ref_clk 0.0 $comparator_inputs
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $comparator_inputs
set_false_path -hold -from $comparator_inputs

# reset
# rst_n only asserts the reset synchroniser asynchronously. Its release is retimed by the two
# synchroniser flops, so the port has no recovery or removal check of its own. The input delay
# only gives the port a clock, so that an unconstrained input still shows up in check_setup.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# controls of the analog core
# The core takes these as levels after a rising edge. run and the divider select must be settled
# before the falling edge, where the detector outputs are next sampled, so half a cycle is left
# for the core's own wiring.
set core_outputs [get_ports {bias_start run cp_en preset vsel[*] icp[*] band[*] sel[*]}]
set_output_delay -clock ref_clk -max [expr {$period / 2}] $core_outputs
set_output_delay -clock ref_clk -min 0.0 $core_outputs
