JARF integration: eight conversions in plain ngspice with the kit's own library
* Run from the project's root with `make integration`, which builds the encoder and the drawn
* cells' extracted netlists first. To move the corner, change the .lib section (tt, ss, ff, ...),
* vdd and .temp below. The codes are the working DUTY and DELAY codes.

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* codes: DUTY 4 and DELAY 4 as bits, 1 drives the pin to vdd
.param duty_b0=0 duty_b1=0 duty_b2=1 delay_b0=0 delay_b1=0 delay_b2=1

* the IP: schematic blocks, the drawn slice and adjuster as extracted, the synthesised encoder
.include netlist/bias.sp
.include netlist/th.sp
.include netlist/ladder.sp
.include netlist/preamp_array.sp
.include build/signoff/core/netlists/slice.spice
.include build/signoff/core/netlists/adjuster.spice
.include build/encoder/encoder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlist/jarf_adc.sp

* supplies
VDD vdd 0 {vdd}
VDDRX vddrx 0 {vdd}

* Input: three warm-up conversions at 0 V, then codes 0, 15, 4, 11, 7, 8, 2 and 13 at the
* middle of each code, (code - 7.5) x 50 mV differential at 1.1 V common mode. Each level
* starts with the track phase (CLK rising) and comes through 50 ohm.
VINP inp_src 0 pwl(0n 1.1 7.5n 1.1 7.6n 0.9125 10n 0.9125 10.1n 1.2875 12.5n 1.2875 12.6n 1.0125
+ 15n 1.0125 15.1n 1.1875 17.5n 1.1875 17.6n 1.0875 20n 1.0875 20.1n 1.1125 22.5n 1.1125
+ 22.6n 0.9625 25n 0.9625 25.1n 1.2375)
VINN inn_src 0 pwl(0n 1.1 7.5n 1.1 7.6n 1.2875 10n 1.2875 10.1n 0.9125 12.5n 0.9125 12.6n 1.1875
+ 15n 1.1875 15.1n 1.0125 17.5n 1.0125 17.6n 1.1125 20n 1.1125 20.1n 1.0875 22.5n 1.0875
+ 22.6n 1.2375 25n 1.2375 25.1n 0.9625)
RINP inp_src vip 50
RINN inn_src vin 50

* references, 1.3 V and 0.9 V through 50 ohm
VREFP refp_src 0 1.3
RREFP refp_src refp 50
VREFN refn_src 0 0.9
RREFN refn_src refn 50

* bias current, 20 uA with 5 Mohm output resistance
IBIAS vdd ibias 20u
RBIAS vdd ibias 5meg

* clock, 400 MHz, high tracks
VCLK clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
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

* converter
XDUT vdd 0 vip vin refp refn ibias clk duty0 duty1 duty2 delay0 delay1 delay2
+ rst_n d0 d1 d2 d3 dclk jarf_adc

* receiver: D captured on DCLK rising, with 30 fF of wiring on each output
XRX0 dclk d0 0 0 vddrx vddrx q0 sky130_fd_sc_hd__dfxtp_1
XRX1 dclk d1 0 0 vddrx vddrx q1 sky130_fd_sc_hd__dfxtp_1
XRX2 dclk d2 0 0 vddrx vddrx q2 sky130_fd_sc_hd__dfxtp_1
XRX3 dclk d3 0 0 vddrx vddrx q3 sky130_fd_sc_hd__dfxtp_1
CWD0 d0 0 30f
CWD1 d1 0 30f
CWD2 d2 0 30f
CWD3 d3 0 30f
CWDCLK dclk 0 50f

.options method=gear reltol=1e-3 klu
.save v(clk) v(dclk) v(q0) v(q1) v(q2) v(q3)

.control
set num_threads=1
tran 20p 38n
set wr_singlescale
set wr_vecnames
wrdata build/integration/integration.txt v(clk) v(dclk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
