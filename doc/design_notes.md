# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are
from schematic simulations in ngspice unless an entry says otherwise.

## Preamplifier

**Self-cascode bias gave a 10 % high tail.** The first bias used a self-cascode stack on
`ib`. In weak inversion its middle node sits only about UT ln(1 + k) above the lower
device, about 60 mV, so the tail mirror was in triode and copied 10 % high. Separate
diode branches now set the cascode gates vcp and vcn.

**Bias devices outside the model's range.** Two bias sinks were first drawn 20 um long,
beyond the 10 um that the kit's MOS model covers. They are 10 um long now, and the vcn
diode is a stack of two devices.

**High-pass corner too close to its limit.** With 3 um pseudo-resistors the corner after
a full-scale step was 290 Hz at ff_hot, against 300 Hz. At 4 um it is 240 Hz, with a
droop of 0.76 % in a half-period.

**Input gate larger than planned.** A 2.8 um2 input gate gave 21 nV/rtHz of flicker per
device at 100 kHz, so the gate is 8 um2. The output's DC level at ff_hot stays within
1.1 mV of vmid despite the extra gate leakage.

**Noise above the block target (open).** The preamplifier's input noise is 42.2 nV/rtHz
at 100 kHz at tt (41.6 before the thick-oxide mirror), against the plan's 30 nV/rtHz. The PMOS fold sources must sit in
moderate inversion to fit the headroom at 1.08 V, so their thermal noise matches the
input pair's, and the input flicker adds as much again. Reaching the target needs about
7.5 uA. The block target is not a row of the specification. The chain's own estimate is
in the noise row.

**Pseudo-resistors could not carry the gate leakage at ss_cold.** The zero-bias
conductance of the pseudo-resistors falls about 4000 times from ff_hot to ss_cold, while
the input gate leakage falls only a few times. Alone, the non-inverting input settles
201 mV below vmid at ss_cold, which would starve the tail. It drifts at about 0.1 mV/ms,
so every bench that starts from the reset reads correctly, but a part held for seconds at
0 C would not. Revision 2 replaces them with bias-controlled pseudo-resistors, below.

**Reset release amplifies the OTA offset (open).** The reset ties both inputs and the
output to vmid with the OTA unbiased. At release the OTA's offset is multiplied by
Cin/Cf, so the output starts 21 to 41 mV below vmid from the systematic offset alone,
and by more with mismatch. The settle controller's follower phase, which shorts the
output to the inverting input while the OTA is biased, removes the gain of 44.

**Cascode out of saturation.** The diode-side NMOS cascode MN1 of the low-voltage
mirror was in triode at tt (1.5 mV below its saturation voltage) and at ff_hot (75 mV
below). It carries no signal but adds systematic offset. Narrowing MN3 and MN4 to 0.5/8
only traded against MN3's own margin at ff_hot. A separate gate bias for MN1 cannot
help either, because MN3's gate sits on MN1's drain, so MN3's VGS must cover both
devices' VDS. At ff_hot a thin-oxide MN3 of any size from 0.15/8 to 16/2 leaves at most
0.11 V above its own saturation voltage, and MN1 needs 0.124 V even in weak inversion.
MN3 and MN4 are now thick-oxide 8/4 devices with a VGS of 0.49 to 0.65 V. The
`stability` bench prints the smallest VDS margin of the OTA (VDS less the model's
saturation voltage), which is 99.7, 83.8 and 93.9 mV at tt, ss_cold and ff_hot. The
input noise rose by about 1.7 %, and the DC loop gain by about 2.5 dB.

**Revision 2: bias-controlled pseudo-resistors.** Each pseudo-resistor is two stacks
of four 0.15/10 PMOS joined at a midpoint, each stack's well at its outer terminal and
its gate a replica VSG below it. The replicas are 64 units of the same device carrying
about 2.3 nA from `pbias`. A plain operating point now converges at all three corners
with both inputs and the output within 3 mV of vmid, and the leakage drift at ss_cold
is gone. Shorter stacks or other replica sizes fell back to a transient operating point
at ss_cold. Four thick-oxide clamps give the operating point a path when a node starts
far away, and a thick-oxide switch ties `pbias` to vdd in power-down. The stack and
clamp add about 6 fF across Cf, so Cin is 45 units for a gain of 41.5 at 100 kHz.

**The pseudo-resistor pair rectifies a 5 mV swing (open).** With a 5 mV tone the pair
rectified the full swing, and at ss_cold the output's mean drifted after the wake until
the hold nodes were 146 mV from vmid at 1.5 ms, heading for about 180 mV against the
plan's 150 mV (chain_5mv at commit 6e32451, schematic). Gating each of the pair's eight
devices from its own node through an NMOS source follower made it worse (153.9 mV),
because body effect moves the followers' gates by less than their nodes. Taking the
inverting-input stack's gate from a third replica on the output, held by a 29 um MIM
and a 0.5 nA sink, kept the hold nodes within 112 mV of vmid at ss_cold and 124 mV at
ff_hot (commit 346b05c), because the stack loses drive when the output's mean rises.
It was not taken into the design. For small signals that stack runs at four times its
old conductance, which raises the high-pass corner from 399 to 794 Hz at ff_hot against
the plan's 300 Hz, and the 2 mV gain at tt fell from 40.40 to 39.69. With a 64-unit
replica the gain at 5 mV fell to 36.2, probably from the replica's gate load on the
output. The attempts and their figures are on the pending list (`hold_range_5mv`).

**At 5 mV the re-centring path is starved by the input's offset, not only by its
saturation (open).** At ss_cold the wake releases both preamplifier inputs about 34 mV
below vmid (`vmid_precharge`), and the path's inverting-input device, gated from the
vmid replica, then has 34 mV less gate drive. A path of four 2.7/1.5 devices a side,
each gated by an NMOS source follower from its own source node, ends 17.5 mV from inn
0.2 ms after the release instead of 65.9 mV, but the output is still 51.5 mV below vmid
because it follows inp (wake_5mv, commit 6e32451 with the netlist edited, schematic).
It is not kept, since only a centred inp would meet the plan (pending as
`recentre_linear`).

## Filter

**Input-stage division read 21 % instead of 25 %.** The feeding input unit's drain sat
at the PMOS diode while the three dump units' drains sat at vdd. Thin-oxide NMOS in weak
inversion are sensitive to drain voltage, so the feeding unit carried 21 % of its side's
current, and gm was 13 % low (649 Hz against 750 Hz on the high range at tt). Longer
units did not help. The dump units now end in a PMOS diode three times the mirror
diode, so their drains sit at the feeding unit's drain voltage. The high range moved to
737 Hz and the low range to 42.9 Hz at tt.

**Gate leakage on the feedback input.** With 2/4 input units the `inn` gates leaked
5.3 pA at ff_hot, which with the buffer and the switch used nearly all of the 5 %
budget of the 0.16 nA output branch. Gate leakage follows the gate width more than its
area, so the units are 1/4, which leaks 2.8 pA at the same pair offset sigma of 2.8 mV.

**Tail diode too high at ss_cold.** A 10/1 thick-oxide tail diode sat at 0.597 V at
ss_cold, and the tail ratio between the ranges was 2 % off. The diode and the tail are
now 24/2 in four fingers, at 0.564 V.

**PMOS mirrors in moderate inversion on the high range.** The 5:1 mirrors cannot be in
deep weak inversion on the high range and still keep their off current under 5 % of the
low-range branch at ff_hot. A 0.5/10 unit already leaks 7 pA there (4.4 %), so the
mirrors run at an inversion coefficient of about 0.2 on the high range.

## Output buffer

**The five-transistor OTA had too little gain.** Thin-oxide NMOS here have a gm/gds of
20 to 40 at any length, so the plain five-transistor buffer gave 26 to 30 dB and up to
18 mV of systematic offset. The buffer is now a current-mirror OTA with a thick-oxide
fold mirror, at 52 dB.

## Bias bank

**Output currents 15 to 33 % high in the first cut.** The kit's NMOS model changes its
current by about 4 % per 100 mV of drain voltage even at L = 6 to 12 um, so sinks at
0.75 V ran 21 % above the 0.25 V diode, and narrow single-finger PMOS mirrored high.
Cascoded NMOS sinks, 0.5 um fingers for every master and output unit, and a cascode
inside the master diode branch bring every output within 2 %.

**Filter tail ratio below its unit count (open).** The array diode runs at 0.3 to 0.45 V
across itself while the outputs run at 0.18 V, and the difference depends on the range,
so the ratio was 18.5 instead of 18.75 with 71 switched units. A cascode bias that follows the range would fix it.
The ratio is well inside the specification's window.

**vmid precharge slow at ss_cold (open).** vmid's source resistance is 2.0 MOhm at
ss_cold, so 45 pF of reset nodes that start at vss are still about 60 mV from vmid after
200 us, against the plan's 30 mV. Smaller divider resistors would cost more than the
0.2 uA the divider may draw in power-down.

**Array drawn as 75 separate units.** The filter array was first drawn as 75 unit
devices, which made the bias bank half of the chain's devices and slowed every chain
run. The four fixed units and the switched units (71 then, 80 now) are each one
multi-finger device. The kit scales mismatch with the total gate area, so a group that
is always in parallel keeps the statistics of its units, and the layout's unit devices
merge back into these in LVS.

**Cascode nodes floated in power-down.** With pd high every PMOS gate of the bank sits
at vdd, so the cascode nodes xm, xpre, xba, xbb, xla and xlb lay between two devices
that were both off, and fsw between the off array and the range switch, which the
controller holds open in reset. A deck of `lockin` that held pd high from time zero on a
DC supply stopped with "timestep too small" at xlb. PMOS ties now pull these seven
nodes to vdd while pd is high (MPD4 to MPD8, and the stacks MPD9 with MPD10 and MPD11
with MPD12). The ties of xla and xlb sit on
the low-range tail of 6.0 nA, so each is two 0.15/10 devices in series, which leak 1.7 pA
at ff_hot with pd low (3.1 pA for a single 0.15/10). The others are 0.15/0.13 and leak
about 0.2 nA into branches of 0.1 uA or more. A true DC solution still fails at ss_cold,
because of the preamplifier's pseudo-resistor nodes, and ngspice then finds the
operating point with its default transient fallback.

**Low-range bandwidth above 60 Hz in mismatch at ss_bcs.** With 71 switched units the
low range was 50.9 Hz at ss_bcs and reached 61.5 Hz across 30 mismatch samples, while
ff_wcs fell to 31.9 Hz. The spread comes from the output units and the filter's own
division and is common to both ranges, so the array was scaled rather than matched
better. 82 switched units gave 55.9 Hz at ss_bcs and 25.9 Hz at ff_wcs across the
samples, and 80 units (6.0 nA, 84 units against 75, two dummies in the array) give
57.2 Hz and 26.5 Hz, about 5 % from each limit. The high range is unchanged, and the
nominal ratio rises from about 17 to about 19, near the middle of 15 to 24.

## Mixer

**Switch too slow at ss_cold.** The first transmission gates (NMOS 0.5 um, PMOS 1.0 um)
gave 8.2 ns with the hold node at vmid at ss_cold, where both devices sit near
threshold. At 1.6 um and 1.2 um the time constant is 4.1 ns.

**Hold-node droop above target at ff_hot (open).** A balanced switch kept the pedestal
near zero but drooped 0.8 mV in a half-period at ff_hot, through the PMOS junction to
the well and its gate-drain overlap. Moving width to the NMOS and shrinking the reset
switches cut the mixer's own droop to 0.36 mV, at the cost of a -6.5 mV pedestal common
to both paths. With the filter's input gate the droop is 0.63 mV against the plan's
0.5 mV.

## Simulation

**The power-down operating point does not converge.** With pd high the filter, buffer
and preamplifier are unbiased, and their inner nodes are held only by leakage, so
gmin and source stepping fail. ngspice then falls back to a short transient from zero,
which left vmid at 0.22 V and the whole chain running 290 mV off centre. Every
whole-chain bench now computes its operating point as a 1 ms transient with the sources
held (`optran 0 0 0 1u 1m 0`), which is the state after a long power-down.

**Timestep too small at clock edges.** Runs of `chain` stopped at a clock edge with
"timestep too small" on node iref, at ss_cold and later at tt, every time at a rising
clk edge after a quiet stretch. The failing time moved when a capacitor was added on
iref, and more Newton iterations, other integration methods and a 1 POhm shunt from
every node to ground (`rshunt=1e15`, kept in the configuration) each cured one case and
not the next. The common cause was a 1 us step landing on the edge's breakpoint. Every
whole-chain transient now has a 200 ns maximum step, which costs about 30 % more CPU.

**The stability and noise benches need a powered operating point.** The first
preamplifier's diode-connected pseudo-resistors made the closed loop's DC solution
fail at tt and ss_cold. Revision 2 of the preamplifier converges in a plain operating
point. Inside one deck with the mixer, the filters and the buffers it still failed at
ss_cold, although each part converged alone, and which combination failed changed
with the element order. gmin and source stepping act on the whole circuit, so one
marginal part voids the rest. An idle hold node has no DC path but leakage, so every
such deck ties it to vmid through a noiseless 1 GOhm. `noise` and `stability` are now
command benches whose parts are decks of their own (`scripts/run_decks.py`), and that
fixed `noise` at ss_cold. The preamplifier-loop deck of `stability` still failed at
ss_cold with its series probe source in the loop, while the same circuit without the
probe converged (see the next note).

**The preamplifier loop's operating point at ss_cold.** With the series probe in
the loop, the DC solution at ss_cold failed in every form of gmin and source stepping,
and the transient fallback left the OTA unbiased, so the loop gain read -121 dB and no
stability row had a figure there. The failure is a matter of the starting point, not
of the circuit: a 1 Ohm probe resistor converged where a 1 kOhm one did not, and a
transient operating point from zero left the non-inverting input at 75 mV because it
charges only through its pseudo-resistor. Nodesets taken from the state 0.1 ms after
the power-down reset did not converge either, since the output is still 75 mV off
there. The bench now runs the loop from zero with pd high for 1 ms, releases it, runs
4 ms (six high-pass time constants at ss_cold), saves every node with `wrnodev`, and
starts the loop-gain deck's DC solution from that state. The DC solution itself is
still solved in full, and at tt and ff_hot the phase margin is unchanged (92.1 and
89.7 deg); at ss_cold it is 93.4 deg.

**CI over its CPU budget.** The first whole CI run took 280 CPU-minutes, 192 of them
in the 60 offset runs, which a 2-core machine cannot finish in 120 minutes. The long
transients (`chain`, the 5 mV chain, `wake`, `offset`, `clk_start`, `pd_pulse`) now set
reltol to 1e-3 in their own control blocks, while the short .ac and .noise decks keep
1e-4. Against the 1e-4 figures of the CI run, the gains moved by at most 0.1 % at every
corner, the nominal offset by under 0.0002 mV, and the 30-sample offset at 27 C gave
the same mean minus three sigma (-0.556 mV). An offset run takes about 120 s of CPU
instead of 180 s, and a `chain` transient about 20 % less than before. The 5 mV run of
`chain`, which no row read then, became a bench of its own. It is now the third
segment of `chain` again, and row `gain_5mv` reads it.

**Offset runs could not be shortened by extrapolation.** A three-point exponential
(Aitken) extrapolation of the settling output was meant to cut each offset run from
1.02 ms to about 0.6 ms. On the 30 mismatch samples at 27 C, with windows 100 us apart
and ending between 0.42 and 0.82 ms, the extrapolated offset missed the 1.02 ms value
by 0.3 to 5.5 mV input-referred, against 0.05 to 0.29 mV for the plain late value. The
output settles as the sum of the filters' 0.21 ms response and the preamplifier's
reset offset decaying through the filters' mismatch with the high-pass time constant,
so it overshoots and the ratio of successive steps ranges from -35 to 300. The offset
runs keep their full length until the settle controller's follower removes the
preamplifier's start offset.

**The noise estimate first counted common-mode noise.** The first fold-over script
added each path's hold-node baseband as if the two paths were independent, which read
9.5 uV at tt, most of it the pseudo-resistors' noise below a few hundred hertz. Noise
that slow is sampled onto both hold nodes alike and cancels in `outp - outn`, so the
script now counts only its difference across the half-period delay. It also
integrated the buffer's white noise up to 1 MHz, where the specification asks for the
filter noise bandwidth. The estimate is 2.36 uV at tt. Common-mode leakage through
mismatch is not included.

**The planted fault turned into a crash.** When `lpf_ac` gained its VDS sweep, the
ratio was computed after the sweep and read the low-range bandwidth through its plot's
name. With the thin-oxide fold mirror planted, that measure finds no -3 dB point at
ff_hot, and the prefixed reference made an ngspice error instead of a failed figure, so
the fault was no longer caught. The ratio is now computed in the low-range plot right
after its measure.

## Layout

**The filter capacitor could not be drawn as four 57.7 um units.** The kit's Magic
generator clamps a cap_cmim at 30 um a side, and netgen compares MIMs by area and
perimeter, so the schematic's capacitor is now 16 units of 28.85 um, the same area.
The bandwidths moved by under 0.3 % at tt.

**Metal minimum area at small pads.** The generator draws a gate contact bar on both
sides of the filter's reset switches, and the unused bar (0.46 um by 0.16 um) broke
M1.d. The capacitor's bottom-plate via stack with 0.3 um pads broke M2.d to M4.d. The
unused bars are widened to 0.3 um and the stack's pads are 0.4 um.

**Wire load on the filter input.** With its pin at the cell edge, the filter's `in`
extracted at about 21 fF against the schematic's 2 fF estimate, which loads the
mixer's hold node. The pin now sits beside the input pair's jumper, which gives 10.8 fF.

**The vmid divider's resistors vanished in LVS.** Magic writes rhigh to GDS without
its EXTBlock and nSD layers, so the extraction found no resistor. The divider's
segment now comes from the kit's KLayout PCell, made from the layout script and read
back read-only, which keeps those layers.

**A bent resistor could not be interleaved.** netgen adds the lengths of series rhigh
segments and ignores the bend count, so one bent 92.3 um resistor in the schematic
could not match ten drawn straight segments. Each divider resistor is now ten straight
segments of 92.3 um in the schematic, and the two resistors are drawn interleaved
about one centroid. In a plain ngspice run at the typical resistor corner the ten
segments give 2.992 MOhm against 3.009 MOhm for the bent resistor, and the filter's
figures did not move.

**Vias half a grid step off.** Pin positions first taken from the centre of the
generator's 5 nm label boxes put via boxes at 0.195 um, which got no cut and opened
more than 150 nets. Pins are now taken from the label's corner, which is on the grid.

**A ring tie shorted vgm to vdd.** A tap ring's tie wire 1 um in from its edge fell on
a cascode's drain wire. Every ring is now tied at its corner, where no device wire
runs.

**Thick-oxide marker in pieces.** The buffer's fold units first stood 5.2 um apart with
their ring 2.5 um out, and the thick-oxide marker that Magic writes left thin strips in
the gaps (TGO.f). The units now stand 5.0 um apart and the ring 1.0 um out, so the
marker is one piece.

**Extracted cells slowed the long benches threefold.** Drawn as unit transistors with
tied-off dummies, the three cells gave the chain about 520 transistors instead of about
200, and one nominal offset run at tt took 355 s of CPU against about 105 s before.
The Makefile now merges each extracted cell's parallel units back into the schematic's
multi-finger devices and drops the dummies (`scripts/merge_extracted.py`), keeping
every extracted capacitance. `lockin.toml` simulates that netlist, which signoff
matches against the schematic before it is used. The same run then took 105 s and gave
the same offset to 0.01 uV. `core.toml` keeps Magic's own unit-level extraction.

**A redrawn cell kept its old devices.** The layout script loads its top cell by name,
and Magic read the old bias.mag from build/layout, so the new devices came out unnamed
beside the old ones (44 divider segments instead of 22). The extraction then took more
than 15 minutes and found thick-oxide devices and rppd resistors. The Makefile now
deletes a cell's .mag before its script runs.

## Simulation, continued

**A reset undid the relaxed tolerance.** `option reltol=1e-3` in a control block holds
only until the next `reset`, which restores the configuration's reltol of 1e-4. The
antiphase run of `chain` and the second start of `clk_start` therefore ran at 1e-4, and
the first `phase` run read 33.96 instead of 34.12 at 100 ns early. Every deck now sets
the option again after each reset.

**The quarter-period tone was not settled at 1.52 ms.** With the tone 2.5 us late the
output still drifted by 1.0 % per 100 us at 1.52 ms, with about the preamplifier's
high-pass time constant. The `phase` bench reads that point at 2.52 ms, where the drift
is 0.18 %.

**The time step collapsed in two offset samples.** With the filter, bias bank and
buffers extracted, 2 of the 60 offset runs at reltol 1e-3 stopped with "timestep too
small" at node iref, one right after the release at 23.6 us and one at a clock edge at
0.985 ms (tt, 70 C, samples 28 and 6). The node was quiet when the step collapsed. The
same runs completed at reltol 1e-4 or 5e-4 or with trtol 1. A 1 pF capacitor on iref,
itl4 = 50, vntol = 1e-7, abstol = 1e-14, gmin = 1e-11, rshunt = 1e12, a 100 ns maximum
step and coupling capacitors taken to ground all left sample 6 failing, at the same
or another clock edge. Running all 60 samples at 1e-4 would take about 195 CPU-minutes
alone. The offset bench is therefore a command bench (`run_decks.py --rerun-strict`):
a run whose time step collapses at the relaxed tolerance is run once more at the
configured reltol of 1e-4, and only the second run counts. Its first log is kept beside
it.

**The offset runs read 1.02 ms from 0.4 ms of settling.** Once the follower stored the
OTA's offset, the output settled from about 0.25 ms on as one exponential with the
filters' time constant (190 to 280 us at tt), plus a drift of a few microvolts
input-referred that moved with the output common mode in the two samples recorded. An
offset run now stops at 0.4 ms, and `scripts/settled_read.py` fits a level, an
amplitude and a time constant to the clock-period averages from 0.25 to 0.4 ms and
reads the 1.01 to 1.02 ms window from the fit. The read is withheld when a fit of the
later half predicts the window more than 0.005 mV away from the fit of the whole, when
a fit misses a period average by more than 0.001 mV, when no time constant from 10 us
to 5 ms fits, or when the fit moves the read by more than 0.005 mV with a time constant
outside 150 to 350 us. A withheld read runs the deck again to 1.02 ms and reads the
window directly, under the former gate of at most 0.05 mV of change over 100 us. On
the 60 samples of the offset row, 48 early reads were within 0.0041 mV of the 1.02 ms
reads (0.0007 mV on the four samples with offsets of 0.21 to 0.28 mV), and 12 runs went
on to 1.02 ms (extracted core, `signoff sim signoff/lockin.toml offset --corner tt -j 2`
on commit 55c0bf1, against the same command on commit 675f813 with a `wrdata` line
added to keep the record). The drift sets the difference, which is of the size that the
tolerance itself leaves: sample 23 at 27 C, whose 1.02 ms reference had been rerun at
reltol 1e-4 after a step collapse, read 0.0055 mV apart at 1e-3 over the full length.
Mean plus three sigma moved from 0.3030 to 0.3025 mV at 27 C and from 0.3012 to 0.3006
mV at 70 C. None of the shorter runs collapsed, against 7 of the full-length runs at
27 C, six of them about 18.5 us into the transient. Note that a slow component of about
0.1 mV that settles over milliseconds passes the gate with an error near 0.01 mV, so a
circuit change that could add one needs the 60 samples compared against full-length
runs again. `clk_start` reads both of its starts the same way, and its figure moved
from -0.00006 to 0.0013 mV (`signoff sim signoff/lockin.toml clk_start --corner tt` on
the same two commits). The model bench's 2 mV run of `lockin_core` stops at 0.9 ms and
is fitted from 0.6 ms, because the filters slew for about 0.5 ms, with a spread of
0.02 (0.05 % of the gain). At tt, ss_cold and ff_hot its gain read 40.4021, 40.5197 and
40.0248 (extracted core, `signoff sim signoff/lockin.toml model -j 2` on commit
2ace9c0), against 40.3967, 40.5151 and 40.0225 from the deck of commit 675f813 run to
1.52 ms in ngspice with the same header and netlist. At 0.8 ms the ff_hot fit was
withheld.

**A 1 us step limit collapsed the offset runs at the release.** With a 1 us maximum
step the offset record matched the 200 ns one within 0.00002 mV at a fifth less CPU
time, but 7 of the first 12 samples stopped with "timestep too small" at node iref
about 18 us into the transient, and one of them stopped again at 0.31 ms in its rerun
at reltol 1e-4, which voids the figure. A 500 ns limit collapsed a sample that ran
through at 200 ns. The offset runs keep 200 ns.

**Other ways to cut the offset runs' CPU time failed.** A truncation-error factor of 40
saved 13 % and moved the record by 0.003 mV at 0.45 ms. A strict tolerance through
the release and a relaxed one after it cannot be had in one run, because a transient
stopped with `stop when` keeps its tolerance when it resumes. Fitting `outp` and `outn`
each with its own exponential missed by 0.008 mV, since their common mode rises and
then falls. A 0.2 ms operating-point transient moved the record by 0.002 mV. Steps of
10 us over the 1 ms gave the same record as 1 us steps in a seventh of the iterations,
but once the mixer's stack nodes carried their wire loads the 10 us operating point
failed on one of the 30 samples at 27 C ("timestep too small", sample 26, and sample 4
once the bias bank had its power-down ties), so the offset runs solve it in 1 us steps
again, which converged on all 30 (`signoff sim signoff/lockin.toml offset --corner tt
--at temp=27`, the failures before commit 9396aaa and the 30 runs on it).

**The start bench lost its time step on clk edges.** A start from pd held high at time
zero takes the operating point that ngspice finds alone. At reltol 1e-3 the time step
collapsed 3.5 us after the release at ss_cold (iref 10 % high with the new bias bank,
10 % low with the old one). At 5e-4 the three nominal runs went through, but with the
10 mV ripple stepping at the same instants as clk the step collapsed on a rising clk
edge 65 to 105 us after the release at ss_cold and ff_hot with iref 10 % high, and at
1e-4 it collapsed once at tt. Any change to the run moves the failure. The ripple now
steps 20 ns after each clk edge, and the nine runs of the bench go through at 5e-4.

## Settle controller and its control lines

**Re-centring from a boosted pseudo-resistor bias pulled vmid down.** The first
re-centring path added sink current to the replicas that bias the pseudo-resistor
(64 units, about 130 nA each side). The vmid-side replica draws its current from vmid,
whose source resistance is about 1.5 MOhm, so vmid fell by some 0.2 V and the
preamplifier output ended 136 mV off centre after re-centring (tt, 2 mV tone). Only the
output-side replica may draw current, since the OTA output drives it.

**A one-sided re-centring stack rectified the tone.** A two-device PMOS stack across Cf
with its gate referenced to the output conducted more with the output above the
inverting input than below it. With the 2 mV tone running it drove the output's mean to
+24 mV instead of zero. The path is now a mirror-symmetric pair, one PMOS gated by
gmid on the inverting-input side and one gated by gfb on the output side, joined by a
transmission gate on rcen, so its current is an odd function of the output swing. The
mean is 3 mV from vmid after the 8 cycles at tt with 2 mV and 12 mV at ff_hot with
5 mV, against the 44 and 110 mV that half the tone's swing at the output would leave
with no re-centring. At ss_cold with 2 mV it is -10 to +17 mV. At 5 mV the path
saturates, because its current goes as the tanh of the swing over 2 UT, and at ss_cold
the mean is -31 mV when re-centring ends. The main pseudo-resistor pair then rectifies
the full swing, and the mean drifts towards +71 mV with a time constant of 1.2 ms, so
the hold nodes head for about 180 mV from vmid (pending as `hold_range_5mv`).

**Switching the re-centring off moves the output by about 6 mV.** Cutting the sink
current of a replica-gated stack moved the output by 5 to 6 mV within 1 us, whatever
the stack's gate area, and the symmetric path with its transmission gate shows the same
step (from +3.1 to -3.3 mV at tt with 2 mV). It is left as it is, because it is common
to both paths and decays with the high-pass time constant.

**The follower stored only part of the OTA offset.** The preamplifier's reset was at
first held through the synchroniser's two cycles, while pd had already biased the
preamplifier. The OTA's offset then drove its output current into vmid's 1.5 MOhm
source through the reset, vmid rose by 73 mV in 15 us, and the follower stored the
non-inverting input at the displaced vmid. With 10 mV inserted at an input device the
output moved by 4.8 times the offset (make wake-offset, tt). The controller now opens
the preamplifier's reset with pd itself, and the factor is 1.16.

**The controller's logic cannot run twice in one session.** After `reset` the d_cosim
instance reports that its VVP simulation has already run. The `chain` bench therefore
runs its antiphase case in the same transient, after a 20 us pd pulse at 1.52 ms that
the controller handles as a new wake, and `phase` simulates `lockin_core` with its
control lines from sources.

**The operating point was solved twice and failed.** With pd high at time zero, the
logic took the level as no event at the first operating point and then as a change,
so ngspice solved the operating point again and the second transient operating point
stopped with "timestep too small". Decks with the controller now hold pd low until
10 ns (`pd_start=0`), so that no input of the logic changes at time zero, and the
controller's reset follows the rising pd during the transient.

**XSPICE devices lower trtol to 1.** ngspice sets trtol to 1 once a circuit holds an
XSPICE device, which made a wake run 30 % slower. The decks with the controller set
`xtrtol=7`, the value of the other benches.

**pd released on a clock edge made the release cycle a race.** The benches released pd
at 20 us, on a rising clk edge, so the synchroniser's first edge depended on the order
of two simultaneous events. pd is now released 5 us before the tone starts, between
clock edges.

**The offset runs were mostly time points at clock edges.** A nominal offset run took
14 318 time points and 61 441 iterations for 1.02 ms, 137 s of CPU, and a larger
maximum step changed nothing. A truncation-error factor of 20 instead of 7 took the
runs to 87 to 91 s and moved two mismatch samples by 0.006 mV and 0.0006 mV
input-referred.

**The operating point of a `lockin` deck converges only for some optran steps.** With
pd low at the operating point, the transient operating point in 1 us steps collapsed in
`chain` at tt and ff_hot, and in 100 ns steps at tt once the preamplifier's reset
opened with pd, while 300 ns steps converged at tt, ss_cold and ff_hot. The decks with
the controller use 300 ns. A deck with the controller cannot retry within one ngspice
session, so a changed circuit can need another step.

**The wake's time step collapsed at ss_cold once the preamplifier's reset opened with
pd.** In the clean-clone CI run of commit 4828f63 the `wake` run at ss_cold stopped
with "timestep too small" 3.8 us after the release, at reltol 1e-3. The same deck ran
through at ss_cold at reltol 5e-4 (245 s of CPU), at 1e-4 (299 s), with trtol left at
1 (255 s) and with a 50 ns maximum step (304 s), and gave a gain of 40.49 to 40.53 in
every case. `wake` now runs at reltol 5e-4.

**The 5 mV chain lost its time step at ss_cold.** With the controller in `lockin`, the
5 mV chain at ss_cold stopped with "timestep too small" at 0.76 ms at reltol 1e-3 and at
0.34 ms at 5e-4, and a 3.5 mV chain stopped the same way, each time at a rising clk
edge, while tt and ff_hot ran through. The node that ngspice named (iref) was quiet. It
is the first node of the matrix that no source fixes, and at a step of 1e-18 s every
node fails the test, so the name says nothing. The stops that were traced fell on one
of the mixer's break-before-make NANDs as it switched. The stack node between two off
devices of a NAND has no DC path, and its only capacitance was its own junction, so
the gate edges coupled it past the rails: -0.11 V at ss_cold with clk on top of the
stack, and 1.35 V at tt with the delayed enable on top, which moved the stop to `wake`
at tt 3.7 us after the release. The schematic had wire loads on every node of the phase
generator but these four. Each stack node (na, na2, nb, nb2) now carries 0.5 fF, about
the shared diffusion and its contact. With them the 5 mV chain at ss_cold runs through
at reltol 1e-3 (gain 40.90) and at 5e-4 (40.89, with the operating point solved in
1 us steps, because its 300 ns steps failed at that tolerance), the 3.5 mV chain at
ss_cold runs through (40.73), and `wake` at tt runs through with either stack order
(40.43). These runs used design/mixer.sch of commit 6e32451 (`signoff sim` of the 5 mV
chain bench as it then stood and of `chain` at ss_cold and `wake` at tt, schematic
preamplifier and mixer, extracted core).

Note that the wire loads do not cure every collapse. With a 1 us step limit in place of
200 ns, `chain` at ss_cold still stopped exactly on a clk edge (0.38 ms, and 0.31 ms
with the stack order swapped as well, where the stack nodes stayed between -6 mV and
1.04 V). The nodes that moved most in the last steps were the preamplifier's
pseudo-resistor stack nodes, which have almost no capacitance either, and the step was
lost on the first step after the edge's breakpoint. Raising the Newton iteration limit
to 100 did not help, and the failure moves with any change to the circuit or the run.
The long transients therefore keep their 200 ns step limit, and the case stays on the
pending list (`step_collapse`).

**The model's preamplifier deck lost its DC solution at ss_cold.** Once the mixer's stack
nodes carried their wire loads, or once the bias bank had its power-down ties, either
change alone, the DC solution of the model's preamplifier deck at ss_cold failed at
reltol 1e-4 and ngspice's transient fallback left the preamplifier's inputs near 0 V,
because only the pseudo-resistors can charge them (gain 0.008, row `model_gain`
without a figure in the clean-clone CI run). Nodesets from the held state of the
`stability` bench, more Newton iterations and more gmin and source steps did not help.
At reltol 1e-3 and 3e-4 the DC solution converges and gives the same figures, and the
deck now solves at 3e-4 (`signoff sim signoff/lockin.toml model --corner
tt,ss_cold,ff_hot`, gain error 0.31 to 0.37 %).

**`chain` and `wake` run again when their time step collapses.** The clean-clone CI run
with the stack loads and the bias bank's ties lost the time step of `chain` at ss_cold
at 4.37 ms, inside the 5 mV segment, and its operating point at ff_hot, while the same
deck had run through at both corners before either change. Both benches now run
through `scripts/cosim_deck.py --rerun-strict`, which runs a deck once more at the
configured reltol of 1e-4 when its time step or its transient operating point
collapses, as the offset and model runs already did. Only the second run's figures
count, and its first log is kept beside it. At ss_cold the 5 mV segment collapsed at
4.0 ms in the rerun too, so the 5 mV tone is a bench of its own again (`chain_5mv`,
rerun the same way), and a collapse there can no longer void the 2 mV rows. Split so,
both ran through at ss_cold (`signoff sim signoff/lockin.toml chain chain_5mv --corner
ss_cold`, commit 47b2b9e: 40.51, -40.51 and 40.90 at 5 mV). In the collapsed run the
midpoints of the bias bank's two-device ties on xla and xlb, which have no DC path while
pd is low, sat at 1.137 V, above the 1.08 V supply, beside the NAND stack node at
-0.09 V (pending as `tie_midpoint`).

**`chain` lost its operating point at ff_hot.** With the stack loads and the bias bank's
ties, the 1 ms operating-point transient of `chain` and `chain_5mv`, solved with pd low
in 300 ns steps, failed at ff_hot in two clean-clone CI runs, and the rerun did not
start because the failed measures stood ahead of the collapse in the log. Solved with
pd high in 1 us steps, as the offset runs do, it failed at tt and ss_cold instead. Both
benches now start as the start bench does: pd high from time zero, ngspice's own search
for the operating point with its transient fallback written out (`optran 1 1 1 100n
10u 0`), and 200 us of power-down before the release, so that vmid charges the reset
nodes. A release after 15 us from that start left the preamplifier 170 mV below vmid at
ss_cold (gain 39.75). With 200 us every run went through at tt, ss_cold and ff_hot
without a rerun, and each took 8 to 14 % less CPU time than with the 1 ms transient
(`signoff sim signoff/lockin.toml chain chain_5mv --corner tt,ss_cold,ff_hot`, commit
7362db4). `scripts/run_decks.py` now also reruns a deck whose log names a collapsed
step anywhere after its failed measures.

**The controller's logic saw some clock edges late in d_cosim.** With nothing but a
resistor on the clk node, ngspice stepped over 15 of 270 clock edges in 20 ns steps in
the controller's own deck, and `rcen` fell 21 ns late. Each input of the logic now
carries its cell's pin capacitance from the Liberty data (4.9 fF on clk, 2.3 fF on pd
and range), in `ctrl_cosim` and in `lockin`.

**The flow's Liberty copy is an older revision.** The flow's copy of the cell library
is revision 0.1.3 and the kit's 0.1.4. The hold slack at the fast corner is 0.1986 ns
with the first and 0.1928 ns with the second, so the slack sessions read the kit's.

**A testbench trial meant for the synchroniser phase started 269 cycles late.** Each
trial of `logic_tb` is now labelled by the reference model's own cycle count, and the
testbench fails unless every phase saw a pd glitch and a longer pulse.

## Model

**The block decks' operating point failed with a reset hold node on the preamplifier
output.** With switch A closed onto a reset hold node, the preamplifier output fought
vmid's 1.5 MOhm divider, and the transient fallback left vmid at 0.02 V. The block
decks start with both clocks low and the hold reset asserted, so both switches are
open at the operating point.

**The low-range open-loop sweep failed at ss_cold.** At +/-0.3 V the operating point
fell back to a transient and read half the current at +0.3 V. The sweep is +/-0.2 V in
4 mV steps, about three times 2 n UT.

**A linear filter model read the quarter-period gain 11 % low.** At that delay each
hold node swings by the full step for a quarter period, and the pair's tanh compresses
it. The filters now settle on the hold waveform through the tanh (22.53 against 22.09
on transistors).

**Simultaneous switch events dropped a path.** When an opening and a closing fell on the
same sample, the closing sorted first, and the ideal quarter-period factor read 0.75
instead of 0.5. Openings now sort first.

**The tanh fit stayed at its starting guess.** The nA currents were below the fitter's
tolerances. The current is normalised by its half span before the fit.

**The block runs first exceeded their CPU share.** With the noise decks they took 47
CPU-seconds a corner. The `model` bench runs the gain decks alone (about 25 s), and
`make model-blocks` adds the noise decks for the records.

## Datasheet scripts

**xschem did not find the `lockin` symbol.** Its library path holds the kit's folders and
the folder it runs in, not the schematic's folder, so the instance came out missing.
`make symbol` runs xschem in design/.

**The first amplitude bench could not run with the controller.** It ran its five tones in
one deck with `reset`. Each amplitude is now a run of its own (`--at tone_pp=...`).

**The model's noise spectrum starts with a 0 Hz bin.** The plot refused it on its log
axis. The bin is dropped for the plot, and a negative density still fails.
