duty bench: adjuster clocking 15 slices, DUTY stepped 0 to 7, then DELAY at code 0

.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.include bench/codes.sp

* supplies and bias
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
IB vdda ibias 20u
XB ibias vbn vbp vdda 0 bias

* clock, first fall at 1.25 ns
VCLK clks 0 PULSE({vdd} 0 1.2n 50p 50p 1.2n 2.5n)
RCLK clks clk 50

* Codes change every 10 ns (4 cycles) from 5 ns on: DUTY 0 to 7 at the working DELAY,
* then DUTY 0 at DELAY 0, at the working DELAY and at DELAY 7.
VDUTY0 dutys0 0 PWL(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0)
VDUTY1 dutys1 0 PWL(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
VDUTY2 dutys2 0 PWL(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
VDELAY0 delays0 0 PWL(0 {delay_b0*vdd} 85n {delay_b0*vdd} 85.1n 0 95n 0 95.1n {delay_b0*vdd} 105n {delay_b0*vdd} 105.1n {vdd})
VDELAY1 delays1 0 PWL(0 {delay_b1*vdd} 85n {delay_b1*vdd} 85.1n 0 95n 0 95.1n {delay_b1*vdd} 105n {delay_b1*vdd} 105.1n {vdd})
VDELAY2 delays2 0 PWL(0 {delay_b2*vdd} 85n {delay_b2*vdd} 85.1n 0 95n 0 95.1n {delay_b2*vdd} 105n {delay_b2*vdd} 105.1n {vdd})
RDUTY0 dutys0 duty0 50
RDUTY1 dutys1 duty1 50
RDUTY2 dutys2 duty2 50
RDELAY0 delays0 delay0 50
RDELAY1 delays1 delay1 50
RDELAY2 delays2 delay2 50

XADJ clk duty0 duty1 duty2 delay0 delay1 delay2 clke clkd dclk vbn vbp vdda 0 adjuster

* slice inputs, 20 mV either way at 0.4 V through stage 2's output resistance
VSP sp 0 0.41
VSN sn 0 0.39
.subckt duty_load CLKE VP VN VBP VDD VSS
RP VP IP 2.5k
RN VN IN 2.5k
X1 IP IN CLKE Q QB VBP VDD VSS slice
CQ Q VSS 2f
CQB QB VSS 2f
.ends duty_load
XS1 clke sp sn vbp vdds 0 duty_load
XS2 clke sn sp vbp vdds 0 duty_load
XS3 clke sp sn vbp vdds 0 duty_load
XS4 clke sn sp vbp vdds 0 duty_load
XS5 clke sp sn vbp vdds 0 duty_load
XS6 clke sn sp vbp vdds 0 duty_load
XS7 clke sp sn vbp vdds 0 duty_load
XS8 clke sn sp vbp vdds 0 duty_load
XS9 clke sp sn vbp vdds 0 duty_load
XS10 clke sn sp vbp vdds 0 duty_load
XS11 clke sp sn vbp vdds 0 duty_load
XS12 clke sn sp vbp vdds 0 duty_load
XS13 clke sp sn vbp vdds 0 duty_load
XS14 clke sn sp vbp vdds 0 duty_load
XS15 clke sp sn vbp vdds 0 duty_load

* CLKE wire along the slice row, jarf_core's estimate
CWCLKE clke 0 40f

* encoder clock pins, 30 dfrtp_1 at about 2 fF, plus 40 fF of wire
CCLKD clkd 0 100f
CDCLK dclk 0 50f

.save v(clk) v(clke) v(clkd) v(dclk) v(duty0) v(duty1) v(duty2) v(delay0) v(delay1) v(delay2) i(VDDA) v(vdda)

.control
set wr_singlescale
set wr_vecnames
tran 5p 115n 0 10p
meas tran iadj avg i(VDDA) from=45n to=55n
meas tran vsup avg v(vdda) from=45n to=55n
let adjuster_power_mw = -iadj * vsup * 1e3
print adjuster_power_mw
wrdata duty_wave.txt v(clk) v(clke) v(clkd) v(dclk) v(duty0) v(duty1) v(duty2) v(delay0) v(delay1) v(delay2)
.endc
.end
