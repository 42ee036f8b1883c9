Crossings
=========

Each block's shortest bench (th, the nominal thresholds, resolve and duty) was run once at each
crossing of the specification's supply, temperature and process ranges, with every row of
signoff/jarf.toml judged there as at a corner. The slice and the adjuster are simulated as their
extracted layouts in every run and the front end as schematics, and signoff's status column calls
such a mixed run "on the schematic". This file is written by
``make crossings`` (measure/crossings.py) from the tables that ``signoff sim`` left in
build/crossings, on commit c8dd122.

ss_hot: slow, 1.62 V, 85 C, resistors and capacitors high
---------------------------------------------------------

``signoff sim`` exited with code 1, as it does when a row is missed or a run fails (log in build/crossings/ss_hot.log).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Track-and-hold output SNDR at 193.75 MHz, loaded by the preamp array
     - at least 38 dB
     - 51.471 dB
     - ss_hot
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 1.1672 ns
     - ss_hot
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ss_hot
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 50.07 %
     - ss_hot
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 62.605 %
     - ss_hot
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 2.0589 %
     - ss_hot
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 1.4439 %
     - ss_hot
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.06256 LSB
     - ss_hot
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold end less the slice's lock time
     - at least 0 ns
     - -0.32388 ns
     - ss_hot
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_hot
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_hot
     - missed on the schematic
   * - Slice decisions that disagree with the held input over the 64-sample record, for preamp thresholds more than 0.25 LSB from it
     - at most 1
     - 0
     - ss_hot
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.3495 ns
     - ss_hot
     - met on the schematic

ff_hot_low: fast, 1.62 V, 85 C, resistors and capacitors low
------------------------------------------------------------

``signoff sim`` exited with code 1, as it does when a row is missed or a run fails (log in build/crossings/ff_hot_low.log).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Track-and-hold output SNDR at 193.75 MHz, loaded by the preamp array
     - at least 38 dB
     - 55.035 dB
     - ff_hot_low
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.92899 ns
     - ff_hot_low
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_hot_low
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 50.146 %
     - ff_hot_low
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 60.94 %
     - ff_hot_low
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.5924 %
     - ff_hot_low
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 1.4081 %
     - ff_hot_low
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.0321 LSB
     - ff_hot_low
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold end less the slice's lock time
     - at least 0 ns
     - -0.20553 ns
     - ff_hot_low
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_hot_low
     - met on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_hot_low
     - met on the schematic
   * - Slice decisions that disagree with the held input over the 64-sample record, for preamp thresholds more than 0.25 LSB from it
     - at most 1
     - 0
     - ff_hot_low
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.40075 ns
     - ff_hot_low
     - met on the schematic

ff_cold_high: fast, 1.98 V, -20 C, resistors and capacitors low
---------------------------------------------------------------

``signoff sim`` exited with code 1, as it does when a row is missed or a run fails (log in build/crossings/ff_cold_high.log).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Track-and-hold output SNDR at 193.75 MHz, loaded by the preamp array
     - at least 38 dB
     - 56.473 dB
     - ff_cold_high
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.64122 ns
     - ff_cold_high
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_cold_high
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 48.797 %
     - ff_cold_high
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 62.359 %
     - ff_cold_high
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 2.0174 %
     - ff_cold_high
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 1.8738 %
     - ff_cold_high
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.03514 LSB
     - ff_cold_high
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold end less the slice's lock time
     - at least 0 ns
     - -0.13361 ns
     - ff_cold_high
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_cold_high
     - met on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_cold_high
     - met on the schematic
   * - Slice decisions that disagree with the held input over the 64-sample record, for preamp thresholds more than 0.25 LSB from it
     - at most 1
     - 0
     - ff_cold_high
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.33724 ns
     - ff_cold_high
     - met on the schematic

ss_passives_low: slow, 1.62 V, -20 C, resistors and capacitors low
------------------------------------------------------------------

``signoff sim`` exited with code 1, as it does when a row is missed or a run fails (log in build/crossings/ss_passives_low.log).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Track-and-hold output SNDR at 193.75 MHz, loaded by the preamp array
     - at least 38 dB
     - 50.998 dB
     - ss_passives_low
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 1.0455 ns
     - ss_passives_low
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ss_passives_low
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 48.49 %
     - ss_passives_low
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 60.616 %
     - ss_passives_low
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.8594 %
     - ss_passives_low
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 1.5032 %
     - ss_passives_low
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.05078 LSB
     - ss_passives_low
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold end less the slice's lock time
     - at least 0 ns
     - -0.24801 ns
     - ss_passives_low
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_passives_low
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_passives_low
     - missed on the schematic
   * - Slice decisions that disagree with the held input over the 64-sample record, for preamp thresholds more than 0.25 LSB from it
     - at most 1
     - 0
     - ss_passives_low
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.44543 ns
     - ss_passives_low
     - met on the schematic

ff_passives_high: fast, 1.98 V, 85 C, resistors and capacitors high
-------------------------------------------------------------------

``signoff sim`` exited with code 1, as it does when a row is missed or a run fails (log in build/crossings/ff_passives_high.log).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Track-and-hold output SNDR at 193.75 MHz, loaded by the preamp array
     - at least 38 dB
     - 52.249 dB
     - ff_passives_high
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.75099 ns
     - ff_passives_high
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_passives_high
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 48.662 %
     - ff_passives_high
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 66.691 %
     - ff_passives_high
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 2.7512 %
     - ff_passives_high
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 2.4512 %
     - ff_passives_high
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.1498 LSB
     - ff_passives_high
     - missed on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold end less the slice's lock time
     - at least 0 ns
     - -0.13075 ns
     - ff_passives_high
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_passives_high
     - met on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_passives_high
     - met on the schematic
   * - Slice decisions that disagree with the held input over the 64-sample record, for preamp thresholds more than 0.25 LSB from it
     - at most 1
     - 0
     - ff_passives_high
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.37189 ns
     - ff_passives_high
     - met on the schematic
