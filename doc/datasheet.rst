JARF datasheet
==============

JARF is a 4-bit flash ADC that converts at 400 MS/s in SKY130 at 1.8 V, for the receive path of a
short-reach optical link. A bootstrapped track-and-hold samples the differential input on the CLK
falling edge, low-threshold followers shift it to about 0.45 V, and fifteen two-stage preamps
compare it with a res_high_po ladder behind replica followers. Fifteen preamp-latch slices decide,
each followed by a second latch, and a bubble-voting encoder registers the Gray code on D[3:0].

What sets JARF apart is the clock of the slices. A duty/delay adjuster made of current-starved
stages and MIM units places the evaluation edge inside the hold (DELAY[2:0]) and stretches the
evaluation phase beyond half a period (DUTY[2:0]), so the latches are not starved at 1.62 V. The
working codes are DUTY 4 (56.9% at tt, the code nearest 56%) and DELAY 4, held at every corner.

.. code-block:: text

   VIP,VIN --> th (x2) --> VFP,VFN --+--> preamp_array (15 + 2 dummies) --> slice (x15) --> encoder --> D[3:0]
   REFP,REFN --> ladder (replica followers, 16 x res_high_po) --+                   ^                 ^
   CLK --+--> th (high tracks, low holds)                                           |                 |
         +--> adjuster (DUTY[2:0], DELAY[2:0]) --> CLKE (slices) -------------------+   CLKD ---------+, DCLK
   IBIAS --> bias --> VBN, VBP (every block, the adjuster's starved stages too)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - VIP, VIN
     - input
     - 0.8 Vpp differential at 1.1 V common mode
     - signal, 1 LSB is 50 mV
   * - REFP, REFN
     - input
     - 1.3 V and 0.9 V
     - ends of the ladder
   * - IBIAS
     - input
     - 20 uA into the pin
     - bias for every block
   * - CLK
     - input
     - 400 MHz, 50 ps edges
     - high tracks, low holds
   * - DUTY[2:0], DELAY[2:0]
     - input
     - CMOS, static
     - adjuster codes (working code 4 and 4)
   * - RST_N
     - input
     - CMOS
     - encoder reset, asserted low, asynchronous
   * - D[3:0]
     - output
     - CMOS
     - Gray code, captured on DCLK rising
   * - DCLK
     - output
     - CMOS
     - receiver clock, CLKD buffered

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Process corners judged
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high), ff_hot (ff, 1.98 V, 85 C, passives low)
   * - Sample rate
     - 400 MS/s (CLK period 2.5 ns)
   * - CLK high share
     - 45% to 55% of the period, from ``make clock-duty`` (below)
   * - Input
     - full scale 0.8 Vpp differential, up to 20% over range without harm to the thin-oxide devices
   * - Load on each D
     - 30 fF of wiring and one flip-flop input, 50 fF on DCLK

There is no offset trim, so every linearity figure below is untrimmed.

Output timing
-------------

A conversion is sampled on a CLK falling edge. The slices evaluate while CLKE is high and their
second latches hold the decision through the reset phase. The encoder takes the thermometer code on
the next CLKD rising edge, in the middle of the reset phase, and launches the Gray code on the CLKD
rising edge after that. DCLK is CLKD buffered, so the receiver takes each code a whole period after
it is launched. The receiver reads each conversion on the third DCLK rising edge after the CLK
rise that ends its hold.

The encoder is routed by the kit's stock OpenROAD flow (``make flow``) and timed at the slow
(ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners with a 5% derate. The arrival of T is taken
from the duty bench at the worst DUTY code and corner, and D is checked against DCLK at the
receiver for setup and hold. In the CI run on 4f2e91b the routed encoder met hold at both corners
(+0.117 ns slow, +0.205 ns fast) and setup at the fast corner (+0.321 ns), and missed setup at the
slow corner by 0.032 ns on the path from the input register through the vote to the Gray output
register. The D ports met setup against DCLK at both corners.

Results
-------

The table below is written by ``make datasheet`` (doc/results.py) from the whole sign-off run of CI
that it names. The source column says what was simulated. In ``jarf.toml`` the track-and-hold,
ladder, bias and preamp array are hand-written schematics with junction areas and estimated wire
loads, and the slice and adjuster are their drawn layouts, extracted with capacitance. In
``core.toml`` the slice and adjuster are extracted and judged alone. Model rows come from the
real-number model, whose parameters its bench takes from block decks at the same corner in the
same run. ngspice's devices are silent in a transient, so noise enters the model as an estimate
from ``.noise`` on the track-and-hold.

.. include:: results.rst

Plots
-----

Each plot is drawn by ``make plots`` (doc/plots.py) and names its run in its caption.

.. figure:: plots/duty_code.png

   Evaluation duty against the DUTY code at three corners (duty bench, extracted adjuster).

.. figure:: plots/spectrum_transistor.png

   64-sample spectrum of the whole circuit at tt (sine bench).

.. figure:: plots/spectrum_model.png

   4096-sample spectrum at tt from the model (``make model-records``).

.. figure:: plots/linearity_model.png

   DNL and INL from a sine histogram in the model at three corners.

.. figure:: plots/sndr_frequency_model.png

   SNDR against input frequency from the model at three corners.

.. figure:: plots/sndr_duty_model.png

   SNDR against the DUTY code at ss_cold from the model.

.. figure:: core.png

   The drawn core, the slice (left) and the adjuster.

.. figure:: encoder_routed.png

   The encoder routed on sky130hd (``make plot-flow``).

Bench clock duty
----------------

The adjuster times every edge from the CLK falling edge, so the CLK high share trades track time
against hold time. ``make clock-duty`` repeats the whole-circuit ramp at ss_cold and ff_hot with CLK
high 45% and 55% of the period. Every code was present with no reversal in all four runs
(doc/clock_duty.rst, on commit 73fc471), and the sign-off run covers 50% at every corner. Note that
the ramp's levels settle before the hold, so it does not test the evaluation window. At 55% the
hold is 1.125 ns, shorter than the 1.2 ns from the CLK fall to the evaluation edge at ss_cold.

Simulating JARF in an integration
---------------------------------

``bench/integration.sp`` is a plain ngspice deck that sets its own corner with the PDK's
``.lib`` (``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``), supply, temperature and codes,
and instantiates ``jarf_adc`` from the netlists: the schematic blocks of ``netlist/``, the slice and
adjuster as extracted by the sign-off tool's extraction, and the synthesised encoder as
sky130_fd_sc_hd cells on transistors. It converts three warm-up samples at 0 V and then eight DC
levels, each in the middle of its code, and a receiver of four dfxtp_1 captures D on DCLK.

.. code-block:: text

   make integration

``make integration`` builds the encoder netlist and the extracted cells, runs ngspice from the
project's root and prints each conversion against the code of its input level. On commit 4f2e91b
at tt it gave codes 0, 15, 4, 11, 7, 8, 2 and 13, each equal to its input level, in 4.7 CPU
minutes. It fails when a code differs. To use another corner, change the ``.lib`` section (tt,
ss, ff and the others that the PDK lists), ``vdd`` and ``.temp`` at the top of the deck.

Open items
----------

Every row that is missed stands in ``signoff/pending`` with its best figure and the attempts made on
it, which doc/failures.rst records with their causes. The status column above marks them
"missed, pending". In the CI run on 4f2e91b they were:

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Cause
   * - ``encoder_setup``
     - -0.032 ns at ss_n40C_1v60
     - the vote-to-Gray path through four gates at the slow Liberty corner
   * - ``eval_margin``
     - -0.178 ns at tt, -0.360 ns at ss_cold, -0.241 ns at ff_hot
     - the hold less the lock time less the stage-2 settling is negative at every corner (-0.182,
       -0.316 and -0.102 ns)
   * - ``resolve_swing_slow``
     - 0 at ss_cold
     - the drawn slice locks 0.346 ns after its edge, past the hold end
   * - ``stage1_tau``
     - 171.4 ps
     - 100 ps needs at least 1.6 times the stage-1 current
   * - ``agreement_codes``
     - 9 of 64
     - the model's stage 2 lacks the real stage's large-signal recovery

Outside CI, ``make crossings`` lists misses at the crossings of the ranges (doc/crossings.rst),
and the 300-sample linearity run (``make yield300``) has not yet given a yield, because two of
its samples failed to run.
