# CLOCK
create_clock -name CLK -period 500 [get_ports CLK]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# INPUTS
# FAST, SLOW and BIAS_GOOD are asynchronous to CLK and each enters a two-stage synchroniser, so
# their paths into the first stages are not timed.
set_false_path -from [get_ports {FAST SLOW BIAS_GOOD}]

# RST_N may be asserted at any time, but ctrl has no reset synchroniser, so the system must release
# it from a flip-flop on CLK.
set_input_delay -clock CLK -max 100 [get_ports RST_N] ;# a fifth of the period for that flip-flop
set_input_delay -clock CLK -min 0 [get_ports RST_N]   ;# no credit for its clock-to-output delay

# OUTPUTS
# D races the phase driver's delayed CLK, which the phase_timing bench checks on transistors.
set_output_delay -clock CLK 0 [get_ports {D FASTS MICRO READY}] ;# untimed analog loads
