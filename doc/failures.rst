Design failures
===============

Each failure met while building the first cut is kept here with its cause and its fix. Open
failures are also listed in signoff/pending where they leave a row unmet.

Well diodes slowed every transient
----------------------------------

The kit's pw2dn card took 8 to 20 Newton iterations a time point once its area was more than a
fraction of a square micron, and with an area above about 20 um2 the transient stopped on a
too-small time step. The whole converter ran ten times slower than its blocks suggested (5 ns of
the power deck took 9 CPU minutes). We give every pw2dn instance 0.01 um2 and carry the p-well's
bottom capacitance as perimeter, since the card's cjsw per um equals its cj per um2. A single diode
then needs two iterations a point, and the power deck runs 47.5 ns in 5 minutes.

Bottom plate pulled below ground
--------------------------------

At 1.98 V the thin-oxide bootstrap read 2.08 to 2.21 V on its largest gate-to-terminal voltage.
Four stresses added up, and none of them came from the boost itself. At the start of track the
gate charge pulled the bottom plate B about 0.1 V under ground while the reset device and the P
pull-down had VDD on their gates. Clock inverter outputs and P overshot the rails by 50 to 110 mV
through gate-drain capacitance while a device they drive had a terminal on the other rail. At the
start of hold G fell to ground while T was still boosted (2.21 V across XMT at ss_cold). Even CLK
overshoots VDD by 1 to 3 mV, from the coupling back of the inverters it drives, so a thin gate
on CLK reads over 1.98 V as well.

Delaying the reset by two gate delays brought the peak from 2.22 to 2.18 V, and a four times wider
reset device to 2.10 V, but overshoot through gate-drain capacitance can be made smaller and never
zero. The helpers are now thick-oxide (g5v0d10v5 at L = 0.5), and only the switch, the boost input
device XMI and the dummy are thin. The dummy moved into a p-well on H, so the clock on its gate is
judged against its channel. These attempts on the way did not work:

- The whole bootstrap on thick oxide, with the delay chain kept. XMS then had VDD minus a 1.1 V
  threshold of drive at ss_cold, the chain released B only 0.8 ns into hold, and T was recharged
  to 1.12 V instead of 1.62 V. The hold node no longer tracked at 1.62 V.
- Resting the gate at one threshold above ground (a diode-connected lvt device under the gate
  discharge), so that thin devices on G and P kept their margin. The diode held G at 0.55 to
  0.7 V at ss_cold, which left the thin XMT too little drive to recharge T.
- Thick XMS fed from B, as the thin one was. Its drive is the boost voltage less a thick
  threshold, and G took 1 ns to rise at ss_cold.

What works is a thick XMS whose gate P swings from ground to VDD, so it gets VDD plus VI of drive,
with P, the gate discharge and the reset each on their own thick inverter from CLK. P must cut
XMS off before XMG pulls G down, or T empties into the discharge. XMB is released late (a narrow
pull-down on its inverter), so B dips 50 mV instead of 0.3 V at the start of track, which also
keeps the boost capacitor from charging beyond VDD. At 1.98 V the thin-oxide peak is now 1.72,
1.77 and 1.68 V at tt, ss_cold and ff_hot. The thick devices cost the gate edge some speed. The
switch turns off 150 to 170 ps after CLK falls at 1.98 V, 194 ps at tt and 300 ps at ss_cold
(82 to 124 ps before), and the followers settle 0.03 to 0.17 ns later. The dynamic power of the
two sides rose by about 0.65 mW at tt, which the dropped preamp dummies pay for.

Boost node overshoot
--------------------

Node P rose above VDD through gate coupling at the rising clock edge. Doubling its pull-up and
pull-down widths removed the overshoot.

Noise analysis gave no result
-----------------------------

``.noise`` printed nothing until the input source had an AC value and ``save all`` was set before
the analysis.

Channel charge of long starving mirrors
---------------------------------------

The adjuster's first starving devices were L = 1 mirrors scaled by width for about 1 mA. Each
held several pF of channel charge, which dumped into the output when its switch closed, so edges
followed the switch resistance and DUTY codes 0 to 2 did nothing. The starving devices are now
short 50 uA units copied from local diodes, which are fed from L = 1 mirrors on VBN and VBP.

Starving current lost to headroom at ss_cold
--------------------------------------------

The first short-channel copies (L = 0.15 at 50 uA/um) with narrow switches left no headroom at
1.62 V, and the PMOS side ran in triode at mid-swing, so the current fell by about 45%. A DUTY unit
was 33 ps at ff_hot and 85 ps at ss_cold, and the evaluation edge moved from 0.76 to 1.45 ns,
past the end of the hold. L = 0.3 units at 6 to 12 uA/um with switches four times wider (about
0.1 V each at 1 mA) fixed it: the edge now moves from 0.84 to 1.22 ns.

Plain gates in the clock path
-----------------------------

Restoring inverters driven by slow ramps carried 520 to 580 ps of the CLK-to-CLKE path at tt and
820 ps at ss_cold, against the 200 ps that plain gates may carry. The starved stages now drive
each other directly. On the evaluation edge only the NOR and the CLKE driver were plain gates (130
to 146 ps at tt), and now only A's restoring inverter and the NAND are (129 to 141 ps at tt).

First DUTY step too small
-------------------------

With no fixed load, the chain node followed the switch turn-on rather than the current-limited
ramp, so the first DUTY step was a tenth of the others. Each chain now carries one fixed unit.

CLKE rise pulled early at low DUTY codes
----------------------------------------

Chain B moved together with chain A, and its NOR pull-down helped pull CLKE's complement down, so
the first steps were compressed to 0.19%. B's gate input became a narrow holder (now the pull-up on BN
in the NAND), and each chain gets twice the current on its untimed edge.

DUTY unit tracked poorly over corners
-------------------------------------

The first cut's DUTY unit was 26 ps at ff_hot, 46 ps at tt and 62 ps at ss_cold, so code 7 reached
only 57.56% at ff_hot. Two causes added up. The NOR caught B's fall with its PMOS at VDD - Vtp,
about 1.3 V at ff_hot and 0.5 V at ss_cold, so the swing that each unit had to discharge was 0.7 V
at ff_hot and 1.1 V at ss_cold. On top of that, every rising edge of a starved stage waited on the
falling ramp at its PMOS switch, because a standard pfet at 1.62 V and -20 C passes 1 mA only once
its gate is about 0.4 V from ground. That stage (D2 to A) took 2.1 times longer at ss_cold than at
ff_hot, against 1.2 to 1.3 times for the others.

Both chains are now restored by low-threshold inverters, which switch at about 42% of VDD on B's
fall at every corner, and a NAND of the restored copies replaces the NOR and its driver. Every
starved stage has a low-threshold PMOS switch of the same gate area as the old one. The unit is
now 48, 50 and 52 ps at ff_hot, tt and ss_cold, and 43, 37 and 49 ps at the crossings ss 85 C
1.62 V, ff 85 C 1.62 V and ff -20 C 1.98 V. The same change brought the evaluation edge's spread
from 0.385 ns to 0.252 ns (0.855 to 1.107 ns). Note that B reaches only 1.56 V at DUTY 7 at
ss_cold before it starts to fall, which trims the top step there to about 1.7%.

The attempts on the way:

- Standard-threshold restoring inverters (2/4 um, later 4/8 um into a small load). At ss_cold
  both devices sit near threshold at mid-supply, so B's fall was caught at about 0.45 V and the
  unit was still 74 ps at ss_cold against 39 ps at ff_hot (1.9 times, with B now charged to the
  rail). A 1/2 um inverter into 2 fF did no better (0.47 V), so the fix had to be in the devices.
- Low-threshold restoring inverters alone. The ratio fell to 1.43 (43 and 61 ps), with the
  evaluation edge no better than before (0.824 to 1.207 ns), because the D2-to-A stage still
  waited on its standard PMOS switch.
- Standard PMOS switches twice as wide in chains A and B. The extra gate load slowed D2, moved the
  code-0 duty to 55.6% at ss_cold and left the evaluation edge at ss_cold where it was.
- Low-threshold switches in chains A and B only. The D2 rise then still waited on its standard
  switch while A's rise no longer did, so the code-0 duty moved with the DELAY code from 47.8% to
  53.6% at ss_cold. The DELAY stage got the same switch, and the spread is now 50.0% to 50.9%.
- A second fixed unit on B to bring the code-0 duty back to 50% cost 70 uW at tt. A narrower NAND
  pull-down (6 um) does the same by fighting AN's fall less, and saves power.

CLKD late in the reset phase (DR13)
-----------------------------------

At ss_cold CLKD rose 0.906 ns after CLKE fell, 30 ps after the next CLKE rise at DUTY 7. Its
starved stage charged one unit at 150 uA, and a standard inverter caught the ramp late at low
supply. The stage now charges the unit at 350 uA into a low-threshold restoring inverter, so CLKD
rises 0.32, 0.39 and 0.51 ns after CLKE falls at ff_hot, tt and ss_cold. The smallest room on either
side over all DUTY codes is 0.31 to 0.43 ns at the corners and crossings. A switch of twice the
width in that stage added about 60 uW at ff_hot through its gate load on CLKE and was dropped.

Stage-1 gain from resistor loads
--------------------------------

With resistor loads alone, stage 1 gave a gain of 1.2, because its gain is gm/ID times the load
voltage over two, and gm/ID of the 20/0.35 um input device is only 8 to 11 /V at these currents.
NMOS bleed sinks take part of the current so the loads can be larger, which brought the gain to 1.6
but slowed stage 1 to about 250 ps.

Slow and wrong slice at ss_cold
-------------------------------

The first slice, 8 um a side with a standard NMOS latch pair, took 1.04 ns at ss_cold and decided
wrongly in one mismatch sample. It now has 10 um a side, low-threshold NMOS latch devices and a wider
tail, and resolves in 0.78 ns.

Decision lost to the next sample
--------------------------------

The first slice kept its input pair on its latch for the whole evaluation phase. With the edge
29 ps before the hold ended at ss_cold, an input that swung to the opposite full-scale stage-2
output as the hold ended won 0 of 12 decisions there. The slice is now a double-tail comparator.
Its integrating nodes FN and FP pass VDD - Vtp about 150 ps after CLKE rises, after which the latch
no longer sees the input pair. With a clean clock edge the swing may start 90 ps after CLKE rises
at tt and ss_cold without changing the decision.

Latch regenerating before its input
-----------------------------------

In the first double-tail cut the latch tail (4 um) was stronger than the devices that hold the
outputs high (1 um), so the outputs fell and regenerated on their own before the integrating nodes
had moved. The holding devices are now twice the tail's width and the latch pair is 1 um.

Set-reset state steering the latch
----------------------------------

With the set-reset latch on LP and LN directly, a -10 mV input after a +10 mV decision was
decided as positive at every swing time. The NOR gate whose output was low loaded its latch side
with an inverted channel and the other side with none, about 1 fF of difference, which outweighed
the 20 mV that the integrating stage gives for 10 mV. Two equal inverters now buffer LP and LN,
and both look the same to the latch at the start of every evaluation.

Evaluation window empty (open)
------------------------------

The th bench now measures the window with the adjuster and the slices in the same run. For every
held sample of the full-scale 193.75 MHz sine, and every preamp whose threshold lies within 1 LSB
of it, it finds when the stage-2 output last strays more than 0.1 LSB (input-referred) from its
value at the end of the hold. Because consecutive samples of this sine sit nearly a full scale
apart, every such preamp starts the hold from the opposite rail. Two stages of about 250 ps then
need 1.0 to 1.2 ns, and the slices kick the stage-2 outputs when they evaluate, so the last
excursion often comes after the edge. Three attempts, all schematic:

1. DELAY 5, the first cut's code: front settling 1.17, 1.11 and 1.00 ns and margin -0.22, +0.05 and
   -0.15 ns at tt, ss_cold and ff_hot. The swing case of resolve then failed at ss_cold (0 of 12),
   where the edge sits 88 ps before the hold ends.
2. Preamp outputs shorted in track (a 2 um switch across every stage-1 and stage-2 output while CLK
   is high), so every hold starts from zero. Front settling at tt went from 1.180 to 1.186 ns, so
   nothing was gained for the window, though th_sndr rose from 52.6 to 58.4 dB. Not kept.
3. DELAY 4, kept: on the schematic the swing case held at every corner, and the margin was -0.27,
   -0.14 and -0.36 ns. With the drawn core extracted the edge comes about 0.12 ns later, and the
   margin is -0.195, +0.023 and -0.221 ns at tt, ss_cold and ff_hot.

The window needs faster preamps, which is the open stage1_tau row (167 ps against 100 ps), so
``eval_margin`` stays pending.

Evaluation window and a longer hold (open)
------------------------------------------

The budget in doc/design_review.rst leaves a window of -0.144, -0.268 and -0.057 ns at tt, ss_cold
and ff_hot (hold less lock less settling, CI on d6ef0d6), and only a longer hold buys time without
power or offset. Each track-and-hold side got a NAND of CLK and X, a copy of CLK whose rise a
starved stage on VBN delays, in place of its three clock inverters. Both attempts ran as short th
decks (12 samples, 41 ns) on the extracted core, outside CI, at DELAY 4.

1. Twenty bias units on the stretch, the boost device XMS doubled to 48 um and the bottom-plate
   release stack at 8 um. The hold ended 1.755 and 1.643 ns after CLK fell at tt and ff_hot. The
   settling grew from 1.131 to 1.495 ns at tt and from 1.080 to 1.104 ns at ff_hot, because 0.3 to
   0.5 ns after the edge the slices' kickback shifts the stage-2 outputs by 0.15 LSB, and they
   recover over 0.3 ns more. The 1.25 ns hold had ended before that, so the window measure never
   saw it. At ss_cold the 4 um device that resets the stretch node was too weak at 1.62 V, so X
   stayed high through the hold and nothing was stretched. The oxide deck at 1.98 V read 1.599 and
   1.537 V at ss_cold and ff_hot.
2. A 16 um reset device and a lighter inverter for X. The hold at tt then ended 1.94 to 2.02 ns
   after CLK fell (twenty and ten bias units), the follower stood 5.6 to 8.6 LSB from its held value
   as CLK fell, and the settling was 1.59 to 1.64 ns. At ss_cold the hold nodes no longer followed
   the input, because the switch turns on 0.85 ns into the track there and the stretch left less.

A third attempt was not made. Any hold long enough for the lock time at ss_cold shows the
kickback settling to the window measure at every corner, and it needs a switch that turns on within
about 0.3 ns at ss_cold, which the thick boost device cannot do at 1.62 V. The design keeps the
1.25 ns hold, and ``eval_margin`` and ``resolve_swing_slow`` stay pending with the figures of the
CI run.

Power read during the bias start-up
-----------------------------------

The power bench averaged the supply current from 7.5 to 47.5 ns and read 39.99 mW at tt. The
bias rails drive about 40 pF of mirror gates from 20 uA diodes, so after the first clock edges
they took 100 to 200 ns to settle. VBN fell from 0.746 V at 8 ns to 0.701 V at 200 ns, and the
followers' current from 5.3 to 3.3 mA. Each rail is now driven by a diode of five units at the
same current density, which keeps its voltage and settles it within 60 ns, and the power bench
averages 16 cycles after 40 ns. The same run then reads 36.7 mW over the old window.

Slow DC sweep in the thresholds bench
-------------------------------------

The DC sweep took 5 minutes a sample with the slices in it, because their reset-phase nodes float.
The slices now run from their own bench supply, held at 0 V during the sweep and restored by
``reset`` before the transient.

Shared stage-1 tail
-------------------

One tail for both pairs of a stage-1 preamp let the pair at the lower gate level take most of the
current. Each pair now has its own tail.

End thresholds pulled inwards
-----------------------------

Thresholds 1 and 15 sat 18.5 and 18.8 mV inside their places, and 2 and 14 about 9 mV. The
averaging network makes each stage-1 output the weighted centre of the preamps around it, and the
input pairs stay nearly linear over the whole input range, so even preamps several LSB away carry
weight. Cut off at the end taps, with both dummies on the end threshold, the centre moves inwards.

A cross resistor between the P and N ends of the network, the averaging termination of Scholtens
and Vertregt ("A 6-b 1.6-Gsample/s flash ADC in 0.18-um CMOS using averaging termination", IEEE
JSSC, 2002), made it worse (26 mV), because it mirrors the array with inverted sign, which stands in
for preamps beyond the end only while those are saturated. Stronger end links and extra end loads
could only spread the error into a short range (DNL 0.035 LSB at best in a linear model).

The outer dummy now stands in for the missing rest of the array. It sees the input through a
divider of like resistors that scales it by 13/19, so it switches at 0.58 V, and it hangs on a
double link where the inner dummy was. The inner dummies are gone, which saves 0.8 mA. The DC
DNL is now 0.013, 0.008 and 0.024 LSB at tt, ss_cold and ff_hot, and the nominal clocked DNL
0.028, 0.042 and 0.082 LSB (it was 0.18 LSB at tt). The end steps are no worse than the middle
ones. The rest comes from the slices, whose nominal clocked thresholds sit up to 2.4 mV off the
DC ones at ff_hot, and there the worst step is in the middle. The end thresholds now average over fewer preamps, and the
dummy's own offset counts 19/13 times at the input, so their DC sigma in the 30-sample run is
5.0 to 5.6 mV against 2.9 to 4.5 mV for thresholds 4 to 12. Wider pairs in the two dummies would
lower it at no cost in power.

Clocked thresholds flipping next to the threshold
-------------------------------------------------

With the staircase refined to 1.25 mV next to each DC threshold, the slices at ff_hot decided a
level 1.25 mV below a threshold as 1 and the level on it as 0, and the measurement stopped as
non-monotonic. The latch is metastable that close to its threshold. Levels within 2.5 mV of each
other may now decide either way, and the middle of the band is taken. A flip further apart still
fails the run.

Staircase too narrow for the slice offset
-----------------------------------------

The first 30-sample run after these changes failed on sample 22, where slice 15 read every level
of its staircase as 1, down to 7.5 mV below the DC threshold. Over the other 29 samples the
clocked thresholds sit 2.5 mV rms from the DC ones, twice the 1.2 mV that the offset budget gives
the slice, so 7.5 mV was only 3 sigma among 450 slices. The staircase now has 9 levels a
threshold and reaches 12.5 mV either side, at 28% more transient time.

Stage-1 time constant (open)
----------------------------

The stage-1 time constant was 246 ps (mean of the 30 samples at tt and 1.62 V) against 100 ps. It
is C/G at the stage-1 output, and for a given gain the product of gain and bandwidth is gm/C,
with gm set by the 400 uA of each preamp (gm/ID of the 20/0.35 um pairs is 8 to 11 /V). Taking
parts out of the AC run at threshold 8 (tt, 1.62 V, no mismatch, 238 ps) shows where C sits:
without stage 2's input pair the time constant is 115 ps, so that pair carries half of it (its
gate-source capacitance, and its gate-drain capacitance times stage 2's gain of 3.6), and without
the 30/1 bleeds it is 162 ps, so they carry a quarter.

1. Stage 2's Miller capacitance neutralized by a MIM capacitor from each input to the output of
   its own side: 191 ps with 2 x 2 um, 170 ps with 3 x 3 um. Gains unchanged (1.63 and 3.63).
2. As 1 with 3 x 3 um, and the stage-1 loads and averaging links at 1.41 um instead of 2.85 um
   (a quarter of the poly area, still within the offset budget): 162 ps at 1.62 V and 165 ps at
   1.8 V, gains 1.66 and 3.66. This is in the netlist.
3. As 2 with the bleeds at 10.5/0.35 instead of 30/1: 134 ps (130 ps with 4 x 4 um
   neutralization). The bleed currents then mismatch about four times as much, which adds an
   estimated 1.8 mV to the 4.6 mV input-referred sigma. With stage 2's pair at 20 um instead of
   30 um it reaches 118 ps, but stage 2's share of the offset grows from 2.9 to 3.6 mV and its
   gain falls to 3.1. Both would take the sigma past the 5 mV budget, so neither is kept.

100 ps needs about 1.6 times the gm/C of attempt 2. With the pair sizes that the offset budget
fixes, that is at least 1.6 times the stage-1 current (17 preamps of 400 uA), some 7 mW more
against a total of 39.2 mW at tt and a limit of 40 mW. The best figure is attempt 2 in the
netlist, 167 ps as the mean of the 30 samples at tt and 1.62 V (164 to 172 ps), with all 30
samples inside the linearity limits.

Contacts off their pitch
------------------------

The first drawn rings failed licon and mcon spacing by 5 nm at every third contact. Each contact
centre had been rounded to the 5 nm grid on its own, so the pitch wandered between 0.335 and
0.345 um. The first contact of a row is now placed on the grid and the others follow at exact
multiples of the pitch.

Drawn slice decided one way only
--------------------------------

The first drawn slice, checked in the resolve bench at ss_cold, settled in 0.82 ns against 0.30 ns
on the schematic and decided every cycle for LN, whatever the input. Its F nodes carried 8.6 and
9.4 fF of wiring instead of the 1 fF estimate, and the clock trunks ran the full height of the cell
beside the latch trunks. Swapping in averaged mirror-pair capacitances restored the decisions, which
placed the cause in the asymmetry rather than in the total. Three asymmetric couplings had to go:
the F nodes to their own buses, the clock into the lane where the crossing latch stubs run (0.2 fF
more on LN than on LP), and Q into the input stub of IN (0.8 fF against almost none from QB into
IP). The slice now has both latches and the clock inverter next to the n-well edge, CLKE and S1 as
twin trunks either side of the middle, clock gates joined at their own bar height, and the crossing
stubs in lanes away from the clock and from the input stubs. Resolve at ss_cold then settles in
0.92 ns with every decision right.

Reset clock beside one latch stub
---------------------------------

The first redraw for the 4/0.5 um latch pair took CLKB to the F node resets in a third lane above
the cross pair, next to the lane in which the LP stub crosses to the other half. LP then carried
1.35 fF to CLKB and LN 0.77 fF, the kind of imbalance that made the first drawn slice decide one
way. The resets now take CLKB over the cross pair itself, below the LP and LN drops and away from
both crossing lanes (0.50 and 0.65 fF on the final drawing).

Floating fingers in part-filled rows
------------------------------------

LVS of the first adjuster found two pfets and one more net than the schematic in each chain stage.
The drain bus of the last, part-filled starving row stopped at its last drain column and never
reached the PS spine, so those fingers hung on a net of their own. Drain buses now run on to the
spine in every row.

Series pair strapped on one side
--------------------------------

The NOR's pmos pair is drawn as B, A, A, B fingers about VDD, with a series node on each side. LVS
saw two series chains instead of one pair of devices, because the two series nodes were not
joined. A met2 strap now joins them, which the schematic's single node needs.

Bias block too wide for one tap
-------------------------------

Magic's latch-up rules (LU.2, LU.3) failed at the far end of the 13 um bias rows, 17 um from the
tap strip at their other end. A second tap strip now runs along the outer edge of the block.

Bias mirrors drawn in narrower fingers
--------------------------------------

The first drawn adjuster lost duty monotonicity at ss_cold: DUTY codes 5 to 7 all gave 60.6%,
where the schematic climbs to 65.2%, and taking out every wiring capacitance did not help. Chain B
no longer rose back to VDD within half a clock period at the top codes (1.35 V against 1.46 V at
the start of its next fall). The VBP mirror into VBNL had been drawn as 20 fingers of 7.5 um and
the VBN mirror into VBPL as 10 fingers of 5 um, while their references in the bias cell are single
30 um and 10 um devices, so the copy ratios no longer held. With both mirrors in fingers of their
references' width the same extraction gave 65.3% at code 7 and a smallest step of 0.96%. The 30 um
VBP mirror now sits in a well of its own beside the unit array.

Code-0 duty lifted by the drawn chains
--------------------------------------

On the extracted adjuster the code-0 duty was 51.81, 51.30 and 52.02 to 52.28% at tt, ss_cold and
ff_hot (52.85% at ff, 85 C, 1.62 V), where the schematic gave 50.2 to 50.5%, so ``duty_lowest``
failed. The drawn nodes A and B carry about 50 fF of wiring each against the 8 fF estimate, and the
two timed edges, A's rise on PMOS current and B's fall on NMOS current, do not stretch alike.
A second fixed unit on A would have brought the duty down but moved the evaluation edge 50 ps
later. Chain B's fixed unit is gone instead (its place in the array is now a dummy), which moves
only CLKE's fall. The extracted code-0 duty is then 51.16, 50.75 and 50.43% at tt, ss_cold and
ff_hot. The first DUTY step shrinks to 0.2 to 0.5%, because B's ramp at code 0 now starts on the
switch turn-on, but every step stays positive.

Drawn slice too slow for the swing case (open)
----------------------------------------------

On the schematic the slice cuts its input off about 150 ps after CLKE rises, and DELAY 4 kept the
swing case of resolve right at every corner. On the extracted core the adjuster's edge comes 0.20
to 0.25 ns later, and the drawn slice's integrating and latch nodes carry 7 to 9 fF of wiring
against the 1 to 2 fF estimates, so it settles in 0.91 ns at ss_cold instead of 0.38 ns and takes
its decision later. Three DELAY codes were tried at ss_cold on the extracted core:

1. DELAY 4, edge 1.22 ns after CLK falls: 0 of 12 swing decisions right.
2. DELAY 3, edge 1.10 ns: 0 of 12.
3. DELAY 2, edge 0.99 ns: 0 of 12. Only DELAY 1 (0.88 ns) gave 12 of 12, but it would put the
   edge near 0.6 ns at ff_hot, while the stage-2 outputs there settle only after about 1 ns.

DELAY 4 is kept, because the ramp, whose swing after the hold comes through the real front end,
holds its codes with it. The swing case needs a slice whose integrating nodes are drawn with
less wiring, or a larger first-stage tail, and stays pending.

The slice was then resized (latch pair 4/0.5 um in standard Vt, holders 6 um, tails 2 and 1 um) and
redrawn with less wiring on its fast nodes:

======  ====================  ===================
Net     previous drawing, fF  present drawing, fF
======  ====================  ===================
FN, FP  7.41, 7.52            5.40, 5.62
LP, LN  8.70, 8.66            7.19, 7.08
S1      10.34                 5.72
S2      2.50                  2.77
CLKB    7.95                  5.08
CLKE    5.80                  3.41
======  ====================  ===================

With the new sizes the schematic settles in 0.73 ns at ss_cold and keeps the swing case (12 of
12). The extracted core settles in 1.03 ns there with 0 of 12 (12 of 12 at tt), and its edge
comes 1.18 ns after CLK falls against 0.96 ns on the schematic. Mixed decks at ss_cold, outside
signoff, show that each part alone loses the swing case. The schematic slice on the extracted
adjuster got 0 of 12, and so did the extracted slice on the schematic adjuster (settle 1.02 ns).
In the latter, taking the wiring off CLKB and CLKE gave 12 of 12 (settle 0.95 ns), while taking it
off CLKB alone gave 2 of 12, off S1 alone 0, and off FN and FP alone changed nothing. Taking it off
LP and LN brought settling from 1.06 to 0.86 ns on the first redraw, with the swing case still lost.
The drawn slice's 1 um clock nmos pulls CLKB down about 70 ps later than on the schematic, CLKE's
own wiring on 15 slices delays the edge by 26 ps, and the F nodes have only just started to rise
when the swing arrives, about 280 ps after CLKE rises. The swing case needs an earlier edge from
the adjuster and a faster CLKB (a wider clock inverter is a netlist change), and stays pending.

Both were then tried together on the extracted resolve deck at ss_cold, run by hand with ngspice
outside signoff, the clock inverter's NMOS widened from 1 to 3 um in the extracted slice netlist:

1. Clock NMOS 3 um, DELAY 4 (edge 1.20 ns after CLK falls): 0 of 12, settle 0.99 ns.
2. Clock NMOS 3 um, DELAY 3 (edge 1.09 ns): 0 of 12, settle 0.99 ns.
3. DELAY 3 alone (edge 1.08 ns): 0 of 12, settle 1.03 ns.

Even 170 ps between the edge and the swing is not enough for the drawn slice at ss_cold, because
its F nodes rise slowly on the 2 um first tail, which the offset needs (see the next note). The
row stays pending at ss_cold with DELAY 4, which the ramp holds at every corner.

Mismatch samples lost to the slice's own offset
-----------------------------------------------

After the slice became a double-tail comparator, every mismatch sample of the thresholds bench at
tt and 1.62 V stopped at threshold 1, whose clocked staircase (12.5 mV either side of the DC
threshold) never saw the slice change its decision. This was first taken for a layout effect,
because the samples were run on the extracted slices, but a two-sample run on the schematic slices
failed the same way. The 30 passing samples in the notes came from the earlier single-latch slice.

Sixteen mismatch instances of the slice alone, driven through 2.5 kOhm at 0.4 V common mode by a
slow ramp, gave an offset of 141 mV sigma at the slice's own input, drawn or not. Shifting one gate
at a time by 5 mV in the nominal slice showed where it came from. The threshold moved 33 mV for the
lvt latch pair (1/0.15) and 10.5 mV for the holders, so the integrating stage gave a gain below 1
at the moment of decision. The strong latch tail started regenerating while FN and FP had barely
moved, and the small lvt latch devices match poorly.

The latch pair is now standard-Vt nfet_01v8 at 4/0.5, the holders 6 um, the latch tail 1 um and the
first tail 2 um, which lowers the pair's overdrive and lets the holders hand the F difference to
the latch before the tail takes over. The same sixteen instances now give 7.3 mV sigma. A 5 mV shift on
one latch device moves the threshold 6 mV, and on one holder 2 mV. Two tries on the way did not work. A latch tail
switched by FN and FP in place of CLKE inverted the decision, and a latch pair at 8/0.25 gave no
single clean threshold in most instances. The slice now resolves in 0.73 ns at ss_cold on the
schematic (resolve bench), against 0.38 ns before, and the swing case still holds there.
A four-sample thresholds run on the schematic at tt and 1.62 V passed every sample, with the
slices adding 1.3 to 2.7 mV rms at the input.


Code-0 duty at slow, 85 C and 1.62 V
------------------------------------

The crossings run on the resized slice (commit 4d43fe0, doc/crossings.rst) gave a code-0 duty of
52.17% against 52% at slow, 85 C and 1.62 V with the passives high, while the corners gave 49.9
to 50.6%. Its DUTY steps were uneven: code 0 to 1 moved 0.16% and the later steps 1.2 to 1.9%.
The first step was 0.16 to 0.35% at every corner and crossing at 1.62 V, 0.52% at tt and 1.4 to
2.0% at 1.98 V. Chain A falls with twice its
rising current but also carries the fixed unit, so its fall came late enough to set part of the
CLKE falling edge at the lowest codes. Chain A now falls on 60 starving units (3 mA) in place of
40. On the extracted adjuster (duty bench, run outside CI) that crossing gives a code-0 duty of
51.71% and a code-1 duty of 52.06%, 0.46% and 0.27% lower than before, while codes 2 to 7 moved
by 0.11% or less. The first step is 0.35% there, so B's fall still runs soft at code 0. The
code-0 duty is 50.16% and 50.14% at tt and ss_cold, where the first step grew from 0.52 to 0.90%
and from 0.21 to 0.45%. The drawn adjuster grows from 15384 to 16327
um2 with the longer starving rows.

The same duty runs showed that DUTY 4 (56.83% at tt), not DUTY 3 (54.85%), is the code nearest
56%, and it already was in the CI run on a347b98 (56.70% against 54.74%): bench/codes.sp still
named DUTY 3 from the first cut, where DUTY 3 gave 55.2%. The working code is now DUTY 4.

Code-0 duty with CLKE's wire load
---------------------------------

The duty deck loaded CLKE with the 15 slices alone and left out the 40 fF wire estimate that
jarf_core puts on it, and so did resolve and th. With the wire, the extracted adjuster gave a
code-0 duty of 52.22% at slow, 1.62 V and 85 C with the passives high, and 51.90% and 51.63% at
typical and fast at the same supply and temperature, while the corners gave 49.9 to 50.5% and the
duty rows were judged only there. All three decks now carry the wire, and the own row
``duty_lowest_low_supply_hot`` in signoff/core.toml holds the code-0 duty at 1.62 V and 85 C at
every process corner.

At code 0 chain B falls together with chain A, since B has no unit on it. BN then rose 50 ps
before AN at slow, 1.62 V, 85 C, because AN's 3 um restoring inverter drives the 14 um pull-up
of CLKE: AN stood at 0.38 V when BN crossed half the supply, and CLKE's fall waited on the
NAND's lower device, whose gate is AN. So code 0 fell with chain A, through two plain gates, and
that wait grows at low supply and high temperature. It also explains the small first DUTY step
(0.34% there, 0.9% at tt), since code 1 still waited on AN in part.

Three attempts, each on the redrawn and extracted adjuster with the duty deck at the three
corners and at 1.62 V and 85 C (``signoff sim``, outside CI):

- NAND pull-down at 8 um a device, with chain B's fixed unit put back so that both chains carry
  one. The code-0 duty was 50.86 to 50.95% at 1.62 V and 85 C, but B's unit moved every code up,
  and DUTY 3 became the code nearest 56% at tt (56.13% against 58.15% for DUTY 4). Left out.
- NAND pull-down at 8 um a device alone (commit aaaf2ca). The code-0 duty was 50.19 to 50.34% at
  1.62 V and 85 C, but the faster fall shortened every code, and the working code's evaluation
  phase at slow, 1.62 V, 85 C fell from 1.445 to 1.405 ns. The lock-sweep slices of resolve and th
  at that crossing, which put their second latch on its rail 25 ps before CLKE fell, then came
  18 ps late on every positive decision, so neither bench found a lock time there. Left out.
- AN's restoring inverter at 6 um and 2.5 um in place of 3 um and 2 um, with the NAND as it was,
  kept. AN now rises before BN at code 0, so CLKE falls with chain B at every code. The ratio of
  the two devices keeps A's rise caught where it was, and the evaluation edge moves 0 to 8 ps.
  The code-0 duty is 50.09, 50.07 and 50.15% at 1.62 V and 85 C (tt, ss and ff process), and
  49.09, 48.32 and 49.24% at tt, ss_cold and ff_hot. The first DUTY step is 1.41 to 1.84%, and
  codes 2 to 7 are 0.02 to 0.42% lower than before, mostly from the later edge. DUTY 4 gives
  56.92% at tt and DUTY 3 54.93%, and the working code's evaluation phase at slow, 1.62 V, 85 C is
  1.442 ns. Against the same decks with
  the 3 um inverter, th's ``eval_margin_ns`` moved from -0.172, -0.360 and -0.240 ns to -0.178,
  -0.360 and -0.241 ns at tt, ss_cold and ff_hot, and resolve's ``lock_margin_ns`` at ss_cold from
  -0.311 to -0.312 ns.

Nominal DNL at fast, 1.98 V and 85 C with the passives high (open)
-------------------------------------------------------------------

At fast, 1.98 V and 85 C with the passives high, the nominal DNL is 0.150 LSB against 0.1 LSB,
because the end thresholds sit outward (-360.5 and +362.3 mV, about 57 mV from their neighbours
against 50.5 mV in the middle). The spacing between the first two thresholds follows the
passives at every crossing: 57.0 and 53.1 mV with them high, 48.7, 51.1 and 47.5 mV with them low
(crossings runs on commits 4d43fe0 and e82ba2e, whose front ends are the same and give the same
thresholds). The end dummies scale their input by a ratio of like
resistors, so the ratio itself tracks, and the pull of the dummies must then change with the
stage-1 gain, which rises with the load resistors. This is read from the crossings' printed
figures; no deck has been run to confirm it, and the front end has not been changed for it,
because every change there would void the 300-sample linearity run. It is listed in
signoff/pending.

Model codes differ from the transistors' near thresholds (open)
----------------------------------------------------------------

The first agreement run at tt gave 15 of the 64 codes different from the whole circuit's, every
one by a single code, while the two SNDRs were 0.2 dB apart. Two causes were in the sampling
instant. The model's CLK fell at the bench source's crossing, 15 ps ahead of the CLK pin, which
the source impedance and the pin's load delay, and the transistor codes fitted best to an ideal
quantiser 150 ps after the pin's fall, where the model's fitted 125 ps. The model bench now
places CLK at the source crossing plus the pin lag that the oxide deck measures
(``clk_lag_ps``), and the agreement bench drives the model with the whole circuit's own CLK falls
and the sampling instant fitted to its own hold nodes (145 ps at tt, against 144 ps from the
oxide deck). That left 10 codes different.

The rest is in the preamps. We ran the model's stage equations in Python on the whole circuit's
hold-node waveform and set them beside its stage-2 outputs. The model's stage 2 leaves the rail
as soon as the hold starts and closes on its final value along the tail of two cascaded poles
(168 and 263 ps, the small-signal -3 dB points), while the transistors' stage 2 stays near its
rail about 0.2 ns longer and then crosses nearly twice as fast. For a held input 5 mV below
threshold 2, the transistors read +4 mV at the evaluation edge and -34 mV 0.16 ns later, the
stage equations +57 and +18 mV, so the slice's integration over its lock time decides the other
way. Every differing code is a held input within 8 mV of a threshold. On the same record, run
outside CI, a stage-1 time constant from the phase at low frequency (148 ps) with the stage-2
time constant of an AC run with the slices powered (246 ps) gave 7 different codes, and so did a
stage-2 limit of 0.4 V, about the swing that the th deck sees. Neither was taken, because no
block deck measures those figures as it stands. The thresholds deck's AC run has the slices'
supply at 0 V, as its DC sweep needs. The stage-2 model needs the large-signal
recovery of the real stage, whose discharging side is pulled down by its bleed as well as its load
resistor, before it can follow the transistors code by code. At ss_cold (``make model-records``
on commit 6175b6e) 14 of 64 codes differ and the two SNDRs are 0.49 dB apart. The own row
``agreement_codes`` stays in signoff/pending with 10 of 64 at tt (CI on commit 509d267).

Receiver setup missed with DCLK inverted
----------------------------------------

DCLK was CLKD inverted by one inverter, so it rose 1.379 to 1.756 ns after CLKD (tt at DUTY 7,
and ss_cold at DUTY 0), and the receiver had to take D within that time of the CLKD edge that
launched it. On the routed encoder at ss_n40C_1v60 with the 5% derate, D took 1.81 ns to reach
the pin (clock tree 0.55 ns, dfrtp clock-to-output 0.94 ns, port buffer 0.31 ns), and the
receiver's dfxtp_1 needs 0.429 ns of setup, so ``encoder_flow`` gave -0.855 ns of setup slack.
The fastest reset flip-flop alone needs about 1.05 ns into 31.5 fF at that corner, so no flow
setting could close it.

DCLK is now CLKD buffered by two inverters (XDCK1 and XDCK2 in the adjuster), as the port table
has it. It rises 0.126, 0.165 and 0.248 ns after CLKD at ff_hot, tt and ss_cold, and the
receiver takes D on the DCLK edge one period after the one that follows its launching CLKD edge.
D must not change before DCLK rises, so hold at the receiver now rests on the encoder's clock
tree and clock-to-output being longer than the two inverters. The flow checks it with the
constraint's multicycle path. The D ports now meet setup with about 0.1 ns to spare at the slow
corner.

One edge more of latency follows. The previous conversion's CLKD edge now comes 0.05 ns before
to 0.28 ns after the next CLK fall at ff_hot, so the receiver's edge is counted from the CLK rise
that ends the hold: the third DCLK rising edge after it. On the whole circuit at tt the ramp
gives all 16 codes with no reversal and the sine 25.36 dB, the same as before.

The vote-to-Gray register path still missed at the slow corner, by 0.205 ns once the XOR gates
and the cells with three or more devices in series were kept out of synthesis (0.393 ns with
them). ABC maps on the typical Liberty, where or4_1 and maj3_1 look cheap, but at ss_n40C_1v60
one or4_1 took 1.4 ns. The encoder now takes each Gray bit as an OR of windows of the corrected
thermometer instead of a one-hot top (at most four windows for bit 0, against eight one-hot
terms), and or3, or4, and4, nand4, maj3 and the a311 and o311 cells are left out as well. The path
then misses by 0.032 ns (sampled register 0.84 ns, four gates 1.46 ns, setup 0.36 ns, 0.05 ns of
clock pessimism removed), and the fast corner meets setup with 0.32 ns. Each further exclusion
tried moved ABC to another slow cell: the nor4b cells gave -0.109 ns, nand3 as well -0.156 ns, the
a221 cells -1.04 ns, the a31, o31, a32 and o32 cells -0.96 ns, and no dfrtp_1 -0.093 ns. A
synthesis clock of 1.1 ns and a footprint-free repair changed nothing, and the slow Liberty could
not be given to synthesis from the design's configuration, because the platform sets LIB_FILES
after it. The ``encoder_setup`` row stays pending with -0.032 ns.

Implant short of the adjuster's p diffusion
-------------------------------------------

The kit's rule psd.5a wants psdm 0.125 um past every p diffusion and tap. In the adjuster each MIM
unit's p-tap strip had psdm only along its length, so the strip ends at the array's top and bottom
rows and at the clock delay's unit were flush with it (14 places), and the logic block's psdm
ended 0.10 um past BN's restoring pmos. Neither DRC deck that signoff runs has the rule, so both
cells passed. The unit's psdm now runs 0.125 um past the strip's ends, and the logic block's
0.15 um past the pmos; the extracted netlists are unchanged. ``layout/implants.py`` checks the rule
and ``make test`` runs it.
