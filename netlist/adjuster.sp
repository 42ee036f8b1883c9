* adjuster: starved DELAY stage, matched A and B chains with DUTY units, clock drivers
.subckt adjuster CLK DUTY0 DUTY1 DUTY2 DELAY0 DELAY1 DELAY2 CLKE CLKD DCLK VBN VBP VDD VSS

* local bias rails
* Every starving device is a copy of a 50 uA unit at L = 0.3 and low overdrive. Short L = 0.15
* copies lost half their current at ss_cold to channel-length modulation and headroom, and L = 1
* copies at 1 mA hold enough channel charge to swamp the edge when the switch closes.
XMLP VBNL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=5 $ 5 x 20 uA from VBP
XMLN VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16 m=2 $ two starving units
XMKN VBPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 $ 5 x 20 uA from VBN
XMKP VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16 m=2 $ two starving units
XCBN VBNL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the edge kicks to about 10 mV
XCBP VBPL VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* delay stage
* Each starved stage drives the next one directly, so no plain gate sits between them. The DELAY
* units sit on d1 and d2, which always move in opposite directions, so every CLK edge sees one
* PMOS-charged and one NMOS-discharged copy of the same load. Their PMOS switches are 5 um against
* the chains' 4 um, which speeds d2's rise enough to put the code-0 duty near 50% at every corner.
XSD1 CLK D1 VBNL VBPL VDD VSS adjuster_starve mn=24 mp=24 ms=5 wp=5
XSD2 D1 D2 VBNL VBPL VDD VSS adjuster_starve mn=24 mp=24 ms=5 wp=5

* DELAY units on d1
XL10 D1 DELAY0 VSS adjuster_unit
XL11A D1 DELAY1 VSS adjuster_unit
XL11B D1 DELAY1 VSS adjuster_unit
XL12A D1 DELAY2 VSS adjuster_unit
XL12B D1 DELAY2 VSS adjuster_unit
XL12C D1 DELAY2 VSS adjuster_unit
XL12D D1 DELAY2 VSS adjuster_unit

* DELAY units on d2
XL20 D2 DELAY0 VSS adjuster_unit
XL21A D2 DELAY1 VSS adjuster_unit
XL21B D2 DELAY1 VSS adjuster_unit
XL22A D2 DELAY2 VSS adjuster_unit
XL22B D2 DELAY2 VSS adjuster_unit
XL22C D2 DELAY2 VSS adjuster_unit
XL22D D2 DELAY2 VSS adjuster_unit

* chain A, sets the CLKE rising edge
* The two chains are one cell with their own starving counts. B rises with twice its falling
* current, so at DUTY 7 and ss_cold B still gets within 70 mV of VDD before it falls. A falls with
* three times its rising current, so that at the lowest DUTY codes its fall still comes with B's.
* Each chain's timed edge runs on 1 mA.
XSA D2 A VBNL VBPL VDD VSS adjuster_starve mn=60 mp=20 ms=4 wp=4 $ 3 mA fall

* Fixed units keep the code-0 edge on the current-limited ramp. With no fixed load the chain
* node followed the switch turn-on and the first DUTY steps came out at a third of the rest.
XFA1 A VDD VSS adjuster_unit

* Chain A carries the same seven units as chain B with their switches held off, so both
* chains see the same plate and junction parasitics at DUTY code 0.
XA0 A VSS VSS adjuster_unit
XA1A A VSS VSS adjuster_unit
XA1B A VSS VSS adjuster_unit
XA2A A VSS VSS adjuster_unit
XA2B A VSS VSS adjuster_unit
XA2C A VSS VSS adjuster_unit
XA2D A VSS VSS adjuster_unit
* AN drives CLKE's 14 um pull-up, so its restoring inverter is wider than B's. At the lowest DUTY
* codes B falls with A, and AN must still rise before BN, or the CLKE fall waits on chain A through
* the NAND's lower device. That wait grows at slow, 1.62 V and 85 C, where it took the code-0 duty
* past 52%. The 6 to 2.5 um ratio keeps A's rise caught where the 3 to 2 um inverter caught it.
XRA A AN VDD VSS adjuster_restore wn=2.5 wp=6

* chain B, sets the CLKE falling edge
XSB D2 B VBNL VBPL VDD VSS adjuster_starve mn=20 mp=40 ms=4 wp=4
* B has no fixed unit. The drawn wiring adds about 50 fF to A and B alike, which lifted the code-0
* duty by 2%, and one unit less on B brings it back near 50%.

* DUTY units
XB0 B DUTY0 VSS adjuster_unit
XB1A B DUTY1 VSS adjuster_unit
XB1B B DUTY1 VSS adjuster_unit
XB2A B DUTY2 VSS adjuster_unit
XB2B B DUTY2 VSS adjuster_unit
XB2C B DUTY2 VSS adjuster_unit
XB2D B DUTY2 VSS adjuster_unit
XRB B BN VDD VSS adjuster_restore

* OR of both chains, a NAND of the restored copies, driving CLKE
* BN's pull-up is only a holder for CLKE between A's fall and B's, so B's rise stays off the
* CLKE rising edge. The narrow series pull-down fights AN's fall less, which speeds that edge.
XGP1 CLKE AN VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=1.16 ps=15.16 $ 15 slices and CLKD's stage
XGP2 CLKE BN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holder only
XGN1 CLKE BN GM VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends the evaluation phase
XGN2 GM AN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CLKD, CLKE inverted and delayed into the reset phase
* The delay is cut to about 0.3 ns at ff_hot and 0.5 ns at ss_cold, which leaves 0.3 ns or more on
* both sides of the CLKD rise in the 0.9 ns reset phase of DUTY 7 at ss_cold.
XSC CLKE C VBNL VBPL VDD VSS adjuster_starve mn=3 mp=7 ms=1 wp=6 $ 350 uA into one unit
XCU C VDD VSS adjuster_unit
XRC1 C C1 VDD VSS adjuster_restore wn=1 wp=2 $ light load, little crowbar current on the ramp
XRC2 C1 CLKD VDD VSS adjuster_inv wn=4 wp=8

* DCLK, CLKD buffered
* DCLK rises with CLKD, so the receiver takes D a whole period after the edge that launched it.
* Hold there rests on the encoder's clock tree and clock-to-output outlasting these two stages.
XDCK1 CLKD DCLKB VDD VSS adjuster_inv wn=1 wp=2 $ small, CLKD also clocks the encoder
XDCK2 DCLKB DCLK VDD VSS adjuster_inv wn=4 wp=8 $ 50 fF pin and four receiver clock pins

.ends adjuster

* starved inverter, 50 uA a starving unit
* The PMOS switch is a low-threshold device. A standard pfet at ss_cold passes 1 mA only once its
* gate is about 0.4 V from ground, so each rising edge waited on the slow ramp before it and the
* delays spread by 2.1 times from ff_hot to ss_cold.
.subckt adjuster_starve IN OUT BN BP VDD VSS mn=20 mp=20 ms=4 wp=4
XMP PS BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16 m={mp} $ starving unit
XSP OUT IN PS VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} m={ms} $ shortest L of this device, 4 um has the old switch's gate area
XSN OUT IN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={ms} $ 250 uA a switch unit
XMN NS BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16 m={mn} $ starving unit
.ends adjuster_starve

* plain inverter, single finger
.subckt adjuster_inv A Y VDD VSS wn=1 wp=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends adjuster_inv

* restoring inverter on a starved node
* Low-threshold devices switch at about 42% of VDD on a slow falling ramp at every corner. A standard
* inverter at 1.62 V and -20 C has both devices near threshold at mid-supply and caught B's fall
* only at about 0.45 V, which made the DUTY unit grow with the lost headroom.
.subckt adjuster_restore A Y VDD VSS wn=2 wp=3
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 3 against 2 um sets the switch point
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ drives one NAND input
.ends adjuster_restore

* switched MIM unit, bottom plate switched to VSS
* An off switch lets the bottom plate float. Its drain clamps on the first falling edges and then
* rides within the rails, so an off unit adds only its junction.
.subckt adjuster_unit NODE GATE VSS
XC NODE PLATE sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ minimum unit, about 53 fF
XS PLATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 ohm, 10 ps with the unit
.ends adjuster_unit
