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
VIP,VIN ─► th (x2) ─► VFP,VFN ─┬─► preamp_array (15 + 4 dummies) ─► slice (x15) ─► encoder ─► D[3:0]
REFP,REFN ─► ladder (replica followers, 16 x res_high_po) ─┘                  ▲              ▲
CLK ──┬─► th (high tracks, low holds)                                         │              │
      └─► adjuster (DUTY[2:0], DELAY[2:0]) ─► CLKE (slices) ──────────────────┘   CLKD ──────┘, DCLK
IBIAS ─► bias ─► VBN, VBP (every block, the adjuster's starved stages too)
```

## Results

Every figure below is from the schematic (hand-written SPICE netlists with junction areas and
estimated wire loads, simulated in ngspice 45 with the kit's models), made by
`signoff run signoff/jarf.toml` (the CI run) unless the row says otherwise. Nothing has been drawn
or extracted yet, and the real-number model does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Distinct codes on the interleaved ramp (worse half) | at least 16 | 16 | 16 | 16 | met |
| Code reversals on the ramp (worse half) | at most 0 | 0 | 0 | 0 | met |
| SNDR, whole circuit, 64-sample record at 193.75 MHz | at least 22 dB at tt | 25.24 dB | not run | not run | met |
| Power, every supply, reference and the bias current | at most 40 mW at tt | 39.83 mW | not run | not run | met |
| Track-and-hold SNDR, loaded by the preamp array | at least 38 dB | 52.28 dB | 60.00 dB | 50.30 dB | met |
| Linearity yield, 30 mismatch samples at 1.62 V (DNL within 0.5 LSB, INL within 0.6 LSB) | at least 0.9 at tt | 1.0 (30 of 30) | not run | not run | met |
| First latch within 10% of the rails after the evaluation edge, 10 mV overdrive | at most 1.3 ns at ss_cold | not run | 0.777 ns | not run | met |
| Second latch holds the right decision, +10 and -10 mV | 1 at ss_cold | not run | 1 | not run | met |
| Duty at DUTY 0 | at most 52% | 50.14% | 50.29% | 50.51% | met |
| Duty at DUTY 7 | at least 58% | 61.96% | 64.95% | 57.56% | missed at ff_hot |
| Largest duty step | at most 3% | 1.95% | 2.77% | 1.11% | met |
| Smallest duty step | at least 0 | 1.33% | 0.67% | 0.85% | met |
| Evaluation margin to front-end settling and hold end (own row) | at least 0 ns | 0.298 ns | 0.029 ns | 0.236 ns | met |
| Largest gate voltage on a bootstrap device at 1.98 V (own row) | at most 1.98 V | 2.097 V | 2.207 V | 2.077 V | missed |
| Stage-1 time constant, mean of 30 samples at 1.62 V (own row) | at most 100 ps at tt | 246 ps | not run | not run | missed |
| SNDR from the model at the worst corner | at least 22 dB | | | | model not built |
| Model against transistors at tt | within 1.5 dB | | | | model not built |
| Encoder bench, reset test, setup and hold slack, routing | | | | | not built |

A few more figures from the same run, all schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Evaluation edge after CLK falls, working codes (duty) | 0.948 ns | 1.221 ns | 0.836 ns |
| Duty at the working code | 55.21% | 57.97% | 53.37% |
| CLKD after CLKE falls | 0.685 ns | 0.906 ns | 0.590 ns |
| Track-and-hold noise, estimate from .noise (not in the transient) | 252 uV | 220 uV | 267 uV |
| Follower settling to 0.1 LSB after CLK falls | 0.324 ns | 0.324 ns | 0.354 ns |
| Ideal 4-bit quantiser on the same 64 samples | 25.28 dB | | |

The thresholds bench at tt and 1.62 V gives a worst DNL of 0.19 to 0.40 LSB and a worst INL of 0.14 to
0.43 LSB over its 30 samples, a stage-1 gain of 1.6 and a stage-2 gain of 3.6.

Open rows and parts are listed in `signoff/pending`, which CI prints. The last line of
`signoff run` is the verdict: only SIGNOFF PASS is signed off, and JARF is at SIGNOFF OPEN.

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
| DCLK | output | CMOS | CLKD inverted, rises about 1.1 ns after D changes |

The working codes are DUTY = 3 and DELAY = 5 (`bench/codes.sp`), chosen at tt as the duty nearest
56% and the evaluation edge nearest 950 ps, and held at every corner. A conversion sampled on a CLK
falling edge is captured by the receiver on the third DCLK rising edge after it.

## Using it

The machine needs ngspice, Yosys (with `read_slang`), the sky130A PDK under `$PDK_ROOT`, Python 3
with numpy and pytest, and `signoff`, the sign-off command that judges every row. On a fresh
machine:

```
make conversion    # one 64-sample sine conversion at typical, with its SNDR
make test          # the measurement code's tests (pytest)
```

`.ci/run` installs the Python packages, builds the encoder netlist, runs `make test` and then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| netlist/ | one subcircuit a file (th, ladder, bias, preamp_array, slice, adjuster) and the top jarf_adc.sp |
| rtl/ | encoder.sv |
| flow/ | write_spice.py, which writes the synthesised encoder as kit-cell SPICE |
| bench/ | ngspice testbenches, the working codes and the generated ramp input |
| measure/ | measurement code, run by signoff after each bench |
| tests/ | tests of the measurement code |
| signoff/ | jarf.toml, the locked limits and the pending list |
| doc/ | design review and design failures |

The encoder is synthesised by `make encoder` to sky130_fd_sc_hd cells and written as SPICE, so the
whole-circuit benches run the logic as the kit's transistors. `bench/ramp_input.sp` is written by
`python3 -m measure.stimulus`, and CI checks that it matches.
