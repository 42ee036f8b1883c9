Crossings
=========

Each block's shortest bench (th, the nominal thresholds, resolve and duty) was run once at each
crossing of the specification's supply, temperature and process ranges, with every row of
signoff/jarf.toml judged there as at a corner. The slice and the adjuster are simulated as their
extracted layouts in every run and the front end as schematics, and signoff's status column calls
such a mixed run "on the schematic". This file is written by
``make crossings`` (measure/crossings.py) from the tables that ``signoff sim`` left in
build/crossings, on commit e82ba2e.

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
     - 51.848 dB
     - ss_hot
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 1.1545 ns
     - ss_hot
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ss_hot
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 51.714 %
     - ss_hot
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 62.231 %
     - ss_hot
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.9242 %
     - ss_hot
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 0.34518 %
     - ss_hot
     - met on the schematic
   * - Largest gate-to-terminal voltage on any bootstrap device, full-scale and 20% overrange input
     - at most 1.98 V
     - 1.7617 V
     - ss_hot vdd=1.98
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.06256 LSB
     - ss_hot
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold ends
     - at least 0 ns
     - -0.039936 ns
     - ss_hot
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_hot
     - missed on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.36226 ns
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
     - 54.607 dB
     - ff_hot_low
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.9231 ns
     - ff_hot_low
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_hot_low
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 51.236 %
     - ff_hot_low
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 60.897 %
     - ff_hot_low
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.5748 %
     - ff_hot_low
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 0.60726 %
     - ff_hot_low
     - met on the schematic
   * - Largest gate-to-terminal voltage on any bootstrap device, full-scale and 20% overrange input
     - at most 1.98 V
     - 1.674 V
     - ff_hot_low vdd=1.98
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.0321 LSB
     - ff_hot_low
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold ends
     - at least 0 ns
     - -0.26561 ns
     - ff_hot_low
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_hot_low
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.40333 ns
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
     - 57.316 dB
     - ff_cold_high
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.63806 ns
     - ff_cold_high
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_cold_high
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 49.13 %
     - ff_cold_high
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 62.537 %
     - ff_cold_high
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.9905 %
     - ff_cold_high
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 1.8725 %
     - ff_cold_high
     - met on the schematic
   * - Largest gate-to-terminal voltage on any bootstrap device, full-scale and 20% overrange input
     - at most 1.98 V
     - 1.6579 V
     - ff_cold_high vdd=1.98
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.03514 LSB
     - ff_cold_high
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold ends
     - at least 0 ns
     - -0.11983 ns
     - ff_cold_high
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_cold_high
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.339 ns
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
     - 51.106 dB
     - ss_passives_low
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 1.0289 ns
     - ss_passives_low
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ss_passives_low
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 50.148 %
     - ss_passives_low
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 60.572 %
     - ss_passives_low
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 1.8606 %
     - ss_passives_low
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 0.30798 %
     - ss_passives_low
     - met on the schematic
   * - Largest gate-to-terminal voltage on any bootstrap device, full-scale and 20% overrange input
     - at most 1.98 V
     - 1.6798 V
     - ss_passives_low vdd=1.98
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.05078 LSB
     - ss_passives_low
     - met on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold ends
     - at least 0 ns
     - -0.078789 ns
     - ss_passives_low
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 0
     - ss_passives_low
     - missed on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.44806 ns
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
     - 52.445 dB
     - ff_passives_high
     - met on the schematic
   * - First latch within 10% of the rails after the evaluation edge, 10 mV overdrive
     - at most 1.3 ns
     - 0.74789 ns
     - ff_passives_high
     - met on the schematic
   * - Second latch holds the right decision for +10 mV and -10 mV overdrive
     - at least 1
     - 1
     - ff_passives_high
     - met on the schematic
   * - Evaluation duty at the lowest duty code
     - at most 52 %
     - 49.13 %
     - ff_passives_high
     - met on the schematic
   * - Evaluation duty at the highest duty code
     - at least 58 %
     - 66.847 %
     - ff_passives_high
     - met on the schematic
   * - Largest duty step between neighbouring codes
     - at most 3 %
     - 2.7121 %
     - ff_passives_high
     - met on the schematic
   * - Smallest duty step between neighbouring codes
     - at least 0 %
     - 2.4391 %
     - ff_passives_high
     - met on the schematic
   * - Largest gate-to-terminal voltage on any bootstrap device, full-scale and 20% overrange input
     - at most 1.98 V
     - 1.76 V
     - ff_passives_high vdd=1.98
     - met on the schematic
   * - Worst DNL of the nominal clocked thresholds, no mismatch
     - at most 0.1 LSB
     - 0.1498 LSB
     - ff_passives_high
     - missed on the schematic
   * - Evaluation edge after every stage-2 output near the input settles to 0.1 LSB, and before the hold ends
     - at least 0 ns
     - -0.15019 ns
     - ff_passives_high
     - missed on the schematic
   * - Decision held when the slice input swings to the opposite full scale as the hold ends
     - at least 1
     - 1
     - ff_passives_high
     - met on the schematic
   * - CLKD rise inside the reset phase: from CLKE fall and to the next CLKE rise, worst DUTY code
     - at least 0.2 ns
     - 0.37586 ns
     - ff_passives_high
     - met on the schematic
