CPU time
========

The figures below come from one run of ``.ci/run`` on a clean clone of commit
``3179c30`` on an 8-core machine, with an empty HOME. The whole run took 26.0 minutes
of wall time and 180.5 minutes of CPU time (user time of ``.ci/run`` and everything it
started). Every ngspice run is one thread, and signoff starts no more runs at a time
than there are cores, so the time of a run is the span from its first file being
written to its last file being closed, read from its run folder under
``build/signoff/lockin/spec``. The filter, the bias bank and the buffers are simulated
from their extracted layouts. ``signoff run signoff/core.toml`` (DRC, LVS, extraction,
``lpf_ac`` on the drawn cells and the layout fault) took under a minute of wall time
before it.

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
     - 6.3 to 6.5 min
     - 3 (one a corner)
     - 19.3 min
   * - ``wake``
     - ``lockin`` from a supply ramp
     - 1.71 ms
     - 3.7 to 4.0 min
     - 3
     - 11.6 min
   * - ``offset``
     - ``lockin_core``, no tone
     - 1.02 ms
     - 104 to 357 s, median 137 s (two runs rerun at reltol 1e-4)
     - 60 (30 samples at 27 C and at 70 C)
     - 141.6 min
   * - ``clk_start``
     - ``lockin_core``, two starts
     - 2 x 1.02 ms
     - 4.3 min
     - 1
     - 4.3 min
   * - ``lpf_ac``
     - one filter, .ac and .dc
     - none
     - 2 to 4 s
     - 33
     - 1.5 min
   * - ``noise``
     - a 5 ms held-state transient, then .noise and .ac decks
     - 5 ms (held state)
     - 7 to 11 s
     - 3
     - 0.4 min
   * - ``stability``
     - a 5 ms held-state transient and three .ac decks
     - 5 ms (held state)
     - 9 to 10 s
     - 3
     - 0.5 min
   * - ``chain_5mv``
     - ``lockin`` at 5 mV
     - 1.52 ms
     - 3.0 to 3.6 min (``make chain-5mv``, three corners at once beside other runs)
     - 0
     - none
   * - ``pd_pulse``
     - ``lockin`` with a power-down pulse
     - 2.1 ms
     - 4.2 min (``make pd-pulse`` beside other runs)
     - 0
     - none
   * - ``phase``
     - ``lockin`` at six tone delays, then a quarter period late
     - 6 x 1.52 ms and 2.52 ms
     - 28.2 min (``make phase`` beside other runs)
     - 0
     - none

The offset samples are four fifths of the CPU time. The long transients run at
reltol 1e-3 and with a 200 ns maximum step, and an offset run whose time step
collapses at that tolerance is run again at 1e-4 (see the design notes). A transient
of ``lockin`` takes about 1.5 times as long with every core busy as with three runs on
the machine, so plan with the CI figures above. The whole run leaves 19.5 CPU-minutes
of the 200-minute budget. ``make cpu-time`` repeats the whole-chain benches at tt one
after another.
