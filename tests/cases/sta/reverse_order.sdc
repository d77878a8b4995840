# The reverse order of "Low-Power and Area-Efficient Shift Register Using Digital
# Pulsed Latches", Section II.A: the downstream latch u2
# fires first (P2, 0-300 ps), u1 after it (P1, 500-800 ps), so u2 has closed
# before u1's output moves: the race is gone and u2 takes u1's bit a period later.
create_clock -name p2 -period 4 -waveform {0 0.3} [get_ports P2]
create_clock -name p1 -period 4 -waveform {0.5 0.8} [get_ports P1]
set_input_delay 0.5 -clock p1 [get_ports {D DB}]
set_output_delay 0.5 -clock p2 [get_ports Q2]
set_load 0.005 [get_ports Q2]
set_input_transition 0.08 [all_inputs]
