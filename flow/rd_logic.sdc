# ------------------------------------------------------------------------
# rd_logic.sdc: clocks, ports and crossings of the read logic
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------

# The platform takes its synthesis period from the first clock in this file, so wclk comes first.
create_clock -name wclk -period 8.0 [get_ports clk_i]

# rck comes from the demux's divider outside the logic, so it is a clock of its own on its port.
create_clock -name rck -period 4.0 [get_ports rck_i]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------

# The demux gives 0.5 ns of setup and 3.5 ns of hold to rck at the pin.
set_input_delay  -clock rck  -max 3.5 [get_ports {q_i[*]}]
set_input_delay  -clock rck  -min 3.5 [get_ports {q_i[*]}]

set controller_inputs [get_ports {read_i reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set_input_delay  -clock wclk -max 2.0 $controller_inputs
set_input_delay  -clock wclk -min 0.5 $controller_inputs
set_output_delay -clock wclk -max 2.0 [all_outputs]
set_output_delay -clock wclk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# gate_en_o is latched by the strobe in dqs_gate, not by wclk, and leaves a falling-edge register in
# the toggling mode, where the output delay above would leave it 2 ns less the clock latency. Its
# bound comes from the gate rule instead: 1.0 ns from the clock pins of the two gate-enable
# registers (the rising-edge one carries the name write_en_o after synthesis), inside the static
# mode's 1.72 ns opening margin at slow, with the rest left to the wire. The preamble bit's path
# through the output multiplexer is held to the word-clock period alone, since the bit changes only
# between reads.
set_output_delay -clock wclk -max 0.0 [get_ports gate_en_o]
set_max_delay 1.0 -ignore_clock_latency -from [get_cells {u_burst.write_en_o* u_burst.gate_early_q*}] \
  -to [get_ports gate_en_o]

# rst_ni is asserted at once and released through the reset synchroniser.
set_input_delay  -clock wclk 0.0 [get_ports rst_ni]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]

# The toggling preamble's gate enable (u_burst.gate_early_q) is taken on the falling edge of wclk,
# so its input paths get half a period from the clock edges, with no exception.

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

# Gray write pointer and the seen flag into their synchronisers: one rck period. Synthesis may
# merge the pointer's top bit with the binary count's, so the bound starts at the clock.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rck] -to [get_cells {u_fifo.u_sync_wr.meta_q*}]

# FIFO memory through the read mux and checker into wclk registers: one wclk period. An entry is
# read only after its pointer has crossed, two wclk edges after its last write.
set_max_delay 8.0 -ignore_clock_latency -from [get_cells {u_fifo.mem_q*}] -to [get_clocks wclk]

# The gate_en-derived write reset and the synchronised reset into rck registers: one rck period.
# Both release while the gate is closed, when rck cannot tick.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks rck]

# no hold check between the clocks
set_false_path -hold -from [get_clocks rck] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rck]
