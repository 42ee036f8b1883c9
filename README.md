# JARF

JARF is a 4-bit, 400 MS/s flash ADC for the receive path of a short-reach optical link, designed at
transistor level in SKY130 at 1.8 V. A bootstrapped track-and-hold samples the differential input,
low-threshold NMOS followers shift it down to about 0.45 V, a two-stage averaged preamp array
compares it with a resistor ladder behind replica followers, and fifteen preamp-latch comparators
resolve it. The comparators are clocked by a duty/delay adjuster that stretches their evaluation
phase beyond 50% and places its rising edge inside the hold, where a plain 50% clock would leave
the latches a starved evaluation phase at low supply. A bubble-voting encoder turns the thermometer
code into Gray code.

```
VIP,VIN ─► th (x2) ─► VFP,VFN ─┬─► preamp_array (15 + 2 dummies) ─► slice (x15) ─► encoder ─► D[3:0]
REFP,REFN ─► ladder (replica followers, 16 x res_high_po) ─┘                  ▲              ▲
CLK ──┬─► th (high tracks, low holds)                                         │              │
      └─► adjuster (DUTY[2:0], DELAY[2:0]) ─► CLKE (slices) ──────────────────┘   CLKD ──────┘, DCLK
IBIAS ─► bias ─► VBN, VBP (every block, the adjuster's starved stages too)
```

## Results

Every figure below was made by `signoff run` in `.ci/run` on a clean clone of commit 4f2e91b, and
`doc/datasheet.rst` holds the full tables (every row at every corner, aperture delay, offset and
gain error at the corners and crossings, power by block, the edge and duty at every DUTY code),
written from that run by `doc/results.py`, and the plots. The duty and transistor-spectrum plots
come from the same run, and the model plots from the `make model-records` run named in their
captions. The front end (th, ladder, preamp_array, bias) is simulated as hand-written schematics
with junction areas and estimated wire loads. The
slice and the adjuster are simulated as their drawn layouts, extracted with capacitance, in every
bench that holds them, so "core extracted" marks a whole-circuit or block figure with that mix.
Model figures come from the real-number model with parameters that its bench took from block decks
at the same corner in the same run. The encoder rows come from Icarus and the OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Distinct codes on the interleaved ramp, worse half | at least 16 | 16 | 16 | 16 | core extracted | met |
| Code reversals on the ramp, worse half | at most 0 | 0 | 0 | 0 | core extracted | met |
| SNDR, whole circuit, 64-sample record at 193.75 MHz | at least 22 dB at tt | 25.36 dB | | | core extracted | met |
| Power, every supply, reference and the bias current | at most 40 mW at tt | 36.49 mW | | | core extracted | met |
| Track-and-hold SNDR, clocked and loaded as in the converter | at least 38 dB | 56.3 dB | 54.3 dB | 53.6 dB | core extracted | met |
| Linearity yield, 30 mismatch samples at 1.62 V | at least 0.9 at tt | 1 (30 of 30) | | | core extracted | met |
| First latch within 10% of the rails, 10 mV overdrive | at most 1.3 ns at ss_cold | | 1.043 ns | | core extracted | met |
| Second latch holds the right decision, +10 and -10 mV | 1 at ss_cold | | 1 | | core extracted | met |
| Duty at DUTY 0 | at most 52% | 49.09% | 48.32% | 49.24% | extracted | met |
| Duty at DUTY 7 | at least 58% | 62.80% | 63.49% | 62.51% | extracted | met |
| Largest duty step | at most 3% | 2.04% | 2.45% | 2.00% | extracted | met |
| Smallest duty step | at least 0 | 1.84% | 1.84% | 1.83% | extracted | met |
| Duty at DUTY 0 at 1.62 V and 85 C, each column's process and passives (own row) | at most 52% | 50.09% | 50.07% | 50.15% | extracted | met |
| SNDR from the model, 64-sample record | at least 22 dB | 25.76 dB | 26.21 dB | 25.11 dB | model | met |
| Model against the whole circuit, SNDR difference | at most 1.5 dB at tt | 0.40 dB | | | model and core extracted | met |
| SNDR gain of the working DUTY code over DUTY 0, from the model (stretch) | at least 1.5 dB at ss_cold | | 0.09 dB | | model | missed, gates nothing |
| Encoder bench, mismatches against the reference | 0 | 0 of 3266 vectors | | | RTL in Icarus | met |
| Encoder outputs unknown under reset | 0 | 0 | | | RTL and mapped netlist in Icarus | met |
| Encoder setup slack, slow and fast Liberty, 5% derate | at least 0 | -0.032 ns (slow), +0.32 ns (fast) | | | routed encoder | pending |
| Encoder hold slack | at least 0 | +0.117 ns (slow), +0.21 ns (fast) | | | routed encoder | met |
| Encoder routing violations | 0 | 0 | | | routed encoder | met |
| Codes in which the model and the whole circuit differ (own row) | at most 2 of 64 at tt | 9 | | | model and core extracted | pending |
| CLKD rise inside the reset phase, worst DUTY code (own row) | at least 0.2 ns | 0.434 ns | 0.315 ns | 0.344 ns | extracted | met |
| Decision kept when the input swings away as the hold ends (own rows, split by corner) | 1 | 1 | 0 | 1 | extracted | met at tt and ff_hot, pending at ss_cold |
| Evaluation edge inside the measured window, closing at the hold end less the lock time (own row) | at least 0 ns | -0.178 ns | -0.360 ns | -0.241 ns | core extracted | pending |
| Slice decisions that disagree with the held input, th (own row) | at most 1 | 0 | 0 | 0 | core extracted | met |
| Ramp codes that differ from an ideal quantiser, levels clear of every threshold (own row) | at most 1 | 0 | 0 | 0 | core extracted | met |
| Worst DNL of the nominal clocked thresholds (own row) | at most 0.1 LSB | 0.037 LSB | 0.025 LSB | 0.048 LSB | core extracted | met |
| Largest voltage across a thin oxide at 1.98 V, oxide bench (own row) | at most 1.98 V | 1.743 V | 1.783 V | 1.695 V | schematic | met |
| Stage-1 time constant, mean of 30 samples at 1.62 V (own row) | at most 100 ps at tt | 171.4 ps | | | core extracted | pending |

The planted faults were all caught in the same run: `thin_recharge_device` (oxide row, 2.160 V),
`ladder_segment_long` (model row, 20.10 dB) and `vote_wrong_neighbour` (encoder bench, 477
failures) in `signoff/jarf.toml`, and `straight_input_pair` (LVS) in `signoff/core.toml`.

A few more figures from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Evaluation edge after CLK falls (th) | 1.003 ns | 1.235 ns | 0.909 ns |
| Aperture delay, from the CLK pin's fall to the instant of the 50 Ohm source voltage that is held, follower outputs (th). The VIP and VIN pins lag that source, so the delay from the pins is longer | 0.141 ns | 0.221 ns | 0.114 ns |
| Stage-2 outputs within 0.1 LSB after CLK falls (th) | 1.181 ns | 1.192 ns | 1.150 ns |
| Worst stage-2 error at the edge, input-referred (th) | 0.52 LSB | 0.03 LSB | 0.81 LSB |
| Slice lock time after its edge (resolve) | 0.253 ns | 0.346 ns | 0.207 ns |
| First-latch regeneration time constant (resolve) | 92 ps | 115 ps | 74 ps |
| First latch within 10% of the rails, 10 mV (resolve) | 0.835 ns | 1.043 ns | 0.748 ns |
| CLKE high at the working code and at DUTY 0 (resolve) | 1.422 and 1.226 ns | 1.433 and 1.207 ns | 1.424 and 1.230 ns |
| DCLK after CLKD rises (resolve) | 0.165 ns | 0.248 ns | 0.126 ns |
| Track-and-hold noise, estimate from .noise (th) | 260 uV | 237 uV | 294 uV |
| Model SNDR at DUTY 0 (model) | 25.98 dB | 26.11 dB | 25.11 dB |

The track-and-hold noise is an estimate from `.noise` in track, printed by the th bench apart from
its transient SNDR, since ngspice's devices are silent in a transient. The drawn slice is 512.6 um2
and the drawn adjuster 16327 um2. In the same CI run `signoff run signoff/core.toml` ended SIGNOFF
PASS, with `duty_step` at 2.04, 2.45 and 2.00%, `resolve_settle` at 1.043 ns at ss_cold and
`duty_lowest_low_supply_hot` at 50.09, 50.07 and 50.15% on the extracted cells, and
`signoff run signoff/jarf.toml` ended SIGNOFF OPEN, with 24 of 29 rows met and every other row in
`signoff/pending`.

### Track-and-hold alone

The oxide bench (`bench/front.sp`) holds both track-and-hold sides with the ladder and the preamp
array as their load, and estimates of the slices' input capacitance on the stage-2 outputs and of
the adjuster's on CLK. It feeds the th deck's 64-sample full-scale record and then 32 samples at 20%
overrange, so each side meets every sampling phase of the record at the larger amplitude too.
`measure/front.py` reads `netlist/th.sp` for every thin-oxide device (nfet_01v8 and pfet_01v8 of
any threshold, the followers included) and prints the largest voltage across any of their gate
oxides, so a thin device drawn where a thick one belongs is judged as well. The planted fault
`thin_recharge_device` draws XMT thin, and `signoff sim` on a patched copy read 2.148, 2.160 and
2.137 V at tt, ss_cold and ff_hot.

At 1.98 V the oxide bench reads 1.743, 1.783 and 1.695 V at tt, ss_cold and ff_hot, where the th
deck at the same supply read 1.712, 1.778 and 1.674 V (`signoff sim` on commit 1258223, whose
track-and-hold is the same). The peak is on the switch XMSW, gate to hold node, about 0.14 ns after
CLK falls, when turning XMS off kicks the boosted gate up before XMG pulls it down. That kick lasts
about 40 ps, so the deck limits its time step to 10 ps. At 20 ps the ss_cold figure read 11 mV
lower, and 2.5 ps adds 4 mV. A run takes about one CPU minute.

The same deck gives the model its track-and-hold, from the hold-node difference, at each corner's
own supply (`signoff sim` with `--at` on commit 3fe8cdb, which added the deck):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Aperture delay, from the CLK pin's fall to the instant of the 50 Ohm source voltage that is held (`aperture_ns`). The VIP and VIN pins lag that source, so the delay from the pins is longer | 0.144 ns | 0.226 ns | 0.116 ns |
| Gain, held value over input (`th_gain`) | 0.995 | 0.998 | 0.997 |
| Third-order term over gain (`th_a3_per_v2`) | 0.039 /V2 | 0.053 /V2 | 0.059 /V2 |
| Tracking time constant (`track_tau_ps`) | 86 ps | 109 ps | 76 ps |
| Hold-node noise in track, from `.noise` (`noise_uv`) | 164 uV | 162 uV | 189 uV |
| Largest thin-oxide voltage at this supply | 1.663 V | 1.697 V | 1.695 V |

The held value at the end of each hold is fitted as a sine at the CLK falling edges, so it follows
the source voltage behind the 50 Ohm at the fall plus `aperture_ns`. The tracking time constant comes from the phase lag of
the hold nodes 50 ps before CLK falls, not in the middle of the track: the switch turns on only
0.35 to 0.85 ns into the 1.25 ns track (ff_hot to ss_cold), and at mid-track the hold nodes are
still leaving the previous sample behind.

### Decisions and the evaluation window

The th deck reads the decision of each of the 15 slices from Q and QB as CLKD starts to rise after
the evaluation phase, which is where the encoder takes it, and compares it with the follower
difference held at the end of that hold. Q is high when the held input lies above the preamp's
threshold (tap k less tap 16 - k), because the path from VFP to Q passes six inverting stages (both
preamp stages, the slice's input pair, the latch release, the buffer and the NOR).
`tests/test_decisions.py` traces that path through the netlists. `decision_errors` counts the decisions
that disagree, over the preamps whose threshold lies more than 0.25 LSB from the held input, and a
latch whose outputs are not within 10% of opposite rails at that instant counts as wrong.

The same run measures the slice's lock time, because benches share no results. Three more slices on
CLKE hold +10 mV or -10 mV through 2.5 kOhm at 0.4 V common mode, the sign alternating every cycle,
and swing to the opposite full scale of 150 mV a set delay after their edge. Over the record's 68
cycles each sign is swept from 0 to 0.707 ns in 7 ps steps (`bench/th_lock.sp`, written by
`measure/lock_sweep.py`), and `measure/resolve.py` finds the lock time as it does for resolve. The
steps are finer than resolve's 10 ps because the evaluation edge moves by up to 2 ps from one cycle
to the next with the samples the converter's slices take, and the lock search refuses a step over
10.5 ps at the lock. Two slices give only 68 delays of each sign, too few for 0 to 0.7 ns even in
10 ps steps, so three is the fewest the record allows. They load CLKE beyond the converter's 15
slices and move the evaluation edge 9.3 ps later at tt (0.984 against 0.975 ns), 13.6 ps at ss_cold
and 8.1 ps at ff_hot.

`eval_margin_ns` is the smaller of the edge's distance after the settled instant and its distance
before the hold end less the lock time, and `window_ns` is the narrowest width from the settled
instant to the hold end less the lock, both over the record. The hold end is the CLK rise, read
through `hold_ends` in `measure/th.py`. The run now ends at 173 ns, once the record's last decision
is read, since the overrange segment moved to the oxide deck. `signoff sim` on commit 426461c gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Decisions that disagree with the held input (`decision_errors`) | 0 of 936 | 0 of 936 | 0 of 934 |
| Slice lock time after its edge (`lock_ns`) | 0.246 ns | 0.362 ns | 0.198 ns |
| Evaluation edge after CLK falls (`eval_delay_ns`) | 0.984 ns | 1.213 ns | 0.890 ns |
| Stage-2 outputs within 0.1 LSB after CLK falls (`front_settle_ns`) | 1.161 ns | 1.182 ns | 1.120 ns |
| Edge inside the window, closing at the hold end less the lock (`eval_margin_ns`) | -0.177 ns | -0.324 ns | -0.230 ns |
| Window width (`window_ns`) | -0.155 ns | -0.292 ns | -0.066 ns |
| CPU time of the run, one thread | 465 s | 650 s | 473 s |

At ss_cold the margin was +0.017 ns while the window closed at the hold end, and is now set by the
lock time, so the edge sits 0.32 ns too late there. The lock time at ss_cold is not sharp: a swing
355 ps after the edge left one slice's Q at 1.43 V (88% of the supply) as CLKE fell, which the 90%
rail rule counts as lost, and an earlier run in 9 ps steps read 0.341 ns. The slowest decisions of
the record at ss_cold, for preamps about 0.2 LSB from the held input, settle 1.28 ns after their
edge (1.77 ns in that earlier run), and CLKD reads them 1.92 ns after it.

The ramp prints `code_errors`, the conversions whose code differs from an ideal quantiser's, for the
34 of its 80 levels that lie more than 0.25 LSB (12.5 mV) from every ideal threshold. On the ramp
waveforms of the last CI run it reads 0 at tt, ss_cold and ff_hot.

### Runs outside CI

`make yield300` on commit c6fbc57 (300 mismatch samples of the thresholds bench at tt and 1.62 V,
on the schematic) gives no yield: its own row ends "not measured", because 2 of 300 runs gave no
value. 298 samples printed their figures and all 298 met the linearity limits, with a worst DNL of
0.436 LSB and a worst INL of 0.396 LSB, read from each sample's printed figures in build/yield300.
Sample 252 stopped at 2.4 ns with "timestep too small" in a ladder well diode, and sample 89 hit
signoff's 30-minute time-out while the machine was loaded by CI and the crossings run.

`doc/crossings.rst` holds the crossings run (`make crossings` on commit c8dd122). Beyond the
evaluation window, which misses at every crossing as at the corners (-0.13 to -0.32 ns), it finds
`nominal_dnl` at 0.150 LSB at fast, 1.98 V, 85 C with the passives high, and the swing case lost at
both slow crossings. These are listed in `signoff/pending`. The code-0 duty is 48.5 to 50.1% at the
crossings on the extracted adjuster, and 50.07% at slow, 85 C and 1.62 V, which the own row
`duty_lowest_low_supply_hot` in `signoff/core.toml` holds at every process corner
(`doc/failures.rst`, "Code-0 duty with CLKE's wire load").

`doc/model_records.rst` holds the model's long records (`make model-records`, see "The model").

Open rows and parts are listed in `signoff/pending`, which CI prints. The last line of
`signoff run` is the verdict: only SIGNOFF PASS is signed off. In the CI run on 4f2e91b
`signoff/core.toml` ended SIGNOFF PASS and `signoff/jarf.toml` ended SIGNOFF OPEN: every item that
failed there is on the pending list.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for everything |
| VIP, VIN | input | 1.1 V common mode, 0.8 Vpp differential | signal, 1 LSB is 50 mV |
| REFP, REFN | input | 1.3 V and 0.9 V | ladder ends |
| IBIAS | input | 20 uA into the pin | bias current |
| CLK | input | 400 MHz, 50% | high tracks, low holds |
| DUTY[2:0], DELAY[2:0] | input | CMOS | adjuster codes, static |
| RST_N | input | CMOS | encoder reset, asynchronous assert |
| D[3:0] | output | CMOS | Gray code, captured on DCLK rising |
| DCLK | output | CMOS | CLKD buffered, captures D one period after the encoder launches it |

The working codes are DUTY = 4 and DELAY = 4 (`bench/codes.sp`), held at every corner. DUTY 4 is
the code nearest 56% at tt (56.9% against 54.9% for DUTY 3). With the drawn core, DELAY 4 puts the
evaluation edge 0.99 ns after CLK falls at tt, 1.22 ns at ss_cold and 0.90 ns at ff_hot (duty
bench, CI run on 4f2e91b). The plan asked for the code nearest the centre
of the measured evaluation window at tt, but that window is empty (the stage-2 outputs settle only
1.1 to 1.2 ns after CLK falls), and a later code would put the ss_cold edge past the end of the hold.
On the schematic DELAY 4 was the latest code at which a slice kept its decision when its input swung
to the opposite full scale as the hold ended at ss_cold. `doc/failures.rst` has both cases. A conversion sampled on a CLK
falling edge is captured by the receiver on the third DCLK rising edge after the CLK rise that ends
its hold.

## How it works

The adjuster delays CLK through a current-starved stage whose DELAY units are MIM capacitors split
between a rising and a falling node, then splits it into two matched chains. Chain B carries the
DUTY units, so it falls later than chain A. Both are restored near half the supply by
low-threshold inverters and combined in a NAND, so CLKE rises with chain A and falls with chain B.
A's restoring inverter is the wider one, because it drives CLKE's pull-up, and at the lowest DUTY
codes, where B falls with A, it still raises AN before BN, so CLKE falls with chain B there too.
Every delay that places an edge is a MIM unit charged from the bias current, which is why the
DUTY unit, the mean step from DUTY 1 to DUTY 7, stays between 47 and 55 ps over the corners. CLKD samples the slices' second latches in
the middle of their reset phase, and DCLK is CLKD buffered by two inverters.

The slice is a double-tail comparator. Its input pair charges two integrating nodes while CLKE is
high, and once both pass VDD - Vtp the latch has taken its decision and no longer sees the input.
On the schematic that takes about 150 ps at ss_cold, and on the drawn slice more than 280 ps,
which is why the swing case is lost there. The latch pair is standard-Vt at 4/0.5 um and its tail
is a sixth of the holders, so the latch waits for the integrating nodes, and the slice's offset is
about 7 mV sigma at its own input, or 1.8 mV rms at the converter's. A NOR set-reset latch, buffered from the first latch by two
equal inverters, holds the decision through the reset phase.

The preamp array has 15 two-pair stage-1 preamps with a scaled dummy at each end of its averaging
network, which terminates the network so the end thresholds sit where the middle ones do, and 15
stage-2 preamps. Stage 2 has its own supply pin inside the IP so that the power bench can meter
the two stages apart.

JARF has no feedback amplifier and no self-biased block. The followers and preamps run open loop,
and every bias current is mirrored from the IBIAS pin, whose two rails are driven by five-unit
diodes so that they settle within about 60 ns once CLK starts with the supply and IBIAS already up,
which is how every bench starts. After a power-up, or when IBIAS comes up late, they take longer.
No bench starts that way, so no start-up time is given, and no stability result either.

## The model

`model/jarf.sv` is a real-number SystemVerilog model of the whole converter, run in Icarus with
`rtl/encoder.sv` as its logic, so the model's encoder is the product's. It reads like its
equations. The track-and-hold follows the input through one pole while CLK is high and holds
g(x) = gain (x + a3 x^3), plus a noise draw sized from `.noise`, from the sampling instant on.
Each preamp is two stages, each a tanh limit ahead of a pole, so a full-scale step makes stage 2
slew from one side to the other as it does on transistors. Each slice averages its stage-2 input
from the evaluation edge over its lock time, then decides after tau ln(vref / |v|). A decision
that is not reached when CLKE falls is metastable, and the set-reset latch keeps its last bit.
`model/README.md` lists the parameters and the records that a run writes.

No parameter comes from a table. The `model` bench (`model/driver.py`) runs three block decks at
the corner that signoff gives, through its header and netlist, so the slice and the adjuster are
their extracted layouts:

| Deck | Gives the model |
|---|---|
| `bench/thresholds.sp` without mismatch (the `nominal` bench) | the 15 clocked thresholds, both stages' gains and time constants, and tanh limits fitted through the DC sweep's ends |
| `bench/front.sp` (the oxide bench's deck, at the corner's own supply) | the sampling instant, gain, third-order term, tracking pole and noise of the track-and-hold, and the CLK pin's lag behind its source |
| `bench/resolve.sp` | the evaluation edge, CLKE high time, CLKD and DCLK delays at the working code and at DUTY 0, the lock time, the regeneration time constant and the 10 mV settling time |

The bench prints every parameter with the figure it comes from, then runs the model on the
64-sample record at the working code and at DUTY 0. The `agreement` bench runs the whole-circuit
sine deck and the same block decks and drives the model with the whole circuit's own CLK falls
and the sampling instant fitted to its own hold nodes, so that what is compared is what follows
the hold. It prints the codes in which the two differ and, for sample 10 of the record, the
stage-2 output of the preamp nearest the held input at the evaluation edge and at the hold end
from both. Within one signoff run, a block run whose deck, signoff header and cells (comments
aside) and corner settings are the same as one that the other bench has finished is copied from
that bench's folder, with a `shared_from.txt` that names it, so the three block runs at tt are
made once. The sine bench runs through the same driver (`python3 -m model.driver sine`, the
whole-circuit sine deck and `measure.sine` in `build/signoff/jarf/spec/sine/tt/sine/`), so the
agreement bench shares its run too.

In the CI run on 4f2e91b the model and the transistors are 0.40 dB apart at tt (25.76 against
25.36 dB), but 9 of the 64 codes differ, each by one code, against the own row's 2. The model's
stage 2 leaves its rail at once and closes on its final value along the tail of two small-signal
poles, while the transistors' stage 2 stays near the rail longer and then
crosses nearly twice as fast, so near a threshold the slice integrates a different sign
(`doc/failures.rst`). The row stays in `signoff/pending`.

`make model-records` runs the model bench at every corner, the duty bench and the agreement bench
at ss_cold, and then the long records, and writes `doc/model_records.rst` (about 12 minutes on 8
cores for the records alone). On commit 6175b6e the model gives 25.56, 26.02 and 25.19 dB on a
4096-sample record at tt, ss_cold and ff_hot, DNL and INL within 0.05 LSB from a sine histogram,
and 25.1 to 26.0 dB from 5 to 195 MHz. At ss_cold the working DUTY code gains 0.07 dB over DUTY 0
on the long record: metastable decisions fall from 27 in 4096 at DUTY 0 to 3 at DUTY 4 and none
from DUTY 5 up, but the slices resolve 10 mV in about 1.03 ns, well inside even the 1.25 ns of a
50% phase, so the stretch buys little SNDR. The stretch row `duty_gain` (1.5 dB at ss_cold) is
printed and missed. Against the whole circuit at ss_cold the model is 0.49 dB apart and 14 of 64
codes differ.

## The encoder

`rtl/encoder.sv` registers T1..T15 on CLKD rising, replaces each bit by the majority of itself and
its two neighbours (with T0 = 1 and T16 = 0 at the ends), and registers the Gray code of the
corrected thermometer. Each Gray bit is an OR of windows of the thermometer (bit 0 is
T1 & !T3 | T5 & !T7 | T9 & !T11 | T13 & !T15 after the vote), which is shallower than finding the
top as a one-hot word. RST_N clears both registers asynchronously. The receiver takes a conversion
on the third DCLK rising edge after the CLK rise that ends its hold.

The `encoder_bench` bench runs the model with the parameters that the model bench wrote at tt in
commit c336217 (`tests/cases/model_parameters_tt.txt`). Its slices give the 71 clean
thermometer codes of a full-scale sine, which reach every level from 0 to 15. `bench/encoder_bench.sv`
then feeds each code to the encoder on the model's CLKE, CLKD and DCLK edges in three forms:

| Vectors for a clean code of level L | Expected output |
|---|---|
| the clean code | L |
| bit p flipped, for p = 1 to 15 | L - 1 for p = L - 1 or L, L + 1 for p = L + 1 or L + 2, otherwise L |
| bit p metastable (unknown from the decision until CLKE falls, then settling to 0, and once to 1) | the clean or the flipped result |

A flip two places from the top can't be told from a bubble on the other side. For example,
1101 00 is level 4 with a bubble at T3, or level 2 with a stray bit at T4, and the vote settles
on 3. Every mismatch, every unknown output bit and every conversion that never reaches its third
DCLK edge counts as a failure. The 3266 vectors take about 5 s.

The `encoder_reset` bench runs `bench/encoder_reset.sv` on the RTL and on
`build/encoder/encoder_mapped.v` with the kit's functional cell models. RST_N is asserted three
times: at power-up with the clock, T and RST_N unknown, then twice while the clock steps through
0, x, 1, x and T alternates between x and random words. D is sampled every 50 ps of the 10 ns for
which reset is held, and at every change, and each unknown bit counts. The bench refuses a netlist
older than the RTL, so run `make encoder` after an edit.

The planted fault `tests/faults/vote_wrong_neighbour.patch` makes the vote's third term repeat
T[k] and T[k+1]. Clean codes still convert, and `encoder_bench` counts 477 failures.

## Layout

The core, the adjuster and the slice it clocks, is drawn by `layout/core.py` with gdstk. `make layout`
writes `build/gds/slice.gds` and `build/gds/adjuster.gds`, and `make plot-layout` writes
`doc/core.png` (slice on the left). Device sizes are read from the netlists, so a resized device
redraws itself. Devices are wired in li and met1 with met2 buses, vertical nets run as met3
trunks, and the adjuster's timing nodes run in met4. `signoff run signoff/core.toml` checks both
cells with KLayout's and Magic's DRC and with LVS, extracts their capacitance, and runs the duty
and resolve benches on the extracted cells. `signoff/jarf.toml` simulates the same extracted
cells in every bench. Neither DRC deck that `signoff` runs checks the kit's implant enclosure
(rules psd.5a and psd.5b, nsd.5a and nsd.5b: psdm or nsdm 0.125 um past each diffusion and tap,
except along a butting edge), so `layout/implants.py` checks it on both cells, and `make test`
fails on any miss.

![The drawn slice and adjuster](doc/core.png)

The slice is 17.75 by 28.23 um inside a p+ ring, with its PMOS in an n-well with its own n+ ring.
The input pair is a common-centroid quad: each side is four 2.5 by 0.35 um low-threshold fingers
laid A A B B over B B A A, with a dummy gate at each row end. Each half of the slice is drawn once
and mirrored. The nodes that move during a decision stay next to the well edge: the cross pair,
F reset and tail switch just below it, and the holders with the cross pmos (one diffusion of seven
1 um fingers) just above it, with the first tail between them and the input pair. Their source and
drain columns are contacted in li only, with met1 where a wire leaves, S1 has no trunk, and the
clock inverter's nmos shares the tail switch's diffusion. CLKE runs as twin met4 trunks either
side of the centre, above the CLKB trunk, so the latch sides see the same wiring.

The adjuster is 104.76 by 146.85 um. Its MIM units form one array of 6 by 11 cells of 6.5 by
7.4 um: a ring of dummies, then the D1, A, B and D2 columns, with B and D2 drawn as mirror images of
A and D1. The binary DUTY and DELAY units sit about the middle row (weights 2 2 1 0 1 2 2). The
starved stages stand in a row below the array, chain B's and the second delay stage's as mirror
images of chain A's and the first delay stage's, with the restoring inverters and the NAND in the
middle.

## Using it

The machine needs ngspice (with XSPICE's d_cosim), Icarus Verilog, Yosys (with `read_slang`), the
sky130A PDK under `$PDK_ROOT`, Python 3.11 or newer with pip, OpenROAD-flow-scripts under
`$FLOW_HOME` for the encoder's flow, and `signoff`, the project's sign-off command, which judges
every row, runs DRC, LVS and extraction on the drawn core and plants the faults. Only a run whose
last line reads SIGNOFF PASS is signed off. JARF's runs end SIGNOFF OPEN, because the items in
`signoff/pending` are still open. On a fresh machine:

```
make conversion    # one 64-sample sine conversion at typical, with its SNDR
make test          # the tests of the measurement code, the model, the encoder and the layout's implants
```

Both commands first install the Python packages of `requirements.txt` (numpy, pytest, gdstk,
matplotlib and KLayout's module, klayout) into the `python3` on the PATH, once, through the stamp
target `make python-packages`. Use a virtual environment if that Python is the system's. In a
fresh clone with an empty HOME and a virtual environment holding none of the packages,
`make conversion` took 11.6 minutes on one core (commit 3c68fca: the encoder, the layout, then the
sine bench at tt, which printed an SNDR of 25.36 dB), and `make test` on commit 4a3e462 took 34
seconds, the install included.

`.ci/run` installs the Python packages, builds the encoder netlist, its Icarus image and the layout,
runs `make test`, then runs `signoff run` on every configuration in `signoff/`, one after the
other on every core, each into its own log under `build/ci/` and its own `build/signoff/NAME/`.
signoff's time-outs count wall-clock minutes, and two runs side by side would share each core. CI
prints both logs in the order of the configurations and then `signoff/pending`, and fails if
either run fails.

Four runs are too long for CI and are made by hand. `make model-records` writes the model's
long records into `doc/model_records.rst` (see "The model"). `make crossings` runs each block's shortest bench
at the crossings of the supply, temperature and process ranges and writes `doc/crossings.rst`.
`make yield300` runs the thresholds bench with 300 mismatch samples at tt and 1.62 V on the
schematic, as the specification sets the linearity row. It takes about 900 CPU minutes.
`make clock-duty` runs the whole-circuit ramp at ss_cold and ff_hot with the bench clock high 45%
and 55% of the period (the deck parameter `clk_high`, 0.5 by default), four runs side by side, and
writes `doc/clock_duty.rst`. It takes about half an hour on four cores.

`make integration` runs `bench/integration.sp`, a plain ngspice deck with the PDK's own library
and the extracted slice and adjuster, for eight conversions at tt, as an integrator would run the
IP (doc/datasheet.rst, "Simulating JARF in an integration"). `make datasheet RUN_COMMIT=...`
writes `doc/results.rst` and the plots from a finished sign-off run.

`make plots` draws the PNGs in `doc/plots/` from a finished sign-off run and a model-records run,
named by `SIGNOFF_RUN` and `RECORDS_RUN` (build/signoff and build/records by default), and reruns
nothing. `SIGNOFF_RUN_NAME` and `RECORDS_RUN_NAME` say in each caption which runs they were.

## Layout of the repository

| Folder | Holds |
|---|---|
| netlist/ | one subcircuit a file (th, ladder, bias, preamp_array, slice, adjuster) and the top jarf_adc.sp |
| rtl/ | encoder.sv |
| flow/ | the encoder's OpenROAD flow (config.mk, constraint.sdc, encoder_flow.sh, timing.tcl) and write_spice.py, which writes the synthesised encoder as kit-cell SPICE |
| layout/ | core.py, which draws the slice and the adjuster with gdstk, implants.py, which checks their implant enclosure, and plot.py for doc/core.png |
| bench/ | ngspice testbenches, the integration deck, the working codes, the crossings configuration and the generated ramp input |
| measure/ | measurement code, run by signoff after each bench |
| model/ | the real-number model (jarf.sv), its Icarus runner, the driver of the model and agreement benches, and the long records |
| tests/ | tests of the measurement code and the implant check, their fixed inputs under tests/cases/, and the planted faults under tests/faults/ |
| signoff/ | jarf.toml, core.toml, the locked limits and the pending list |
| doc/ | the datasheet (datasheet.rst, with results.rst and plots/ written by results.py and plots.py), design review, design failures, crossings, bench clock duty, model records and the layout pictures |

The encoder is synthesised by `make encoder` to sky130_fd_sc_hd cells. The power bench runs that
netlist as the kit's transistors, and the ramp and sine benches run the same netlist in Icarus
through ngspice's d_cosim, which takes the ramp at tt from 12.9 to 7.5 minutes. `bench/ramp_input.sp`
is written by `python3 -m measure.stimulus`, and CI checks that it matches.
