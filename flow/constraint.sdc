# txclk_ctrl timing constraints, in ps and fF
current_design txclk_ctrl

# Time fb_clk at 763 MHz, 1.1 times the fastest divided clock of the band plan, which
# the whole fb_clk domain must work at, manual mode included.
set ref_period 4000
set fb_period 1310

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Hold the register bus from 0 against the ideal clock, which is pessimistic for a bus
# master on the same clock tree and makes these inputs the hold-critical paths.
set bus_inputs [get_ports {reg_addr* reg_wdata* reg_we reg_re}]
set_input_delay -clock ref_clk -max [expr 0.4 * $ref_period] $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs
set_output_delay -clock ref_clk -max [expr 0.4 * $ref_period] [get_ports reg_rdata*]
set_output_delay -clock ref_clk -min 0 [get_ports reg_rdata*]

# Give the analog controls half a reference period, because the detector and divider
# resets are released by these outputs and must settle well before the next rising edge.
set analog_outputs [get_ports {band* trim* n_sel* cal_en cal_sel* pll_en pfd_rst div_rst drift_hold lock fail}]
set_output_delay -clock ref_clk -max [expr 0.5 * $ref_period] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# Leave rst_n untimed, because both reset synchronisers assert at once and release
# only on their own clock's second edge.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Bound the Gray count bus to one fb_clk period from launch to the sampler's first
# flops, because the reference samples it at any moment and the bits' skew must stay
# below one count. Its hold check has no meaning between unrelated clocks.
set gray_capture [get_cells {sampler.gray_meta*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to $gray_capture
set_false_path -hold -from [get_clocks fb_clk] -to $gray_capture

# Every other crossing ends on a two-flop synchroniser, and lock is gated by the
# watchdog's fb_clk flop only while the reference is stopped.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -from [get_clocks fb_clk] -to [get_cells {watchdog.expired_sync.meta*}]
set_false_path -from [get_clocks fb_clk] -to [get_ports lock]
