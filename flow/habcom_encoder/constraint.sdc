# Habcom encoder, 200 MS/s
current_design habcom_encoder

create_clock -name clk -period 5.0 [get_ports clk]

# The slices sample on the CLK pin's edge, and the encoder's clk is the clock chain's output, so it
# lags that edge by the chain. The thermometer lines are timed from a virtual clock at the pin.
create_clock -name clk_pin -period 5.0

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Thermometer lines
# The SR latch takes a decision only while the slice's clk is high (design review, R2), so a line
# can still change half a period after the slice's clk, plus the latch's own delay. The slice's clk
# lags the CLK pin by the clock chain, and both delays count from the CLK pin's edge. The chain is the
# slow corner's at both checks, which only takes hold margin away at the fast one. The latch's
# delay is measured with the bench's encoder load on q, so the ports get no driving cell, only the
# measured edge.
set half_period 2.5
# clock chain, CLK pin to valid q less clk to valid q, 1.90 - 1.17 ns at ss_m40 (delay bench, CI run of 2026-12-25 on commit a9898f8)
set clock_chain 0.73
# SR latch, reset input at mid-supply to q at 50%, at ss_m40 (trial of the delay bench on the extracted slice, 2026-12-25, commit e706aad)
set sr_latch 0.553
# earliest change, CLK pin to q at ff_125 with 300 mV overdrive (trial of the delay bench on the extracted slice, 2026-12-25, commit e706aad)
set earliest_change 0.97
set_clock_latency -source $clock_chain [get_clocks clk]
set thermometer [get_ports {t[*]}]
set_input_delay -clock clk_pin -max [expr {$half_period + $clock_chain + $sr_latch}] $thermometer
set_input_delay -clock clk_pin -min $earliest_change $thermometer
# q edge, 10 to 90%, from the same two trials
set_input_transition -max 0.154 $thermometer
set_input_transition -min 0.101 $thermometer

# Reset
# rst_n is asynchronous and has no clock of its own. A release close to a clock edge can only cost
# the first code after reset, so the path is false. The input delay only keeps check_setup clean.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Code outputs
# Half the period is left to the next stage. The load is one kit input (inv_1, 2.3 fF) and 10 fF of wire.
set codes [get_ports {d[*]}]
set_output_delay -clock clk -max 2.5 $codes
set_output_delay -clock clk -min 0.0 $codes
set_load 0.0123 $codes
