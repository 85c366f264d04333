# sar_ctrl constraints
current_design sar_ctrl

# Clock at 2 MHz
set period 500.0
create_clock -name clk -period $period [get_ports clk]

# Derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound DEC and T
# A comparator that decides does so in the low phase, and the TDC lines fire for up to 28 ns
# after the falling edge (doc/design_notes.md), so DEC and T are settled 300 ns after the
# launching edge, which is their max input delay.
# An undecided comparator can still move DEC and T up to the capture edge. Its residue is then
# far below one LSB, the TDC reads code 8 and the controller takes +1 whatever DEC is, so the
# redundant weights cover that capture and the 300 ns bound leaves it out.
set decision_inputs [get_ports {dec tdc[*]}]
set_input_delay -max 300.0 -clock clk $decision_inputs

# The earliest change after the capture edge follows TDC_CLR, which starts 6.56, 8.04 and
# 5.75 ns after CLK at tt, ss_cold and ff_hot (clock_gate_timing on the extracted core,
# doc/design_notes.md, "TDC outputs change about 1 ns after the capture edge"). The least is
# used at both library corners, because the kit's slow (125 C) and fast (-40 C) libraries do
# not share the analog corners' temperatures. The timer adds the clock's insertion delay on
# the capture side, so the hold check sees the clear start less the insertion delay.
set_input_delay -min 5.75 -clock clk $decision_inputs

# Bound the reset and the assist enable
# RST_N must be released by logic on this clock within this window, so that recovery and
# removal can be timed at every reset flop.
set_input_delay -max 250.0 -clock clk [get_ports {rst_n assist_en}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n assist_en}]

# Bound the outputs
# The 240-unit weight settles to 0.1 LSB within 54.8 ns at the slowest crossing (dac_settle in
# make crossings) and the comparator evaluates from the falling edge at 250 ns, so the DAC
# controls must be valid by 195 ns.
set_output_delay -max [expr {$period - 195.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
