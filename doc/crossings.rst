Crossings
=========

The three sign-off corners move process, supply, temperature and passives together. The
specification's ranges also allow them apart, so we ran each block's shortest bench once,
outside CI, at four crossings:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - crossing
     - process, supply, temperature, passives
     - options of ``signoff sim``
   * - slow and cold
     - ss, 0.665 V, -40 C, R and C +20%
     - ``--corner ss --at temp=-40``
   * - fast and hot, low supply
     - ff, 0.665 V, 125 C, R and C -20%
     - ``--corner ff --at temp=125 --at vdd=0.665``
   * - slow, small passives
     - ss, 0.665 V, 125 C, R and C -20%
     - ``--corner ss --at rscale=0.8 --at cscale=0.8``
   * - fast, large passives
     - ff, 0.735 V, -40 C, R and C +20%
     - ``--corner ff --at rscale=1.2 --at cscale=1.2``

Each ``--at`` takes one name. A comma makes a sweep of that name, so
``--at temp=125,vdd=0.665`` is read as two temperatures and does not set the supply.

The plain decks (pfd, divider, buffer) do not name ``rscale`` or ``cscale`` themselves,
only through the cells they include, and ``signoff sim`` refuses to set either on them.
For the two passive crossings we took the deck that ``signoff sim`` wrote at ss or ff,
changed both of its ``.param rscale`` and ``.param cscale`` lines (the deck sets them in its
header and again at its end, and ngspice takes the last), and ran it with ngspice and the
start-up file of the same run. Those figures are marked "by hand". With the header's lines
alone changed, the phase buffer's deck gave the ss figures to every printed digit.

All figures are from the schematic, on the circuits of commit 0c06586. The pfd, divider and
buffer decks ran at 0c06586, and each section below names its own runs.

Phase detector
--------------

The reset pulse must stay above the 70 ps that removes the dead zone. The columns are these:

- The reset pulse is rst_pulse, the mean of the up and dn pulses at zero error.
- The worst skew is the largest of the four skews between an output and its complement. In
  every case it was up falling against upb rising.
- The net width is net_lead2 and net_lag2, UP minus DN for a 2 ps lead and a 2 ps lag.
- The offset is offset_worst_ps, the largest difference between the net width and the lead
  at the pins over all seven errors.
- The pump offset is pump_offset_worst_ps, the same for upb low against dn high.
- The swing is swing_min, the smallest swing of the four outputs over VDD.
- The rise is rise_max_ps, the slower 10 to 90% rise of up and dn.

.. list-table::
   :header-rows: 1

   * - case
     - reset pulse (ps)
     - worst skew (ps)
     - net width, +2 / -2 ps lead (ps)
     - offset (ps)
     - pump offset (ps)
     - swing (VDD)
     - rise (ps)
     - result
   * - tt
     - 95.2
     - -1.76
     - 2.95 / -1.04
     - 1.08
     - 2.20
     - 1.017
     - 7.51
     - pass
   * - ss
     - 109.9
     - -2.33
     - 3.30 / -0.75
     - 1.44
     - 2.65
     - 1.012
     - 10.74
     - pass
   * - ff
     - 82.5
     - -1.32
     - 2.69 / -1.46
     - 0.73
     - 2.23
     - 1.015
     - 5.67
     - pass
   * - slow and cold
     - 137.7
     - -2.45
     - 3.50 / -0.47
     - 1.68
     - 2.32
     - 1.019
     - 8.11
     - pass
   * - fast and hot, low supply
     - 77.7
     - -1.57
     - 2.48 / -1.54
     - 0.68
     - 2.31
     - 1.013
     - 7.84
     - pass, 7.7 ps above the floor
   * - slow, small passives (by hand)
     - 93.2
     - -2.18
     - 3.20 / -0.81
     - 1.35
     - 2.71
     - 1.012
     - 10.62
     - pass
   * - fast, large passives (by hand)
     - 104.9
     - -1.56
     - 2.61 / -1.45
     - 0.85
     - 2.11
     - 1.015
     - 5.67
     - pass

Every case also meets the detector's rows of the specification (offset and pump offset at most
3 ps, swing at least 0.95 VDD, rise at most 20 ps). The net widths are no longer close to +2 and
-2 ps, because they carry the detector's own offset of 0.49 to 1.55 ps, which shifts both the
same way.

The reset delay runs from a resistor-set current, so the pulse follows rscale as much as the
process. Fast and hot at low supply is still the case nearest the floor. The largest pump
offset, 2.71 ps, is at slow, small passives.

Divider
-------

At every case the divider gave a feedback period of exactly 12 clock periods at all three
test clocks (ratio_fb_30, ratio_fb_45, ratio_fb_55), div4 of 4 clock periods, and the first
feedback edge 3 clock periods after reset. The clock to feedback delay (tclk_fb) ranges from
13.9 ps at ff to 27.2 ps at ss. Every crossing passes.

Phase buffer
------------

The duty at 4.5 and 3.0 GHz is taken with 0.45 V and 0.38 V of ring swing, and the duty at
4.5 GHz with 0.60 V of ring swing is in its own column. The delay is the mean of the rising
and falling delays at 4.5 GHz, and the swing is the output's peak to peak at 4.5 GHz.

.. list-table::
   :header-rows: 1

   * - case
     - duty, 4.5 / 3.0 GHz
     - duty, 4.5 GHz at 0.60 V
     - delay (ps)
     - swing (V)
   * - tt
     - 0.503 / 0.503
     - 0.503
     - 24.0
     - 0.709
   * - ss
     - 0.496 / 0.498
     - 0.497
     - 30.7
     - 0.671
   * - ff
     - 0.507 / 0.507
     - 0.508
     - 19.0
     - 0.744
   * - slow and cold
     - 0.504 / 0.504
     - 0.504
     - 29.0
     - 0.676
   * - fast and hot, low supply
     - 0.500 / 0.504
     - 0.500
     - 22.6
     - 0.669
   * - slow, small passives (by hand)
     - 0.494 / 0.496
     - 0.495
     - 30.9
     - 0.670
   * - fast, large passives (by hand)
     - 0.509 / 0.508
     - 0.509
     - 18.9
     - 0.745

Slow and cold stays inside the spread of the three corners. The other crossings reach slightly
past it. Fast and hot at low supply gives the smallest swing (0.669 V against 0.671 V at ss).
Slow, small passives gives the lowest duty and the longest delay, and fast, large passives the
highest duty, the shortest delay and the largest swing. The specification has no row on these
figures.

Bias
----

The rows are bias_settle (settling in 375 MHz cycles, at most the sequencer's 75) and
bias_release (at most 0.5%). The figures are from ``sim bias`` at 0c06586 at each case.

.. list-table::
   :header-rows: 1

   * - case
     - iref (uA)
     - settling (ns)
     - settling (375 MHz cycles)
     - release step (%)
     - result
   * - tt
     - 9.047
     - 39.1
     - 15
     - 0.019
     - pass
   * - ss
     - 7.054
     - 68.4
     - 26
     - 0.025
     - pass
   * - ff
     - 11.472
     - 20.8
     - 8
     - 0.013
     - pass
   * - slow and cold
     - 8.435
     - 65.0
     - 25
     - 0.026
     - pass
   * - fast and hot, low supply
     - 9.678
     - 27.8
     - 11
     - 0.018
     - pass
   * - slow, small passives
     - 11.750
     - 43.0
     - 17
     - 0.027
     - pass
   * - fast, large passives
     - 7.033
     - 35.0
     - 14
     - 0.014
     - pass

The slowest case is ss at 26 cycles, so the 75-cycle wait has a margin of 2.9. iref spreads
from 7.03 to 11.75 uA over the cases, 1.67 times, and the two passive crossings set both ends.

Ring tuning
-----------

The tuning bench ran at each crossing on the circuits of 0c06586 (``sim tuning`` at
0c06586 for the two transistor crossings, at 69f8e96 for fast, large passives and at
46d22ee for slow, small passives, whose benches take a warm start at ff and the first
chunk's step at small passives).

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - crossing
     - figures
     - result
   * - slow and cold
     - none: the operating point of the first chunk does not converge ("trouble with node
       xbias.pref"). A hand deck of the ring, phase buffers and divider with iref from a
       current source in place of the bias finds none either (trouble at iref), so the cause
       lies in the ring's deck rather than the bias
     - fails to run, open as ``crossing_tuning_cold``
   * - fast and hot, low supply
     - lowest frequency 2.8104 GHz (band 0, code 0), highest 7.0496 GHz, overlap 9.51%,
       largest band step 2.87%, lock points band 0 code 17 (3.0 GHz) and band 22 code 16
       (4.5 GHz)
     - pass
   * - slow, small passives
     - lowest 2.8799 GHz, highest 6.6655 GHz, overlap 7.99%, largest band step 3.17%, lock
       points band 0 code 11 and band 23 code 15
     - pass, held in CI by the row ``range_low_small_passives``
   * - fast, large passives
     - lowest 1.7236 GHz, highest 5.1743 GHz, overlap 11.75%, largest band step 3.08%, lock
       points band 22 code 15 and band 55 code 15
     - pass

Band 0 stays under 3.0 GHz by 4.0% at slow, small passives and by 6.3% at fast and hot, low
supply, and the top band keeps 15% over 4.5 GHz at fast, large passives. iref falls when hot,
so the top is lower at 125 C. A hand deck of the ring, phase buffers and divider with iref
from a current source at the bias's own value put band 63, code 32 at 4.83 GHz at ff,
0.735 V, 125 C with R and C 20% high (5.22 uA) and at 5.06 GHz at tt, 0.735 V, 125 C with R
and C 20% high (5.95 uA), cases outside the four crossings (hand runs at 0c06586). Both
3.0 GHz lock points at the hot crossings sit in band 0, so a search there ends at the bottom
band with 11 and 17 codes of storage below the lock code.

Not run
-------

The lock-point bench (pump, storage window and drift holds) did not run at the crossings. The
drift after lock is held at every corner by the rows drift_hold and drift_reach, whose
figures doc/bias.rst gives.
