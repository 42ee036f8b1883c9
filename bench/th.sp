th bench: both track-and-hold sides, ladder, 64-sample coherent record
* The preamp array does not simulate yet, so each follower output carries a 1 pF estimate of
* stage 1 (19 preamps, two pairs each) in its place.

.options method=trap reltol=1e-3
.param fin=193.75e6 period={1/fin} tover={33/fin}

* supplies and bias
VDD vdd 0 {vdd}
VDDTH vddth 0 {vdd}
IB vdd ibias 20u
XB ibias vbn vbp vdd 0 bias

* clock, high tracks, first fall at 1.2 ns
VCLK clks 0 PULSE({vdd} 0 1.2n 50p 50p 1.2n 2.5n)
RCLK clks clk 50

* input, 0.8 Vpp differential at 1.1 V, and a 20% overrange segment after the record
VSP sp1 0 DC 1.1 AC 1 SIN(1.1 0.2 {fin} 0 0 0)
VSPO sp sp1 SIN(0 0.04 {fin} {tover} 0 0)
VSN sn1 0 SIN(1.1 0.2 {fin} 0 0 180)
VSNO sn sn1 SIN(0 0.04 {fin} {tover} 0 180)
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

* stage 1 estimate
CLP vop 0 1p
CLN von 0 1p

.save v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) i(VDDTH)
.save v(xtp.g) v(xtp.t) v(xtp.b) v(xtp.p) v(xtp.x) v(xtp.h) v(xtp.clkb) v(xtp.clki) v(xtp.clkbd)
.save v(xtn.g) v(xtn.t) v(xtn.b) v(xtn.p) v(xtn.x) v(xtn.h) v(xtn.clkb) v(xtn.clki) v(xtn.clkbd)

.control
set wr_singlescale
set wr_vecnames
tran 10p 181n 0 20p
meas tran ith avg i(VDDTH) from=10n to=170n
meas tran vsup avg v(vddth) from=10n to=170n
let th_power_mw = -ith * vsup * 1e3
print th_power_mw
linearize v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) v(xtp.g) v(xtp.t) v(xtp.b) v(xtp.p) v(xtp.x) v(xtp.h) v(xtp.clkb) v(xtp.clki) v(xtp.clkbd) v(xtn.g) v(xtn.t) v(xtn.b) v(xtn.p) v(xtn.x) v(xtn.h) v(xtn.clkb) v(xtn.clki) v(xtn.clkbd)
wrdata th_tran.txt v(vop) v(von) v(vip) v(vin) v(clk) v(r0) v(r16) v(vddth) v(xtp.g) v(xtp.t) v(xtp.b) v(xtp.p) v(xtp.x) v(xtp.h) v(xtp.clkb) v(xtp.clki) v(xtp.clkbd) v(xtn.g) v(xtn.t) v(xtn.b) v(xtn.p) v(xtn.x) v(xtn.h) v(xtn.clkb) v(xtn.clki) v(xtn.clkbd)

* noise in track, where the clock source rests at its initial high level
save all
noise v(vop,von) VSP dec 20 1k 100g
print onoise_total
.endc
.end
