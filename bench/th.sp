th bench: both track-and-hold sides, ladder, 64-sample coherent record

.options method=gear maxord=2 reltol=1e-3
.include bench/codes.sp
.param fin=193.75e6 period={1/fin}

* supplies and bias
VDD vdd 0 {vdd}
VDDTH vddth 0 {vdd}
IB vdd ibias 20u
XB ibias vbn vbp vdd 0 bias

* clock, high tracks, first fall at 1.2 ns
VCLK clks 0 PULSE({vdd} 0 1.2n 50p 50p 1.2n 2.5n)
RCLK clks clk 50

* input, 0.8 Vpp differential at 1.1 V
VSP sp 0 DC 1.1 AC 1 SIN(1.1 0.2 {fin} 0 0 0)
VSN sn 0 SIN(1.1 0.2 {fin} 0 0 180)
RSP sp vip 50
RSN sn vin 50

* references
VRP refps 0 1.3
VRN refns 0 0.9
RRP refps refp 50
RRN refns refn 50

XTP vip vop clk vbn vddth 0 th
XTN vin von clk vbn vddth 0 th
XL refp refn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn vdd 0 ladder

* preamp array loaded by the slices, clocked by the adjuster at the working codes
XPRE vop von r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 vbp vdd vdd 0 preamp_array
XS1 op1 on1 clke q1 qb1 vbp vdd 0 slice
XS2 op2 on2 clke q2 qb2 vbp vdd 0 slice
XS3 op3 on3 clke q3 qb3 vbp vdd 0 slice
XS4 op4 on4 clke q4 qb4 vbp vdd 0 slice
XS5 op5 on5 clke q5 qb5 vbp vdd 0 slice
XS6 op6 on6 clke q6 qb6 vbp vdd 0 slice
XS7 op7 on7 clke q7 qb7 vbp vdd 0 slice
XS8 op8 on8 clke q8 qb8 vbp vdd 0 slice
XS9 op9 on9 clke q9 qb9 vbp vdd 0 slice
XS10 op10 on10 clke q10 qb10 vbp vdd 0 slice
XS11 op11 on11 clke q11 qb11 vbp vdd 0 slice
XS12 op12 on12 clke q12 qb12 vbp vdd 0 slice
XS13 op13 on13 clke q13 qb13 vbp vdd 0 slice
XS14 op14 on14 clke q14 qb14 vbp vdd 0 slice
XS15 op15 on15 clke q15 qb15 vbp vdd 0 slice

* codes as static pins
VDUTY0 duty0 0 {duty_b0*vdd}
VDUTY1 duty1 0 {duty_b1*vdd}
VDUTY2 duty2 0 {duty_b2*vdd}
VDELAY0 delay0 0 {delay_b0*vdd}
VDELAY1 delay1 0 {delay_b1*vdd}
VDELAY2 delay2 0 {delay_b2*vdd}
XADJ clk duty0 duty1 duty2 delay0 delay1 delay2 clke clkd dclk vbn vbp vdd 0 adjuster

* CLKE wire along the slice row, jarf_core's estimate
CWCLKE clke 0 40f

* encoder clock pins and wire, DCLK pad load
CCLKD clkd 0 100f
CDCLK dclk 0 50f

* Lock sweep on three more slices clocked by CLKE. Each input holds +10 mV or -10 mV through
* 2.5 kOhm at 0.4 V common mode, the sign alternating every cycle so that a latch which never
* decides reads as wrong, and swings to the opposite full scale (150 mV) a set delay after its
* evaluation edge. Each sign is swept from 0 to 0.707 ns in 7 ps steps over the 68 cycles. The
* swing times are placed from first_edge, the first CLKE rise, which a short first run finds. An
* edge more than 1.7 ns after CLK falls would put the PWL times out of order and stop the run.
.param first_edge=2.2n
.include bench/th_lock.sp
.subckt lock_load L CLKE VBP VDD VSS
VCM CM 0 0.4
EP SP CM L 0 0.5
EN SN CM L 0 -0.5
RP SP IP 2.5k
RN SN IN 2.5k
X1 IP IN CLKE Q QB VBP VDD VSS slice
CQ Q VSS 2f
CQB QB VSS 2f
.ends lock_load
XL1 lock1 clke vbp vdd 0 lock_load
XL2 lock2 clke vbp vdd 0 lock_load
XL3 lock3 clke vbp vdd 0 lock_load

.save v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) i(VDDTH)
* evaluation window
.save v(clke) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13) v(on14) v(on15)

* slice decisions, read before CLKD rises
.save v(clkd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
* lock sweep
.save v(lock1) v(lock2) v(lock3) v(xl1.q) v(xl2.q) v(xl3.q)

.control
set wr_singlescale
set wr_vecnames
* First CLKE rise, which places the lock sweep. These two results go to /dev/null, because
* signoff would read every printed name as a figure of the bench.
tran 10p 3.5n 0 20p
meas tran vsupply find v(vddth) at=1n > /dev/null
let half = vsupply / 2
meas tran first_rise when v(clke)=$&half rise=1 > /dev/null
alterparam first_edge = $&first_rise
reset

* The run ends after the CLKD rise that reads the last sample of the record, and after the
* CLKE rise that closes the lock sweep's last cycle.
tran 10p 173n 0 20p
meas tran ith avg i(VDDTH) from=10n to=170n
meas tran vsup avg v(vddth) from=10n to=170n
let th_power_mw = -ith * vsup * 1e3
print th_power_mw
linearize v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) v(clke) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13) v(on14) v(on15) v(clkd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(lock1) v(lock2) v(lock3) v(xl1.q) v(xl2.q) v(xl3.q)
wrdata th_tran.txt v(clke) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13) v(on14) v(on15) v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) v(clkd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(lock1) v(lock2) v(lock3) v(xl1.q) v(xl2.q) v(xl3.q)

* noise in track, where the clock source rests at its initial high level
save all
noise v(vop,von) VSP dec 20 1k 100g
print onoise_total
.endc
.end
