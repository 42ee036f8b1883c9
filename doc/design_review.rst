Design review
=============

The plan was read by reviewers who had no part in it, and each finding below comes with the
case that failed, what we changed and the run that now covers it. DR1 to DR9 come from the first
review, and DR13 from the review of the plan's changes after the first cut. SR1 to SR3 come from a
second reading of the plan and the specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocks a row
     - A CLK-to-CLKE path of plain gates slows by 1.6 to 2.2 times from tt to ss_cold, so the
       evaluation edge lands after the hold ends there and before the preamps settle at ff_hot.
     - Every edge-placing delay is a starved inverter biased from IBIAS charging MIM units.
       On the evaluation edge only A's restoring inverter and the NAND that drives CLKE are plain
       gates (129 to 141 ps at tt, 183 to 198 ps at ss_cold).
     - ``duty`` and ``resolve`` print ``eval_delay_ns`` and ``eval_margin_ns`` at every corner,
       and the own row ``eval_margin`` holds the margin at or above 0 at every corner.
   * - DR2
     - blocks a row
     - A DUTY stretch made of gate delays moves 3.2 to 3.9 times from ff_hot to ss_cold, so one of
       ``duty_highest`` and ``duty_step`` fails.
     - Chain B's DUTY units load a starved inverter, and each unit is a 5 um MIM cell with its own
       switch. Both chains are restored by low-threshold inverters that switch at about 42% of VDD,
       and every starved stage has a low-threshold PMOS switch, so the unit no longer depends on
       how far B must fall before a gate sees it (doc/failures.rst).
     - ``duty`` on the extracted adjuster at tt, ss_cold and ff_hot (``signoff sim`` on c8dd122):
       code 7 at 62.5% or more, steps of 2.45% or less. At the five crossings (``make crossings``
       on c8dd122): code 0 at 50.15% or less, code 7 at 60.6% or more, steps of 2.75% or less.
   * - DR3
     - blocks a row
     - A DELAY load on one node of the shared stage moves one CLKE edge more than the other, so the
       code-0 duty drifts with the delay code.
     - The two DELAY stages carry equal units and move in opposite directions, and both have the
       same low-threshold PMOS switch as chains A and B, so a rising node waits on its input no
       longer than a falling one.
     - ``duty`` prints ``code0_delay0_pct``, ``code0_working_pct`` and ``code0_delay7_pct`` at
       every corner. On the extracted core (``signoff sim`` and ``make crossings`` on c8dd122) they
       lie between 46.4% and 50.1% at the three corners and between 47.3% and 50.8% at the five
       crossings (doc/failures.rst, "Code-0 duty with CLKE's wire load").
   * - DR4
     - cuts margin to zero
     - Sampling the thermometer on CLKE rising races the next decision.
     - CLKD is CLKE inverted and delayed, so the encoder samples in the middle of the reset phase.
     - ``duty`` prints ``clkd_delay_ns`` and the room on both sides of CLKD (DR13). The ``ramp``
       and ``sine`` benches read codes with one fixed latency at every corner. The encoder's hold
       row waits for the flow (pending).
   * - DR5
     - hides faults
     - A slow ramp hides a decision taken in the next track.
     - The ramp interleaves a rising and a falling ramp in 20 mV steps, so every conversion
       follows a jump of up to 16 LSB, and the worse half is printed.
     - ``ramp`` at every corner. The planted fault that moves the evaluation edge past the hold
       is not written yet (pending).
   * - DR6
     - blocks a row
     - The offset budget left out the stage-1 loads, stage 2, the ladder and the slice.
     - A budget for every contributor, and a clocked search in the thresholds bench so the
       slice's own mismatch draw counts. The averaging network ends on one dummy at each end,
       which sees the input scaled by 13/19 and so stands in for the rest of the array. With two
       dummies on the end taps the end thresholds sat 18.5 mV inside their places.
     - ``thresholds`` prints each block's share of the offset in every sample. ``nominal`` (the
       same deck without mismatch) prints the 15 clocked thresholds at every corner, and the own
       row ``nominal_dnl`` holds their worst DNL at or below 0.1 LSB: 0.028, 0.042 and 0.082 LSB
       at tt, ss_cold and ff_hot.
   * - DR7
     - reliability
     - At 1.98 V the boosted gate of the sampling switch can put 2.18 V across its channel at
       the start of track.
     - The switch's p-well follows the input, and the boost capacitor is charged against a
       bottom plate held at ground until the gate has risen. Clock edges still carry nodes past
       the rails by up to 0.3 V, so every helper that sees such a node is thick-oxide. Only the
       switch, the boost input device and the dummy are thin.
     - ``oxide`` (``bench/front.sp``, both track-and-hold sides with the ladder and the preamp
       array as their load) prints ``oxide_peak_v``, the largest voltage across the gate oxide of
       any thin-oxide device that ``netlist/th.sp`` holds, at 1.98 V with the full-scale record
       and 32 samples at 20% overrange, under the own row ``oxide_peak`` (at most 1.98 V): 1.743,
       1.783 and 1.695 V at tt, ss_cold and ff_hot. The th deck at 1.98 V read 1.712, 1.778 and
       1.674 V on the same netlist. The planted fault ``thin_recharge_device`` draws XMT as a thin
       device and must fail the row (2.137 to 2.160 V).
   * - DR8
     - cuts CI margin
     - The CPU tally left out the core and the planted faults.
     - The whole-circuit decks run with KLU. The encoder stays on transistors in every deck for
       now, though the ramp is over the 10 minutes at which it may move to ``d_cosim``.
     - One thread at tt: ``sine`` (176 ns) 10.0 CPU minutes, ``ramp`` (217.5 ns) 12.9,
       ``power`` (47.5 ns) 5.2 before KLU, ``thresholds`` about 3 a sample. The whole
       ``signoff run signoff/jarf.toml`` took 175 CPU minutes and 24 minutes on 8 cores.
   * - DR9
     - cosmetic
     - 56% of 2.5 ns is 150 ps beyond half a period, not 140 ps.
     - Corrected in the plan.
     - none needed
   * - DR13
     - cuts margin to zero
     - At ss_cold CLKD rose 0.906 ns after CLKE fell, 145 ps before the next evaluation at the
       working code and 30 ps after it at DUTY 7, whose reset phase is 0.88 ns.
     - CLKD's starved stage charges its unit at 350 uA into a low-threshold restoring inverter,
       so CLKD rises 0.32, 0.39 and 0.51 ns after CLKE falls at ff_hot, tt and ss_cold.
     - ``duty`` prints ``clkd_after_fall_codeN_ns`` and ``clkd_before_rise_codeN_ns`` for every
       DUTY code and the smallest of them as ``clkd_room_ns``, under the own row ``clkd_room``
       (at least 0.2 ns at every corner): 0.32, 0.39 and 0.37 ns at ff_hot, tt and ss_cold, and
       0.31 to 0.43 ns at the crossings.
   * - SR1
     - blocks a row
     - Stage 1 at 300 uA with 2.7 kOhm loads has a gain near 1.6, not 4, so the slice and
       stage-2 offsets are divided by less and the yield row is at risk.
     - The case held. Simulated gm/ID of the 20/0.35 um input device falls from 11.5 /V at
       32 uA to 7.8 /V at 100 uA, so gain 4 at 100 ps would need about 2 mA a preamp. Stage 1 now
       runs 400 uA in two tails with NMOS bleeds under 3.65 kOhm loads (gain 1.6, time constant
       250 ps), and stage 2 300 uA (gain 3.6). Stage 2's input is neutralized and the stage-1
       poly is 1.41 um wide, which brings the time constant to 167 ps (mean of 30 samples at
       tt and 1.62 V). The DC threshold sigma is 4.2 mV rms over the 15 thresholds (2.9 to
       5.6 mV each) against 5 mV, 5.2 mV with the slices' own offset (2.5 mV rms, twice the
       budget's 1.2 mV), and 30 of 30 samples pass. 100 ps would need at least 1.6 times the
       stage-1 current, so the row stays open with three recorded attempts.
     - ``thresholds`` prints ``stage1_gain``, ``stage2_gain``, ``stage1_tau_ps`` and each
       block's offset share in every sample.
   * - SR2
     - blocks a row
     - With DCLK in phase with CLKD, D changes one clock-to-output delay after DCLK rises, so a
       receiver that captures on DCLK races the data.
     - DCLK is CLKD buffered by two inverters, and the receiver takes D one period after the
       CLKD edge that launched it. Inverting CLKD instead left D 1.38 ns, which missed setup by
       0.855 ns at the slow corner (doc/failures.rst).
     - The whole-circuit benches capture D in four sky130_fd_sc_hd__dfxtp_1 flip-flops clocked
       by DCLK and read the codes from them. ``encoder_flow`` times D against DCLK's earliest and
       latest rise from ``resolve``: setup at the D ports +0.09 ns at ss_n40C_1v60, hold +0.39 ns
       at ff_100C_1v95. The row stays pending on the vote-to-Gray register path (-0.205 ns).
   * - SR3
     - blocks a row
     - A model with ideal thresholds can pass its worst-corner SNDR row while bowed thresholds
       cost the converter 4.7 dB.
     - The model must take the 15 nominal clocked thresholds of each corner from the
       thresholds bench.
     - ``model`` at every corner runs the ``nominal`` thresholds deck at that corner and prints
       each of the 15 clocked thresholds it hands the model (RV11). The planted fault
       ``ladder_segment_long`` moves them and fails ``model_sndr``.

Review of the first cut
-----------------------

The first cut's measured figures were read against the plan once more. DR10 to DR14 are the
faults found there, DR15 one that the mismatch runs found later, and RV1 to RV9 the repairs that
followed, each with the run that covers it.
Figures are from ``signoff sim`` runs on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - blocks a row
     - At ss_cold CLKE rose 1.221 ns after CLK fell, 29 ps before the hold ended, and the slice's
       input pair stayed on its latch, so an input swinging to the opposite full scale as the
       hold ended won 0 of 12 decisions.
     - The slice is a double-tail comparator (RV1). DELAY 4 puts the edge 0.86, 1.06 and 0.78 ns
       after CLK falls at tt, ss_cold and ff_hot.
     - ``resolve`` at every corner, own row ``resolve_swing``.
   * - DR11
     - hides faults
     - The ramp's levels settle long before the hold, so a window measured there is wider than a
       193.75 MHz sine allows.
     - The window is measured in the th bench on the full-scale sine, with the adjuster and the
       slices in the run (RV1).
     - ``th`` prints ``front_error_lsb``, ``front_settle_ns`` and ``eval_margin_ns`` at every
       corner, own row ``eval_margin`` (pending).
   * - DR12
     - hides faults
     - A model whose comparator decides on the held value alone can pass at ss_cold while the
       transistors lose decisions to the next sample.
     - The model's comparator must integrate until a lock time taken from resolve's swing case.
     - ``model`` at every corner, whose comparator averages its input over the lock time that
       ``resolve`` prints at that corner (RV11). The model against a whole-circuit sine at
       ss_cold, code by code, is in doc/model_records.rst (``make model-records``).
   * - DR14
     - costs CI time
     - The core, resolve at every corner, the nominal thresholds and the faults add about 100
       CPU minutes to CI.
     - The ramp and sine run the synthesised encoder in Icarus through ``d_cosim`` (DR8's step),
       and power keeps it on transistors. The ramp at tt then took 7.5 minutes, where it took
       12.9 on transistors. ``.ci/run`` runs the configurations in turn, each on every core, as
       signoff's time-outs count wall-clock minutes. The duty deck runs on KLU, which printed the
       same figures at tt, ss_cold and ff_hot as Sparse and took 388 against 497 CPU seconds at
       tt (``signoff sim``, one run each, side by side). The model and agreement benches at tt
       share their three block runs, and the agreement bench shares the sine bench's run, which
       the same driver makes (``model/driver.py``, ``run_block``). The th deck stays on
       Sparse: on KLU, with Sparse for its noise analysis, it took 817 CPU seconds at tt against
       614 on Sparse (two runs at different times, so not a clean comparison), and its SNDR
       moved by 0.36 dB.
     - CI's own timing: ``.ci/run`` on a clean clone of 2649af8 with an empty HOME, on 8 cores
       with nothing else running, took 103.2 minutes and 741 CPU minutes (737 user, 3.5 system)
       and exited 0. core.toml, run first, ended SIGNOFF PASS (benches 466 s). jarf.toml's rows
       took 4985 s and its three planted faults 691 s; it ended SIGNOFF OPEN, with only the rows
       of ``signoff/pending`` missed and at their recorded figures (eval_margin -0.178 to -0.360
       ns, agreement_codes 9). The th bench took 1252, 1483 and 1239 s at tt, ss_cold and
       ff_hot, and the ramp 1575 to 1970 s, on a machine where th at tt alone took 614 s earlier
       the same day. CI is still over its 30-minute aim. Before that, ``.ci/run`` on a clean
       clone of 9195a00 with an empty HOME, on 8 cores
       with nothing else running, took 117.7 minutes and 829 CPU minutes (825 user, 3.6 system)
       and exited 1. core.toml's benches took 1663 s, jarf.toml's rows 6119 s and its three planted
       faults 891 s, about twice 4f2e91b's, on a machine where a lone core duty bench at tt (two
       runs) took 24 CPU minutes; ngspice ran past signoff's time-outs: th at every corner
       (30 minutes; th_sndr, decision_errors and eval_margin gave no value) and the agreement
       bench's sine (25 minutes; model_agreement and agreement_codes gave no value). Magic's
       extraction of both cells is the same as on 4f2e91b, and every other row gave the same
       verdict; core.toml ended SIGNOFF PASS. CI on 9195a00 is therefore not green on this
       machine. Before that, ``.ci/run`` on a clean clone of 4f2e91b with an empty HOME, on 8 cores
       with nothing else running, took 62.3 minutes and 418 CPU minutes (416 user, 2.3 system).
       core.toml's benches took 776 s, jarf.toml's rows 3281 s and its three planted faults 423 s.
       The row ``duty_lowest_low_supply_hot`` adds three duty runs to core.toml, about 11 CPU
       minutes in ``signoff sim``. Before that, ``.ci/run`` on a clean clone of d6ef0d6 with an
       empty HOME, on 8 cores with nothing else running but a one-core ``make integration`` in its
       last 5 minutes, took
       59.6 minutes and 400 CPU minutes (397 user, 1.9 system). core.toml's benches took 743 s,
       jarf.toml's rows 3171 s and its three planted faults 368 s. The encoder's bench, reset test
       and flow add about 2 CPU minutes, so most of the rise from 509d267 is not theirs; the
       whole-circuit sine runs 2.5 ns longer, and the agreement bench's sine was again the last
       job of the rows. CI's 30-minute aim is the subject of DR20. Before that, ``.ci/run`` on a
       clean clone of 509d267 with an empty HOME, on 8 cores
       with nothing else running, took 49.2 minutes and 340 CPU minutes (338 user, 1.8 system),
       against 71 minutes and 412 CPU minutes on 1258223, though the model and agreement benches
       and the model fault are new (RV10, RV11). The two configurations ran side by side:
       core.toml's benches took 625 s, jarf.toml's rows 2643 s and its two planted faults 289 s.
       The 30 linearity samples on the extracted slices are still the largest share, and the
       agreement bench, started late, was the last job of the rows. Before that, ``.ci/run`` on
       a clean clone of e82ba2e on 8 cores took 102.5 minutes
       and 512 CPU minutes (user time), while a niced crossings run and a niced 300-sample
       thresholds run shared the cores for all of it. core.toml's benches took 8.9 minutes,
       jarf.toml's rows 75.5 and its planted th fault 17.8. The 30 linearity samples on the
       extracted slices are the largest share. Earlier runs took 95 minutes and 442 CPU minutes
       (a347b98, with the same two runs sharing) and 66 minutes and 389 CPU minutes (f5d15a8).
       CI is still over its 30-minute aim.
   * - DR15
     - blocks a row
     - The double-tail slice had an offset of 141 mV sigma at its own input (sixteen mismatch
       instances), because its small lvt latch pair regenerated before the integrating nodes had
       moved. Every mismatch sample of the thresholds bench failed, on the schematic and on the
       extracted slice alike.
     - The latch pair is standard-Vt 4/0.5, the holders 6 um and both tails smaller, which brings
       it to 7.3 mV sigma at the slice input (doc/failures.rst, "Mismatch samples lost to the
       slice's own offset").
     - ``thresholds`` with 30 samples in CI on the extracted slices (row ``linearity_yield``, 30
       of 30 on a347b98, worst DNL 0.389 LSB, worst INL 0.405 LSB), ``make yield300`` on c6fbc57
       (298 of 300 samples printed figures, all within the limits; one run stopped on
       "timestep too small" and one timed out, so the row is not measured; README and
       signoff/pending).
   * - RV1
     - blocks a row
     - Covers DR10 and DR11. The evaluation margin came from a table of planned settling times.
     - ``measure/window.py`` finds, for each held sample and each preamp within 1 LSB of it, the
       input-referred error of the stage-2 output at the edge and the time it last strays more
       than 0.1 LSB from its value at the end of the hold. The planned table is gone. The slice
       is a double-tail comparator whose integrating nodes cut the input pair off about 150 ps
       after CLKE rises. The window turned out empty: the stage-2 outputs settle 1.1 to 1.2 ns
       after CLK falls, so the DELAY code is the latest one that keeps the swing case right at
       ss_cold, not the centre of the window at tt (doc/failures.rst, "Evaluation window empty").
     - ``th`` and ``resolve`` at every corner.
   * - RV2
     - reliability
     - ``oxide_peak`` read 2.08 to 2.21 V at 1.98 V.
     - The bootstrap's helpers are thick-oxide g5v0d10v5 devices, and only the switch, the boost
       input device and the dummy stay thin (DR7 and doc/failures.rst, "Bottom plate pulled
       below ground").
     - ``oxide`` at 1.98 V at every corner, own row ``oxide_peak``, and the planted fault
       ``thin_recharge_device``.
   * - RV3
     - blocks a row
     - ``duty_highest`` was 57.56% at ff_hot, with a DUTY unit of 26, 46 and 62 ps at ff_hot, tt
       and ss_cold.
     - Chains A and B are restored by low-threshold inverters near VDD/2 ahead of a NAND that
       drives CLKE, and the starved stages switch through low-threshold PMOS devices. The unit is
       now 48 to 52 ps at every corner.
     - ``duty`` at every corner and at the crossings (doc/crossings.rst, commit e82ba2e): on the
       extracted adjuster code 0 at 51.71% or less, code 7 at 60.57% or more, steps of 2.71% or
       less and never below 0.30%.
   * - RV4
     - cuts margin to zero
     - Covers DR13, above.
     - See DR13.
     - Own row ``clkd_room``.
   * - RV5
     - blocks a row
     - Thresholds 1 and 15 sat 18.5 and 18.8 mV inside their places, because the averaging
       network ended on dummies.
     - The averaging termination of Scholtens and Vertregt made it worse here (26 mV). A single
       outer dummy at each end now sees the input through a divider of like resistors that
       scales it by 13/19, so it stands in for the missing rest of the array (doc/failures.rst,
       "End thresholds pulled inwards").
     - ``nominal`` (the thresholds deck with no mismatch) at every corner, own row
       ``nominal_dnl``.
   * - RV6
     - blocks a row
     - Stage 1's time constant is about 250 ps against the 100 ps that the plan assumed.
     - Three attempts are recorded in doc/failures.rst.
     - ``thresholds``, own row ``stage1_tau`` (pending).
   * - RV7
     - cuts margin to zero
     - Power was 39.83 mW against 40 at tt, and the repairs cost current.
     - The power bench meters every block on its own supply pin of ``jarf_core``. It read the
       supply during the bias rails' start-up, so the rails are now driven by five-unit diodes
       and the bench averages after 40 ns.
     - ``power`` at tt prints each block's share.
   * - RV8
     - maintenance
     - preamp_array.sp held 486 lines of repeated devices.
     - One stage-1 and one stage-2 subcircuit, each preamp its own instance.
     - ``nominal`` at tt before and after.
   * - RV9
     - documentation
     - The specification asks for each feedback amplifier's stability and each self-biased
       block's start-up.
     - JARF has neither: its followers and preamps are open loop and its bias is mirrored from
       the IBIAS pin. The README says so.
     - none needed

Review of the drawn core
------------------------

The drawn core's figures were read against the plan once more, and DR16 to DR20 are the faults
found there. RV10 to RV14 are the repairs that followed, each with the run that covers it.
Figures are from ``signoff sim`` runs unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR16
     - blocks a row
     - ``eval_margin`` and the swing case at ss_cold need the stage-2 settling (1.182 ns after
       CLK falls), the slice's lock time and half a DELAY step inside the 1.25 ns hold. The lock
       time is now measured: 0.243, 0.336 and 0.197 ns at tt, ss_cold and ff_hot (``resolve``),
       so the budget at ss_cold is 1.182 + 0.336 + 0.06 = 1.58 ns.
     - Open (RV13). The budget, each option's cost and the attempts at a longer hold are below,
       under "The evaluation window as one budget".
     - ``th`` and ``resolve`` at every corner; ``eval_margin`` and ``resolve_swing_slow`` in
       signoff/pending.
   * - DR17
     - hides faults
     - A pending row covers all its corners. ``eval_margin`` is met at ss_cold (+0.017 ns) and
       ``resolve_swing`` at tt and ff_hot, but a change that broke them there would not fail CI.
       The window also closes at the hold end, not at the hold end less the lock time.
     - Each row is split by corner into a row at the corners where it is met, which gates, and a
       row at the others, which stays in ``signoff/pending``: ``resolve_swing_typical_fast`` and
       ``resolve_swing_slow`` (pending). The window now closes at the hold end less the lock
       time that ``th`` measures in its own run (RV14), and ``resolve`` prints
       ``lock_margin_ns``, the time from edge plus lock to the hold end. With that close,
       ``eval_margin`` is missed at ss_cold as well (-0.324 ns against +0.017 ns before), so its two
       split rows are one row again, pending at every corner.
     - ``th`` and ``resolve`` at every corner, under the rows ``eval_margin``,
       ``resolve_swing_typical_fast`` and ``resolve_swing_slow``.
   * - DR18
     - misleads the model
     - Preamp stages with a gain and a time constant alone cannot slew, the lock time was only
       bounded, and an SNDR comparison cannot see dynamics at tt, where both sit near the ideal
       quantiser.
     - Each model stage has a gain, a time constant and a tanh limit. ``resolve`` prints the lock
       time and the regeneration time constant, ``th`` and the oxide deck the sampling instant.
       ``agreement`` prints the codes in which the model and the whole circuit differ and the
       stage-2 value of one named sample at the edge and the hold end from both.
     - ``agreement`` at tt: 0.62 dB apart, and 10 of 64 codes differ, so the own row
       ``agreement_codes`` is pending (doc/failures.rst, "Model codes differ from the
       transistors' near thresholds").
   * - DR19
     - hides faults
     - The ramp's levels settle before the hold, and the sine is counted at tt only, so no row
       sees a decision lost to an unsettled front end at ss_cold or ff_hot.
     - See RV14.
     - ``th`` and ``ramp`` at every corner, own rows ``decision_errors`` and ``code_errors``.
   * - DR20
     - costs CI time
     - CI took 71 minutes and 412 CPU minutes on 8 cores (commit 1258223). The oxide row alone
       reran the whole th deck at 1.98 V at every corner (about 39 job minutes), the planted th
       fault reran it three times more (about 27), and the two configurations ran one after the
       other.
     - See RV10. What is left is the 30 thresholds samples on the extracted slices, the ramp and
       the duty deck, which come with the CI work that follows.
     - CI's own timing, in DR14.
   * - RV10
     - costs CI time
     - Covers DR20.
     - The oxide row runs on the oxide deck (``bench/front.sp``, both track-and-hold sides with
       the ladder and the preamp array as their load), about one CPU minute a corner, and the th
       bench runs only at each corner's own supply. At 1.98 V the oxide deck reads 1.743, 1.783
       and 1.695 V at tt, ss_cold and ff_hot, and the th deck 1.712, 1.778 and 1.674 V on the
       same netlist, so the new figure is the higher one at every corner. The planted circuit
       fault ``thin_recharge_device`` aims at the oxide row, and ``.ci/run`` runs both
       configurations side by side, each in its own ``build/signoff/NAME``.
     - ``oxide`` at every corner at 1.98 V; CI's own timing in DR14.
   * - RV11
     - blocks a row
     - Covers SR3, DR12 and DR18: ``model_sndr``, ``model_agreement`` and ``duty_gain`` had no
       bench.
     - ``model/jarf.sv`` is a real-number model run in Icarus around ``rtl/encoder.sv``.
       ``model/driver.py`` runs the ``nominal`` thresholds, oxide and resolve decks at signoff's
       corner through its header and netlist (the extracted slice and adjuster), prints every
       parameter with the block figure it comes from, and runs the model at the working code and
       at DUTY 0. ``agreement`` runs the whole-circuit sine deck beside them and drives the
       model with the sine run's own CLK falls and sampling instant.
     - ``model`` at every corner (``model_sndr``, stretch row ``duty_gain``), ``agreement`` at tt
       (``model_agreement``, own row ``agreement_codes``), the planted fault
       ``ladder_segment_long``, and ``make model-records`` (doc/model_records.rst).
   * - RV12
     - blocks a row
     - The encoder rows (``encoder_bench``, ``encoder_reset``, ``encoder_setup``, ``encoder_hold``,
       ``encoder_routed``) had no bench, there was no datasheet, an integrator had no deck to run
       the IP outside the sign-off command, and ``make conversion`` stopped at ``import gdstk`` on
       a fresh machine.
     - ``encoder_bench`` drives ``rtl/encoder.sv`` with the model's codes at tt, every single
       bubble and every metastable bit, against a reference rule in ``measure/encoder.py``.
       ``encoder_reset`` counts unknown outputs under reset on the RTL and the mapped netlist.
       ``flow/encoder_flow.sh`` runs the stock OpenROAD flow at the slow and fast Liberty
       corners with a 5% derate, T's arrival from the duty bench and D against DCLK. DCLK became
       CLKD buffered (SR2), and the Gray bits became ORs of thermometer windows. The datasheet
       (doc/datasheet.rst) takes its tables and plots from a named CI run. ``bench/integration.sp``
       runs in plain ngspice with the PDK's library, and both README commands install
       ``requirements.txt`` through one stamp target.
     - ``encoder_bench``, ``encoder_reset`` and ``encoder_flow`` in CI, the planted fault
       ``vote_wrong_neighbour`` (477 failures), ``make integration`` (eight codes equal to their
       input levels at tt), and a fresh clone with an empty HOME. ``encoder_setup`` stays
       pending at -0.032 ns (doc/failures.rst).
   * - RV13
     - blocks a row
     - Covers DR16. The hold less the lock time less the stage-2 settling is negative at every
       corner (-0.144, -0.268 and -0.057 ns at tt, ss_cold and ff_hot), and one DELAY code must
       place the edge at all three.
     - The budget and each option's cost are below. The longer hold, the one option inside the
       power and offset budget, was tried twice and not kept (doc/failures.rst, "Evaluation window
       and a longer hold"), so the design keeps its 1.25 ns hold. The decisions themselves are
       right at every corner (RV14).
     - ``th`` and ``resolve`` at every corner; ``eval_margin`` and ``resolve_swing_slow`` stay
       pending with their figures.
   * - RV14
     - hides faults
     - Covers DR17 and DR19. No row counted the slices' decisions at ss_cold and ff_hot, where the
       front end is least settled at the edge, and ``eval_margin`` closed the window at the hold
       end, since the th deck had no lock time of its own.
     - The th deck saves every slice's Q and QB and reads each decision as CLKD starts to rise
       after the evaluation phase. ``decision_errors`` counts those that disagree with the input
       held at the hold end, for preamps whose threshold lies more than 0.25 LSB from it, and a
       latch off its rails counts as wrong. Three more slices on CLKE sweep the swing delay from 0
       to 0.707 ns in 7 ps steps over the record's 68 cycles, so th prints its own ``lock_ns``, and
       ``eval_margin_ns`` and ``window_ns`` close at the hold end less that lock time. The run ends
       at 173 ns, since the overrange segment left with the oxide row. The ramp prints
       ``code_errors`` against an ideal quantiser for its 34 levels clear of every threshold. Own
       rows ``decision_errors`` and ``code_errors``, at most 1 at every corner.
     - ``th`` at tt, ss_cold and ff_hot on commit 426461c: ``decision_errors`` 0, 0 and 0 (of 936,
       936 and 934), ``lock_ns`` 0.246, 0.362 and 0.198 ns, ``eval_margin_ns`` -0.177, -0.324 and
       -0.230 ns, ``window_ns`` -0.155, -0.292 and -0.066 ns. ``eval_margin_slow`` now misses at
       ss_cold, as DR16 predicts. The ramp waveforms of the last CI run give ``code_errors`` 0 at
       every corner. The three slices move the edge 8 to 14 ps later.

The evaluation window as one budget
-----------------------------------

The window must hold, at every corner, the stage-2 settling after CLK falls, the slice's lock time
and half a DELAY step, and the hold must still end before the slice's input swings to the next
sample. The table adds these up from the CI run on d6ef0d6 (extracted slice and adjuster, DELAY 4):
settling from ``th`` (``front_settle_ns``), lock from ``resolve`` (``lock_ns``), and the DELAY step
from ``duty`` as the mean step from DELAY 4 to 7 (``eval_delay7_ns`` less ``eval_delay_code0_ns``,
over three).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Lock (ns)
     - Half a DELAY step (ns)
     - Needed (ns)
     - Hold (ns)
     - Short by (ns)
   * - tt
     - 1.151
     - 0.243
     - 0.037
     - 1.431
     - 1.250
     - 0.181
   * - ss_cold
     - 1.182
     - 0.336
     - 0.049
     - 1.567
     - 1.250
     - 0.317
   * - ff_hot
     - 1.110
     - 0.197
     - 0.035
     - 1.342
     - 1.250
     - 0.092

Two things make it worse than the table shows. The settling at ss_cold is cut short by the hold
end itself: the stage-2 outputs are still moving there (0.07 LSB in the last 50 ps), and in short
th runs with a longer hold the same outputs settle 1.4 to 1.6 ns after CLK falls. And one DELAY
code must place the edge at every corner, while the edge moves 0.32 ns from ff_hot to ss_cold at
DELAY 4 (0.39 ns at DELAY 7) and the settling only 0.07 ns. DELAY 7, the latest code, puts the edge
1.085 ns after CLK falls at ff_hot, still before that corner's settling.

We costed each option against the 3.5 mW of power headroom at tt (36.47 mW against 40) and the
5 mV threshold sigma (4.2 mV DC, 5.2 mV with the slices' own offset, in the 30 CI samples).

Faster stages, paid for from stage 2
   The chain recovers from a saturated start with an effective time constant of 0.25 to 0.35 ns
   (stage 1 alone 171 ps at tt). Closing 0.32 ns at ss_cold needs it about 30% faster, which is
   stage 1 at about 1.6 times its current, some 7 mW. Stage 2 draws 8.1 mW, so paying from it
   halves its current. Its gain (3.7 at tt) then falls with its transconductance, or its loads grow
   to keep the gain and it gets slower, and the stage-2 pair's offset, divided by stage 1's gain of
   1.7, takes the threshold sigma past 5 mV. Not affordable.
A slice that locks sooner
   The lock time is several regeneration time constants (114 ps at ss_cold). Halving it needs
   about twice the slice current (2.5 to 5 mW) or smaller latch devices, and the slice's own
   offset is already twice its budget. It leaves the settling at tt and ff_hot as it is.
A hold longer than CLK's low half
   Each track-and-hold side gets a NAND of CLK and a copy of CLK whose rising edge a starved stage
   on VBN delays, so the hold starts with CLK's fall through one gate and ends a set time after
   CLK rises. It costs about 0.3 mW and no offset, but it takes the time from the track, and the
   bootstrapped switch conducts only 0.35 to 0.85 ns into the track (ff_hot to ss_cold), where
   the thick boost device runs on 1.62 V. Short runs of the th deck (12 samples on the extracted
   core, outside CI) with the hold stretched by 0.45 ns at ss_cold left the follower 8.1 LSB from
   its held value as CLK fell, against 3.0 LSB with the 1.25 ns hold, and the settling grew to
   1.58 ns. At tt the longer hold also exposed a 0.1 LSB shift of the stage-2 outputs after the
   edge, which the slices' kickback causes and the 1.25 ns hold had cut off.
A swing limit on stage 2
   A pair of diode-connected nfet_01v8 across each stage-2 output conducts only beyond about
   0.5 V differential, so the small-signal gain stays (5.18 against 5.13 in the same runs). In the
   short runs it brought the tt settling with the longer hold from 1.59 to 1.29 ns, but with the
   1.25 ns hold it moved ff_hot from 1.08 to 1.12 ns and left ss_cold where it was, because the
   slow part is stage 1's recovery and stage 2's own time constant, not the swing.

Only the longer hold buys time without power or offset, and only if the switch turns on sooner, so
it is the option taken. Its attempts are in doc/failures.rst ("Evaluation window and a longer
hold"). Neither was kept: once the hold outlasts the slices' kickback, the window measure sees the
stage-2 outputs settle 0.5 ns after the edge, and at ss_cold the shortened track no longer lets the
hold nodes follow the input.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV15
     - blocks a row
     - The duty deck lacked CLKE's 40 fF wire, hiding 52.22% code-0 duty at slow, 1.62 V, 85 C.
     - Wire in duty, resolve and th. Wider AN inverter, so CLKE falls with chain B (doc/failures.rst).
     - Row ``duty_lowest_low_supply_hot``.
   * - RV16
     - misleads
     - The README's 60 ns bias settling held only with supply and IBIAS already up, and the aperture
       delay read as from the input pins.
     - Both statements narrowed, the delay referred to the 50 Ohm source.
     - none needed
   * - RV17
     - breaks a kit rule
     - psd.5a in the adjuster, 15 places: psdm flush with the ends of the MIM units' tap strips, and
       0.10 um past BN's restoring pmos. Neither DRC deck that signoff runs has the rule.
     - psdm 0.125 um past each strip's ends and 0.15 um past the pmos; extraction unchanged.
     - ``layout/implants.py`` in ``make test`` (``tests/test_implants.py``).
