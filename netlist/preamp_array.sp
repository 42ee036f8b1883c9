* preamp_array: averaged two-pair first stage and single-pair second stage
.subckt preamp_array VFP VFN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 OP14 OP15 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 VBP VDD VSS

* The first stage has 19 preamps. Index 0 to 18 is threshold k = index - 1, and the two
* dummies at each end take the end taps, so the averaging network sees no edge inside the range.

* stage 1, dummy
XT1_0 S1_0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_0 AN_0 VFP S1_0 S1_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_0 AP_0 R0 S1_0 S1_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_0 AP_0 VFN S1_0 S1_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_0 AN_0 R16 S1_0 S1_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_0 AP_0 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_0 AN_0 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, dummy
XT1_1 S1_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_1 AN_1 VFP S1_1 S1_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_1 AP_1 R0 S1_1 S1_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_1 AP_1 VFN S1_1 S1_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_1 AN_1 R16 S1_1 S1_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_1 AP_1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_1 AN_1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 1
XT1_2 S1_2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_2 AN_2 VFP S1_2 S1_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_2 AP_2 R1 S1_2 S1_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_2 AP_2 VFN S1_2 S1_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_2 AN_2 R15 S1_2 S1_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_2 AP_2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_2 AN_2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 2
XT1_3 S1_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_3 AN_3 VFP S1_3 S1_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_3 AP_3 R2 S1_3 S1_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_3 AP_3 VFN S1_3 S1_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_3 AN_3 R14 S1_3 S1_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_3 AP_3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_3 AN_3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 3
XT1_4 S1_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_4 AN_4 VFP S1_4 S1_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_4 AP_4 R3 S1_4 S1_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_4 AP_4 VFN S1_4 S1_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_4 AN_4 R13 S1_4 S1_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_4 AP_4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_4 AN_4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 4
XT1_5 S1_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_5 AN_5 VFP S1_5 S1_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_5 AP_5 R4 S1_5 S1_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_5 AP_5 VFN S1_5 S1_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_5 AN_5 R12 S1_5 S1_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_5 AP_5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_5 AN_5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 5
XT1_6 S1_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_6 AN_6 VFP S1_6 S1_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_6 AP_6 R5 S1_6 S1_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_6 AP_6 VFN S1_6 S1_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_6 AN_6 R11 S1_6 S1_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_6 AP_6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_6 AN_6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 6
XT1_7 S1_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_7 AN_7 VFP S1_7 S1_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_7 AP_7 R6 S1_7 S1_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_7 AP_7 VFN S1_7 S1_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_7 AN_7 R10 S1_7 S1_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_7 AP_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_7 AN_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 7
XT1_8 S1_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_8 AN_8 VFP S1_8 S1_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_8 AP_8 R7 S1_8 S1_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_8 AP_8 VFN S1_8 S1_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_8 AN_8 R9 S1_8 S1_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_8 AP_8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_8 AN_8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 8
XT1_9 S1_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_9 AN_9 VFP S1_9 S1_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_9 AP_9 R8 S1_9 S1_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_9 AP_9 VFN S1_9 S1_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_9 AN_9 R8 S1_9 S1_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_9 AP_9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_9 AN_9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 9
XT1_10 S1_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_10 AN_10 VFP S1_10 S1_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_10 AP_10 R9 S1_10 S1_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_10 AP_10 VFN S1_10 S1_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_10 AN_10 R7 S1_10 S1_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_10 AP_10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_10 AN_10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 10
XT1_11 S1_11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_11 AN_11 VFP S1_11 S1_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_11 AP_11 R10 S1_11 S1_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_11 AP_11 VFN S1_11 S1_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_11 AN_11 R6 S1_11 S1_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_11 AP_11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_11 AN_11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 11
XT1_12 S1_12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_12 AN_12 VFP S1_12 S1_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_12 AP_12 R11 S1_12 S1_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_12 AP_12 VFN S1_12 S1_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_12 AN_12 R5 S1_12 S1_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_12 AP_12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_12 AN_12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 12
XT1_13 S1_13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_13 AN_13 VFP S1_13 S1_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_13 AP_13 R12 S1_13 S1_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_13 AP_13 VFN S1_13 S1_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_13 AN_13 R4 S1_13 S1_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_13 AP_13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_13 AN_13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 13
XT1_14 S1_14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_14 AN_14 VFP S1_14 S1_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_14 AP_14 R13 S1_14 S1_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_14 AP_14 VFN S1_14 S1_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_14 AN_14 R3 S1_14 S1_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_14 AP_14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_14 AN_14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 14
XT1_15 S1_15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_15 AN_15 VFP S1_15 S1_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_15 AP_15 R14 S1_15 S1_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_15 AP_15 VFN S1_15 S1_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_15 AN_15 R2 S1_15 S1_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_15 AP_15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_15 AN_15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, threshold 15
XT1_16 S1_16 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_16 AN_16 VFP S1_16 S1_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_16 AP_16 R15 S1_16 S1_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_16 AP_16 VFN S1_16 S1_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_16 AN_16 R1 S1_16 S1_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_16 AP_16 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_16 AN_16 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, dummy
XT1_17 S1_17 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_17 AN_17 VFP S1_17 S1_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_17 AP_17 R16 S1_17 S1_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_17 AP_17 VFN S1_17 S1_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_17 AN_17 R0 S1_17 S1_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_17 AP_17 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_17 AN_17 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* stage 1, dummy
XT1_18 S1_18 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=20 ad=87.0 as=95.7 pd=305.8 ps=336.38   $ 20 bias units
XA1_18 AN_18 VFP S1_18 S1_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ pelgrom area
XA2_18 AP_18 R16 S1_18 S1_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB1_18 AP_18 VFN S1_18 S1_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XB2_18 AN_18 R0 S1_18 S1_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XLP1_18 AP_18 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5   $ wide against head mismatch
XLN1_18 AN_18 VSS VSS sky130_fd_pr__res_high_po_2p85 l=19.5

* averaging network
XAP_0 AP_0 AP_1 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_0 AN_0 AN_1 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_1 AP_1 AP_2 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_1 AN_1 AN_2 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_2 AP_2 AP_3 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_2 AN_2 AN_3 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_3 AP_3 AP_4 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_3 AN_3 AN_4 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_4 AP_4 AP_5 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_4 AN_4 AN_5 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_5 AP_5 AP_6 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_5 AN_5 AN_6 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_6 AP_6 AP_7 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_6 AN_6 AN_7 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_7 AP_7 AP_8 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_7 AN_7 AN_8 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_8 AP_8 AP_9 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_8 AN_8 AN_9 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_9 AP_9 AP_10 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_9 AN_9 AN_10 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_10 AP_10 AP_11 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_10 AN_10 AN_11 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_11 AP_11 AP_12 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_11 AN_11 AN_12 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_12 AP_12 AP_13 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_12 AN_12 AN_13 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_13 AP_13 AP_14 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_13 AN_13 AN_14 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_14 AP_14 AP_15 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_14 AN_14 AN_15 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_15 AP_15 AP_16 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_15 AN_15 AN_16 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_16 AP_16 AP_17 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_16 AN_16 AN_17 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAP_17 AP_17 AP_18 VSS sky130_fd_pr__res_high_po_2p85 l=6
XAN_17 AN_17 AN_18 VSS sky130_fd_pr__res_high_po_2p85 l=6

* stage 2, threshold 1
XT2_1 S2_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_1 OP1 AN_2 S2_1 S2_1 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_1 ON1 AP_2 S2_1 S2_1 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_1 OP1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_1 ON1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 2
XT2_2 S2_2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_2 OP2 AN_3 S2_2 S2_2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_2 ON2 AP_3 S2_2 S2_2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_2 OP2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_2 ON2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 3
XT2_3 S2_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_3 OP3 AN_4 S2_3 S2_3 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_3 ON3 AP_4 S2_3 S2_3 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_3 OP3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_3 ON3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 4
XT2_4 S2_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_4 OP4 AN_5 S2_4 S2_4 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_4 ON4 AP_5 S2_4 S2_4 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_4 OP4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_4 ON4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 5
XT2_5 S2_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_5 OP5 AN_6 S2_5 S2_5 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_5 ON5 AP_6 S2_5 S2_5 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_5 OP5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_5 ON5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 6
XT2_6 S2_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_6 OP6 AN_7 S2_6 S2_6 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_6 ON6 AP_7 S2_6 S2_6 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_6 OP6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_6 ON6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 7
XT2_7 S2_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_7 OP7 AN_8 S2_7 S2_7 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_7 ON7 AP_8 S2_7 S2_7 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_7 OP7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_7 ON7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 8
XT2_8 S2_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_8 OP8 AN_9 S2_8 S2_8 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_8 ON8 AP_9 S2_8 S2_8 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_8 OP8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_8 ON8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 9
XT2_9 S2_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_9 OP9 AN_10 S2_9 S2_9 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_9 ON9 AP_10 S2_9 S2_9 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_9 OP9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_9 ON9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 10
XT2_10 S2_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_10 OP10 AN_11 S2_10 S2_10 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_10 ON10 AP_11 S2_10 S2_10 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_10 OP10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_10 ON10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 11
XT2_11 S2_11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_11 OP11 AN_12 S2_11 S2_11 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_11 ON11 AP_12 S2_11 S2_11 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_11 OP11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_11 ON11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 12
XT2_12 S2_12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_12 OP12 AN_13 S2_12 S2_12 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_12 ON12 AP_13 S2_12 S2_12 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_12 OP12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_12 ON12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 13
XT2_13 S2_13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_13 OP13 AN_14 S2_13 S2_13 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_13 ON13 AP_14 S2_13 S2_13 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_13 OP13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_13 ON13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 14
XT2_14 S2_14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_14 OP14 AN_15 S2_14 S2_14 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_14 ON14 AP_15 S2_14 S2_14 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_14 OP14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_14 ON14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* stage 2, threshold 15
XT2_15 S2_15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_15 OP15 AN_16 S2_15 S2_15 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XC2_15 ON15 AP_16 S2_15 S2_15 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32
XLP2_15 OP15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26
XLN2_15 ON15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26

* wire estimates
CWAP_0 AP_0 VSS 8f
CWAN_0 AN_0 VSS 8f
CWAP_1 AP_1 VSS 8f
CWAN_1 AN_1 VSS 8f
CWAP_2 AP_2 VSS 8f
CWAN_2 AN_2 VSS 8f
CWAP_3 AP_3 VSS 8f
CWAN_3 AN_3 VSS 8f
CWAP_4 AP_4 VSS 8f
CWAN_4 AN_4 VSS 8f
CWAP_5 AP_5 VSS 8f
CWAN_5 AN_5 VSS 8f
CWAP_6 AP_6 VSS 8f
CWAN_6 AN_6 VSS 8f
CWAP_7 AP_7 VSS 8f
CWAN_7 AN_7 VSS 8f
CWAP_8 AP_8 VSS 8f
CWAN_8 AN_8 VSS 8f
CWAP_9 AP_9 VSS 8f
CWAN_9 AN_9 VSS 8f
CWAP_10 AP_10 VSS 8f
CWAN_10 AN_10 VSS 8f
CWAP_11 AP_11 VSS 8f
CWAN_11 AN_11 VSS 8f
CWAP_12 AP_12 VSS 8f
CWAN_12 AN_12 VSS 8f
CWAP_13 AP_13 VSS 8f
CWAN_13 AN_13 VSS 8f
CWAP_14 AP_14 VSS 8f
CWAN_14 AN_14 VSS 8f
CWAP_15 AP_15 VSS 8f
CWAN_15 AN_15 VSS 8f
CWAP_16 AP_16 VSS 8f
CWAN_16 AN_16 VSS 8f
CWAP_17 AP_17 VSS 8f
CWAN_17 AN_17 VSS 8f
CWAP_18 AP_18 VSS 8f
CWAN_18 AN_18 VSS 8f
CWOP1 OP1 VSS 8f
CWON1 ON1 VSS 8f
CWOP2 OP2 VSS 8f
CWON2 ON2 VSS 8f
CWOP3 OP3 VSS 8f
CWON3 ON3 VSS 8f
CWOP4 OP4 VSS 8f
CWON4 ON4 VSS 8f
CWOP5 OP5 VSS 8f
CWON5 ON5 VSS 8f
CWOP6 OP6 VSS 8f
CWON6 ON6 VSS 8f
CWOP7 OP7 VSS 8f
CWON7 ON7 VSS 8f
CWOP8 OP8 VSS 8f
CWON8 ON8 VSS 8f
CWOP9 OP9 VSS 8f
CWON9 ON9 VSS 8f
CWOP10 OP10 VSS 8f
CWON10 ON10 VSS 8f
CWOP11 OP11 VSS 8f
CWON11 ON11 VSS 8f
CWOP12 OP12 VSS 8f
CWON12 ON12 VSS 8f
CWOP13 OP13 VSS 8f
CWON13 ON13 VSS 8f
CWOP14 OP14 VSS 8f
CWON14 ON14 VSS 8f
CWOP15 OP15 VSS 8f
CWON15 ON15 VSS 8f
.ends preamp_array
