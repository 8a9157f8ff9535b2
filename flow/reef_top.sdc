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
# host_clk is asynchronous to every other clock, and no path between them is timed. Every such
# path ends in the first flop of a reef_sync (the reset release, the step request, each lane's done
# and fail bits, clock_present and the heartbeat), or carries data that host_clk sets at least one
# host cycle before the request that lets logic_clk read it and holds while the request is high
# (step, lane mask, SETTLE and DAC_TABLE), or lane results that the register block reads once
# training has ended.
set_clock_groups -asynchronous -name reef_domains -group host_clk -group [concat logic_clk [get_clocks lane_word_clk_*]]

# host_reset_n is asserted asynchronously and released through a synchroniser in each clock.
set_false_path -from [get_ports host_reset_n]

# ELASTIC BUFFERS
# Only each buffer's write-enable synchroniser takes logic_clk into a word clock. Its entries are
# read one word period clear of their write and overwrite, and the word clock moves later by up to
# half a period with the deskew code, so the path from an entry to the reader is bounded by half a
# period of data path alone (OpenSTA's form of a datapath-only maximum).
set_false_path -from [get_clocks logic_clk] -to [get_clocks lane_word_clk_*]
set_max_delay -ignore_clock_latency 2.0 -from [get_clocks lane_word_clk_*] -to [get_clocks logic_clk]
set_false_path -hold -from [get_clocks lane_word_clk_*] -to [get_clocks logic_clk]

# ENABLE DOMAIN
# The search engine, the checkers and the 16-bit words after the gearbox load only at the logic_clk
# edges where phase is high, one edge in two, so paths among them have two periods. Paths into them
# from flops that load every cycle, phase among them, keep one period.
proc registers_driving {patterns} {
  set registers {}
  foreach pattern $patterns {
    foreach net [get_nets -quiet -hierarchical $pattern] {
      foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
        set cell [get_cells -of_objects $pin]
        if {[string match "*__*df*" [get_property $cell ref_name]]} {
          lappend registers $cell
        }
      }
    }
  }
  return [lsort -unique $registers]
}

set enable_registers [registers_driving {*engine* *prbs_checker* *gearbox*aligned* *gearbox*delayed*}]
if {[llength $enable_registers] == 0} {
  error "reef_top.sdc: no register of the enable domain was found"
}
set_multicycle_path -setup 2 -from $enable_registers -to $enable_registers
set_multicycle_path -hold 1 -from $enable_registers -to $enable_registers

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

# The host takes a fifth of its period on either side. reg_read_data leaves its own register,
# so the read from reg_address has 8 ns to reach that register.
set host_clock [at_mean_arrival host_clk]
set host_inputs [get_ports {reg_address* reg_write reg_write_data*}]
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
# least 2049 ps before (ff) and held at least 1277 ps after (ss) on the schematic (signoff sim
# signoff/reef.toml demux at ss and ff; datasheet, Word interface).
for {set lane 0} {$lane < $lanes} {incr lane} {
  set word [get_ports [lmap bit {0 1 2 3 4 5 6 7} { format "lane_word\[%d\]" [expr {8 * $lane + $bit}] }]]
  set_input_delay -clock lane_word_clk_$lane -max 2.0 $word
  set_input_delay -clock lane_word_clk_$lane -min 1.2 $word
}
