Crossings and drift
===================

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
changed the two ``.param`` lines of its header, and ran it with ngspice and the start-up
file of the same run. Those figures are marked "by hand" below.

All figures are from the schematic, taken on main at commit e07f453 unless a section says
otherwise.

Phase detector
--------------

The reset pulse must stay above the 70 ps that removes the dead zone. The skew is the
worst of the four output edges between a signal and its complement, and the net width is
UP minus DN for a 2 ps lead.

.. list-table::
   :header-rows: 1

   * - case
     - reset pulse (ps)
     - worst skew (ps)
     - net width, +2 / -2 ps lead (ps)
     - result
   * - tt
     - 94.8
     - 1.57
     - 1.91 / -2.23
     - pass
   * - ss
     - 102.5
     - 2.60
     - 1.85 / -2.27
     - pass
   * - ff
     - 84.2
     - 1.41
     - 1.93 / -2.25
     - pass
   * - slow and cold
     - 143.5
     - 1.63
     - 1.92 / -2.18
     - pass
   * - fast and hot, low supply
     - 72.7
     - 1.45
     - 1.88 / -2.29
     - pass, 2.7 ps above the floor
   * - slow, small passives (by hand)
     - 79.9
     - 2.84
     - 1.89 / -2.28
     - pass
   * - fast, large passives (by hand)
     - 113.3
     - 1.60
     - 1.91 / -2.24
     - pass

The reset delay runs from a resistor-set current, so the pulse follows rscale as much as
the process. Fast and hot at low supply is the case nearest the floor.

Divider
-------

At every case the divider gave a feedback period of exactly 12 clock periods at all three
test clocks (ratio_fb_30, ratio_fb_45, ratio_fb_55), div4 of 4 clock periods, and the first
feedback edge 3 clock periods after reset. Every crossing passes.

Phase buffer
------------

.. list-table::
   :header-rows: 1

   * - case
     - duty, 4.5 / 3.0 GHz
     - delay (ps)
     - swing (V)
   * - tt
     - 0.503 / 0.502
     - 19.8
     - 0.710
   * - ss
     - 0.495 / 0.497
     - 25.2
     - 0.672
   * - ff
     - 0.507 / 0.507
     - 15.9
     - 0.745
   * - slow and cold
     - 0.502 / 0.503
     - 23.5
     - 0.678
   * - fast and hot, low supply
     - 0.500 / 0.504
     - 18.9
     - 0.670
   * - slow, small passives (by hand)
     - 0.494 / 0.496
     - 25.2
     - 0.671
   * - fast, large passives (by hand)
     - 0.508 / 0.507
     - 15.9
     - 0.747

Every crossing stays inside the spread of the three corners.

Bias
----

The rows are bias_settle (settling in 375 MHz cycles, at most the sequencer's 75) and
bias_release (at most 0.5%).

.. list-table::
   :header-rows: 1

   * - case
     - iref (uA)
     - settling (ns)
     - settling (375 MHz cycles)
     - release step (%)
     - result
   * - tt
     - 9.19
     - 76.2
     - 29
     - 0.012
     - pass
   * - ss
     - 7.83
     - 121.6
     - 46
     - 0.023
     - pass
   * - ff
     - 11.72
     - 43.0
     - 17
     - 0.014
     - pass
   * - slow and cold
     - 6.51
     - 122.4
     - 46
     - 0.026
     - pass
   * - fast and hot, low supply
     - 11.81
     - 50.7
     - 19
     - 0.018
     - pass
   * - slow, small passives
     - 10.62
     - 68.6
     - 26
     - 0.025
     - pass
   * - fast, large passives
     - 8.27
     - 80.7
     - 31
     - 0.013
     - pass

The slowest case is ss, with or without the cold, at 46 cycles, so the 75-cycle wait has a
margin of 1.6.

Ring tuning
-----------

The tuning bench ran on this branch merged with the ring work at commit bf53aa0 (the
width-switched ring, before it reached main), because main's tuning deck of the time
stalled at ff and -40 C. Its ring, bias, divider and phase buffer are those of main at
commit 1840559, whose tuning deck steps 2.5 ps at ff against the 3 ps of these runs.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - crossing
     - figures
     - result
   * - slow and cold
     - none: the operating point of the first chunk does not converge ("trouble with node
       xbias.pref"). With the bias replaced by an ideal 6.5 uA source in a copy of the deck
       it still fails, then at iref, and the bias bench converges at this crossing with the
       ring's feed as its load, so the cause lies in the ring's deck rather than the bias
     - fails to run, open as ``crossing_tuning_cold``
   * - fast and hot, low supply
     - lowest frequency 3.0158 GHz (band 0, code 0), highest 6.3223 GHz, overlap 7.73%,
       largest band step 2.40%, unit step 0.278 to 0.323%; the bench then stops because
       no band reaches its 3.0 GHz lock point
     - range_low missed by 0.5%, open as ``crossing_range_low``
   * - slow, small passives
     - lowest 2.6874 GHz, highest 5.5941 GHz, overlap 7.16%, largest band step 2.65%,
       lock points band 3 code 17 (3.0 GHz) and band 36 code 14 (4.5 GHz)
     - pass, with the margin rows too
   * - fast, large passives
     - lowest 2.0908 GHz, highest 5.4608 GHz, overlap 10.49%, largest band step 2.63%
     - pass, with the margin rows too

The fast and hot case misses for the same reason as the drift below. The bias current and
with it the ring's frequency rise with temperature, and at 125 C the low supply does not
take back enough of it, so band 0 at code 0 no longer reaches down to 3.0 GHz.

Not run
-------

The pump bench (kick decks at three bands, four ngspice runs at once) and the storage
bench did not run at the crossings. The four tuning runs took the time that was left, and
the storage bench was not on main when the crossings started.

Drift after lock
----------------

The storage cells must hold lock while the die warms and the supply moves, with band and
code left where the search put them. We locked at the ff process (R and C -20%) at -40 C
and 0.7 V, then held band and code and measured the ring at the other ends of temperature
and supply (``make drift``, which runs ``signoff sim signoff/prism_lanes.toml drift
--corner ff``). The band is the one that the search keeps: of the two bands whose
frequencies at the preset code 16 enclose the target, the nearer. The lock code is
interpolated from codes 0, 16 and 32 of that band. At each condition the bench measures
the band at code 0, the lock code and code 32, so the reach left is read directly as the
frequencies of the two rails.

The margin is the distance from the target to the nearer rail, and it is negative when the
target lies outside the rails, that is when the loop runs out of storage and loses lock.
The run took 1,543 s of CPU, on the same merge with the ring work at commit bf53aa0 as the
tuning crossings above.

.. list-table::
   :header-rows: 1

   * - condition
     - 3.0 GHz, band 4, code 15: drift
     - margin
     - 4.5 GHz, band 29, code 15: drift
     - margin
   * - -40 C, 0.665 V
     - -7.68%
     - -1.72%
     - -7.27%
     - -1.64%
   * - -40 C, 0.735 V
     - +7.28%
     - -1.16%
     - +6.85%
     - -1.15%
   * - 125 C, 0.665 V
     - +14.25%
     - -8.95%
     - +5.59%
     - -1.03%
   * - 125 C, 0.7 V
     - +20.71%
     - -15.19%
     - +11.36%
     - -6.58%
   * - 125 C, 0.735 V
     - +27.07%
     - -21.26%
     - +16.94%
     - -11.95%

At lock the cells left 15 codes down and 17 up, which is -5.9% and +6.2% at 3.0 GHz and
-5.6% and +5.8% at 4.5 GHz. The drift exceeds that reach at every condition. Warming from
-40 to 125 C at a fixed supply alone moves the ring by +21% at 3.0 GHz, and a 5% supply
step moves it by about 7.5%. The reach falls short by 21.3% of the output frequency in the
worst case (3.0 GHz, 125 C, 0.735 V), so the loop would lose lock and search again.

The cause is the reference current. The bias sets iref from the supply less one pmos
drop across a resistor, so it follows both. The bias bench at the same conditions (main at
commit 1840559) gives:

.. list-table::
   :header-rows: 1

   * - condition (ff)
     - iref (uA)
     - ring feed current at band 32 (uA)
   * - -40 C, 0.7 V (lock)
     - 10.61
     - 591
   * - -40 C, 0.665 V
     - 9.67
     - 533
   * - -40 C, 0.735 V
     - 11.57
     - 651
   * - 125 C, 0.665 V
     - 11.50
     - 640
   * - 125 C, 0.7 V
     - 12.45
     - 700
   * - 125 C, 0.735 V
     - 13.40
     - 761

The feed current moves by -9.8% to +28.7%, which is most of the drift. At 125 C and
0.665 V the frequency moves 6% more than the current, which is the ring's own share when
hot. Two remedies are open:

- more storage reach: at the present step of about 0.38% a code, covering -7.7% to
  +27.1% plus the search residual of 2.8% each way takes about 110 codes rather than 32,
  which belongs to the storage bank and the ring's unit sources;
- a reference current with a small supply and temperature coefficient, which belongs to
  the bias and changes every tuning figure, so it has to be made together with the ring's
  range.

Neither is built. The result stands in ``signoff/pending`` as ``drift_reach``.

The bias has since been replaced by a supply-independent reference, and the drift bench now
locks each corner at its own temperature and supply; doc/bias.rst has both and the new
figures. The table above is the earlier bias on the earlier bench.
