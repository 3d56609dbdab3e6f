current_design ctrl

# The pins are static configuration, written by registers outside the IP between trim steps,
# and the amplifier takes microseconds to settle after a change. A 20 ns virtual clock stands
# for those registers, so every input to output path has a finite budget and is timed.
set period 20.0
create_clock -name config -period $period

# 5 ns of input delay covers the source register and the 1 kohm, 1 ns edge drive of the pins.
# 5 ns of output delay is kept for the analog switches to turn. The analog side has no capture
# edge, so the minimum delays are zero.
set_input_delay -clock config -max 5.0 [all_inputs]
set_input_delay -clock config -min 0.0 [all_inputs]
set_output_delay -clock config -max 5.0 [all_outputs]
set_output_delay -clock config -min 0.0 [all_outputs]
set_input_transition 1.0 [all_inputs]

# loads
# G40 and G40B each drive 300 um of 0.15 um pMOS range switches in gm_fb, about 0.5 pF,
# and 0.1 pF is added for the wire.
# The trim DAC switches take 1 to 2 um2 of gate each.
set_load 0.6 [get_ports {G40 G40B}]
set_load 0.05 [get_ports {SGN SGNB MAG[*] MAGB[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
