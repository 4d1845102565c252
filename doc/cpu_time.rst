CPU time
========

The figures below come from one run of ``.ci/run`` on a clean clone of commit
``eafabdf`` on an 8-core machine, with an empty HOME. The whole run took 20.7 minutes
of wall time and 137.2 minutes of CPU time (user time of ``.ci/run`` and everything it
started). Every ngspice run is one thread, and signoff starts no more runs at a time
than there are cores. The time of a plain deck's run is the span from its deck to its
log in its run folder under ``build/signoff/lockin/spec``, and that of a command
bench's run the span of its command log. The filter, the bias bank and the buffers
are simulated from their extracted layouts, and in ``chain`` and ``wake`` the settle
controller's gates run in d_cosim with its ten output buffers as transistors.
``signoff run signoff/core.toml`` (DRC, LVS, extraction, ``lpf_ac`` on the drawn cells
and the layout fault) and the controller's flow in ``make ctrl`` ran before it. An
earlier clean-clone run of commit ``48ed8f5``, with the same figures, took 24.2 minutes
and 161.7 CPU-minutes while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated time
     - Time a run
     - Runs in CI
     - CI total
   * - ``offset``
     - ``lockin_core``, no tone, control lines from sources
     - 0.4 ms, and 1.02 ms after a withheld early read
     - 13 to 82 s, median 21 s (12 runs went on to 1.02 ms), see below
     - 60 (30 samples at 27 C and at 70 C)
     - 29.6 min, see below
   * - ``chain``
     - ``lockin``, 2 mV in phase, a 20 us pd pulse, then in antiphase
     - 3.06 ms
     - 6.4 to 7.0 min
     - 3 (one a corner)
     - 19.8 min
   * - ``wake``
     - ``lockin`` from a supply ramp
     - 1.71 ms
     - 4.1 to 4.3 min
     - 3
     - 12.5 min
   * - ``model``
     - block decks, the Python model, then ``lockin_core`` to 0.9 ms
     - 0.9 ms and block runs
     - 84 to 94 s, see below
     - 3
     - 4.4 min
   * - ``clk_start``
     - ``lockin_core``, two starts
     - 2 x 0.4 ms
     - 49 s, see below
     - 1
     - 0.8 min
   * - ``logic_flow``
     - the kit's OpenROAD flow on ``settle_ctrl``, then one timing session a corner
     - none
     - 1.5 min (92.4 s of CPU as the script reports)
     - 1
     - 1.5 min
   * - ``lpf_ac``
     - one filter, .ac and .dc
     - none
     - 2 to 3 s
     - 33
     - 1.2 min
   * - ``noise``
     - a 5 ms held-state transient, then .noise and .ac decks
     - 5 ms (held state)
     - 6 to 9 s
     - 3
     - 0.4 min
   * - ``stability``
     - a 5 ms held-state transient and three .ac decks
     - 5 ms (held state)
     - 5 to 6 s
     - 3
     - 0.3 min
   * - ``logic_tb``
     - the controller's RTL in Icarus with its self-checking testbench
     - 2.9 ms of logic
     - 1 s
     - 1
     - under 0.1 min

The ``offset``, ``model`` and ``clk_start`` rows are not from that CI run. They are
the spans of each command log of ``signoff sim signoff/lockin.toml offset --corner tt
-j 2`` and ``signoff sim signoff/lockin.toml clk_start --corner tt`` on commit
``55c0bf1`` and of ``signoff sim signoff/lockin.toml model -j 2`` on commit ``2ace9c0``,
with other simulations sharing the machine (a load of about 6 on its 8 cores). In that
CI run the offset samples were two thirds of the CPU time.

The same commands on commit ``675f813`` (with a ``wrdata`` line added to the offset
deck), whose runs went to 1.02 ms, took 36 to 113 s an offset run, median 46.5 s and
51.6 minutes in all (7 runs at 27 C rerun at reltol 1e-4 after a step collapse), and
115 s for ``clk_start``. Run side by side in ngspice on one mismatch sample (tt, 27 C,
sample 1), the offset deck of ``55c0bf1`` took 19.9 s of user time and that of
``675f813`` took 51.9 s. An offset run that goes on to 1.02 ms costs both of its runs.
In the model bench the ``lockin_core`` deck took 65 to 71 s to 0.9 ms, and the deck of
``675f813``, run to 1.52 ms in ngspice with the same header and netlist and one other
run beside it, took 94 to 114 s of user time.

The faults group reran ``stability`` twice and ``logic_tb`` once in 21 s. The long
transients run at reltol 1e-3 (``wake`` at 5e-4), the offset runs also at a
truncation-error factor of 20, and an offset run whose time step collapses is run again
at 1e-4 (see the design notes). A transient of ``lockin`` takes about 1.5 times as
long with every core busy as with three runs on the machine, so plan with the CI
figures above. The whole run leaves
62.8 CPU-minutes of the 200-minute budget, so a 2-core machine would need about 70
minutes. ``make cpu-time`` repeats the whole-chain benches at tt one after another.

``chain`` has since gained a third segment, a 20 us pd pulse at 3.06 ms and a 5 mV tone
in phase for 1.5 ms, which takes it to 4.58 ms. With other runs on the machine,
``signoff sim`` of ``chain`` then took 358 s of user time at ff_hot and 405 s at ss_cold,
so expect about half as much again as the CI figures above.

Without the controller (clean-clone CI of commit ``3179c30``) a ``chain`` run of two
1.52 ms transients took 6.3 to 6.5 minutes and a ``wake`` run 3.7 to 4.0 minutes, with
every core busy.

Runs outside CI
---------------

.. list-table::
   :header-rows: 1

   * - Bench (make target)
     - Circuit
     - Simulated time
     - Time a run
     - Source of the time
   * - ``pd_pulse`` (``make pd-pulse``)
     - ``lockin`` with a 100 us power-down pulse
     - 2.1 ms
     - 4.6 min
     - commit 0dd98fd, beside five other runs
   * - ``phase`` (``make phase-curve``)
     - ``lockin_core`` at six tone delays, then a quarter period late
     - 6 x 1.52 ms and 2.52 ms
     - 29.1 min
     - commit 9bdd6b9, user time of the make target
   * - ``phase`` (``make phase-edges``)
     - ``lockin_core`` with each edge of the tone moved alone, six delays an edge
     - 12 x 1.52 ms
     - 18.8 min
     - commit a1dfb96, user time of the make target, beside three other workers' runs
   * - ``wake_5mv`` (``make wake-5mv``)
     - the ``wake`` deck at 5 mV
     - 1.71 ms
     - 4.2 to 5.0 min
     - commit bc2cc8b, user time of each corner
   * - ``wake_offset`` (``make wake-offset``)
     - two wakes, without and with 10 mV at an input device
     - 2 x 1.71 ms
     - 3.6 and 3.9 min
     - commit 32b18b6, as the script reports
   * - ``chain_low_range`` (``make chain-low-range``)
     - ``lpf_ac``, then ``lockin`` on the low range past ``ready``
     - 3.9 ms
     - 10.0 min
     - commit 4828f63, user time of the make target
   * - ``model_blocks`` (``make model-blocks``)
     - the model's block decks and the noise decks at tt
     - block runs
     - 46 s
     - commit bef5b75, user time of the make target
   * - ``ctrl_cosim`` (``make ctrl-cosim``)
     - the controller alone in d_cosim, its buffers as transistors
     - 2.7 ms
     - 25 s
     - commit 9951756, user time of the make target
   * - ``lpf_response`` (``make lpf-response``)
     - one filter, .ac on both ranges
     - none
     - 10 s
     - commit 0dd98fd
   * - ``amplitude`` (``make amplitude``)
     - ``lockin`` at 0.5, 1, 2, 3 and 5 mV, one run each, two at a time
     - 5 x 1.52 ms
     - 952.5 s in all, about 3.2 min a run
     - commit 0dd98fd, user time of the make target
