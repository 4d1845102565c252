Crossings
=========

The specification's corners move the devices, the passives, the supply and the
temperature together: ss_cold is ss devices with wcs resistors and capacitors at
1.08 V and 0 C, and ff_hot is ff devices with bcs passives at 1.32 V and 70 C. The
crossings below split those pairs. They run outside CI with ``make crossings``, which
calls::

    signoff sim signoff/crossings/crossings.toml lpf_ac stability noise chain \
        --corner ss_high_vdd,ff_low_vdd,ss_bcs,ff_wcs --out build/crossings -j 4

``signoff/crossings/crossings.toml`` is ``signoff/lockin.toml`` with four more
corners. Slow devices at low supply and cold is ss_cold itself, which CI runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_high_vdd
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_low_vdd
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

``make crossings`` ran on commit 8522175, with the filter, the bias bank and the
buffers extracted and the preamplifier and mixer as schematics. The ``noise`` figures
come from a second run of that bench alone (``signoff sim
signoff/crossings/crossings.toml noise --corner
ss_high_vdd,ff_low_vdd,ss_bcs,ff_wcs``), made with the bench as mended below (commit
7cb69da). The circuits are those of 3179c30.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_high_vdd
     - ff_low_vdd
     - ss_bcs
     - ff_wcs
   * - conversion gain, 2 mV, at 1.5 ms (``chain``)
     - 34 to 46
     - 40.60
     - 39.57
     - 40.32
     - 40.05 (see below)
   * - gain in antiphase (``chain``)
     - -46 to -34
     - -40.60
     - -39.57
     - -40.32
     - -40.06 (see below)
   * - output drift from 1.41 to 1.51 ms, % (``chain``)
     - under 0.5 for a settled gain
     - 0.27
     - 0.36
     - 0.12
     - 0.21 (see below)
   * - supply current, uA (``chain``)
     - at most 12
     - 6.93
     - 7.33
     - 6.73
     - 7.49
   * - preamplifier settling error, % (``chain``)
     - at most 5
     - 0.31
     - 0.36
     - 0.32
     - 0.31
   * - low-range bandwidth, Hz (``lpf_ac``)
     - 25 to 60
     - 42.7
     - 42.3
     - 50.9
     - 35.4
   * - high-range bandwidth, Hz (``lpf_ac``)
     - 500 to 1100
     - 722
     - 720
     - 857
     - 604
   * - bandwidth ratio (``lpf_ac``)
     - 15 to 24
     - 16.89
     - 17.03
     - 16.83
     - 17.05
   * - bandwidth ratio, 30 mismatch samples (``lpf_ac``)
     - 15 to 24
     - 16.37 to 17.60
     - 16.63 to 17.61
     - 16.31 to 17.53
     - 16.64 to 17.62
   * - low-range bandwidth, 30 mismatch samples, Hz (``lpf_ac``, no row)
     - 
     - 37.5 to 51.7
     - 38.1 to 49.2
     - 44.8 to 61.5
     - 31.9 to 41.3
   * - filter DC gain, low over high range (``lpf_ac``)
     - 0.98 to 1.02
     - 1.0002
     - 0.9979
     - 1.0003
     - 0.9969
   * - filter's smallest VDS margin, high range, mV (``lpf_ac``)
     - 
     - 162
     - 184
     - 53
     - 293
   * - input noise, uV rms (``noise``)
     - at most 5
     - 2.26
     - 2.52
     - 2.42
     - 2.35
   * - preamplifier input noise at 100 kHz, nV/rtHz (``noise``)
     - 
     - 38.3
     - 48.3
     - 39.9
     - 46.6
   * - preamplifier phase margin, deg (``stability``)
     - at least 60
     - 92.6
     - 90.4
     - 91.2
     - 91.7
   * - preamplifier's smallest VDS margin, mV (``stability``)
     - 
     - 94.0
     - 98.1
     - 83.9
     - 94.2
   * - filter phase margin, deg (``stability``)
     - at least 60
     - 89.8
     - 89.7
     - 89.7
     - 89.8
   * - buffer phase margin, deg (``stability``)
     - at least 60
     - 71.1
     - 71.7
     - 72.0
     - 71.1

Misses and repairs
------------------

**The noise bench lost its operating point at ss_bcs.** In the first run, the
hold-noise deck's operating point failed for its second analysis (the preamplifier's
gain at 100 kHz). In the split decks, every DC solution fell back to a transient
operating point, which the deck driver counts as a failure. The noise circuit now
first runs from zero through 1 ms of power-down and 4 ms of settling
(``noise_held``), as the preamplifier-loop deck of ``stability`` does, and the noise
decks start their DC solution from that state. The preamplifier's gain and input
noise at 100 kHz are a deck of their own (``noise_preamp``), and the gain is read as
output over input-referred noise. The figures at tt, ss_cold and ff_hot did not move.

**The chain was not settled by 1.5 ms at ff_wcs without the settle controller.** With
fast devices and slow capacitors the output still moved by 0.67 % from 1.41 to 1.51 ms
on commit 8522175, over the bench's 0.5 % settledness gate, so ``chain`` withheld the
gain there (39.57 at 1.51 ms). The high-range filter is slowest at this crossing
(604 Hz), and after the reset the preamplifier's output started off centre, so the
filters followed its decay with the preamplifier's high-pass time constant. With the
controller's follower and re-centring in ``lockin``, ``chain`` at ff_wcs gives 40.05 in
phase and -40.06 in antiphase, a drift of 0.21 % and 7.52 uA (``signoff sim
signoff/crossings/crossings.toml chain --corner ff_wcs``, commit 9bdd6b9). The other
columns of this table were not rerun with the controller.

**Low-range bandwidth spread at ss_bcs.** The nominal low-range bandwidth is 50.9 Hz
at ss_bcs. Across the 30 mismatch samples it reaches 61.5 Hz, above the 60 Hz of
the specification's row, which is judged on the nominal runs at each corner. The
spread (sigma 4.0 Hz) comes from the four fixed units of the bias bank's division
array, which set the low-range tail. It is on the pending list as a design target.
