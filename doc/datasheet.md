# bucket-lockin datasheet

bucket-lockin is a microwatt lock-in demodulator for the pilot tone of an optical
modulator's bias loop, in IHP SG13G2. It takes the square dither tone from the
monitor-photodiode TIA and gives a pseudo-differential DC error whose difference
`outp - outn` is 40 times the tone's peak-to-peak amplitude. The sign follows the tone's
phase: the output is positive when the tone is high while `clk` is high. A `range` pin
selects an output bandwidth of about 40 Hz or about 750 Hz, and the conversion gain is
the same on both.

The tone is AC-coupled into a capacitive-feedback preamplifier with a gain of about 42.
An NRZ passive mixer tracks the preamplifier onto one hold node while `clk` is high and
onto the other while it is low. Each hold node feeds a first-order gm-C filter with a
20 pF capacitor, whose subthreshold OTA divides its signal current by 20, so the corner
is set by a tail current of a few nA. Two unity-gain buffers drive the ADC. A settle
controller, clocked by `clk`, sequences the wake from power-down and raises `ready`.

## Ports

The cell is `lockin` (design/lockin.spice), with its pins in this order.

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply, no second domain |
| in | input | 0.6 V common mode, up to 5 mV pp, 10 kOhm source | dither tone from the monitor TIA, AC-coupled inside |
| clk, clkb | input | CMOS, 100 kHz | complementary clock, `clk` high while the tone is high |
| iref | input | 1 uA sunk into a diode to vss | reference for every bias current |
| range | input | CMOS | 1 selects the high range (750 Hz), 0 the low range (40 Hz) |
| pd | input | CMOS | 1 powers down every bias but the vmid divider (0.2 uA) and holds the preamplifier, the hold nodes and the filter outputs at vmid. `outp` and `outn` are not driven |
| outp, outn | output | within 0.18 V of vmid (the hold nodes reach 174 mV from vmid with a 5 mV tone at ss_cold, `chain_5mv` in the CI run of 7362db4, extracted core) | pseudo-differential DC pair, 1 pF sampling load each |
| ready | output | CMOS | high once the outputs have settled after a wake |

The output common mode, vmid, is half the supply and comes from an unfiltered divider inside.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| tone | square, in phase with `clk`, 0.6 V common mode, up to 5 mV pp, through 10 kOhm |
| clock | 100 kHz, `clk` and `clkb` complementary |
| reference | 1 uA into `iref` from its own supply |
| load | 1 pF on each output |

The figures below are simulated at three corners: tt (1.2 V, 27 C), ss_cold (ss devices
and wcs passives at 1.08 V and 0 C) and ff_hot (ff devices and bcs passives at 1.32 V
and 70 C). No trim is needed or provided.

## Waking the IP

Hold `pd` high while the supply comes up and for at least 200 us after it, so that the
vmid divider can precharge the reset nodes. While `pd` is high the bias bank is off, the
preamplifier's inputs and output, the hold nodes and the filter outputs are held at
vmid, and `ready` is low.

When you release `pd`, the controller passes the release through a two-flop
synchroniser on `clk`, so the sequence starts one to two clock cycles later. It then
keeps the preamplifier as a follower for 4 cycles so that its offset is stored instead
of amplified, re-centres it for 8 cycles, and runs the filters on the high range until
256 cycles (2.56 ms) after the synchronised release, whatever `range` is. `ready` then
rises, and the outputs carry the settled conversion. The clock must run throughout the
wake, because the controller counts its edges. Once `ready` is high the controller
gates its own clock, so no logic switches while the chain demodulates.

Raising `pd` again at any time clears `ready` at once and restarts the sequence at the
next release.

The controller's logic is simulated as gates in d_cosim and draws no supply current in
the simulation. From the kit's typical Liberty data it adds about 0.06 uA while it
counts and about 0.015 uA once its clock is gated, which the supply-current figures do
not include.

### Starting a simulation

A plain testbench can start the IP in power-down. Apply the supply as a DC source at its
final value from time zero, feed 1 uA (within 10 %) into `iref` from its own supply, run
`clk` and `clkb` from time zero, and hold `pd` high from time zero for at least 200 us.
Release `pd` between two rising edges of `clk`. `range` may be at either level, because
the controller holds the high range until `ready`. You need no nodeset, initial
condition or supply ramp. Every node of the bias bank has a DC path while `pd` is high.

At reltol 5e-4 ngspice finds the operating point with its default settings at tt. At
tighter tolerances, and at ss_cold, it falls back to its transient operating point,
which need not be a DC solution, so vmid can start below half the supply. Run the
transient at reltol 5e-4, because at 1e-3 the time step can collapse a few microseconds
after the release at ss_cold.

At the operating point the controller's outputs read low. In d_cosim a `pd` that is
high at time zero reaches the controller with no event, so the outputs take their reset
levels only at the first rising edge of `clk`. This is why `clk` must run from time
zero.

The `start` bench does exactly this, with `pd` released at 205 us and no tone, and reads
the chain 0.2 ms after the release. The `chain` and `chain_5mv` benches start the same
way, with the tone at its mid-level until the release. The table gives its figures at each corner, with a
DC supply and nominal reference, and with the reference 10 % low or high while a 10 mV
supply ripple in phase with `clk` (stepping 20 ns after each edge) runs in series with
the supply.

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| input-referred offset, DC supply, mV | 0.0016 | -0.0001 | 0.0020 |
| input-referred offset, iref 0.9 uA with ripple, mV | -0.0022 | -0.0034 | -0.0034 |
| input-referred offset, iref 1.1 uA with ripple, mV | -0.0029 | -0.0039 | -0.0043 |
| supply current running, DC supply, uA | 7.09 | 6.61 | 7.65 |
| supply current running, iref 0.9 / 1.1 uA with ripple, uA | 6.48 / 7.71 | 6.02 / 7.20 | 7.01 / 8.30 |
| supply current in power-down, DC supply, uA | 0.20 | 0.17 | 0.42 |

These figures come from `signoff sim signoff/lockin.toml start --corner
tt,ss_cold,ff_hot -j 2` on commit 9e20c70, with the filter, the bias bank and the
buffers extracted and the preamplifier and the mixer as schematics, without mismatch.
The nine runs took 270 s of CPU time. The rows `start_offset` and `start_supply` hold the
offset within the specification's 1 mV and the running supply current within 4 to
12 uA at every corner, and their `_iref_ripple` rows do the same for the other cases.

## Switching the range

You can change `range` at any time, and no hold is needed. The filter state is
continuous and the filter's DC gain is equal on both ranges, so the output does not
step. After a change of tone on the low range the output settles with the filter's
time constant of about 4.1 ms, and a large step is further limited by the filter's
slew rate.

## Tone timing

Each path samples its level at the `clk` edge where the tone switches, so the
conversion gain depends on when the tone arrives. At tt the gain stays within its
typical limits of 37 to 43 for a tone from 73 ns before to about 500 ns after the `clk`
edge. A tone that lags loses about 0.7 of gain per 100 ns, while a tone that leads is
sampled after its own edge and loses gain steeply. Keep the tone's delay after `clk`
inside that window. The window was measured by `make phase-curve` at tt on commit
9bdd6b9, with the filter, the bias bank and the buffers extracted and the preamplifier
and the mixer as schematics, and its late edge is extrapolated from the points at 450
and 500 ns.

Path B samples at the rising edge of `clk` and path A at the falling one, so each edge
of the tone sets the gain of one path. A tone whose rise and fall are delayed by
different amounts (for example a TIA that falls faster than it rises) must keep each
edge inside its own window:

| edge moved alone | window inside 37 to 43 at tt |
|---|---|
| rising edge of the tone | 105.9 ns early to 1037 ns late |
| falling edge of the tone | 107.0 ns early to 967 ns late |

The windows come from `make phase-edges` (commit a1dfb96, extracted filter, bias bank
and buffers, schematic preamplifier and mixer), which moves one edge at a time from
125 ns early to 1100 ns late. With the falling edge alone 100 ns early the gain is
37.36, and 100 ns late 40.03, against 40.39 with both edges on `clk`. When both edges
move together their losses add, so the window of the whole tone is narrower than
either edge's own.

## Results

Every figure is labelled with what was simulated. "extracted" figures simulate the
drawn filter, bias bank and buffers from their extracted layouts. The preamplifier and
the mixer are not drawn yet, so a bench that contains them simulates them from their
schematics with estimated wire loads. Figures of the model come from the Python model
of errors and noise.

The schematic column holds the short benches only; the whole-chain benches were not
run with every cell a schematic. The model column holds the model's agreement with the
transistors on the conversion gain, the one figure that the model is held to. The
model's long records are in the curves below and in doc/model_records.md. The table is
written by `make results`.

<!-- results table: begin -->
This table is generated by `scripts/results_table.py`. Edit the script or rerun it, never the table.

| figure | limit | where | schematic | extracted | model |
|---|---|---|---|---|---|
| conversion gain, 2 mV, high range, at tt, V/V | 37 to 43 | tt | none | **40.4**† | none |
| conversion gain, 2 mV, high range, V/V | 34 to 46 | tt / ss_cold / ff_hot | none | 40.4 / **40.56** / 40.03† | none |
| gain with the tone in antiphase, at tt, V/V | -43 to -37 | tt | none | **-40.4**† | none |
| gain with the tone in antiphase, V/V | -46 to -34 | tt / ss_cold / ff_hot | none | -40.4 / **-40.53** / -40.01† | none |
| low-range bandwidth, Hz | 25 to 60 | tt / ss_cold / ff_hot | 38.7 / **37.42** / 38.78 | 38.53 / **37.28** / 38.55 | none |
| high-range bandwidth, Hz | 500 to 1100 | tt / ss_cold / ff_hot | 734.7 / **704.9** / 739.7 | 731.6 / **702.2** / 736.4 | none |
| bandwidth ratio, high over low | 15 to 24 | tt / ss_cold / ff_hot | 18.99 / **18.84** / 19.07 | 18.99 / **18.83** / 19.1 | none |
| bandwidth ratio, mismatch samples | 15 to 24 | tt, 30 samples | **18.34** to 19.42 | **18.62** to 19.53 | none |
| filter DC gain, low over high range | 0.98 to 1.02 | tt / ss_cold / ff_hot | 0.99983 / 1.0003 / **0.99509** | 0.99994 / 1.0003 / **0.99647** | none |
| input noise, low range, estimate from .noise with fold-over, uV rms | at most 5 | tt / ss_cold / ff_hot | 2.336 / 2.261 / **2.471** | 2.326 / 2.253 / **2.459**† | none |
| input noise, stretch goal, uV rms | at most 2.5 (stretch) | tt / ss_cold / ff_hot | 2.336 / 2.261 / **2.471** | 2.326 / 2.253 / **2.459**† | none |
| input offset, mean -/+ 3 sigma, mV | -1 to 1 | tt 27 C / tt 70 C, 30 samples | none | -0.3264 to **0.4052** / -0.3222 to 0.4012† | none |
| supply current, high range, at tt, uA | at most 12 | tt | none | **7.079**† | none |
| supply current, stretch goal, uA | at most 6 (stretch) | tt | none | **7.079**† | none |
| preamplifier settling error, % | at most 5 | tt / ss_cold / ff_hot | none | 0.1734 / 0.1546 / **0.2859**† | none |
| preamplifier phase margin, deg | at least 60 | tt / ss_cold / ff_hot | 91.6 / 92.78 / **90.44** | 91.52 / 92.7 / **90.39**† | none |
| filter phase margin, deg | at least 60 | tt / ss_cold / ff_hot | 89.83 / 89.86 / **89.81** | 89.77 / 89.8 / **89.74**† | none |
| buffer phase margin, deg | at least 60 | tt / ss_cold / ff_hot | 71.74 / 72.29 / **71.43** | 71.41 / 71.95 / **71.06**† | none |
| gain 1.5 ms after a wake, V/V | 34 to 46 | tt / ss_cold / ff_hot | none | 40.43 / **40.53** / 40.01† | none |
| model against transistors, conversion gain, % | -5 to 5 | tt / ss_cold / ff_hot | none | none | 0.3089 / 0.3501 / **0.3693** |

| label | run |
|---|---|
| schematic | commit c449a88 (circuits of 7362db4), `signoff sim signoff/lockin.toml lpf_ac noise stability --schematic -j 2` |
| extracted | commit 7362db4, `.ci/run` on a clean clone (`signoff run signoff/lockin.toml`) |
| model | commit 7362db4, `.ci/run` on a clean clone (`signoff run signoff/lockin.toml`) |

Each cell lists the figures of its label in the order of the places in the third column. A range is the least and greatest figure of the samples. The figure nearest to its limit is in bold.

† The bench of this figure simulates the drawn cells extracted and the others from their schematics, so signoff labels it schematic.
<!-- results table: end -->

## Curves

The curves come from `make curves`, which plots the runs of `make lpf-response`,
`make amplitude`, `make phase-curve` and `make wake-curve` and the records of
`make model-records`. Each plot names its run and label under its axes.

![Filter response on both ranges](img/lpf_response.png)

The filter's response on both ranges, from the drawn filter, bias bank and buffer
input at tt.

![Gain against tone amplitude](img/gain_amplitude.png)

The conversion gain against the tone's amplitude on the high range, at tt. It rises
from 40.26 at 0.5 mV to 40.74 at 5 mV, so the output is linear in the tone to within
1.2 % over the input range. These gains come from `make amplitude` on commit 0dd98fd,
with the settle controller in `lockin`, the filter, the bias bank and the buffers
extracted and the preamplifier and the mixer as schematics. Its 2 mV run gives 40.39,
as the `chain` bench does.

![Gain against tone delay](img/gain_delay.png)

The conversion gain against the tone's delay after `clk` over a whole period, from the
model (line) and from the `phase` bench's transistor runs (points) at tt. The model's
window inside 37 to 43 reaches 555 ns late against about 500 ns on transistors (see
doc/model_records.md).

![Low-range step](img/step_low.png)

The differential output after a 2 mV and a 5 mV tone is switched on with the filters
at rest on the low range (model, tt). It settles to 1 % in 17.5 ms at 2 mV and 19.2 ms
at 5 mV, where the filters slew.

![Output noise spectrum](img/noise_spectrum.png) ![Output noise record](img/noise_record.png)

The output noise on the low range: the spectrum of a ten-second record from a fixed
seed against its density, and the record itself (model, tt). Its rms is 87.8 uV, 0.93
of the `noise` row's estimate times the conversion gain.

![A wake](img/wake.png)

A wake with `range` low and a 2 mV tone (extracted core, tt). `ready` rises 2.575 ms
after the release of `pd`, when the controller hands the filters to the low range. The
output moved by 0.04 mV in the 1.3 ms after that, which puts the low-to-high gain ratio
at 0.9995 (`make chain-low-range`).

## Layout

The filter, the bias bank and the buffer are drawn in Magic from the scripts beside
their schematics. The plots come from `make layout-png`.

![Filter layout](img/lpf_layout.png) ![Bias bank layout](img/bias_layout.png) ![Buffer layout](img/outbuf_layout.png)

## Symbol

design/lockin.sym is an xschem symbol of `lockin` with its pins in the order of the
port table. Its netlist line is an X line that calls the SPICE subcircuit `lockin`, and
xschem descends into no schematic for it, so you must include design/lockin.spice and
the cells' netlists in your own deck. design/lockin.spice names the controller's files
under `$ROOT`, which signoff replaces with the project's folder. In a deck of your own,
replace it with that folder yourself, and run `make ctrl` first to build the files. xschem finds the symbol when design/ is in its
library path or is the folder it runs in. design/lockin_example.sch places it with a
2 mV tone through 10 kOhm, the clocks, the reference and 1 pF loads. `make symbol`
netlists the example and checks that the X line's pins match the `.subckt lockin`
line.

## Simulation cost

The CPU time of every bench in CI and of the runs behind the curves is listed in the
[CPU time](cpu_time.rst) table. The runs behind the curves are not part of CI.
`make amplitude` runs five transients of `lockin`, one for each tone amplitude and two
at a time, and took 952 s of CPU time and 576 s of wall time at tt on commit 0dd98fd,
with other simulations sharing the machine. `make lpf-response` takes about 10 s.
