# The pulse is the latches' enable clock: a 300 ps pulse every 4 ns.  A path from
# one latch to the next is checked against the next pulse (setup multicycle 2);
# hold keeps its default, so the same-pulse race stays checked.
create_clock -name pclk -period 4 -waveform {0 0.3} [get_ports P]
set_multicycle_path -setup 2 -to [get_clocks pclk]
set_input_delay 0.5 -clock pclk [get_ports {D DB}]
set_output_delay 0.5 -clock pclk [get_ports Q2]
set_load 0.005 [get_ports Q2]
set_input_transition 0.08 [all_inputs]
