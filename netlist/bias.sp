* bias: IBIAS mirrored to the NMOS and PMOS bias rails
.subckt bias IBIAS VBN VBP VDD VSS
* nmos reference diode, 20 uA at 2 uA/um and L=1 keeps sink Vdsat low
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rc filter into the rail, 10 ns
XRN IBIAS VBN VSS sky130_fd_pr__res_high_po_1p41 l=6.3
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* nmos to pmos mirror, 20 uA
XMN1 VBPD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP0 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRP VBPD VBP VSS sky130_fd_pr__res_high_po_1p41 l=6.3
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
