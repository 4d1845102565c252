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

A capacitive-feedback preamplifier (gain 43) drives an NRZ passive mixer, which tracks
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

Every figure below is a schematic figure (transistors with estimated wire loads) from
`signoff run signoff/lockin.toml` unless it says otherwise. The corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C).

RESULTS_TABLE

## Verification

The project's sign-off is the `signoff` command, which this project needs installed
(`signoff help`). It runs the benches in benches/ at every corner and holds each figure
to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every miss is on the pending list, signoff/pending, which CI
prints.

You need ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with
the packages in requirements.txt, and `signoff`.

| command | what it does |
|---|---|
| `make demo` | netlists the cells and runs the `chain` bench at tt, printing its figures |
| `make test` | the measurement scripts' pytest tests, then `signoff run` on each configuration in signoff/ |
| `make pd-pulse` | the chain with a 100 us power-down pulse during conversion, at tt |
| `make clk-start` | the offset started with `clk` high against `clk` low, at tt |
| `make cpu-time` | CPU time of each whole-chain bench at tt |

## Files

| folder | contents |
|---|---|
| design/ | leaf schematics (xschem), `lockin_core.spice` and `lockin.spice` |
| benches/ | one ngspice deck a bench |
| scripts/ | measurement scripts shared by the benches |
| tests/ | pytest tests, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, CPU times |
