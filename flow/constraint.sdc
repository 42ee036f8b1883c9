# Encoder timing: CLKD from the adjuster, T from the slices, D to the receiver on DCLK
current_design encoder

set period 2.5

# CLKD
create_clock -name CLKD -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# Thermometer inputs
# Figures from the duty deck on the extracted adjuster, signoff sim runs on commit c8dd122
# (clkd_after_fall and clkd_before_rise, every DUTY code at tt, ss_cold and ff_hot).
# T settles by the CLKE fall, which comes at least 0.344227 ns before the CLKD rise
# (ff_hot, DUTY 0), so T arrives at most 2.5 - 0.344227 ns after the previous rise.
# T changes again at the next CLKE rise, at least 0.31487 ns after the CLKD rise (ss_cold, DUTY 7).
# The slices' set-reset latches have minimum devices on 20 fF of wire, hence the slow edge.
set t_ports [get_ports {t[*]}]
set_input_delay -clock CLKD -max [expr {$period - 0.344227}] $t_ports
set_input_delay -clock CLKD -min 0.31487 $t_ports
set_input_transition 0.4 $t_ports

# Receiver on DCLK
# DCLK is CLKD buffered by two inverters in the adjuster. dclk_delay_ns (CLKD rise to DCLK rise,
# working code and DUTY 0) comes from the resolve bench on the extracted adjuster, signoff sim runs
# on commit c8dd122: 0.1259 ns at ff_hot, 0.1650 at tt and 0.2477 at ss_cold.
# The virtual clock's edge sits at the earliest rise, and the spread is its late source latency.
set dclk_early 0.1259
set dclk_late 0.2477
create_clock -name DCLK -period $period -waveform [list $dclk_early [expr {$dclk_early + $period / 2}]]
set_clock_latency -source -early 0 [get_clocks DCLK]
set_clock_latency -source -late [expr {$dclk_late - $dclk_early}] [get_clocks DCLK]

# D launched on a CLKD edge is taken on the DCLK edge one period after the buffered copy of that
# same CLKD edge. The hold check then falls on the buffered copy itself, so D must not change
# before DCLK has risen.
set_multicycle_path -setup 2 -from [get_clocks CLKD] -to [get_clocks DCLK]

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
