resolve bench: one slice at +10 mV then -10 mV, one whose input swings away when the hold ends, and a lock sweep

.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 sparse
.include bench/codes.sp

* supplies and bias
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
IB vdda ibias 20u
XB ibias vbn vbp vdda 0 bias

* clock, first fall at 1.25 ns
VCLK clks 0 PULSE({vdd} 0 1.2n 50p 50p 1.2n 2.5n)
RCLK clks clk 50

* Working codes, then DUTY 0 from 38 ns, in the evaluation phase of the cycle after the last
* judged one. The edge figures at DUTY 0 come from the two cycles after that, and every decision
* is judged at the working codes.
VDUTY0 duty0s 0 PWL(0 {duty_b0*vdd} 38n {duty_b0*vdd} 38.1n 0)
VDUTY1 duty1s 0 PWL(0 {duty_b1*vdd} 38n {duty_b1*vdd} 38.1n 0)
VDUTY2 duty2s 0 PWL(0 {duty_b2*vdd} 38n {duty_b2*vdd} 38.1n 0)
VDELAY0 delay0s 0 {delay_b0*vdd}
VDELAY1 delay1s 0 {delay_b1*vdd}
VDELAY2 delay2s 0 {delay_b2*vdd}
RDUTY0 duty0s duty0 50
RDUTY1 duty1s duty1 50
RDUTY2 duty2s duty2 50
RDELAY0 delay0s delay0 50
RDELAY1 delay1s delay1 50
RDELAY2 delay2s delay2 50

XADJ clk duty0 duty1 duty2 delay0 delay1 delay2 clke clkd dclk vbn vbp vdda 0 adjuster

* Slice under test at 0.4 V common mode through stage 2's output resistance. The overdrive
* flips from +10 mV to -10 mV at 19.2 ns, in the middle of the reset phase, and the first decision
* taken after the flip must already be right.
VTP tps 0 PWL(0 0.405 19.2n 0.405 19.25n 0.395)
VTN tns 0 PWL(0 0.395 19.2n 0.395 19.25n 0.405)
RTP tps ip 2.5k
RTN tns in 2.5k
XDUT ip in clke q qb vbp vdds 0 slice
CQ q 0 2f
CQB qb 0 2f

* Swing case: the same overdrive, but from the CLK edge that ends the hold the input moves to the
* opposite full-scale stage-2 output (150 mV) with no front-end delay, and comes back as CLK
* falls. The decision taken before the swing must be the one that is held.
VSWING pulse 0 PULSE(0.01 -0.15 2.45n 50p 50p 1.2n 2.5n)
ESWP swps 0 vol='0.4 + 0.5*(time < 19.2n ? 1 : -1)*v(pulse)'
ESWN swns 0 vol='0.4 - 0.5*(time < 19.2n ? 1 : -1)*v(pulse)'
RSWP swps swp 2.5k
RSWN swns swn 2.5k
XSW swp swn clke qsw qbsw vbp vdds 0 slice
CQSW qsw 0 2f
CQBSW qbsw 0 2f

* Lock sweep. The other 13 slices hold +10 mV or -10 mV, alternating every cycle so that a latch
* which fails to decide reads as wrong, and swing to the opposite full scale (-150 mV or +150 mV)
* a set delay after their evaluation edge. The middle of the 50 ps swing counts as its time, and
* the input moves on to the next level as CLK falls. In the 12 cycles from 7.2 ns, slot s of
* block m (two cycles, one of each sign) swings (12 m + s) x lock_step after its edge, so each
* sign sees 0 to 0.72 ns in 10 ps steps. Neighbouring blocks share one delay, which keeps every
* step at 10 ps or less while the edge drifts a few ps from cycle to cycle. The edges are placed
* from first_edge, the first CLKE rise, which a short first run finds. A first edge later than
* about 2.9 ns would put the PWL times out of order and stop the run.
.param first_edge=2.2n lock_step=10p
.subckt lock_load CLKE VBP VDD VSS params: slot=0
VL L 0 PWL(0 0.01
+ {first_edge + 5n + (0 + slot)*lock_step - 25p} 0.01 {first_edge + 5n + (0 + slot)*lock_step + 25p} -0.15 8.7n -0.15 8.75n -0.01
+ {first_edge + 7.5n + (0 + slot)*lock_step - 25p} -0.01 {first_edge + 7.5n + (0 + slot)*lock_step + 25p} 0.15 11.2n 0.15 11.25n 0.01
+ {first_edge + 10n + (12 + slot)*lock_step - 25p} 0.01 {first_edge + 10n + (12 + slot)*lock_step + 25p} -0.15 13.7n -0.15 13.75n -0.01
+ {first_edge + 12.5n + (12 + slot)*lock_step - 25p} -0.01 {first_edge + 12.5n + (12 + slot)*lock_step + 25p} 0.15 16.2n 0.15 16.25n 0.01
+ {first_edge + 15n + (24 + slot)*lock_step - 25p} 0.01 {first_edge + 15n + (24 + slot)*lock_step + 25p} -0.15 18.7n -0.15 18.75n -0.01
+ {first_edge + 17.5n + (24 + slot)*lock_step - 25p} -0.01 {first_edge + 17.5n + (24 + slot)*lock_step + 25p} 0.15 21.2n 0.15 21.25n 0.01
+ {first_edge + 20n + (36 + slot)*lock_step - 25p} 0.01 {first_edge + 20n + (36 + slot)*lock_step + 25p} -0.15 23.7n -0.15 23.75n -0.01
+ {first_edge + 22.5n + (36 + slot)*lock_step - 25p} -0.01 {first_edge + 22.5n + (36 + slot)*lock_step + 25p} 0.15 26.2n 0.15 26.25n 0.01
+ {first_edge + 25n + (48 + slot)*lock_step - 25p} 0.01 {first_edge + 25n + (48 + slot)*lock_step + 25p} -0.15 28.7n -0.15 28.75n -0.01
+ {first_edge + 27.5n + (48 + slot)*lock_step - 25p} -0.01 {first_edge + 27.5n + (48 + slot)*lock_step + 25p} 0.15 31.2n 0.15 31.25n 0.01
+ {first_edge + 30n + (60 + slot)*lock_step - 25p} 0.01 {first_edge + 30n + (60 + slot)*lock_step + 25p} -0.15 33.7n -0.15 33.75n -0.01
+ {first_edge + 32.5n + (60 + slot)*lock_step - 25p} -0.01 {first_edge + 32.5n + (60 + slot)*lock_step + 25p} 0.15 36.2n 0.15 36.25n 0.01)
VCM CM 0 0.4
EP SP CM L 0 0.5
EN SN CM L 0 -0.5
RP SP IP 2.5k
RN SN IN 2.5k
X1 IP IN CLKE Q QB VBP VDD VSS slice
CQ Q VSS 2f
CQB QB VSS 2f
.ends lock_load
XL1 clke vbp vdds 0 lock_load slot=0
XL2 clke vbp vdds 0 lock_load slot=1
XL3 clke vbp vdds 0 lock_load slot=2
XL4 clke vbp vdds 0 lock_load slot=3
XL5 clke vbp vdds 0 lock_load slot=4
XL6 clke vbp vdds 0 lock_load slot=5
XL7 clke vbp vdds 0 lock_load slot=6
XL8 clke vbp vdds 0 lock_load slot=7
XL9 clke vbp vdds 0 lock_load slot=8
XL10 clke vbp vdds 0 lock_load slot=9
XL11 clke vbp vdds 0 lock_load slot=10
XL12 clke vbp vdds 0 lock_load slot=11
XL13 clke vbp vdds 0 lock_load slot=12

* CLKE wire along the slice row, jarf_core's estimate
CWCLKE clke 0 40f

* encoder clock pins and wire, DCLK pad load
CCLKD clkd 0 100f
CDCLK dclk 0 50f

.save v(clk) v(clke) v(clkd) v(dclk) v(duty0) v(duty1) v(duty2) v(xdut.lp) v(xdut.ln) v(q) v(ip) v(in) v(vdds) v(qsw) v(swp) v(swn)
.save v(xl1.l) v(xl1.q) v(xl2.l) v(xl2.q) v(xl3.l) v(xl3.q) v(xl4.l) v(xl4.q) v(xl5.l) v(xl5.q) v(xl6.l) v(xl6.q) v(xl7.l) v(xl7.q) v(xl8.l) v(xl8.q) v(xl9.l) v(xl9.q) v(xl10.l) v(xl10.q) v(xl11.l) v(xl11.q) v(xl12.l) v(xl12.q) v(xl13.l) v(xl13.q)

.control
set wr_singlescale
set wr_vecnames
* First CLKE rise, which places the lock sweep. These two results go to /dev/null, because
* signoff would read every printed name as a figure of the bench.
tran 5p 3.5n 0 10p
meas tran vsupply find v(vdds) at=1n > /dev/null
let half = vsupply / 2
meas tran first_rise when v(clke)=$&half rise=1 > /dev/null
alterparam first_edge = $&first_rise
reset

tran 5p 45.5n 0 10p
wrdata resolve_wave.txt v(clk) v(clke) v(clkd) v(dclk) v(duty0) v(duty1) v(duty2) v(xdut.lp) v(xdut.ln) v(q) v(ip) v(in) v(vdds) v(qsw) v(swp) v(swn) v(xl1.l) v(xl1.q) v(xl2.l) v(xl2.q) v(xl3.l) v(xl3.q) v(xl4.l) v(xl4.q) v(xl5.l) v(xl5.q) v(xl6.l) v(xl6.q) v(xl7.l) v(xl7.q) v(xl8.l) v(xl8.q) v(xl9.l) v(xl9.q) v(xl10.l) v(xl10.q) v(xl11.l) v(xl11.q) v(xl12.l) v(xl12.q) v(xl13.l) v(xl13.q)
.endc
.end
