current_design lapel_top
source /opt/signoff/sdc.tcl

set reference_period 8.0
set divider_period 4.16

# clocks
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name div_clk -period $divider_period [get_ports div_clk]

# the sequencer clock, the reference halved by the flop dcc_clk
create_generated_clock -name dcc_clk -source [get_ports ref_clk] -divide_by 2 [get_pins {dcc_clk$_DFF_PN0_/Q}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cells and nets, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set clock_ports [get_ports {ref_clk div_clk}]
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# register interface, on the reference
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set reference_outputs [get_ports {reg_read_data[*] bias_en pump_en pump_hold band[*] cal_fail}]
set reference_arrival [at_mean_arrival ref_clk]
set_input_delay {*}$reference_arrival -max 2.0 $host_inputs
set_input_delay {*}$reference_arrival -min 0.1 $host_inputs
set_output_delay {*}$reference_arrival -max 2.0 $reference_outputs
set_output_delay {*}$reference_arrival -min 0.0 $reference_outputs

# divider ratio and lock
# The multi-modulus divider takes a p that settles 0.2 to 2.8 ns after the rising edge of div_out,
# so p is timed from the clock at the port rather than at the registers.
set_output_delay -clock div_clk -max [expr {$divider_period - 2.8}] [get_ports {p[*]}]
set_output_delay -clock div_clk -min -0.2 [get_ports {p[*]}]
set divider_arrival [at_mean_arrival div_clk]
set_output_delay {*}$divider_arrival -max 2.0 [get_ports lock]
set_output_delay {*}$divider_arrival -min 0.0 [get_ports lock]

# restorer controls and detectors, on the sequencer clock
# Each detector test holds its controls for one cycle, the detectors settle within 6 ns of a
# control change, and one flop samples each on the falling edge. The controls get 1.5 ns from
# the rising edge, so the detectors arrive by 7.5 ns and leave 0.5 ns for their own path.
set restorer_controls [get_ports {dcc_det dcc_line_en[*] dcc_mux1_sel[*] dcc_mux2_sel[*] dcc_fine_load[*]
                                  dcc_half_step dcc_trim[*]}]
set restorer_status [get_ports {dcc_out_en dcc_ready dcc_cal_fail}]
set detector_inputs [get_ports {dcc_cpi[*] dcc_crs[*] dcc_fine dcc_cal}]
set sequencer_arrival [at_mean_arrival dcc_clk]
set_output_delay {*}$sequencer_arrival -max [expr {2 * $reference_period - 1.5}] $restorer_controls
set_output_delay {*}$sequencer_arrival -min 0.0 $restorer_controls
set status_delay 2.0
set_output_delay {*}$sequencer_arrival -max $status_delay $restorer_status
set_output_delay {*}$sequencer_arrival -min 0.0 $restorer_status
set_input_delay {*}$sequencer_arrival -max 7.5 $detector_inputs
set_input_delay {*}$sequencer_arrival -min 0.5 $detector_inputs

# asynchronous inputs
# rst_n only clears the two reset synchronisers, and dcc_count is the output's own Gray counter,
# which runs on the word clock. Each keeps a bound of 1 ns from the port, well inside the 1.25 ns
# between the counter's changes, with no hold check.
set asynchronous_inputs [get_ports {rst_n dcc_count[*]}]
# Both take an input delay on the reference only so that every input has one. The reference is
# a port clock with no source latency, so the bound counts from the port.
set_input_delay -clock ref_clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 1.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# crossings between the divider clock and the reference side
# The divider clock is asynchronous to the reference and to the sequencer clock, which is the
# reference halved, so ref_clk and dcc_clk are timed together in full. Every crossing with the
# divider clock ends on a synchroniser's first stage, on an asynchronous clear, or on a bus that
# a handshake holds still while it is read (the band search's count, the loop channel and the
# channel integer into p). Each keeps a bound of one divider period with no hold check, so a
# synchronised Gray count never skews by a step and a held bus settles before it is taken.
set crossing_bound $divider_period

set synchronisers_on_divider [get_cells {
  {band_search.window_sync[0]$*}
  {band_search.toggle_sync[0]$*}
  {lock_detect.gray_meta[*]$*}
  {lock_detect.run_sync[*]$*}
  {modulator_active$*}
}]
set synchronisers_on_reference [get_cells {
  {lock_sync[0]$*}
  {modulator_ack_sync[0]$*}
  {band_search.ack_sync[0]$*}
  {lock_detect.div_meta[*]$*}
  {lock_status_sync[*]$*}
  {dcc_ready_sync[*]$*}
  {sequencer_lock_sync[0]$*}
}]
set held_on_reference [get_cells {{loop_integer[*]$*} {loop_fraction[*]$*}}]
set held_on_divider [get_cells {{band_search.count[*]$*} {band_search.reference_gap$*}}]

# into the divider domain
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks {ref_clk dcc_clk}] -to $synchronisers_on_divider
set_false_path -hold -from [get_clocks {ref_clk dcc_clk}] -to $synchronisers_on_divider
set_max_delay -ignore_clock_latency $crossing_bound -from $held_on_reference -to [get_clocks div_clk]
set_false_path -hold -from $held_on_reference -to [get_clocks div_clk]

# out of the divider domain
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks div_clk] -to $synchronisers_on_reference
set_false_path -hold -from [get_clocks div_clk] -to $synchronisers_on_reference
set_max_delay -ignore_clock_latency $crossing_bound -from $held_on_divider -to [get_clocks ref_clk]
set_false_path -hold -from $held_on_divider -to [get_clocks ref_clk]

# Lock gates out_en and ready on their way to the restorer. OpenSTA takes a port's output delay
# off a path delay, so the bound adds it back.
set_max_delay -ignore_clock_latency [expr {$crossing_bound + $status_delay}] -from [get_clocks div_clk] \
  -to [get_ports {dcc_out_en dcc_ready}]
set_false_path -hold -from [get_clocks div_clk] -to [get_ports {dcc_out_en dcc_ready}]
