# CLOCKS
create_clock -name host_clk -period 10.0 [get_ports host_clk]
create_clock -name logic_clk -period 4.0 [get_ports logic_clk]

set lanes [llength [get_ports lane_word_clk*]]
set word_groups {}
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name lane_word_clk_$lane -period 4.0 [get_ports "lane_word_clk\[$lane\]"]
  lappend word_groups -group lane_word_clk_$lane
}

# CLOCK GROUPS
# host_clk, logic_clk and each lane_word_clk are asynchronous, and no path between them is timed.
# Every such path ends in one of these places, each safe without timing:
# - the first flop of a reef_sync: the reset release into logic_clk, the step request, each
#   lane's done and fail bits, clock_present and the heartbeat, and each elastic buffer's write
#   enable;
# - step, lane mask, settle count and DAC_TABLE, which host_clk sets at least one host cycle
#   before the request that lets logic_clk read them and holds while the request is high;
# - the lane codes, eyes, trims, band edges and error counts, which the register block reads
#   straight from the lanes and which are static once training has ended;
# - the elastic buffer entries, which logic_clk reads one word period clear of each write;
# - the clears of the elastic buffer's write side, released while its write enable holds the
#   pointer and entries.
set_clock_groups -asynchronous -name reef_domains -group host_clk -group logic_clk {*}$word_groups

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every output drives a wire across the slice and a lane's code register or the core's flops.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# Host and core ports count from the mean register arrival of their clock, because the host
# and the core are clocked from balanced trees of their own. The word inputs count from the
# word clock port, because the word and lane_word_clk leave the lane together and the tree in
# this block delays the capture edge as it would in the circuit.
source /opt/signoff/sdc.tcl

# The host takes a fifth of its period on either side, which leaves 6 ns for the combinational
# read from reg_address to reg_read_data.
set host_clock [at_mean_arrival host_clk]
set host_inputs [get_ports {host_reset_n reg_address* reg_write reg_write_data*}]
set host_outputs [get_ports {reg_read_data* far_pattern* train_done lane_trained* lane_failed* clock_lost}]
set_input_delay {*}$host_clock -max 2.0 $host_inputs
set_input_delay {*}$host_clock -min 0.0 $host_inputs
set_output_delay {*}$host_clock -max 2.0 $host_outputs
set_output_delay {*}$host_clock -min 0.0 $host_outputs

# clock_present comes from the clock detector in clkrx, asynchronous to every clock, and reaches
# only a synchroniser. It is timed as a host input to bound its wire.
set_input_delay {*}$host_clock -max 2.0 [get_ports clock_present]
set_input_delay {*}$host_clock -min 0.0 [get_ports clock_present]

# A code must leave the block within 2 ns of its register's clock edge. The other 6 ns of the
# 8 ns that training allows cover the wire and the lane's code register, which loads 0.7 to
# 2.9 ns after its own edge once two samples agree.
set logic_clock [at_mean_arrival logic_clk]
set lane_outputs [get_ports {lane_deskew* lane_trim_even* lane_trim_odd* lane_div_reset*}]
set_output_delay {*}$logic_clock -max 2.0 $lane_outputs
set_output_delay {*}$logic_clock -min 0.0 $lane_outputs

# The core's registers take 1.2 ns of the logic_clk period behind rx_word and rx_valid.
set core_outputs [get_ports {rx_word* rx_valid}]
set_output_delay {*}$logic_clock -max 1.2 $core_outputs
set_output_delay {*}$logic_clock -min 0.0 $core_outputs

# The demultiplexers launch the word with the falling edge of lane_word_clk, and the elastic
# buffer takes it at the next rising edge. At that edge the demux bench saw the word settled at
# least 2049 ps before and held at least 1277 ps after (schematic, runs at ss and ff).
for {set lane 0} {$lane < $lanes} {incr lane} {
  set word [get_ports [lmap bit {0 1 2 3 4 5 6 7} { format "lane_word\[%d\]" [expr {8 * $lane + $bit}] }]]
  set_input_delay -clock lane_word_clk_$lane -max 2.0 $word
  set_input_delay -clock lane_word_clk_$lane -min 1.2 $word
}
