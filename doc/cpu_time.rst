CPU time
========

The figures below come from one run of ``.ci/run`` on a clean clone of commit
``f32a7d4`` on an 8-core machine, with an empty HOME. The whole run took 20.4 minutes
of wall time and 140.7 minutes of CPU time (user time of ``.ci/run`` and everything it
started). Every ngspice run is one thread, and signoff starts no more runs at a time
than there are cores, so the time of a run is the span from its deck being written
to its log being closed, read from its run folder under ``build/signoff/lockin/spec``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated time
     - Time a run
     - Runs in CI
     - CI total
   * - ``chain``
     - ``lockin``, two transients (2 mV in phase and in antiphase)
     - 2 x 1.52 ms
     - 6.5 to 6.7 min
     - 3 (one a corner)
     - 19.8 min
   * - ``wake``
     - ``lockin`` from a supply ramp
     - 1.71 ms
     - 2.5 to 2.7 min
     - 3
     - 7.9 min
   * - ``offset``
     - ``lockin_core``, no tone
     - 1.02 ms
     - 87 to 144 s, median 105 s
     - 60 (30 samples at 27 C and at 70 C)
     - 107.7 min
   * - ``clk_start``
     - ``lockin_core``, two starts
     - 2 x 1.02 ms
     - 4.0 min
     - 1
     - 4.0 min
   * - ``lpf_ac``
     - one filter, .ac and .dc
     - none
     - 1.2 to 2.5 s
     - 33
     - 0.9 min
   * - ``noise``
     - two decks, .noise and .ac
     - none
     - 3.5 to 10 s
     - 3
     - 0.3 min
   * - ``stability``
     - a 5 ms held-state transient and three .ac decks
     - 5 ms (held state)
     - 5.5 to 6.9 s
     - 3
     - 0.3 min
   * - ``chain_5mv``
     - ``lockin`` at 5 mV
     - 1.52 ms
     - 2.2 min alone (``make chain-5mv``, three corners at once)
     - 0
     - none
   * - ``pd_pulse``
     - ``lockin`` with a power-down pulse
     - 2.1 ms
     - 2.9 min alone (``make pd-pulse``)
     - 0
     - none

The offset samples are three quarters of the CPU time. The long transients run at
reltol 1e-3 and with a 200 ns maximum step (see the design notes). A transient of
``lockin`` took about 1.5 times as long with every core busy as with three runs on the
machine (197 s against 130 s for 1.52 ms), so plan with the CI figures above.
``make cpu-time`` repeats the whole-chain benches at tt one after another.
