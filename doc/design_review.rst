Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
only. Each finding below is a failing case that the reviewers worked through, with
the change made to the plan and the run that now covers it. No limit of the
specification was eased. Severity is serious where a row of the specification would
fail outright, minor where a budget or a target was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Wake from a supply ramp: the preamplifier's inputs and the hold nodes can only
       charge through pseudo-resistors, so 1.5 ms after release they are still far
       from vmid and the wake gain reads near 0.
     - serious
     - pd ties the preamplifier's inputs and output, the hold nodes and the filter
       outputs to the unfiltered vmid divider, which stays on in power-down. The
       reset switches are thin-oxide transmission gates whose open gates sit at a rail.
     - ``wake`` at every corner prints the preamplifier's output and input errors from
       vmid 0.2 ms after release (row ``wake_gain``). ``make pd-pulse`` runs a 100 us
       power-down pulse during conversion at tt: gain 40.25 1.5 ms after the pulse,
       and the preamplifier output 129 mV from vmid 0.2 ms after it (schematic, run
       with reltol 1e-3).
   * - R2
     - A chain started from a bare operating point leaves hold node A without a DC
       path, and filter A is still slewing at 1 ms, which reads as offset and low gain.
     - serious
     - Every whole-chain run but ``wake`` starts with pd high (200 us in ``chain``,
       ``chain_5mv`` and ``start``, 15 us after a 1 ms operating-point transient in the
       ``lockin_core`` runs) and the tone at its mid-level. A gain or offset is printed only when the output has stopped
       moving over the last 100 us, or, in ``offset`` and ``clk_start``, when a fit of
       the settling up to 0.4 ms passes its checks (see the design notes).
     - The settledness gate in ``chain``, ``offset`` and ``wake``; ``clk_start`` (row
       ``clk_start_match``) compares the offset started with clk high against clk low.
   * - R3
     - The whole-chain transients of one CI run could exceed 30 minutes on 8 cores.
     - serious
     - ``offset`` simulates ``lockin_core`` without the settle controller; faults aim
       at short benches.
     - The CPU table in :doc:`cpu_time` from ``make cpu-time``.
   * - R4
     - The filter's fold mirror carries 0.16 nA on the low range, less than a thin-oxide
       NMOS conducts at VGS = 0 at ff_hot, so the mirror gains and the low bandwidth and
       the ratio leave their windows.
     - serious
     - Every branch under about 10 nA is PMOS, thick-oxide or a long stack, with its off
       current under 5 % of the branch at ff_hot.
     - ``lpf_ac`` prints the bandwidths, the ratio and the smallest VDS margin over the
       input range at every corner. Run once outside CI at ff, 1.08 V, 70 C
       (``signoff sim signoff/lockin.toml lpf_ac --corner ff_hot --at vdd=1.08``):
       42.5 Hz, 724 Hz, ratio 17.0, smallest margin 184 mV (schematic).
   * - R5
     - A 66 dB loop gain is out of reach for a single stage at 1.08 V.
     - minor
     - OTA DC gain of at least 70 dB, loop gain of at least 37 dB, absorbed by the gain
       centring.
     - ``stability`` prints ``preamp_loop_gain_db`` at every corner.
   * - R6
     - A 500 Hz high-pass corner droops 1.6 % a half-period.
     - minor
     - High-pass corner at most 300 Hz at ff_hot.
     - ``stability`` prints ``preamp_hp_hz`` (small-signal) at every corner; ``chain``
       runs 2 mV and ``chain_5mv`` runs 5 mV.
   * - R7
     - The NRZ loss is not 2 tau/T, so a model built on it reads 3 to 6 % low.
     - minor
     - The model takes the NRZ factor from a block run of the preamplifier, mixer and
       filter inputs at each corner.
     - ``model`` at every corner (row ``model_gain``: 0.33, 0.37 and 0.33 % in the CI
       run of 48ed8f5); the model's tests include equal hold and output capacitance at
       tau/T = 0.05.
   * - R8
     - At 3.8 uA the preamplifier's time constant with its real load is 0.42 to
       0.45 us, and 0.6 us with a second mixer.
     - minor
     - 4.5 uA for the preamplifier, 50 fF hold capacitors, tau at most 0.45 us with one
       and with two mixers.
     - ``chain`` prints ``preamp_settle_pct`` at every corner.
   * - R9
     - Cascoded filter and buffer tails have no headroom at ss_cold.
     - minor
     - Single-device tails; cascodes only in the bias bank's own branches.
     - ``chain_5mv`` at ss_cold prints the hold-node range at 5 mV.
   * - R10
     - A thick-oxide filter input needs its source below vss, and a large thin-oxide
       gate on a filter output leaks the whole leakage budget at ff_hot.
     - minor
     - Thin-oxide inputs with small gates; leakage judged by its effect.
     - ``lpf_ac`` at ff_hot prints ``range_gain_ratio`` and the low-range DC error.
   * - R11
     - Filter slewing is missing from the settling budget.
     - minor
     - The settle controller holds the high range for 256 cycles after a wake, and the
       model's filters carry the pair's tanh.
     - ``make model-step`` (doc/model_records.md: 17.5 ms to 1 % at 2 mV and 19.2 ms
       at 5 mV on the low range, against 17.0 ms for a linear filter, model at tt);
       ``make wake-5mv`` at every corner (doc/controller_runs.md).
   * - R12
     - The operating point is solved at one tone level, so a 5 mV tone leaves a hold
       node outside the filter's range.
     - minor
     - The tone is held at mid-level during the reset; ``chain`` adds a 5 mV run.
     - ``chain_5mv`` prints ``gain_5mv`` (row ``gain_5mv``) and the hold-node range at
       every corner; the figures are in the README.

A second reading of the plan against the specification added three cases. The first
has been seen in simulation. The other two needed the settle controller or a run that
did not exist then, and came with the controller.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The wake reset ties both preamplifier inputs and its output to vmid, so at
       release the OTA's offset is multiplied by Cin/Cf and the output starts off
       centre. A mismatch offset of a few mV moves it beyond the filter's range with a
       5 mV tone.
     - serious
     - The settle controller's hold shorts the output to the inverting input, frees
       both from vmid and ties only the non-inverting input to vmid, so the offset is
       stored on Cin. The preamplifier's reset opens with pd itself, so the biased OTA
       never drives vmid through it before the follower.
     - ``wake`` prints the preamplifier's output error from vmid 0.2 ms after release
       (-16.7, -49.6 and -5.0 mV at tt, ss_cold and ff_hot); ``make wake-offset``
       shows 1.16 times an inserted 10 mV offset at the output after the follower.
   * - S2
     - No transistor run covers the whole chain on the low range, and
       ``range_gain_ratio`` compares small-signal gains that are near 1 on both ranges,
       so a tracking spike rectified on the filter's tail node would go unseen.
     - minor
     - A run with range low that continues past the switch, deriving the
       conversion-gain ratio from the output drift.
     - ``make chain-low-range`` at tt: a ratio of 0.9995 after ``ready``. The filter
       alone was checked with the spike train at every corner, with a differential
       ratio of 0.997 to 1.002 between the ranges.
   * - S3
     - ``wake`` uses a 2 mV tone, which passes even if re-centring fails, while a
       5 mV tone would leave the filters' range.
     - minor
     - ``make wake-5mv`` runs ``wake`` with a 5 mV tone at every corner. It is not a
       row in CI yet, for the CI time (pending as ``wake_5mv``).
     - ``make wake-5mv``: 40.73, 40.87 and 40.34 at tt, ss_cold and ff_hot.

The chain as first built was read again with its netlists, benches and a clean-clone
CI run, together with the plans for the drawn core, the model and the settle
controller. That reading added nine cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R13
     - The preamplifier-loop deck of ``stability`` finds no operating point at ss_cold
       with its series probe in the loop, so no phase-margin row has a figure there.
     - serious
     - The loop first runs from zero through the power-down reset and 4 ms of
       settling, and the loop-gain deck starts its DC solution from that held state
       (``stability_preamp_held``). The DC solution is still solved in full.
     - ``stability`` at every corner (rows ``preamp_phase_margin``,
       ``filter_phase_margin`` and ``buffer_phase_margin``).
   * - R14
     - CI took 39.2 minutes and 280 CPU-minutes on 8 cores, over the 120 minutes that a
       2-core machine allows, and the controller, the model and the extracted core
       will add more.
     - serious
     - The long transients run at reltol 1e-3, checked at every corner against the
       1e-4 figures, and the 5 mV run of ``chain`` moved to a bench of its own, which
       was briefly the third segment of ``chain`` and is a bench of its own again. A
       three-point exponential extrapolation of the offset runs was tried and
       dropped, because the output settles with two time constants (see the design
       notes). The extracted cells are simulated with their unit transistors merged
       back into multi-finger devices, which keeps an offset run at about the
       schematic's CPU time. An offset run whose time step collapses at the relaxed
       tolerance is run once more at 1e-4. The offset runs also use a truncation-error
       factor of 20, which cuts each by a third, and now stop at 0.4 ms and read the
       1.02 ms window from the fitted settling. The controller's logic runs in d_cosim
       with only its ten output buffers as transistors, and the model compares against
       ``lockin_core``.
     - CI wall and CPU time with the per-bench table in :doc:`cpu_time`.
   * - R15
     - The kit's Magic generator draws a cap_cmim of at most 30 um a side, and netgen
       compares MIMs by area and perimeter, so the 20 pF drawn as four large units fails
       LVS.
     - serious
     - The schematic's capacitor is 16 units of 28.85 um, drawn as a 4 by 4 array on
       one bottom-plate sheet on vss. The bandwidths moved by under 0.3 % at tt.
     - LVS of the drawn ``lpf`` in ``signoff run signoff/core.toml``, which compares
       the units' area and perimeter; ``core_bw_ratio`` on the extracted cells.
   * - R16
     - After a wake the mixer keeps switching while the hold resets are closed, so the
       preamplifier output sees 25 to 50 kOhm to vmid and the follower stores only
       about half of the OTA offset.
     - serious
     - The hold reset line of the mixer is a third input of each phase's NAND, so both
       switches stay open while the hold nodes are reset, and the follower sees no path
       to vmid.
     - ``make wake-offset`` runs a wake with 10 mV inserted at an input device: the
       output moves by 1.16 times the offset just after the follower, against 45 with
       no follower (doc/controller_runs.md).
   * - R17
     - The controller cannot drive the cells as built: the resets come from pd inside
       ``bias``, and pbias is pulled to vdd whenever the resets are closed.
     - serious
     - ``lockin_core`` has separate control lines (``prst``, ``fol``, ``hrst`` and
       ``rcen``, each with its complement, and the range), and pd alone powers the bias
       bank down and pulls pbias to vdd. Decks of ``lockin_core`` alone drive the lines
       from sources that follow the controller's sequence.
     - ``wake`` and ``chain`` through ``lockin`` with the controller at every corner.
   * - R18
     - The planted circuit fault patches ``lpf.sch``, which no bench simulates once the
       filter has a layout.
     - serious
     - The circuit fault ``preamp_long_cascode`` now patches the preamplifier, which
       stays schematic (the filter, the bias bank and the buffer are drawn). Its PMOS
       cascodes are typed 40 um long instead of 4 um, and the preamplifier's phase
       margin falls to 28 to 37 deg on the short ``stability`` bench.
     - The faults group of ``signoff run signoff/lockin.toml``.
   * - R19
     - A centroid unit swapped with a dummy, or one division unit off its net, is
       caught by neither LVS nor a row.
     - minor
     - The planted layout fault ``lpf_thin_fold_layout`` draws the filter's fold
       mirror in thin oxide where the schematic has thick, which LVS catches.
     - The faults group of ``signoff run signoff/core.toml``.
   * - R20
     - The track-and-hold samples each level at the clk edge where the tone switches, so
       the gain falls steeply when the tone leads the clock.
     - minor
     - ``make phase`` runs the chain at tt with the tone late and early and finds the
       window of tone delay inside the typical gain limits, which the README states.
       A lead of 100 ns takes the gain to 34.1, so the lead is a design target on the
       pending list (``phase_lead``).
     - ``make phase`` at tt and ``make model-phase``; their windows are compared in
       doc/model_records.md.
   * - R21
     - The preamplifier's diode-side cascode MN1 is in triode at tt and ff_hot.
     - minor
     - A gate bias of its own cannot saturate MN1 at ff_hot, because MN3's gate sits on
       MN1's drain (see the design notes). MN3 and MN4 are thick-oxide devices instead,
       whose larger VGS leaves MN1 at least 84 mV above its saturation voltage. The
       start offset is removed by the settle controller's follower and re-centring:
       0.2 ms after a wake the preamplifier output is 17 mV from vmid at tt, against
       122 mV before the controller.
     - ``stability`` prints ``preamp_vds_margin_mv`` at every corner (99.7, 83.8 and
       93.9 mV) with the loop gain, and ``noise`` prints ``preamp_noise_nv``; ``wake``
       prints the preamplifier output's error from vmid 0.2 ms after release.

The settle controller changed the architecture: ``lockin_core`` gained its control
lines, the preamplifier a follower switch and a re-centring path, the mixer a third
NAND input, and the benches of ``lockin`` a start that d_cosim can follow. That change
was reviewed in the same way by a reviewer who had no part in it, who read the diffs,
the netlists and the benches and ran three simulations (``chain`` and ``chain_5mv``
at ss_cold, ``wake`` at ff_hot). The findings follow the earlier numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R22
     - The pending list still held the five logic rows, which now pass, and signoff
       fails a pending row under which nothing fails.
     - serious
     - The rows were removed with the controller's merge.
     - ``signoff run signoff/lockin.toml`` in CI.
   * - R23
     - No run of ``lockin`` reaches ``ready``, which rises 258 clock cycles after the
       release: ``wake`` ends at 1.71 ms and ``chain`` pulses pd at 1.52 ms. The hand-over
       to ``range`` and the clock gate are never shown with the analog chain, and a wake
       curve would show ``ready`` low throughout.
     - serious
     - ``make chain-low-range`` runs ``lockin`` on the low range past ``ready`` and
       prints the ready time and the low-to-high gain ratio from the drift after it.
       The datasheet's wake curve comes from that run.
     - ``make chain-low-range`` at tt (doc/controller_runs.md).
   * - R24
     - With a 5 mV tone the re-centring path saturates (its current goes as the tanh
       of the swing) and the main pseudo-resistor pair rectifies the swing, so at
       ss_cold the preamplifier's mean drifts towards +71 mV and the hold nodes towards
       180 mV from vmid, against the plan's 150 mV. At 2 mV the mean after re-centring
       is -10 to +17 mV at ss_cold, not the 3 mV seen at tt.
     - minor
     - No fix yet. The gain at 1.5 ms holds (40.90 at 5 mV against 40.51 at 2 mV,
       ss_cold). The figures are corrected in the design notes and the case stands on
       the pending list (``hold_range_5mv``).
     - ``chain_5mv`` at every corner with the hold-node range at 5 mV.
   * - R25
     - ``supply_ua`` leaves out the controller's gates, which run in d_cosim: about
       0.06 uA while counting from the kit's typical Liberty data, 0.9 % of the figure.
     - serious
     - Not mended. The datasheet states the estimate and the case stands on the
       pending list (``supply_logic``). The 12 uA row holds with a margin of 4.9 uA.
     - None yet.
   * - R26
     - ``chain`` is now one 3.06 ms transient, about 9 CPU-minutes, and the CPU table
       describes the earlier two-run bench.
     - minor
     - The offset runs were cut by a third (truncation-error factor 20), and the table
       was retaken from the clean-clone CI run of the final commit.
     - :doc:`cpu_time`.
   * - R27
     - design/lockin.spice names the controller's files under ``$ROOT``, which only
       signoff replaces, and the datasheet said nothing of it.
     - minor
     - The datasheet says how to include the subcircuit in a deck of your own.
     - ``make symbol`` netlists the example schematic around the symbol.
   * - R28
     - The stand-in control lines switched on falling clock edges in ``clk_start``'s
       second start, a sequence the controller cannot produce.
     - minor
     - The stand-ins now switch on the rising edges that ``t_clk`` sets.
     - ``clk_start`` (row ``clk_start_match``).
   * - R29
     - In ``lockin`` the logic's ``range`` input had no capacitance, which lets the
       time step jump over a 5 ns edge.
     - minor
     - Each logic input carries its cell's pin capacitance from the Liberty data.
     - ``make chain-low-range`` switches the range through the controller.
   * - R30
     - The datasheet said the sequence starts two to three cycles after the release
       (it is one to two), and decks said they start from the power-down state.
     - minor
     - Both texts are corrected. The decks' operating point is solved with pd low and
       the control lines at their reset levels.
     - None needed.

Checked and found sound in this round: the controller's sequence, synchroniser and clock
gate, the mixer's third NAND input with its break-before-make, the follower loop's
stability (about 0.8 MHz crossover with 85 to 100 deg of margin), the leakage of the new
open switches, the recovery of the pseudo-resistor gate references, the simulator's
start with the logic, the pd pulse inside ``chain``, and the offset runs at trtol 20.

After the chain was signed off it was run again on a clean clone, held-out runs of
``lockin`` with its controller were made at tt, ss_cold and ff_hot, one reviewer who had
no part in the design read the plans for the drawn preamplifier and mixer and for the
second channel, and a second one read the three drawn cells' scripts with their
extracted and merged netlists. The findings follow the earlier numbering. Those on the
second channel and on the drawn cells name the work that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R31
     - With two tones, each channel's hold nodes carry the other channel's tone. 2 mV
       of tone 2 is a 50 kHz square of about +/-41.5 mV on channel 1's hold nodes,
       which the filter input pair sees whole, so its gm falls to about 0.7 and the
       bandwidths, offsets and settling follow. A run of ``lockin`` at tt with a second
       2 mV tone at 50 kHz read 39.50 against 40.39.
     - serious
     - The dual's mixer gives each path a second hold capacitor, at least five times
       the hold MIM, that shares charge with the hold node once a period while it holds
       and drives the filter. ``lockin`` keeps its mixer.
     - Not built yet. The dual's mixer cell with a short bench of each filter input's
       residual swing (row ``filter_swing_pct``) and the crosstalk rows come with
       ``lockin_dual``.
   * - R32
     - CI time. The clean-clone run took 137 CPU-minutes on one machine and 196 on
       another of the same kind, and the second channel adds about 50, more than a
       2-core machine finishes in 120 minutes.
     - serious
     - CI is budgeted in CPU-minutes scaled by one offset run at tt on the machine
       that measures it: 100 on the faster machine before the preamplifier and mixer
       are drawn, 150 with the second channel. The offset runs stop at 0.4 ms and read the
       1.02 ms window from a fit of their settling, checked sample by sample against
       full-length runs (at most 0.0041 mV apart), and ``clk_start`` and the model's
       ``lockin_core`` run are read the same way. The offset runs fell from 86 to 34 of
       CI's CPU-minutes, but with the new rows the clean-clone run of 09df1b6 took 79.3
       CPU-minutes on a machine whose budget is about 55, so the budget is not met yet
       (``ci_cpu_budget`` on the pending list).
     - The clean-clone CI run and its per-bench table in :doc:`cpu_time`.
   * - R33
     - ``lockin_dual`` in power-down would reset four 20 pF filter capacitors to vmid,
       86 pF through about 2 MOhm, so 200 us after power-up the preamplifier's
       non-inverting input is released 74 to 112 mV from vmid and its output leaves its
       linear range with both tones.
     - serious
     - Reset each filter pair's outputs to each other, or precharge vmid more strongly
       while pd is high, or state a longer minimum power-down time.
     - Not built yet. A wake of ``lockin_dual`` from a supply ramp with both tones at
       every corner comes with it.
   * - R34
     - ``en2`` raised late in a wake, or after ``ready``, reaches no clocked logic,
       because every register runs on the gated clock.
     - serious
     - Synchronise ``en2`` on the ungated clock, restart channel 2's count and range
       hold on its rise, and raise ``ready`` once channel 1 is done and channel 2 is
       done or off.
     - Not built yet. ``logic_tb`` with ``en2`` rising during the wake and after
       ``ready`` comes with the controller's change.
   * - R35
     - A testbench that holds pd high from time zero with a DC supply found no
       operating point ("timestep too small" at ``xcore.xbias.xlb``, a cascode node
       between two PMOS devices that are both off in power-down).
     - moderate
     - PMOS ties pull the bias bank's cascode nodes (xm, xpre, xba, xbb, xla, xlb) and
       the switched array node fsw to vdd while pd is high. The ties on the low-range
       tails are two long devices in series, which leak under 2 pA at ff_hot. The
       datasheet gives the start recipe.
     - ``start`` (rows ``start_offset``, ``start_supply`` and their ``_iref_ripple``
       companions): ``lockin`` from pd held high from time zero on a DC supply, released
       after 200 us, at every corner, with iref 10 % low and high and a 10 mV supply
       ripple in phase with clk.
   * - R36
     - With two mixers on its output, the preamplifier's closed-loop time constant is
       about 0.45 us at ff_hot before extraction, at the plan's limit.
     - moderate
     - Bias the preamplifier higher in ``lockin_dual`` or trim its load.
     - Not built yet. Row ``preamp_time_constant_dual`` at every corner comes with
       ``lockin_dual``.
   * - R37
     - At ss_cold a 3.5 mV tone stopped the simulation with a collapsed time step
       0.34 ms into the transient, and ``make chain-5mv`` stopped the same way at 5 mV,
       on a clk rising edge with the preamplifier and the hold nodes within 90 mV of
       vmid.
     - serious
     - The mixer's NAND stack nodes, which had no wire load and floated past the rails
       between edges, carry 0.5 fF each, and the four stopped cases run through. A run
       with a 1 us step limit still stops on a clk edge, so the long transients keep
       their 200 ns limit and the case stays pending (``step_collapse``, three attempts
       recorded). The design notes give the trace.
     - ``chain_5mv``, a 5 mV tone 1.5 ms after the release, at every corner in CI (row
       ``gain_5mv``, with the hold-node range printed beside it).
   * - R38
     - With iref 10 % low no operating point was found at ss_cold ("timestep too
       small" at ``xcore.xbias.vgf``), and at tt none was found once a pulse source at
       0 V at time zero was put in series with the supply.
     - moderate
     - As R35. The ripple source steps 20 ns after each clk edge.
     - ``start`` at every corner with iref 0.9 and 1.1 uA and the ripple.
   * - R39
     - In the drawn ``bias`` the filter tails' cascode nodes are wired unequally:
       ``xla`` lies beside the range-switched node ``fsw`` in every column, 32.5 fF
       against 2.1 fF for ``xlb``, so each change of range kicks filter A harder than
       filter B.
     - serious
     - Mirror-image neighbours for each matched pair, with a supply wire between each
       of them and ``fsw``.
     - Not done yet. The per-net capacitance of each matched pair from the extraction
       and the differential step at the range switch in ``make chain-low-range`` come
       with the repair of the drawn cells.
   * - R40
     - The README called the filter's whole 4:1 input split common-centroid, while
       only the signal pair is. The dump sets of each side centre 2.7 um apart in x.
     - moderate
     - Draw the split as one common-centroid group, or describe it as it is.
     - Not done yet. Comes with the repair of the drawn cells.
   * - R41
     - Magic extracts each rhigh segment's body as a node of its own, so 22 nets of the
       vmid divider hold 217 fF to vss while tied to nothing, and the merged netlist
       keeps them that way.
     - moderate
     - In the merge, move half of each body net's capacitance to each end of its
       segment and drop the floating nets.
     - Not done yet. A merge test with a resistor body net comes with the repair of
       the drawn cells.
   * - R42
     - The merge adds a unit's drain and source areas by terminal position, so a unit
       extracted with drain and source swapped puts its areas on the wrong net, and in
       ``lpf`` ``rst`` runs beside vmid alone (4.7 fF against 0.1 fF to ``rstb``).
     - minor
     - Sum the areas by net in the merge, and run ``rst`` and ``rstb`` as a pair on
       both sides of vmid.
     - Not done yet. A merge test with a flipped unit and the extracted coupling of
       ``rst`` and ``rstb`` to vmid come with the repair of the drawn cells.
   * - R43
     - The tone-delay window was stated for the whole tone, but each edge is sampled
       on its own. With the tone falling 100 ns early alone the gain read 0.925 of the
       in-phase gain.
     - minor
     - The phase bench moves each edge alone (``make phase-edges``), and the datasheet
       gives each edge's window.
     - ``make phase-edges`` at tt (commit a1dfb96): rising edge 105.9 ns early to
       1037 ns late, falling edge 107.0 ns early to 967 ns late. With the falling edge
       100 ns early the gain read 37.36 against 40.39.
   * - R44
     - Documents gave outputs as vmid +/- 0.1 V, outp and outn held in power-down,
       reset levels and a DC operating point at start.
     - minor
     - Tables and start text corrected.
     - ``chain_5mv`` for the range. No CI run covers the rest.
