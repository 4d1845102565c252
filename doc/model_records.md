# Model and long records

The Python model in model/ describes the chain block by block, with the parameters of
each block taken from short transistor runs at the corner in question. It serves the
`model_gain` row, which holds its conversion gain to within 5 % of the transistors', and
it produces the records that are too long for ngspice: the low-range step response,
ten seconds of output noise, the zero-crossing error of the bias loop and the gain
against the tone's delay. Every figure on this page is labelled model. The block runs
behind it simulate the preamplifier and the mixer from their schematics and the
filters, the bias bank and the buffers from their extracted layouts.

## Blocks

| module | block | equations |
|---|---|---|
| `preamp.py` | preamplifier | Cin/Cf lowered by the loop gain, one-pole loop (tau) after the source RC (tau_in), high-pass corner and its droop |
| `track_hold.py` | NRZ mixer | each path tracks the preamplifier while its switch is closed, shares charge with it on reconnection (the hold node moves by share times the difference) and steps by its pedestal on opening, the tone delayed against clk |
| `gmc_filter.py` | filters | fc = gm / (2 pi C), output current I_out,max tanh(v_in / 2 n UT), so large steps slew at 2 pi fc 2 n UT |
| `buffer.py` | buffers | gain and offset |
| `noise.py`, `offset.py` | errors | output noise density from the noise bench's densities, offsets |
| `conversion.py` | chain | conversion gain = preamplifier gain x NRZ factor x filter compression x filter gain x buffer gain |

The NRZ factor is never computed from a formula in the conversion gain. It is the mean
of the hold-level difference (hold B less hold A) over the preamplifier's gain times the
tone, from a transient of the preamplifier and the mixer with both filters as load. The
compression is the filters' own large-signal factor, the settled difference of the two
filters on the measured hold waveforms (where the mean of tanh((h - y) / 2 n UT) is zero)
over their mean difference. It is 1.0035 at tt with a 2 mV tone, because the pair
compresses the short dip after each reconnection.

The block runs are decks in model/decks, run through scripts/run_decks.py with the
corner's header and netlist.

| deck | run | parameters |
|---|---|---|
| `preamp.sp` | preamplifier with the mixer and filters as load, .ac, then a 2 mV input step with hold A tracking | `preamp_gain` (10 kHz), `preamp_hp_hz`, `preamp_tau_ns`, `preamp_tau_in_ns` |
| `nrz.sp` | preamplifier, mixer and filters, a 2 mV tone in phase for 8 periods, the last 6 measured | `nrz_factor`, `share`, pedestals, `open_delay_ns`, `close_delay_ns`, `compression` |
| `filter.sp` | filter and buffer on both ranges, .ac, and an open-loop filter swept from -0.2 to 0.2 V | `filter_fc_*_hz`, `filter_gain_*`, `buffer_gain_*`, `i_max_*_na`, `two_n_ut_*_mv`, offsets |
| benches/noise_*.sp | the noise bench's own decks | densities, `noise_input_uv` |

The block decks start with both clocks low and the hold reset asserted, which opens
both switches, so that the operating point never sees the preamplifier output tied to a
reset hold node. At tt the gain decks take about 25 CPU-seconds and the noise decks
about 14, so the `model` bench runs the gain decks alone and `make model-blocks` adds
the noise decks for the records.

## Model against transistors

The `model` bench runs the gain decks, computes the model's gain, then runs `lockin_core`
at 2 mV in phase on the high range, with the control lines of
benches/core_controls.spice. The run stops at 0.9 ms and its gain at 1.52 ms is read
from the fitted settling, or the run goes on to 1.52 ms under the chain bench's
settledness gate when the fit is not trustworthy (see the design notes). Run it one
corner at a time:

    signoff sim signoff/lockin.toml model --corner tt --samples 0 -j 1 --out build/sim/model

| corner | model | transistors | error | limit |
|---|---|---|---|---|
| tt | 40.530 | 40.397 | +0.33 % | -5 to 5 % |
| ss_cold | 40.664 | 40.511 | +0.38 % | -5 to 5 % |
| ff_hot | 40.154 | 40.020 | +0.33 % | -5 to 5 % |

Each row comes from the command above with its corner. The ss_cold and ff_hot rows
were run before the testbench released pd 5 us ahead of the tone. At tt that change
moved the transistor gain from 40.394 to 40.397. The gain decks took 22 to 26 s
and `lockin_core` 154 to 209 s, one ngspice process at a time, so the bench costs 3.1 to
4.1 CPU-minutes a corner. `lockin_core`'s output moved by 0.08 to 0.12 % over its last
100 us, well inside the 0.5 % gate. The model reads 0.33 to 0.38 % high at every
corner. These rows come from runs to 1.52 ms. The early read of commit 2ace9c0 gave
gains 0.006 to 0.013 % higher at the three corners.

## Long records

`make model-records` runs the block decks at tt (`make model-blocks`, which you can point
at another corner with `MODEL_CORNER=ss_cold`) and then each record. The records write
their data to build/model and their figures to stdout. The figures below are from
`make model-records` at tt on commit 3e004ea, and the bias loop from a rerun of its
record (`python3 -m model.records loop`) with the offset of the CI run of 48ed8f5.

### Low-range step

A tone is switched on with both filters settled at vmid, and each filter follows its
hold waveform through the pair's tanh, averaged over a clock period
(`make model-step`, step_low.csv for 2 mV and step_low_5mv.csv for 5 mV, columns
t_s,vdiff_v).

| figure | 2 mV | 5 mV |
|---|---|---|
| final output, mV | 81.58 | 205.46 |
| gain | 40.79 | 41.09 |
| settling to 1 %, ms | 17.46 | 19.22 |
| largest slope of outp - outn, mV/ms | 19.2 | 30.8 |

A linear first-order filter at 43.1 Hz settles to 1 % in 16.99 ms. The slew rate of
each low-range filter is 17.0 mV/ms. At 5 mV each filter starts 103 mV from its final
level, where the pair delivers 93 % of its current, so the step slews for its first few
milliseconds and settles 2.2 ms later than the linear filter. The 5 mV gain is 0.7 %
above the 2 mV gain, because the pair compresses the reconnection dip more.

### Output noise

Ten seconds of outp - outn at 4 kHz come from a seeded generator (seed 1) whose
spectrum is shaped by the output density (`make model-noise`, noise_record.csv and
noise_spectrum.csv). The density is that of the noise row's estimate: the folded
hold-node noise through the filter, the filter's own noise and the buffer's floor up to
the filter's noise bandwidth on each path, and the baseband across the half-period
delay, on the low range from 0.1 Hz. ngspice has no periodic noise analysis, so like the
row this is an estimate from .noise with sampling fold-over.

| figure | value |
|---|---|
| record rms, uV | 87.8 |
| density summed over the record's bins to 2 kHz, uV | 97.0 |
| noise row's estimate at the output (`input_uv` 2.362 times 40), uV | 94.5 |
| record over the row's estimate | 0.929 |
| spread of a ten-second rms between seeds (one sigma) | 6.7 % |
| record referred to the input through the model gain, uV | 2.17 |

Two thirds of the variance lies below 20 Hz and a seventh below 0.2 Hz, mostly the
filters' own noise, which rises towards low frequencies, so a ten-second record scatters
by about 7 % from seed to seed. The record's 7 % shortfall is inside that scatter. The
density summed over the record's 0.1 Hz bins is 2.6 % above the row's figure, because
the first bin stands for 0.05 to 0.15 Hz while the row starts at 0.1 Hz, and that bin
alone holds a tenth of the variance. The record's Welch spectrum (2 s segments) against
the density:

| band, Hz | 0.5 to 2 | 2 to 8 | 8 to 32 | 32 to 128 | 128 to 512 |
|---|---|---|---|---|---|
| spectrum over density | 1.04 | 1.11 | 0.86 | 0.97 | 0.95 |

### Zero-crossing error of the bias loop

The modulator bias loop integrates outp - outn and moves the bias so that the tone
vanishes. The tone's peak-to-peak amplitude is taken equal to the bias error referred
to the input, and the integrator sets the loop's crossover to 1 Hz on the low range. The
loop starts from a 2 mV error and runs on the noise record above (`make model-loop`,
loop.csv). The model has no mismatch, so the offset is the offset row's
mean -/+ 3 sigma at 27 C from the clean-clone CI run of commit 48ed8f5, -0.302 to 0.303
mV input-referred.

| case | residual bias error, uV | share of a 2 mV tone |
|---|---|---|
| offset at its mean (0.5 uV) | -0.49 | -0.025 % |
| mean + 3 sigma | -303.0 | -15.1 % |
| mean - 3 sigma | 302.0 | 15.1 % |
| noise, rms over the last 5 s | 0.92 | 0.046 % |

The loop settles from 2 mV to within 1 % in 0.71 s. Its zero crossing is the input
offset with the opposite sign, so at 3 sigma the bias sits 15 % of a 2 mV tone's
worth away from null. The noise adds under 1 uV at a 1 Hz crossover.

### Gain against tone delay

The track-and-hold model runs with the tone late or early against clk over a whole
period, and the filters settle on its hold waveforms through their tanh
(`make model-phase`, phase.csv, columns delay_ns,gain). The transistor points come from
`make phase-curve` at tt (the `phase` bench, `lockin_core` with the control lines from
sources, filter, bias bank and buffers extracted, on commit 9bdd6b9),
and the 500 ns point from a run of the same deck with the delays 450 and 500 ns.

| tone delay after clk | -100 ns | -75 ns | -50 ns | 0 | 100 ns | 425 ns | 450 ns | 500 ns | 2.5 us |
|---|---|---|---|---|---|---|---|---|---|
| model | 33.95 | 36.35 | 38.45 | 40.78 | 40.07 | 37.86 | 37.70 | | 22.53 |
| transistors | 34.30 | 36.82 | 39.16 | | 39.68 | 37.50 | 37.34 | 37.00 | 22.09 |
| error | -1.0 % | -1.3 % | -1.8 % | | +1.0 % | +1.0 % | +1.0 % | | +2.0 % |

| window of tone delay for a gain of 37 to 43 | model | transistors |
|---|---|---|
| earliest tone, ns | -67.2 | -73.0 |
| latest tone, ns | 555.3 | 500.6, extrapolated from 450 and 500 ns |

The window's late edge misses the transistors' by 55 ns. On the late side the gain
falls by only about 0.7 per 100 ns, and the model's track-and-hold sits 1 % above the
transistors there (its in-phase gain is 40.78, against 40.53 from the measured NRZ
factor), which moves the crossing of 37 that far. The model does not include the
preamplifier output's kick as a switch opens, nor the mixer's switch resistance. The
gain a quarter period late is 2.0 % high, and without the filters' tanh it would be
11 % low, because at that delay each hold node swings by the full step for a quarter
of the period. Two runs of the deck with delays of 550 and 600 ns stopped with
"timestep too small" at node iref at 1.11 ms and gave no figure.
