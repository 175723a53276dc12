# ----------------------------------------------------------------------------
# constraint.sdc  clock, derate and interface of the search logic
# ----------------------------------------------------------------------------
# Interface delays count from the edge at the CLK pin, since the bench and
# the analog blocks see CLK there and not at the registers.
current_design esstilt_logic

# ----------------------------------------------------------------------------
# Clock and environment
# ----------------------------------------------------------------------------
create_clock -name clk -period 500 -waveform {0 250} [get_ports clk]

# bench edges of 1 ns
set_input_transition 1.0 [all_inputs]

# a route across the array and one inverter gate
set_load 0.05 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# BS changes after the bench's falling edge, never before it. The 20 ns
# allow for the modulator's clock to output and its line.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min  0.0 [get_ports bs]

# CMP leaves the comparator's SR latch after CMPCLK rises. The comparator
# bench reads each decision, down to 20 uV, 60 ns after CMPCLK rises and
# after it has fallen again, and 10 ns more allow for CMPCLK's own path out
# (held below). The minimum of 0 drops that path and the comparator's delay,
# which only make CMP later.
set_input_delay -clock clk -max 70.0 [get_ports cmp]
set_input_delay -clock clk -min  0.0 [get_ports cmp]

# RST_N is released without relation to CLK, so it gets a bound in place of
# recovery to one edge, and no removal check. The first edge after release
# changes only count[0] and fir[0], so registers may leave reset one edge
# apart, and a bound of a tenth of a period keeps them within one edge.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# TAP1 changes on the falling edge and bench 1's latches take it while CLK
# is low. They close when PH1 rises, at or after CLK's rise. The maximum
# covers the latch's inverter and pass gate. The minimum holds TAP1 for
# 10 ns, beyond PH1's lag through phase_gen's gap and line drivers.
set_output_delay -clock clk -max   5.0 [get_ports {tap1[*]}]
set_output_delay -clock clk -min -10.0 [get_ports {tap1[*]}]

# TAP2 alike, for bench 2's latches, which close when PH2 rises after CLK
# falls
set_output_delay -clock clk -clock_fall -max   5.0 [get_ports {tap2[*]}]
set_output_delay -clock clk -clock_fall -min -10.0 [get_ports {tap2[*]}]

# CMPCLK must rise within 10 ns of the clock edge that CMP's delay counts
# from. It and the lines below start analog actions, and no analog block
# samples them on an edge, so a minimum of 0 asks only that they change
# after the edge.
set_output_delay -clock clk -max 490.0 [get_ports cmpclk]
set_output_delay -clock clk -min   0.0 [get_ports cmpclk]

# TRIM and TRIMH set static currents that the comparator reads 15 clocks
# later, and DONE changes once a search, so one period is far more than
# they need.
set_output_delay -clock clk -max 0.0 [get_ports {trim[*] trimh done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] trimh done}]

# CAL falls on the rising edge that ends the verify slot, so its delays
# count from CLK's rise. SDC has no rising-edge option, and the missing
# -clock_fall is what selects that edge.
set_output_delay -clock clk -max 0.0 [get_ports cal]
set_output_delay -clock clk -min 0.0 [get_ports cal]
