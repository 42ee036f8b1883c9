* th with a thick device, thin ones at two levels, a continuation line and a global ground
.subckt th VI VO CLK VBN VDD VSS
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5   $ thick, left out
XMSW VI G H B sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
XMT VDD G T T
+ sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2   $ thin by mistake
XCB T B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XF H VO VBN VDD VSS follower
.ends th

.subckt follower VH VO VBN VDD VSS
XMF VDD VH VO VO sky130_fd_pr__nfet_01v8_lvt w=300 l=0.35
XMS VO VBN 0 0 sky130_fd_pr__nfet_01v8 w=750 l=1   $ global ground
.ends follower
