CPU time
========

The figures below come from one run of ``.ci/run`` on a clean clone of commit
``09df1b6`` (the circuits and benches of ``7362db4``) on an 8-core machine, with an
empty HOME and a read-only copy of the shared folder beside it. The whole run took 12.7
minutes of wall time and 79.3 minutes of user CPU time (1.3 minutes of system time) for
``.ci/run`` and everything it started, as ``/usr/bin/time -v`` reports it. The same
run on ``7362db4``, while a schematic run of the short benches shared the machine for
its first minutes, took 14.6 minutes and 93.9 CPU-minutes, with the same figures. Every ngspice run is one thread,
and signoff starts no more runs at a time than there are cores. The time of a run is
the span from its command or deck to its log in its run folder under
``build/signoff/lockin/spec``. A run is single-threaded, so the span is its CPU time
plus whatever waiting the busy machine added.

One offset run of ``lockin_core`` at tt, the figure by which machines of this kind are
compared, took 42 s of CPU on this machine for the bench of commit ``675f813`` (the
median of eight runs side by side, 40.8 to 44.9 s), against 76 s on the machine that
took 137 CPU-minutes for that commit. The budget before the preamplifier and the mixer
are drawn, 100 CPU-minutes on that machine, is therefore about 55 CPU-minutes here, and
this run took 79.3. The budget is not met (see the pending list, ``ci_cpu_budget``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated time
     - Time a run (min, median, max)
     - Runs in CI
     - CI total
   * - ``offset``
     - ``lockin_core``, no tone, control lines from sources
     - 0.4 ms, and 1.02 ms after a withheld early read
     - 18.5 s, 25.7 s, 97.0 s
     - 60 (30 samples at 27 C and at 70 C)
     - 34.1 min
   * - ``chain``
     - ``lockin``, 2 mV in phase, a 20 us pd pulse, then in antiphase, from 200 us of
       power-down
     - 3.25 ms
     - 256, 258, 269 s
     - 3 (one a corner)
     - 13.0 min
   * - ``wake``
     - ``lockin`` from a supply ramp
     - 1.71 ms
     - 168, 172, 175 s
     - 3
     - 8.6 min
   * - ``chain_5mv``
     - ``lockin`` at 5 mV from 200 us of power-down
     - 1.71 ms
     - 145, 151, 163 s
     - 3
     - 7.6 min
   * - ``model``
     - block decks, the Python model, then ``lockin_core`` to 0.9 ms
     - 0.9 ms and block runs
     - 76, 80, 128 s (one reran a block deck after a collapse)
     - 3
     - 4.7 min
   * - ``start``
     - ``lockin`` from pd held high from time zero, released at 205 us
     - 0.405 ms
     - 26.3, 31.5, 40.0 s
     - 9 (three cases a corner)
     - 4.8 min
   * - ``lpf_ac``
     - one filter, .ac and .dc
     - none
     - 1.7, 2.2, 3.4 s
     - 33
     - 1.2 min
   * - ``logic_flow``
     - the kit's OpenROAD flow on ``settle_ctrl``, then one timing session a corner
     - none
     - 67 s
     - 1
     - 1.1 min
   * - ``clk_start``
     - ``lockin_core``, two starts to 0.4 ms
     - 2 x 0.4 ms
     - 53 s
     - 1
     - 0.9 min
   * - ``noise``
     - a 5 ms held-state transient, then .noise and .ac decks
     - 5 ms (held state)
     - 5.3, 5.5, 8.4 s
     - 3
     - 0.3 min
   * - ``stability``
     - a 5 ms held-state transient and three .ac decks
     - 5 ms (held state)
     - 4.9, 5.5, 6.3 s
     - 3
     - 0.3 min
   * - ``logic_tb``
     - the controller's RTL in Icarus with its self-checking testbench
     - 2.9 ms of logic
     - 1 s
     - 1
     - under 0.1 min

The spans add up to 76.7 minutes. ``signoff run signoff/core.toml`` (DRC, LVS,
extraction, ``lpf_ac`` on the drawn cells and the layout fault), the controller's flow
in ``make ctrl``, pytest and the faults group of ``lockin.toml`` (``stability`` twice
and ``logic_tb`` once, 20 s) make up most of the rest. Eleven of the 60 offset runs
went on to 1.02 ms after a withheld early read, and cost 65 to 97 s each.

The earlier clean-clone runs of this work show how much a loaded machine moves these
figures: one run took 73.0 CPU-minutes while ``chain`` at ff_hot and ss_cold failed
early, and another 80.4 while ``chain`` and ``chain_5mv`` at ff_hot failed at their
operating point. With three runs beside it instead of seven, a ``chain`` run took
253 to 294 s and a ``chain_5mv`` run 132 to 155 s (``signoff sim`` at the same commit).
A 2-core machine as fast as this one would need about 45 minutes of wall time for this
run. On a 2-core machine as slow as the slower machine of this kind (112 s for the
offset run against 42 s here) it would take about 210 CPU-minutes, or about 110
minutes, close to the 120 minutes in which a CI run must finish.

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
