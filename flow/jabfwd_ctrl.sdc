source /opt/signoff/sdc.tcl

set period 16.0
set port_budget [expr {0.2 * $period}]

# A register pattern that matches nothing would drop its exception without a word, so it stops the run.
proc registers {pattern} {
  set found [get_cells -quiet $pattern]
  if {![llength $found]} { error "jabfwd_ctrl.sdc: no register matches $pattern" }
  return $found
}

# CLOCKS
# ref/4 and fb/4, both 62.5 MHz at the top of the reference range, and unrelated
create_clock -name clk -period $period [get_ports clk]
create_clock -name fb4 -period $period [get_ports fb4]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n clears every register at once and is released through a two-flop synchroniser in each
# domain. hi, lo, link_idle and cfg_req each pass a two-flop synchroniser. Their setup keeps
# the port budget as a bound, and the hold check, which a synchroniser does not need, is dropped.
set_false_path -hold -from [get_ports {rst_n hi lo link_idle cfg_req}]

# CLK TO FB4
# Synchroniser first stages of the window enable (one on each fb4 edge), the heartbeat, vco_en
# and the clk domain's copy of reference_lost: bounded to one clk period, no hold check.
set first_fb4 [concat \
  [registers {window_sync[0]*}] [registers {window_sync_fall[0]*}] \
  [registers {beat_sync[0]*}] [registers {vco_sync[0]*}] [registers {seen_sync[0]*}]]
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to $first_fb4
set_false_path -hold -from [get_clocks clk] -to $first_fb4

# count_clear resets the counters asynchronously. It is raised and released only while the
# window enable is low, so the counters hold zero when it lets go and the release can't upset
# them. Recovery is bounded to one clk period and removal is not checked.
set counters [concat [registers {rise_count[*}] [registers {fall_count[*}]]
set_max_delay $period -ignore_clock_latency -from [registers count_clear*] -to $counters
set_false_path -hold -from [registers count_clear*] -to $counters

# FB4 TO CLK
# The returned window enable and reference_lost pass two-flop synchronisers in the clk domain.
set first_clk [concat [registers {window_back[0]*}] [registers {lost_sync[0]*}]]
set_max_delay $period -ignore_clock_latency -from [get_clocks fb4] -to $first_clk
set_false_path -hold -from [get_clocks fb4] -to $first_clk

# The counts are sampled on every clk edge but used only once the returned window enable is low
# and two successive samples agree, so they need no clock relation. Their delay is held to one clk
# period, so every bit has settled by the first sample after the count stops.
set samples [concat [registers {rise_sample[*}] [registers {fall_sample[*}]]
set_max_delay $period -ignore_clock_latency -from [get_clocks fb4] -to $samples
set_false_path -hold -from [get_clocks fb4] -to $samples
