* th: bootstrapped track-and-hold, one side
.subckt th VI VO CLK VBN VDD VSS

* clock inverters
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP1 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 CLKBD CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 CLKBD CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling switch and its dummy
* Switch, boost input device and P pull-down sit in one deep n-well p-well on node B,
* which follows VI in track and is grounded in hold, so no gate sees more than VDD to its body.
XMSW VI G H B sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=12.3
XMD H CLKB H VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
* well diode, bottom area as perimeter like the follower's
XDPW B VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=93
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44

* boost capacitor, about 7 times the gate node
XCB T B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* precharge in hold
* XMB lets B go two gate delays after track starts. The gate then rises against a grounded
* bottom plate, and B can't be pulled below ground while XMI is still off. XMB is wide so the
* gate charge pulls B only about 0.1 V under ground.
XMB B CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT VDD G T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost in track
* XMS is kept narrow so the gate rises over about 3 Ron CH and the hold node follows it.
XMS T P G T sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI VI G B B sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 P G B B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 P CLK B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP P CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate discharge, XMG1 keeps XMG2 under VDD
XMG1 G VDD X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2 X CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitor, 0.39 pF
XCH H VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XF H VO VBN VDD VSS th_follower

* wire estimates
CWG G VSS 4f
CWT T VSS 4f
CWB B VSS 4f
CWH H VSS 8f
CWC CLKB VSS 3f
.ends th

.subckt th_follower VH VO VBN VDD VSS
* lvt follower in deep n-well, body on its source, 5 um fingers
XMF VDD VH VO VO sky130_fd_pr__nfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=167 ps=167
* The kit's pw2dn card needs many Newton iterations a time point once its area is more than
* a fraction of a square micron, which made the whole converter ten times slower. We give it
* 0.01 um2 and put the p-well's bottom capacitance in as perimeter (cjsw per um equals cj per um2).
XDPW VO VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=550
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=700 perim=110

* sink, 75 bias units for 1.5 mA
XMS VO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=750 l=1 nf=30 ad=108.8 as=108.8 pd=384 ps=384

* output wiring, wire estimate
CWO VO VSS 20f
.ends th_follower
