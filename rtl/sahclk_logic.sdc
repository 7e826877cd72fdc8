# sahclk_logic timing constraints
# The reference runs at 45.8 to 48.0 MHz; its 20.0 ns period is 4 % shorter than 48.0 MHz's.
# fb_clk is the oscillator divided by 32, its own asynchronous domain: 45.8 to 48.0 MHz at lock.
# During the trim search the divider free-runs, up to 1.22 GHz at code 63 (76 MHz at fb), so fb
# is timed at 12.5 ns (80 MHz).

# Clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk -period 12.5 [get_ports fb_clk]

# On-chip variation: every delay 5 % longer on the late path and 5 % shorter on the early one,
# at both corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Clock domain crossings
# The clocks are asynchronous, but the Gray count and the synchronisers' first flops must still
# see their data within one fb period, so the crossings are bounded rather than cut. OpenSTA has
# no -datapath_only: its max delay already ignores the clock edges, and -ignore_clock_latency
# drops the clock network delays once the clocks are propagated.
set_max_delay 12.5 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_max_delay 12.5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# Asynchronous reset
# The input delay only keeps the port out of the unconstrained-input check.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Inputs
set_input_delay 5.0 -clock ref_clk [get_ports {psel penable pwrite paddr[*] pwdata[*] phase_ok}]
set_input_transition 0.1 [all_inputs]

# Outputs
# The lock flag is a flop of the fb domain, so it is timed against fb_clk.
set_output_delay 5.0 -clock ref_clk [get_ports {prdata[*] bias_en vco_en inj_en pfd_en vctrl_hold ilfd_trim[*] band[*]}]
set_output_delay 5.0 -clock fb_clk [get_ports locked]
set_load 0.01 [all_outputs]
