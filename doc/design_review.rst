Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and a second review of the revised plan followed. Each finding below is kept
with its failing case, its severity, the fix, and the bench, run or open item that covers
it. A key such as ``model`` is an entry of ``signoff/pending``, where the part is listed
until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Kp set by a transconductor goes as gm/I times VDD; ss against ff moves it from
       0.19 to 0.39, and the bandwidth leaves its 10 to 15 and 15 to 22.5 MHz rows.
     - serious
     - The pump's charge enters the ring supply vring through Rh and Cp, so
       Kp = gamma Icp/Iring, a ratio of currents mirrored from one master.
     - Bench ``pump`` prints Kp at bands 0, 32 and 63 and codes 0 and 32. At tt it
       gives 0.17 to 0.33, because gamma of the supply-fed ring falls as its current
       rises; this is open as ``kp_constancy``. The bandwidth rows wait for ``model``.
   * - R2
     - A pull-back switch ending at the fb edge swallows every ref-leading UP pulse;
       a 0.5 UI step then differs from the model by about half the step.
     - serious
     - No pull-back. The kick relaxes into vring through Rh.
     - Bench ``pump`` kicks with ref leading and lagging by 0.1 and 0.5 UI and prints
       the worst lead-lag mismatch. At tt, bands 0 and 32 agree within 9% and band 63
       within 27%, against 5%; open as ``pump_kick_balance``.
   * - R3
     - A 5% band step, a keep-if-slow search and a 64-cycle count leave up to 6.6%
       of error against a storage reach of 5.3%; ff at 250 MHz rails and re-locks
       for 3 to 4 us.
     - serious
     - 64 bands with a bottom step near 3.5% in frequency, div4 counted over 32
       cycles, the nearer of the two bracketing bands kept.
     - Bench ``tuning`` prints the largest band step and the overlap at every
       corner. The search cases wait for ``logic``.
   * - R4
     - 15 mV on each instance of single devices gives a median worst spacing of 4.7
       to 8.6 ps at ss (row 4 ps).
     - serious
     - Edge-setting devices are built as m = 8 or more: ring stages m=8, buffer
       stages m=16 and m=24 of single fins.
     - ``spacing_bench``.
   * - R5
     - C and supply spread alone need 2.04x of range at tt, and the bias current 1.3
       to 1.6x more, against 2.6x in the plan.
     - serious
     - A 6-bit linear band bank scaling one master current.
     - Bench ``tuning`` at every corner (rows range_low, range_high, band_overlap).
       tt spans 2.38 to 5.64 GHz; ss reaches 4.491 GHz, short of 4.5; ff has no
       operating point yet. All three rows are pending for the corners.
   * - R6
     - The reference current's noise modulates every stage at once; 25 uA at gm/I of
       12 gives 4.8 ps alone.
     - serious
     - The bias mirror gate is filtered at 0.8 MHz (200 kOhm, 1 pF).
     - ``model`` (jitter by source).
   * - R7
     - 60 cycles of 1,000 instances at 4.4 ps steps take 23 minutes a corner; the old
       fallback had no transistor trajectory to compare.
     - serious
     - The cost of an instance-step is measured first; the loop run starts at the
       chosen code with a 0.5 UI error for 48 cycles.
     - Bench ``tuning`` prints ``step_cost_us``; bench ``loop`` prints ``cpu_s`` at
       each corner and reference. The loop deck has 1,179 transistors and needs the
       KLU solver; at 250 MHz it runs past 30 minutes (``behavioural_fallback``).
   * - R8
     - cal_fail judged from open-loop counts fires where a higher code would lock,
       and a reference below range searches forever.
     - serious
     - Lock after 32 step-free cycles, loss of lock on a held rail with steps still
       requested, cal_fail only at the end bands.
     - ``logic``.
   * - M1
     - The 64 step-free cycles before the lock flag were left out: 1.92 us.
     - moderate
     - 32-cycle counts and lock flag: 1.46 us.
     - ``model`` (row lock_time).
   * - M2
     - A window replica driven by sharp PFD edges runs short of Tout/8, and a window
       30% short is narrower than one step.
     - moderate
     - The replica is a ring stage fed from vwin, driven through an identical stage
       on both paths, so it sees ring-like slews.
     - ``storage_bench`` (the window in UI at each corner).
   * - M3
     - The register clocked by ref samples a decision that resolves one latch delay
       after the same edge.
     - moderate
     - The register moves in the cycle after the decision.
     - ``storage_bench`` (decisions at the window edge).
   * - M4
     - A unit step above 1.6x nominal makes the loop hunt; one instance at gm/I of 20
       to 26 has a unit sigma of 30 to 39%.
     - moderate
     - Unit sources of 4 fins at l=80n.
     - ``spacing_bench`` (largest unit step over its seeds).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A step every cycle, with Kp 0.26 and one cycle of latency, hunts at 0.19 UI
       with the code swinging by 2, under the 0.2 UI lock row.
     - serious
     - The storage bank steps at most once in eight reference cycles.
     - Bench ``loop`` prints ``steps_last16``, held at 0 by a goal.
   * - 2
     - Unit and band sources as fixed fractions of one reference can't keep the step
       or Kp constant over the bands.
     - serious
     - The band bits set the master current after the bias filter; the main feed,
       the unit sources, the pump tail and the window replica follow it.
     - Bench ``tuning`` prints the smallest fine range over the bands; bench ``pump``
       prints Kp at bands 0, 32 and 63.
   * - 3
     - Locked cold and warmed to 125 C without a reset, the ring drifts beyond the
       2.3% of storage reach that the search leaves.
     - serious
     - Not built: a drift run at a fixed band over temperature and supply, and more
       storage cells if it needs them.
     - ``drift_bench``.
   * - 4
     - A rail at band 0 after the reference moves from 250 to 375 MHz is called
       cal_fail although higher bands would lock.
     - serious
     - Not built: cal_fail only for the bottom rail at band 0 or the top rail at band
       63; the opposite rail is ordinary loss of lock.
     - ``logic``.
   * - 5
     - The band search starts while the bias filter (0.8 MHz) is still settling and
       keeps too high a band.
     - serious
     - Not built: the sequencer enables the bias and waits for it, with the filter
       resistor bypassed during the wait.
     - ``logic``, ``bias_fast_start``.
