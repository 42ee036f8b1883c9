* whole-circuit harness: bench supply, clock, references, bias, codes and output capture
.include bench/codes.sp
.include netlist/jarf_adc.sp

* supplies
VDD vdd 0 {vdd}
VDDRX vddrx 0 {vdd}

* input source impedance
RINP inp_src vip 50
RINN inn_src vin 50

* references
VREFP refp_src 0 1.3
RREFP refp_src refp 50
VREFN refn_src 0 0.9
RREFN refn_src refn 50

* bias current with a real source's output resistance
IBIAS vdd ibias 20u
RBIAS vdd ibias 5meg

* clock, high tracks
* clk_high is the high share of the 2.5 ns period between 50% crossings, so 0.5 gives the
* 1.2 ns flat top with its 50 ps edges. make clock-duty sets it with signoff's --at.
.param clk_high=0.5
VCLK clk_src 0 pulse(0 {vdd} 0 50p 50p {clk_high*2.5n-50p} 2.5n)
RCLK clk_src clk 50

* codes and reset
VDUTY0 duty0 0 {duty_b0*vdd}
VDUTY1 duty1 0 {duty_b1*vdd}
VDUTY2 duty2 0 {duty_b2*vdd}
VDELAY0 delay0 0 {delay_b0*vdd}
VDELAY1 delay1 0 {delay_b1*vdd}
VDELAY2 delay2 0 {delay_b2*vdd}
VRST rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
RRST rst_src rst_n 1k

* receiver: D captured on DCLK rising, on its own supply
XRX0 dclk d0 0 0 vddrx vddrx q0 sky130_fd_sc_hd__dfxtp_1
XRX1 dclk d1 0 0 vddrx vddrx q1 sky130_fd_sc_hd__dfxtp_1
XRX2 dclk d2 0 0 vddrx vddrx q2 sky130_fd_sc_hd__dfxtp_1
XRX3 dclk d3 0 0 vddrx vddrx q3 sky130_fd_sc_hd__dfxtp_1

* output wiring to the receiver
CWD0 d0 0 30f
CWD1 d1 0 30f
CWD2 d2 0 30f
CWD3 d3 0 30f
CWDCLK dclk 0 50f
