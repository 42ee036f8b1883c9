# Real-number model

model/jarf.sv models the converter in SystemVerilog real numbers around the product's own encoder
(rtl/encoder.sv, instantiated unchanged). The track-and-hold follows its input through one pole while
CLK is high and takes g(x) = th_gain (x + th_a3_per_v2 x^3) plus one Gaussian noise draw at the
sampling instant, aperture_s after CLK falls. Each of the 15 preamps is two stages, each with a
gain, a time constant and a tanh output limit, so a full-scale step makes stage 2 slew from one
limit to the other as it does on transistors. At the evaluation edge each slice averages its
stage-2 input until it locks, then regenerates for slice_tau_s ln(slice_vref_v / |v|). A decision
that comes after CLKE falls is metastable, and the second latch keeps its previous bit.

The analog state is stepped every step_s with exact exponential updates. The clock edges, the
sampling instant and the decisions are events at their own times, so they do not move with the
step.

## Running it

```
iverilog -g2012 -o build/model/jarf.vvp model/jarf.sv rtl/encoder.sv
vvp build/model/jarf.vvp +params=params.txt +out=model.txt
```

From Python, `model.icarus.run(params, folder)` writes the parameter file, runs the model and
returns a `ModelRun` of numpy arrays. `ModelRun.codes()` gives the binary code of every sample
from the capture on the third DCLK rising edge after the CLK rise that ends its hold, the same
rule as measure/codes.py. Every failure raises `MeasureError`.

The model takes about 20 us of CPU a step, so a 70-period record at 1 ps steps takes about 4 s and
a 4096-sample record about 3.5 minutes.

## Parameters

The file holds one `name value` line for each parameter in SI units, and `#` starts a comment. A
missing, unknown, repeated or unreadable parameter stops the run with `$fatal` (exit code 1) and an
`error:` line.

| Name | Meaning |
|---|---|
| step_s | time step of the analog state |
| period_s, clk_high_s | CLK period and high time |
| clk_fall_s | first CLK fall (mid-supply crossing); CLK falls at clk_fall_s + n period_s |
| samples | CLK falls recorded; the run ends five periods after the last |
| reset_s | RST_N is low until this time |
| in_amplitude_v, in_frequency_hz, in_phase_rad | differential input A sin(2 pi f t + phase) |
| th_gain, th_a3_per_v2 | track-and-hold transfer g(x) |
| th_tau_s | track-and-hold pole in track |
| aperture_s | sampling instant after CLK falls |
| noise_v, noise_seed | rms noise added to each held value, and its seed |
| threshold1_v .. threshold15_v | nominal clocked thresholds at the hold node, lowest first |
| stage1_gain, stage1_tau_s, stage1_limit_v | preamp stage 1 |
| stage2_gain, stage2_tau_s, stage2_limit_v | preamp stage 2 |
| eval_delay_s, eval_high_s | CLKE rise after CLK falls, and CLKE high time |
| clkd_delay_s | CLKD rises this long after CLKE falls and falls this long after CLKE rises |
| dclk_delay_s | DCLK rises this long after CLKD rises and falls this long after CLKD falls |
| slice_lock_s | time from the evaluation edge until the slice stops taking its input |
| slice_tau_s, slice_vref_v | regeneration time constant, and the level reached at once |

The model also refuses orderings that its event processes cannot follow. For example, the aperture
must lie inside the hold and the lock must end before CLKE falls.

## Records

The output file is written as the run goes, one record a line, and ends with `done`.

| Record | Fields |
|---|---|
| `sample N T_FALL X_IN Y_HELD BITS META` | CLK fall time, input at the sampling instant, held value with noise, T1..T15 after the evaluation (T1 first), metastable slices |
| `edge N v1 .. v15` | stage-2 outputs at the evaluation edge of sample N |
| `end N v1 .. v15` | stage-2 outputs at the end of its hold (the next CLK rise) |
| `capture T GRAY` | each DCLK rising edge and the D that the receiver takes there, which is D as it stood just before the CLKD rise |

The edge and end values are the last ones on the step grid at those edges, so they can be up to one
step early.
