# Times in ps, loads in fF.

current_design hs_ctrl

set clk_period    2000
set strobe_period 500

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# The four read phases come from the analog side's divider, a quarter period apart.
foreach phase {0 90 180 270} {
  set edge [expr {$strobe_period * $phase / 360.0}]
  create_clock -name rck$phase -period $strobe_period \
    -waveform [list $edge [expr {$edge + $strobe_period / 2.0}]] [get_ports rck$phase]
}

# WORD CLOCK PORTS
# Budgets count from the clock's arrival at a register of this block, because the logic on
# either side of these ports hangs off the same tree.
set word_register [get_pins -quiet {ld_sync_n$_DFF_PN0_/CLK}]
if {[llength $word_register] != 1} {
  error "no word clock register for the port budgets"
}
set word_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*] tx_word[*]}]
set word_outputs [all_outputs]

set_input_delay  -clock clk -reference_pin $word_register -max 400 $word_inputs
set_input_delay  -clock clk -reference_pin $word_register -min 0   $word_inputs
set_output_delay -clock clk -reference_pin $word_register -max 400 $word_outputs
set_output_delay -clock clk -reference_pin $word_register -min 0   $word_outputs
set_load 2 $word_outputs

# SLICER OUTPUTS
# q[4i+k] is slicer k of DQ i, clocked by rck_k. The slicer's resolve time is at most 60 ps and
# at least 20 ps after the clock edge.
for {set dq 0} {$dq < 16} {incr dq} {
  foreach phase {0 90 180 270} {
    set bit [expr {4 * $dq + $phase / 90}]
    set_input_delay -clock rck$phase -max 60 [get_ports "q\[$bit\]"]
    set_input_delay -clock rck$phase -min 20 [get_ports "q\[$bit\]"]
  }
}

# CROSSINGS
# The rck resets (rx_en) and the bit slips leave the word clock domain only while the strobe is
# parked. They must settle within one word clock, before the first strobe edge reaches rck0.
set strobe_clocks [get_clocks {rck0 rck90 rck180 rck270}]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to $strobe_clocks
set_false_path -hold -from [get_clocks clk] -to $strobe_clocks

# The FIFO's Gray write pointer enters a two-flop synchroniser, and clk reads a FIFO word at
# least two clocks after the pointer that covers it moved. Both are bounded to one word clock.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks rck0] -to [get_clocks clk]
set_false_path -hold -from [get_clocks rck0] -to [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
