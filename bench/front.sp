JARF front: both track-and-hold sides loaded by the ladder and the preamp array, full scale then 20% overrange

.options method=gear maxord=2 reltol=1e-3
.param fin=193.75e6 tover={33/fin}

* supplies and bias
VDD vdd 0 {vdd}
IB vdd ibias 20u
XB ibias vbn vbp vdd 0 bias

* clock, high tracks, first fall at 1.2 ns
VCLK clks 0 PULSE({vdd} 0 1.2n 50p 50p 1.2n 2.5n)
RCLK clks clk 50
* the adjuster, left out here, loads CLK with its first starved stage (about 12 um2 of thin gate, 0.1 pF)
XCADJ clk 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input, 0.8 Vpp differential at 1.1 V, so v(sp) - v(sn) = 0.4 sin(w t)
* The 64-sample record of the th deck is followed by 32 samples at 20% overrange, which meet every
* sampling phase of the record on one side or the other. tover is a whole number of input cycles,
* so the overrange starts in phase.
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

XTP vip vop clk vbn vdd 0 th
XTN vin von clk vbn vdd 0 th
XL refp refn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn vdd 0 ladder
XPRE vop von r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 vbp vdd vdd 0 preamp_array

* slice inputs, estimate: 10 um of lvt pair at L = 0.35 and its wiring, about 20 fF
XCP1 op1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP2 op2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP3 op3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP4 op4 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP5 op5 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP6 op6 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP7 op7 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP8 op8 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP9 op9 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP10 op10 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP11 op11 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP12 op12 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP13 op13 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP14 op14 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCP15 op15 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN1 on1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN2 on2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN3 on3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN4 on4 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN5 on5 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN6 on6 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN7 on7 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN8 on8 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN9 on9 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN10 on10 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN11 on11 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN12 on12 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN13 on13 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN14 on14 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN15 on15 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Every inner node of both sides is kept, so that measure.front can judge any thin-oxide device
* that netlist/th.sp holds, wherever it is connected.
.save v(sp) v(sn) v(vip) v(vin) v(vop) v(von) v(clk) v(vdd) v(vbn)
.save v(xtp.g) v(xtp.t) v(xtp.b) v(xtp.p) v(xtp.r) v(xtp.h) v(xtp.clkb)
.save v(xtn.g) v(xtn.t) v(xtn.b) v(xtn.p) v(xtn.r) v(xtn.h) v(xtn.clkb)

.control
set wr_singlescale
set wr_vecnames
* The oxide peak is a kick of about 40 ps on the boosted gate as the hold starts, and 20 ps steps
* read it 11 mV low at ss_cold, so the step is held to 10 ps.
tran 10p 254n 0 10p
wrdata front_tran.txt v(sp) v(sn) v(vip) v(vin) v(vop) v(von) v(clk) v(vdd) v(vbn) v(xtp.g) v(xtp.t) v(xtp.b) v(xtp.p) v(xtp.r) v(xtp.h) v(xtp.clkb) v(xtn.g) v(xtn.t) v(xtn.b) v(xtn.p) v(xtn.r) v(xtn.h) v(xtn.clkb)

* hold-node noise in track, where the clock source rests at its initial high level
* ngspice's devices make no noise in a transient, so the noise is estimated here and printed apart.
save all
noise v(xtp.h,xtn.h) VSP dec 20 1k 100g
print onoise_total
.endc
.end
