* preamp_array: averaged two-pair first stage and single-pair second stage
.subckt preamp_array VFP VFN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 OP14 OP15 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 VBP VDD VSS

* Stage-1 nodes are numbered n = k + 1 for threshold k, so n runs from 0 to 18 over the dummies.
* Each stage-1 pair has its own tail. The pairs sit at gate levels up to 0.4 V apart, and a shared
* tail would steer most current into the lower pair, so the gain would fall towards the ends and
* the averaging would pull the outer thresholds inwards. Every pair sits in its own n-well on its
* source.
* Part of each output current goes to an nmos bleed, so the load can be larger than 0.45 V over
* the full current allows. That raises the gain of both stages at the cost of their time constants.

* local nmos bias for the bleed sinks, one bias unit
XNB1 NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ one bias unit
XNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ one bias unit

* stage 1, dummy
XTA_0 SA_0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_0 SB_0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_0 AN_0 VFP SA_0 SA_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_0 AP_0 R0 SA_0 SA_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_0 AP_0 VFN SB_0 SB_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_0 AN_0 R16 SB_0 SB_0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_0 AP_0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_0 AN_0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_0 AP_0 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_0 AN_0 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, dummy
XTA_1 SA_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_1 SB_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_1 AN_1 VFP SA_1 SA_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_1 AP_1 R0 SA_1 SA_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_1 AP_1 VFN SB_1 SB_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_1 AN_1 R16 SB_1 SB_1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_1 AP_1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_1 AN_1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_1 AP_1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_1 AN_1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 1
XTA_2 SA_2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_2 SB_2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_2 AN_2 VFP SA_2 SA_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_2 AP_2 R1 SA_2 SA_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_2 AP_2 VFN SB_2 SB_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_2 AN_2 R15 SB_2 SB_2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_2 AP_2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_2 AN_2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_2 AP_2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_2 AN_2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 2
XTA_3 SA_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_3 SB_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_3 AN_3 VFP SA_3 SA_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_3 AP_3 R2 SA_3 SA_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_3 AP_3 VFN SB_3 SB_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_3 AN_3 R14 SB_3 SB_3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_3 AP_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_3 AN_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_3 AP_3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_3 AN_3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 3
XTA_4 SA_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_4 SB_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_4 AN_4 VFP SA_4 SA_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_4 AP_4 R3 SA_4 SA_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_4 AP_4 VFN SB_4 SB_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_4 AN_4 R13 SB_4 SB_4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_4 AP_4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_4 AN_4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_4 AP_4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_4 AN_4 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 4
XTA_5 SA_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_5 SB_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_5 AN_5 VFP SA_5 SA_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_5 AP_5 R4 SA_5 SA_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_5 AP_5 VFN SB_5 SB_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_5 AN_5 R12 SB_5 SB_5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_5 AP_5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_5 AN_5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_5 AP_5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_5 AN_5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 5
XTA_6 SA_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_6 SB_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_6 AN_6 VFP SA_6 SA_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_6 AP_6 R5 SA_6 SA_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_6 AP_6 VFN SB_6 SB_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_6 AN_6 R11 SB_6 SB_6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_6 AP_6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_6 AN_6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_6 AP_6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_6 AN_6 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 6
XTA_7 SA_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_7 SB_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_7 AN_7 VFP SA_7 SA_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_7 AP_7 R6 SA_7 SA_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_7 AP_7 VFN SB_7 SB_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_7 AN_7 R10 SB_7 SB_7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_7 AP_7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_7 AN_7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_7 AP_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_7 AN_7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 7
XTA_8 SA_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_8 SB_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_8 AN_8 VFP SA_8 SA_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_8 AP_8 R7 SA_8 SA_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_8 AP_8 VFN SB_8 SB_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_8 AN_8 R9 SB_8 SB_8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_8 AP_8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_8 AN_8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_8 AP_8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_8 AN_8 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 8
XTA_9 SA_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_9 SB_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_9 AN_9 VFP SA_9 SA_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_9 AP_9 R8 SA_9 SA_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_9 AP_9 VFN SB_9 SB_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_9 AN_9 R8 SB_9 SB_9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_9 AP_9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_9 AN_9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_9 AP_9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_9 AN_9 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 9
XTA_10 SA_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_10 SB_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_10 AN_10 VFP SA_10 SA_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_10 AP_10 R9 SA_10 SA_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_10 AP_10 VFN SB_10 SB_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_10 AN_10 R7 SB_10 SB_10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_10 AP_10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_10 AN_10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_10 AP_10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_10 AN_10 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 10
XTA_11 SA_11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_11 SB_11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_11 AN_11 VFP SA_11 SA_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_11 AP_11 R10 SA_11 SA_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_11 AP_11 VFN SB_11 SB_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_11 AN_11 R6 SB_11 SB_11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_11 AP_11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_11 AN_11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_11 AP_11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_11 AN_11 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 11
XTA_12 SA_12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_12 SB_12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_12 AN_12 VFP SA_12 SA_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_12 AP_12 R11 SA_12 SA_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_12 AP_12 VFN SB_12 SB_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_12 AN_12 R5 SB_12 SB_12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_12 AP_12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_12 AN_12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_12 AP_12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_12 AN_12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 12
XTA_13 SA_13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_13 SB_13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_13 AN_13 VFP SA_13 SA_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_13 AP_13 R12 SA_13 SA_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_13 AP_13 VFN SB_13 SB_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_13 AN_13 R4 SB_13 SB_13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_13 AP_13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_13 AN_13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_13 AP_13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_13 AN_13 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 13
XTA_14 SA_14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_14 SB_14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_14 AN_14 VFP SA_14 SA_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_14 AP_14 R13 SA_14 SA_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_14 AP_14 VFN SB_14 SB_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_14 AN_14 R3 SB_14 SB_14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_14 AP_14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_14 AN_14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_14 AP_14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_14 AN_14 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 14
XTA_15 SA_15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_15 SB_15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_15 AN_15 VFP SA_15 SA_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_15 AP_15 R14 SA_15 SA_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_15 AP_15 VFN SB_15 SB_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_15 AN_15 R2 SB_15 SB_15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_15 AP_15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_15 AN_15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_15 AP_15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_15 AN_15 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, threshold 15
XTA_16 SA_16 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_16 SB_16 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_16 AN_16 VFP SA_16 SA_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_16 AP_16 R15 SA_16 SA_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_16 AP_16 VFN SB_16 SB_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_16 AN_16 R1 SB_16 SB_16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_16 AP_16 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_16 AN_16 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_16 AP_16 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_16 AN_16 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, dummy
XTA_17 SA_17 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_17 SB_17 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_17 AN_17 VFP SA_17 SA_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_17 AP_17 R16 SA_17 SA_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_17 AP_17 VFN SB_17 SB_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_17 AN_17 R0 SB_17 SB_17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_17 AP_17 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_17 AN_17 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_17 AP_17 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_17 AN_17 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* stage 1, dummy
XTA_18 SA_18 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XTB_18 SB_18 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=152.9 ps=183.48   $ 10 bias units
XA1_18 AN_18 VFP SA_18 SA_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XA2_18 AP_18 R16 SA_18 SA_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB1_18 AP_18 VFN SB_18 SB_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XB2_18 AN_18 R0 SB_18 SB_18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74   $ matching, follower load
XKP1_18 AP_18 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN1_18 AN_18 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP1_18 AP_18 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch
XLN1_18 AN_18 VSS VSS sky130_fd_pr__res_high_po_2p85 l=30.8   $ 0.45 V output, wide for head mismatch

* averaging network
XAP_0 AP_0 AP_1 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_0 AN_0 AN_1 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_1 AP_1 AP_2 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_1 AN_1 AN_2 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_2 AP_2 AP_3 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_2 AN_2 AN_3 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_3 AP_3 AP_4 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_3 AN_3 AN_4 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_4 AP_4 AP_5 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_4 AN_4 AN_5 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_5 AP_5 AP_6 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_5 AN_5 AN_6 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_6 AP_6 AP_7 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_6 AN_6 AN_7 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_7 AP_7 AP_8 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_7 AN_7 AN_8 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_8 AP_8 AP_9 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_8 AN_8 AN_9 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_9 AP_9 AP_10 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_9 AN_9 AN_10 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_10 AP_10 AP_11 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_10 AN_10 AN_11 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_11 AP_11 AP_12 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_11 AN_11 AN_12 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_12 AP_12 AP_13 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_12 AN_12 AN_13 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_13 AP_13 AP_14 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_13 AN_13 AN_14 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_14 AP_14 AP_15 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_14 AN_14 AN_15 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_15 AP_15 AP_16 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_15 AN_15 AN_16 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_16 AP_16 AP_17 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_16 AN_16 AN_17 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAP_17 AP_17 AP_18 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load
XAN_17 AN_17 AN_18 VSS sky130_fd_pr__res_high_po_2p85 l=9.3   $ a third of the load

* stage 2, threshold 1
XT2_1 S2_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_1 OP1 AN_2 S2_1 S2_1 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_1 ON1 AP_2 S2_1 S2_1 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_1 OP1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_1 ON1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_1 OP1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_1 ON1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 2
XT2_2 S2_2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_2 OP2 AN_3 S2_2 S2_2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_2 ON2 AP_3 S2_2 S2_2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_2 OP2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_2 ON2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_2 OP2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_2 ON2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 3
XT2_3 S2_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_3 OP3 AN_4 S2_3 S2_3 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_3 ON3 AP_4 S2_3 S2_3 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_3 OP3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_3 ON3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_3 OP3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_3 ON3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 4
XT2_4 S2_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_4 OP4 AN_5 S2_4 S2_4 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_4 ON4 AP_5 S2_4 S2_4 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_4 OP4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_4 ON4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_4 OP4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_4 ON4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 5
XT2_5 S2_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_5 OP5 AN_6 S2_5 S2_5 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_5 ON5 AP_6 S2_5 S2_5 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_5 OP5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_5 ON5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_5 OP5 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_5 ON5 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 6
XT2_6 S2_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_6 OP6 AN_7 S2_6 S2_6 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_6 ON6 AP_7 S2_6 S2_6 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_6 OP6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_6 ON6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_6 OP6 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_6 ON6 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 7
XT2_7 S2_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_7 OP7 AN_8 S2_7 S2_7 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_7 ON7 AP_8 S2_7 S2_7 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_7 OP7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_7 ON7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_7 OP7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_7 ON7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 8
XT2_8 S2_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_8 OP8 AN_9 S2_8 S2_8 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_8 ON8 AP_9 S2_8 S2_8 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_8 OP8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_8 ON8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_8 OP8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_8 ON8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 9
XT2_9 S2_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_9 OP9 AN_10 S2_9 S2_9 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_9 ON9 AP_10 S2_9 S2_9 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_9 OP9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_9 ON9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_9 OP9 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_9 ON9 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 10
XT2_10 S2_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_10 OP10 AN_11 S2_10 S2_10 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_10 ON10 AP_11 S2_10 S2_10 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_10 OP10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_10 ON10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_10 OP10 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_10 ON10 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 11
XT2_11 S2_11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_11 OP11 AN_12 S2_11 S2_11 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_11 ON11 AP_12 S2_11 S2_11 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_11 OP11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_11 ON11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_11 OP11 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_11 ON11 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 12
XT2_12 S2_12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_12 OP12 AN_13 S2_12 S2_12 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_12 ON12 AP_13 S2_12 S2_12 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_12 OP12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_12 ON12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_12 OP12 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_12 ON12 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 13
XT2_13 S2_13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_13 OP13 AN_14 S2_13 S2_13 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_13 ON13 AP_14 S2_13 S2_13 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_13 OP13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_13 ON13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_13 OP13 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_13 ON13 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 14
XT2_14 S2_14 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_14 OP14 AN_15 S2_14 S2_14 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_14 ON14 AP_15 S2_14 S2_14 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_14 OP14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_14 ON14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_14 OP14 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_14 ON14 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

* stage 2, threshold 15
XT2_15 S2_15 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=1 nf=15 ad=69.6 as=69.6 pd=244.64 ps=244.64   $ 15 bias units
XC1_15 OP15 AN_16 S2_15 S2_15 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XC2_15 ON15 AP_16 S2_15 S2_15 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32   $ offset over stage-1 gain
XKP2_15 OP15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XKN2_15 ON15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16   $ 3 bias units of bleed
XLP2_15 OP15 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output
XLN2_15 ON15 VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.1   $ 0.45 V output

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
