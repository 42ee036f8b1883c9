* slice: PMOS-input double-tail comparator with a NOR set-reset latch
.subckt slice IP IN CLKE Q QB VBP VDD VSS

* VBP is not used inside the slice. The port is kept so every block sees the same bias rails.

* clock inverter
XIN CLKB CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small clock load
XIP CLKB CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ small clock load

* integrating stage, on while CLKE is high
* FN and FP charge from ground, the side with the lower input faster. Once both pass
* VDD - Vtp the latch holds what it took, and the input pair no longer reaches it, so the input
* may move to the next sample about 150 ps after CLKE rises (ss_cold, schematic).
XT1 S1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ less pair overdrive, more first-stage gain; F past VDD - Vtp in ~200 ps
XP1A FN IP S1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ offset, 10 um a side
XP1B FN IP S1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ offset, 10 um a side
XP2A FP IN S1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ offset, 10 um a side
XP2B FP IN S1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ offset, 10 um a side
XRF1 FN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ reset well inside 1.1 ns
XRF2 FP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ reset well inside 1.1 ns

* latch, outputs held high until their F node rises
* A lower IP charges FN faster, which lets go of LP first, so LN stays high when IP < IN and
* LP stays high when IP > IN.
XMR1 LP FN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ carries F's difference into the latch; offset x0.4 at the input
XMR2 LN FP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ carries F's difference into the latch; offset x0.4 at the input
XCP1 LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ restores the winner to VDD
XCP2 LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ restores the winner to VDD
XCN1 LP LN S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ offset x1.2 at the input: 2 um2, standard Vt (lvt matches worse)
XCN2 LN LP S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ offset x1.2 at the input: 2 um2, standard Vt (lvt matches worse)
XT2 S2 CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a sixth of XMR, so the latch waits for F

* equal buffers, so the set-reset state never loads one latch side more than the other
XLBP BP LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, equal loads
XLBN BP LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ small, equal loads
XNBP BN LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, equal loads
XNBN BN LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ small, equal loads

* set-reset latch, Q = nor(BP, QB), QB = nor(BN, Q)
XQN1 Q BP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ minimum
XQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ minimum
XQP1 QM BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 3x nmos
XQP2 Q QB QM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 3x nmos
XBN1 QB BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ minimum
XBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ minimum
XBP1 QBM BN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 3x nmos
XBP2 QB Q QBM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 3x nmos

.ends slice
