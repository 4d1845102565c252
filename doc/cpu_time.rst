CPU time
========

Every figure below is the time of one ngspice run on one thread, taken from the run
folders of a whole ``signoff run signoff/lockin.toml`` on an 8-core machine, with no
more runs at a time than cores. That run took 38.5 minutes of wall time and 271 minutes
of CPU time. The ``noise`` and ``stability`` benches were split into separate decks after
it, and their times come from ``signoff sim`` runs of each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated time
     - CPU a run
     - Runs in CI
   * - ``chain``
     - ``lockin``, three transients (2 mV, antiphase, 5 mV)
     - 3 x 1.52 ms
     - 16.2 to 17.2 min
     - 3 (one a corner)
   * - ``wake``
     - ``lockin`` from a supply ramp
     - 1.71 ms
     - 6.2 to 6.3 min
     - 3
   * - ``offset``
     - ``lockin_core``, no tone
     - 1.02 ms
     - 3.2 min (median)
     - 60 (30 samples at 27 C and at 70 C)
   * - ``clk_start``
     - ``lockin_core``, two starts
     - 2 x 1.02 ms
     - 7.3 min
     - 1
   * - ``pd_pulse``
     - ``lockin`` with a power-down pulse
     - 2.1 ms
     - not measured
     - 0 (``make pd-pulse``)
   * - ``lpf_ac``
     - one filter, .ac and .dc
     - none
     - under 2 s
     - 33
   * - ``noise``
     - two decks, .noise and .ac
     - none
     - 0.3 to 1.5 min
     - 3
   * - ``stability``
     - three decks, .ac
     - none
     - under 1 min
     - 3

The offset samples are three quarters of the CPU time. A chain run costs about 30 %
more since every whole-chain transient takes a 200 ns maximum step (see the design notes),
and about 12 % of each run is the 1 ms transient operating point. ``make cpu-time``
repeats the whole-chain benches at tt one after another.
