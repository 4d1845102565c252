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

The ``chain`` and ``stability`` figures come from ``make crossings`` run with -j 2
(``signoff sim signoff/crossings/crossings.toml lpf_ac stability noise chain --corner
ss_high_vdd,ff_low_vdd,ss_bcs,ff_wcs --out build/crossings -j 2``) on commit 862895c,
with the settle controller in ``lockin``. The ``lpf_ac`` and ``noise`` figures come from
the same command limited to those two benches on commit 9e20c70, whose filter tail
array has 80 switched units instead of 82. That change touches the low range only,
which ``chain`` and ``stability`` do not use. The filter, the bias bank and the buffers
are extracted, and the preamplifier and the mixer are schematics. The mismatch samples
are those of ``lpf_ac``, 30 at each crossing.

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
     - 40.82
     - 39.77
     - 40.40
     - 40.06
   * - gain in antiphase (``chain``)
     - -46 to -34
     - -40.81
     - -39.77
     - -40.39
     - -40.05
   * - output drift from 1.41 to 1.51 ms, % (``chain``)
     - under 0.5 for a settled gain
     - 0.10
     - 0.09
     - 0.03
     - 0.22
   * - supply current, uA (``chain``)
     - at most 12
     - 6.92
     - 7.35
     - 6.72
     - 7.52
   * - preamplifier settling error, % (``chain``)
     - at most 5
     - 0.20
     - 0.26
     - 0.22
     - 0.19
   * - low-range bandwidth, Hz (``lpf_ac``)
     - 25 to 60
     - 38.2
     - 37.7
     - 45.5
     - 31.6
   * - high-range bandwidth, Hz (``lpf_ac``)
     - 500 to 1100
     - 722
     - 719
     - 857
     - 603
   * - bandwidth ratio (``lpf_ac``)
     - 15 to 24
     - 18.91
     - 19.09
     - 18.84
     - 19.10
   * - bandwidth ratio, 30 mismatch samples (``lpf_ac``)
     - 15 to 24
     - 18.49 to 19.54
     - 18.76 to 19.58
     - 18.42 to 19.46
     - 18.77 to 19.59
   * - low-range bandwidth, 30 mismatch samples, Hz (``lpf_ac``, no row)
     - 
     - 30.8 to 48.0
     - 31.7 to 45.3
     - 36.7 to 57.2
     - 26.5 to 38.0
   * - high-range bandwidth, 30 mismatch samples, Hz (``lpf_ac``, no row)
     - 
     - 601 to 888
     - 620 to 851
     - 714 to 1054
     - 519 to 714
   * - filter DC gain, low over high range (``lpf_ac``)
     - 0.98 to 1.02
     - 1.0002
     - 0.9976
     - 1.0003
     - 0.9965
   * - filter's smallest VDS margin, high range, mV (``lpf_ac``)
     - 
     - 162
     - 184
     - 53
     - 293
   * - input noise, uV rms (``noise``)
     - at most 5
     - 2.23
     - 2.48
     - 2.38
     - 2.32
   * - preamplifier input noise at 100 kHz, nV/rtHz (``noise``)
     - 
     - 38.3
     - 48.4
     - 39.9
     - 46.7
   * - preamplifier phase margin, deg (``stability``)
     - at least 60
     - 92.6
     - 90.5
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
signoff/crossings/crossings.toml chain --corner ff_wcs``, commit 9bdd6b9). Every
column of the table above now comes from ``lockin`` with the controller.

**Low-range bandwidth spread at ss_bcs.** With 71 switched units in the bias bank's
division array the nominal low-range bandwidth was 50.9 Hz at ss_bcs, and across the
30 mismatch samples it reached 61.5 Hz, above the 60 Hz of the specification's row,
while ff_wcs fell to 31.9 Hz (commit 8522175). The array now has 80 switched units, which
lowers the low-range tail by 75/84 and leaves the high range alone. A first step to
82 units gave 35.8 to 55.9 Hz at ss_bcs and 25.9 to 37.1 Hz at ff_wcs (commit 862895c),
and 80 units give 36.7 to 57.2 Hz and 26.5 to 38.0 Hz, so that both ends keep about 5 %
from the limits. The spread itself (sigma 8 % at ss_bcs) did not change. It comes from
the output units of the array and from the filter's own current division, and it is
common to both ranges, as the high range's 519 to 1054 Hz across the samples shows.
Larger output units would narrow it, and that stays on the pending list.
