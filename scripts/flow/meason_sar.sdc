current_design meason_sar

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# COMPARATOR
# cmp is launched by the falling edge that raises strobe and is captured on the next rising
# edge. 21.28 ns is the comparator's decision time at ss_cold, the worst of the five corners
# in `signoff sim signoff/meason.toml comp` on the extracted comparator. 2 ns is added for
# strobe's own flop and the kit buffer ahead of the comparator.
set_input_delay -clock clk -clock_fall -max 23.3 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# PACKET SIGN
# cmp2 comes from two kit flops that capture the integrator's comparator a few ns after each
# edge, and the delay of cmp is kept for it. It is read at the next edge of either kind, so both
# launches are given and every half-cycle path from cmp2 is timed.
set_input_delay -clock clk -max 23.3 [get_ports cmp2]
set_input_delay -clock clk -min 0 [get_ports cmp2]
set_input_delay -clock clk -clock_fall -max 23.3 -add_delay [get_ports cmp2]
set_input_delay -clock clk -clock_fall -min 0 -add_delay [get_ports cmp2]

# OTHER INPUTS
# rst_n and en only clear the reset synchroniser, which releases on the clock, and frame enters
# its own two-flop synchroniser.
set_input_delay -clock clk 200 [get_ports cal_en]
set_false_path -from [get_ports {rst_n en frame}]

# OUTPUTS
# Loads are the input pins of the channel's kit cells at the slow corner. ready and sat leave
# the channel and are given one inv_1, as are the integrator's outputs, whose drivers are not
# drawn yet. strobe and pkb leave on the falling edge, so their paths are half a clock.
set_output_delay -clock clk 0 [all_outputs]
set_load 0.0069 [get_ports run]
set_load 0.0038 [get_ports eval]
set_load 0.0017 [get_ports strobe]
set_load 0.0022 [get_ports {trim[*] ready sat}]
set_load 0.0022 [get_ports {trim2[*] sat2 pka pkb ci_rst count[*] valid ovf}]
