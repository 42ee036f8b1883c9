# Encoder timing: CLKD from the adjuster, T from the slices, D to the receiver on DCLK
current_design encoder

set period 2.5

# CLKD
create_clock -name CLKD -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# Thermometer inputs
# Figures from the duty deck on the extracted adjuster, CI run on commit 509d267
# (clkd_after_fall and clkd_before_rise, every DUTY code at tt, ss_cold and ff_hot).
# T settles by the CLKE fall, which comes at least 0.346316 ns before the CLKD rise
# (ff_hot, DUTY 0), so T arrives at most 2.5 - 0.346316 ns after the previous rise.
# T changes again at the next CLKE rise, at least 0.318751 ns after the CLKD rise (ss_cold, DUTY 7).
# The slices' set-reset latches have minimum devices on 20 fF of wire, hence the slow edge.
set t_ports [get_ports {t[*]}]
set_input_delay -clock CLKD -max [expr {$period - 0.346316}] $t_ports
set_input_delay -clock CLKD -min 0.318751 $t_ports
set_input_transition 0.4 $t_ports

# Receiver on DCLK
# DCLK is CLKD inverted, and rises clkd_before_rise + dclk_delay after the CLKD rise, with
# dclk_delay from the resolve bench in the same CI run (extracted adjuster at all three corners).
# Earliest 0.495001 + 0.884009 = 1.379010 ns (tt, DUTY 7), latest 0.666803 + 1.089310 = 1.756113 ns
# (ss_cold, DUTY 0). The virtual clock's edge sits at the earliest rise, and the spread is its late
# source latency, so setup is checked against 1.379 ns and hold against 1.756 - 2.5 ns.
create_clock -name DCLK -period $period -waveform [list 1.379010 [expr {1.379010 + $period / 2}]]
set_clock_latency -source -early 0 [get_clocks DCLK]
set_clock_latency -source -late [expr {1.756113 - 1.379010}] [get_clocks DCLK]

# Four sky130_fd_sc_hd__dfxtp_1 capture D. Their setup and hold come from OpenSTA on the slow and
# fast Liberty files, with DCLK's rising edge between 0.08 ns (fast) and 0.25 ns (slow) and D's at
# most 0.2 ns. Setup is worst at ss_n40C_1v60 with the fast DCLK edge and the slow D edge (0.4290 ns),
# hold at ff_100C_1v95 with the slow DCLK edge and a sharp D edge (0.0023 ns).
set d_ports [get_ports {d[*]}]
set_output_delay -clock DCLK -max 0.4290 $d_ports
set_output_delay -clock DCLK -min -0.0023 $d_ports
set_load 0.0315 $d_ports
set_max_transition 0.2 $d_ports

# Reset
# RST_N is released with no relation to CLKD. Both registers reload from T within two cycles of
# the release, so only a bound on its spread to the registers is kept.
set_input_transition 0.4 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
