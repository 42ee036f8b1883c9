* ladder: replica followers and a 16-segment res_high_po ladder
.subckt ladder REFP REFN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 VBN VDD VSS

* replica followers, 13/30 of the th follower at its current density
XFP VDD REFP R16 R16 sky130_fd_pr__nfet_01v8_lvt w=130 l=0.35 nf=26 ad=18.9 as=18.9 pd=73 ps=73
XFN VDD REFN R0 R0 sky130_fd_pr__nfet_01v8_lvt w=130 l=0.35 nf=26 ad=18.9 as=18.9 pd=73 ps=73
* The kit's pw2dn card needs many Newton iterations a time point once its area is more than
* a fraction of a square micron, which made the whole converter ten times slower. We give it
* 0.01 um2 and put the p-well's bottom capacitance in as perimeter (cjsw per um equals cj per um2).
XDPWP R16 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=264
XDPWN R0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=264
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=620 perim=140

* The ladder carries about 0.2 mA from R16 to R0, so the top sink takes that much less
* and the bottom sink that much more. Both followers then run at 0.65 mA.
XSP R16 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=230 l=1 nf=10 ad=33.4 as=33.4 pd=118 ps=118
XSN R0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=430 l=1 nf=20 ad=62.4 as=62.4 pd=221 ps=221

* 16 segments of 125 ohm, short and wide for the head resistance
XR0 R0 R1 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR1 R1 R2 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR2 R2 R3 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR3 R3 R4 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR4 R4 R5 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR5 R5 R6 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR6 R6 R7 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR7 R7 R8 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR8 R8 R9 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR9 R9 R10 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR10 R10 R11 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR11 R11 R12 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR12 R12 R13 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR13 R13 R14 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR14 R14 R15 VSS sky130_fd_pr__res_high_po_5p73 l=0.94
XR15 R15 R16 VSS sky130_fd_pr__res_high_po_5p73 l=0.94

* tap decoupling, 1 pF
XC0 R0 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3 R3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC4 R4 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC5 R5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC6 R6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC7 R7 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC8 R8 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC9 R9 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC10 R10 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC11 R11 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC12 R12 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC13 R13 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC14 R14 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC15 R15 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC16 R16 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tap wiring to the preamp array, wire estimate
CW0 R0 VSS 15f
CW1 R1 VSS 15f
CW2 R2 VSS 15f
CW3 R3 VSS 15f
CW4 R4 VSS 15f
CW5 R5 VSS 15f
CW6 R6 VSS 15f
CW7 R7 VSS 15f
CW8 R8 VSS 15f
CW9 R9 VSS 15f
CW10 R10 VSS 15f
CW11 R11 VSS 15f
CW12 R12 VSS 15f
CW13 R13 VSS 15f
CW14 R14 VSS 15f
CW15 R15 VSS 15f
CW16 R16 VSS 15f
.ends ladder
