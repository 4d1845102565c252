# bucket-lockin

bucket-lockin is a microwatt pilot-tone lock-in demodulator for the bias controller of
an optical modulator, in IHP SG13G2. It converts the square dither tone from the
monitor-photodiode TIA into a pseudo-differential DC error at a conversion gain of 40,
with a low-pass filter of about 40 Hz or 750 Hz selected by the `range` pin. It runs
from 1.08 to 1.32 V at 0 to 70 C.

```
        Cin (MIM)      preamp            mixer (NRZ)        lpf B (gm-C, 20 pF)   outbuf
 in ──┤├──┬──[OTA]──┬── p ──[TG, phase on clkb]── hb ──[gm/20]──┬──[x1]── outp
          │  Cf||PR │   └──[TG, phase on clk ]── ha ──[gm/20]──┬──[x1]── outn
          └────┤├───┘          ↑ break-before-make phases    lpf A             outbuf
  vmid ─PR─┬─ OTA(+)      clk, clkb ─[phase generator]
           ┴ Cdec      iref, range, pd ─[bias bank]─ tails, cascode bias, vmid = vdd/2, resets
```

A capacitive-feedback preamplifier (gain 41.5 at 100 kHz) drives an NRZ passive mixer, which tracks
the preamplifier onto hold node A while `clk` is high and onto hold node B while it is
low. Each hold node feeds a first-order gm-C filter whose subthreshold OTA divides its
signal current by 20 (4:1 in the input stage, 5:1 in the output mirrors), so a 20 pF
capacitor sets the corner from a tail of 6.7 nA or 125 nA. Two unity-gain buffers drive
the ADC. The output `outp - outn` is positive when the tone is high while `clk` is high.

## Ports

The top cell is `lockin` (design/lockin.spice). Its analog core `lockin_core` has the
same ports.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in | input | tone, 0.6 V common mode, up to 5 mV pp, from a 10 kOhm source |
| clk, clkb | input | complementary 100 kHz clock, `clk` high while the tone is high |
| iref | input | 1 uA sunk into a diode to vss |
| range | input | 1 for the high range (750 Hz), 0 for the low range (40 Hz) |
| pd | input | 1 powers down every bias but the vmid divider and ties the signal nodes to vmid |
| outp, outn | output | vmid +/- 0.1 V, each into a 1 pF sampling load |

Hold `pd` high for at least 200 us after power-up, so that vmid and the reset nodes
precharge.

## Results

Every figure below comes from the CI run on a clean clone of commit 3179c30, except
where the table names a make target. `make chain-5mv` and `make pd-pulse` ran on
commit 7cb69da, whose circuits and benches for them are those of 3179c30. The corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). The label says what was simulated. In
"extracted core" figures the filter, the bias bank and the buffers are extracted from
their layouts and the preamplifier and the mixer are schematics with estimated wire
loads. "Extracted" figures have every cell of the bench extracted. No figure comes
from a model yet.

| figure (bench) | limit | label | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| conversion gain, 2 mV, high range (`chain`) | 37 to 43 at tt, 34 to 46 | extracted core | 40.15 | 40.39 | 39.85 |
| gain with the tone in antiphase (`chain`) | -43 to -37 at tt, -46 to -34 | extracted core | -40.15 | -40.39 | -39.85 |
| gain at 5 mV (`make chain-5mv`, no row) | | extracted core | 40.64 | 40.80 | 40.27 |
| hold-node range from vmid at 5 mV, mV (`make chain-5mv`, no row) | | extracted core | -71 to 150 | -61 to 161 | -89 to 133 |
| low-range bandwidth, Hz (`lpf_ac`) | 25 to 60 | extracted | 43.1 | 41.7 | 43.2 |
| high-range bandwidth, Hz (`lpf_ac`) | 500 to 1100 | extracted | 732 | 702 | 737 |
| bandwidth ratio (`lpf_ac`) | 15 to 24 | extracted | 16.97 | 16.83 | 17.05 |
| bandwidth ratio of the drawn cells (`core_bw_ratio`, `signoff/core.toml`) | 15 to 24 | extracted, unit devices | 16.96 | 16.83 | 17.05 |
| bandwidth ratio, 30 mismatch samples at tt (`lpf_ac`) | 15 to 24 | extracted | 16.51 to 17.59 | | |
| filter DC gain, low over high range (`lpf_ac`) | 0.98 to 1.02 | extracted | 1.0000 | 1.0003 | 0.9969 |
| input noise, low range, uV rms (`noise`, estimate from .noise with fold-over) | at most 5 (stretch 2.5) | extracted core | 2.36 | 2.29 | 2.50 |
| input offset, mean -/+ 3 sigma of 30 samples at 27 C, mV (`offset`) | -1 to 1 | extracted core | -0.503 to 0.494 | | |
| input offset, mean -/+ 3 sigma of 30 samples at 70 C, mV (`offset`) | -1 to 1 | extracted core | -0.492 to 0.483 | | |
| supply current, uA (`chain`) | at most 12 at tt (stretch 6) | extracted core | 7.10 | 6.64 | 7.62 |
| preamplifier settling error, % (`chain`) | at most 5 | extracted core | 0.35 | 0.26 | 0.39 |
| preamplifier phase margin, deg (`stability`) | at least 60 | extracted core | 91.5 | 92.7 | 90.4 |
| filter phase margin, deg (`stability`) | at least 60 | extracted core | 89.8 | 89.8 | 89.7 |
| buffer phase margin, deg (`stability`) | at least 60 | extracted core | 71.4 | 72.0 | 71.1 |
| gain 1.5 ms after a wake (`wake`) | 34 to 46 | extracted core | 40.20 | 40.52 | 39.84 |
| offset, clk high minus clk low at start, mV (`clk_start`) | -0.05 to 0.05 | extracted core | -0.0007 | | |
| gain 1.5 ms after a 100 us power-down pulse (`make pd-pulse`, no row) | | extracted core | 40.27 | | |
| model against transistors | -5 to 5 % | model | not built | | |

Other figures of the same CI run, with no row: the preamplifier's smallest VDS margin
(VDS less the model's saturation voltage) is 99.7, 83.8 and 93.9 mV, its DC loop gain
55.4, 53.9 and 58.3 dB, its high-pass corner 263, 234 and 402 Hz, and its input noise
at 100 kHz 42.2, 39.8 and 46.8 nV/rtHz, at tt, ss_cold and ff_hot. The crossings of
devices, supply, temperature and passives are in doc/crossings.rst.

The model and the settle controller's rows stand on the pending list. The supply
current stretch goal is missed (7.1 uA at tt), and the noise stretch goal is met by a
margin of 3 nV at ff_hot. At 5 mV the hold nodes reach 161 mV from vmid at ss_cold,
beyond the plan's vmid +/- 0.15 V, because after the reset the preamplifier output
starts off centre (122 mV at tt and 167 mV at ff_hot 0.2 ms after a wake). The settle
controller's follower and re-centring are meant to remove that start offset.

## Tone against clock

The track-and-hold samples each level at the `clk` edge where the tone switches, so the
tone must not lead `clk`. The conversion gain stays within its typical limits of 37 to
43 for a tone from 71 ns before to 443 ns after the `clk` edge. Outside that window it
falls steeply on the leading side.

| tone delay after clk | -100 ns | -75 ns | -50 ns | 0 | 100 ns | 425 ns | 450 ns | 2.5 us |
|---|---|---|---|---|---|---|---|---|
| gain | 34.21 | 36.67 | 38.96 | see `chain` | 39.41 | 37.13 | 36.95 | 22.00 |

These figures come from `make phase` at tt on commit 8522175, with the filter, bias
bank and buffers extracted; its circuits and the `phase` bench are those of 3179c30. The window's edges are interpolated between the points beside them. The
quarter-period point is read at 2.52 ms, because its output still moves at 1.5 ms.

## Layout

The filter, the bias bank and the buffer are drawn by Magic scripts beside their
schematics (design/lpf_layout.tcl and so on), with the kit's devices placed and wired
by hand. `make layouts` draws them and extracts their capacitance, and
`signoff run signoff/core.toml` holds them to the kit's DRC deck, LVS and the
drawn filter's bandwidth ratio. Every bench of `signoff/lockin.toml` simulates the
extracted cells, with their unit transistors merged back into the schematic's
multi-finger devices and their tied-off dummies dropped, which keeps the long
transients at the schematic's CPU time. The preamplifier and the mixer are not drawn
yet and are simulated from their schematics with estimated wire loads.

| cell | size | matched groups |
|---|---|---|
| `lpf` | 120.2 um by 160.5 um | 4:1 input split in one common-centroid group with end dummies; 5:1 PMOS mirrors as interdigitated 0.5 um by 10 um fingers with dummies; 20 pF as a 4 by 4 array of 28.85 um MIM units on one bottom-plate sheet on vss |
| `bias` | 141.3 um by 105.4 um | 79-unit division array (4 diode, 71 switched, 4 output units) point-symmetric inside a dummy ring; PMOS master mirror and NMOS sinks common-centroid with dummies; the vmid divider as two interleaved sets of ten rhigh segments |
| `outbuf` | 34.7 um by 32.4 um | input pair ABBA with dummies; PMOS mirrors and the thick-oxide fold mirror side by side with dummies |

Guard rings surround the subthreshold devices. The plots in doc/img come from
`make layout-png`.

![lpf](doc/img/lpf_layout.png) ![bias](doc/img/bias_layout.png) ![outbuf](doc/img/outbuf_layout.png)

## Verification

The project's sign-off is the `signoff` command, which this project needs installed
(`signoff help`). It runs the benches in benches/ at every corner and holds each figure
to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every miss is on the pending list, signoff/pending, which CI
prints.

You need ngspice, xschem, Magic, KLayout's Python module, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make, Python 3 with the packages in requirements.txt, and `signoff`.

| command | what it does |
|---|---|
| `make demo` | netlists the cells and runs the `chain` bench at tt, printing its figures |
| `make test` | the measurement scripts' pytest tests, then `signoff run` on each configuration in signoff/ |
| `make pd-pulse` | the chain with a 100 us power-down pulse during conversion, at tt |
| `make chain-5mv` | the chain at 5 mV with the hold-node range, at every corner |
| `make clk-start` | the offset started with `clk` high against `clk` low, at tt |
| `make layouts` | draws the filter, bias bank and buffer in Magic from their scripts and extracts them |
| `make layout-png` | plots the drawn cells into doc/img |
| `make crossings` | the short benches and the chain at the crossing corners (doc/crossings.rst) |
| `make phase` | the chain at tt with the tone late and early, and the window of tone delay inside the typical gain limits |
| `make cpu-time` | CPU time of each whole-chain bench at tt |

## Files

| folder | contents |
|---|---|
| design/ | leaf schematics (xschem), the drawn cells' Magic scripts (`lpf_layout.tcl` and so on), `lockin_core.spice` and `lockin.spice` |
| benches/ | one ngspice deck a bench |
| scripts/ | measurement scripts shared by the benches |
| tests/ | pytest tests, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configurations (`lockin.toml` for the chain, `core.toml` for the drawn cells, crossings/ for `make crossings`), the locked limits and the pending list |
| doc/ | design review, design notes, crossings, CPU times, layout plots in img/ |
