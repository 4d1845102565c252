# Settle controller runs

The settle controller `settle_ctrl` sequences every wake of `lockin`. Once pd has been
released and synchronised to `clk`, it keeps the preamplifier as a follower with the
hold nodes reset for 4 cycles, re-centres the preamplifier for 8 cycles, and holds the
filters on the high range until `ready` rises 256 cycles after the release. The runs on
this page exercise that sequence in the whole chain, with the controller's gates in
d_cosim and its output drivers as transistors. They are recorded runs, not rows of the
specification, and CI does not run them.

| bench | make target | what it runs | corners |
|---|---|---|---|
| `wake_5mv` | `make wake-5mv` | the `wake` bench with a 5 mV tone | tt, ss_cold, ff_hot |
| `wake_offset` | `make wake-offset` | the `wake` bench without and with 10 mV in series with the gate of the preamplifier's input device MI1 | tt |
| `chain_low_range` | `make chain-low-range` | `lockin` at 2 mV with `range` low for 3.9 ms, and the `lpf_ac` filter block | tt |

Every figure on this page is labelled "extracted core". The preamplifier and the mixer
are simulated from their schematics with estimated wire loads, and the filter, the bias
bank and the buffers from their extracted layouts. The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). The CPU time is the user time
of the `signoff sim` command, with ngspice on one thread while other simulations shared
the machine. The figures come from `signoff sim signoff/lockin.toml BENCH --corner
CORNER`, the command that each make target runs. The `wake_5mv` figures come from the
circuits and the `wake` deck of commit bc2cc8b, the `wake_offset` figures from commit
32b18b6 (with the first run on bc2cc8b beside them), and the `chain_low_range`
figures from commit 4828f63.

## How the benches are built

All three are command benches. A deck of `lockin` cannot be included into another deck,
because its title line would be read as a device, and signoff sets no parameter for a
single bench. The scripts therefore derive each deck from a committed one at run time,
write it into the run folder (`decks/`) with its includes written out and `$ROOT`
replaced, and run it through `scripts/run_decks.py`.

- `scripts/retone.py` runs `benches/wake.sp` with `tone_pp` set to 5 mV and the gain
  divided by 5 mV instead of 2 mV.
- `scripts/wake_offset.py` runs `benches/wake.sp` with `benches/follow_end.spice`
  appended, once on the netlist that signoff gives and once on a copy
  (`cells_offset.spice`) in which the gate of MI1 is moved to a net 10 mV above `inp`.
- `scripts/low_range_ratio.py` runs `benches/lpf_ac.sp` on the same netlist at the
  same corner, then `benches/chain_low_range.sp`, and fits the output after `ready`.

Each `lockin` deck runs exactly one transient, because the controller's logic cannot be
run again after a reset in the same ngspice session.

## Wake with a 5 mV tone

The `wake` bench ramps the supply with pd high and the tone running, and releases pd 200
us after the ramp. At 5 mV the preamplifier output swings about 105 mV either side of
its centre, so any start offset that the re-centring leaves shows on the hold nodes. The
gain is read 1.5 ms after the release and is printed only if the differential output has
moved by less than 0.5 % over the last 100 us. The errors are means over the clock
period that ends 0.2 ms after the release.

| corner | gain (34 to 46) | preamplifier output from vmid, mV | inverting input from vmid, mV | non-inverting input from vmid, mV | CPU time |
|---|---|---|---|---|---|
| tt | 40.73 | -45.7 | -10.8 | -10.8 | 275 s |
| ss_cold | 40.87 | -100.3 | -34.3 | -34.3 | 297 s |
| ff_hot | 40.34 | -7.5 | -0.8 | -0.6 | 251 s |

The gain holds at every corner, but at tt and ss_cold the re-centring leaves the output
far from its centre. At tt a copy of the deck that saved more nodes shows the mean
output moving from -98 mV to -45 mV during the 8 cycles of re-centring, a time constant
of about 85 us against the 16 us of the planned 10 kHz corner. 0.2 ms after the release
the output still swings from -157 mV to +60 mV about vmid, beyond the preamplifier's
linear range of vmid +/- 0.15 V, and only the high-pass corner brings it back before the
gain is read. The same run shows why. The re-centring path from the inverting input
through MRC1, MS9 and MS10 and MRC2 to the output is a pair of pseudo-resistors, and in
the half-period in which the output sits about 170 mV below the inverting input, MRC1
alone has 146 mV across it and saturates, while in the other half both devices conduct
in their linear region. The path therefore passes a limited current one way and a
proportional one the other, so it centres slowly and settles below the centre. The gate
replicas `gmid` and `gfb` follow their terminals, and MRC1's gate-source voltage stays
at 204 to 212 mV through the period. A path that stays linear over the start swing of
about 0.2 V, for example a stack of devices that share the drop, should remove both
effects, but it has not been tried. Part of the offset is the non-inverting input's own,
which is stored while vmid is still charging (see the next section).

## Offset at the preamplifier input

The follower phase should store the preamplifier's offset on Cin, so that the output
starts at most one offset away from its centre. Without it the offset would be
multiplied by Cin/Cf, which is 45 (450 mV for 10 mV). The bench runs the `wake` bench at
tt as it is, then again with 10 mV in series with the gate of MI1, the input device on
the non-inverting side. The difference of the two runs over the offset is the offset's
gain to each node. "Just after the follower" is the mean from 1 to 2 us after `fol`
falls (265 us), before the re-centring has moved the output.

The first run of the bench, on the controller of commit bc2cc8b, found that the
follower stored only part of the offset. There the preamplifier's reset was held
through the synchroniser's two cycles, from the fall of pd until the synchronised
release (210 to 225 us), while the preamplifier was already biased. The offset then
drove the OTA's output current into vmid's 1.5 MOhm source, and a copy of the deck that
saved vmid showed it rising by 73 mV in those 15 us. The follower phase stored `inp` at
the displaced vmid, and when the hold resets opened vmid returned within a microsecond,
leaving `inp` and the output about 35 mV high. The controller now opens the
preamplifier's reset with pd itself (commit 32b18b6), and the follower then stores
the offset.

| figure at tt | without offset | with 10 mV | difference over the offset, now | the same, bc2cc8b |
|---|---|---|---|---|
| preamplifier output from vmid just after the follower, mV | -93.1 | -81.5 | 1.16 | 4.83 |
| preamplifier output from vmid 0.2 ms after the release, mV | -16.8 | -3.4 | 1.34 | 4.87 |
| non-inverting input from vmid 0.2 ms after the release, mV | -10.7 | -10.7 | 0.0005 | 3.48 |
| gain 1.5 ms after the release | 40.36 | 40.38 | | |

The figures without and with the offset come from `make wake-offset` on commit
32b18b6 (extracted core, tt). The output now moves by 1.16 times the offset just after
the follower, against 1 for a perfectly stored offset and 45 for none, and the
non-inverting input no longer moves with it.

Without an offset the output is -93 mV from vmid just after the follower because `fol`
falls on the clock edge where the tone rises. Cin stores the low level of the tone, so
the output spends the first half-period a full step (about 84 mV) below the stored
level, and its swing is centred half a step low until the re-centring pulls it back. The
non-inverting input sits 10.7 mV below vmid because it is stored at the end of the
follower phase, while vmid is still charging the reset nodes after the supply ramp. vmid
jumps by about 10 mV when the hold and filter resets open. This shift is common to both
paths and costs only headroom.

## Low range after ready

With `range` low the controller still holds the filters on the high range until `ready`,
so the output settles on the high range and then moves to the low range with the filter
state continuous. If the low-range DC gain is r times the high-range one, the
differential output moves from its high-range level V0 towards r V0 with the low-range
time constant tau = 1 / (2 pi bw_low). The script takes bw_low from the `lpf_ac` block
run in the same bench at the same corner, averages the output over each clock period
from 50 us after `ready` to the end of the run, and fits A + B exp(-t / tau) to those
means. The ratio is r = A / V0, where V0 is the mean over the last clock period before
`ready`. B is left free, so a step at the switch does not count as drift. The gain at
the switch is V0 over the 2 mV tone, printed only if V0 has moved by less than 0.5 %
over the 100 us before `ready`.

| figure at tt | value |
|---|---|
| low-range bandwidth of the filter block (`lpf_ac`), Hz | 43.13 |
| low-range time constant, ms | 3.69 |
| `ready` after the fall of pd, ms | 2.575 |
| gain at the switch | 40.43 |
| output step at the switch, mV | 0.075 |
| output drift from the switch to the end of the run (1.3 ms), mV | 0.040 |
| rms residual of the fit, uV | 0.060 |
| low-to-high conversion-gain ratio (0.98 to 1.02) | 0.9995 |
| filter DC gain, low over high range (`lpf_ac` block) | 1.0000 |

The command took 598 s of CPU time (616 s on bc2cc8b, where the ratio was 0.9990).

On bc2cc8b the same deck run at the configured tolerance (reltol 1e-4 instead of 1e-3,
by ngspice on the bench's own deck outside signoff) gave a ratio of 0.9993, a gain of 40.48 and a
step of 0.077 mV, in 1017 s of CPU time. The ratio is therefore 0.999 to within the
tolerance's 0.0003.
