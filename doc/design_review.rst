Design review
=============

The design was reviewed before design work by reviewers who had only the requirements and
its description, a second review of the revised design followed, and a third review read
the loop, its model and its logic as built at every corner. Each finding below is kept
with its failing case, its severity, the fix, and the bench, run or open item that covers
it. A key such as ``drift_reach`` is an entry of ``signoff/pending``, where the part is listed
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
     - Rows kp_low and kp_high (bench ``pump``, Kp at each corner's 3.0 and 4.5 GHz
       lock points and over codes 0 to 32) and the bandwidth rows (bench ``model``).
       On the ring of commit 44569ea Kp ran 0.233 to 0.267 at tt and 0.197 to 0.247
       at ss; the rows are open (``signoff/pending``).
   * - R2
     - A pull-back switch ending at the fb edge swallows every ref-leading UP pulse;
       a 0.5 UI step then differs from the model by about half the step.
     - serious
     - No pull-back. The kick relaxes into vring through Rh.
     - Row kick_balance (bench ``pump``, 0.1 and 0.5 UI kicks with ref leading and
       lagging): 2.0% at tt and 5.3% at ss on the ring of commit 44569ea; open.
   * - R3
     - A 5% band step, a keep-if-slow search and a 64-cycle count leave up to 6.6%
       of error against a storage reach of 5.3%; ff at 250 MHz rails and re-locks
       for 3 to 4 us.
     - serious
     - 64 bands with a bottom step near 3.5% in frequency, div4 counted over 32
       cycles, the nearer of the two bracketing bands kept.
     - Row band_step (bench ``tuning``, largest step 2.42, 2.44 and 2.60% at tt, ss
       and ff) and the R3 cases of bench ``logic`` (targets one count either side of
       a band boundary at both ends). lock_time (bench ``model``) is open.
   * - R4
     - 15 mV on each instance of single devices gives a median worst spacing of 4.7
       to 8.6 ps at ss (row 4 ps).
     - serious
     - Edge-setting devices are built as m = 8 or more: ring stages m=8, buffer
       stages m=16 and m=24 of single fins.
     - ``spacing_bench``.
   * - R5
     - C and supply spread alone need 2.04x of range at tt, and the bias current 1.3
       to 1.6x more, against the 2.6x first budgeted.
     - serious
     - A 6-bit linear band bank scaling one master current.
     - Bench ``tuning`` at every corner: rows range_low, range_high, band_overlap and
       the margin rows range_low_margin, range_high_margin and overlap_margin, all
       met. The fast and hot crossing at low supply misses range_low by 0.5%
       (doc/crossings.rst, open as ``crossing_range_low``).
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
     - Every bench prints ``cpu_s``. The whole transistor loop is a make target
       (``make loop``, ``make loop-corners``), and bench ``settle`` stands in for it
       in CI at every corner.
   * - R8
     - cal_fail judged from open-loop counts fires where a higher code would lock,
       and a reference below range searches forever.
     - serious
     - Lock after 32 step-free cycles, loss of lock on a held rail with steps still
       requested, cal_fail only at the end bands.
     - Bench ``logic``: references 10% below and above the range end in cal_fail
       within a bounded time with the loop closed (rows logic_bench, logic_reset).
   * - M1
     - The 64 step-free cycles before the lock flag were left out: 1.92 us.
     - moderate
     - 32-cycle counts and lock flag: 1.46 us.
     - Row lock_time (bench ``model``), open.
   * - M2
     - A window replica driven by sharp PFD edges runs short of Tout/8, and a window
       30% short is narrower than one step.
     - moderate
     - The replica is a ring stage fed from vwin, driven through an identical stage
       on both paths, so it sees ring-like slews.
     - Rows storage_window_low and storage_window_high (bench ``storage``, the window
       in output UI at both lock points of each corner).
   * - M3
     - The register clocked by ref samples a decision that resolves one latch delay
       after the same edge.
     - moderate
     - The register moves in the cycle after the decision.
     - Row storage_edge (bench ``storage``, decisions 1 ps either side of each window
       edge, checked against the register cycle by cycle).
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
     - Row settle_step_free (bench ``settle``, every corner and both references)
       holds ``steps_last16`` at 0, met everywhere in the CI run of e00a8db.
   * - 2
     - Unit and band sources as fixed fractions of one reference can't keep the step
       or Kp constant over the bands.
     - serious
     - The band bits set the master current after the bias filter and switch the
       stages' width with it; the main feed, the unit sources and the pump tail
       (a quarter copy of the whole feed) follow the master.
     - Bench ``tuning`` prints the fine range and gamma over the bands; rows kp_low and
       kp_high (bench ``pump``) hold Kp at each corner's lock points.
   * - 3
     - Locked cold and warmed to 125 C without a reset, the ring drifts beyond the
       2.3% of storage reach that the search leaves.
     - serious
     - A drift run at a fixed band over temperature and supply (``make drift``).
       The bias is now a supply-independent reference with trims set against the
       ring's own drift (doc/bias.rst).
     - Held at 3.0 GHz from a lock at each corner's own condition, the ring moves at
       most -1.20% (tt), +4.24% (ss) and +3.67% (ff), inside the storage reach at every
       end; the 4.5 GHz lock point is out of this ring's range. Open as ``drift_reach``.
   * - 4
     - A rail at band 0 after the reference moves from 250 to 375 MHz is called
       cal_fail although higher bands would lock.
     - serious
     - cal_fail only for the bottom rail at band 0 or the top rail at band 63; the
       opposite rail is ordinary loss of lock.
     - Bench ``logic``: 250 to 375 MHz after lock at band 0, and 375 to 250 MHz at
       band 63, give loss of lock, a new search and lock, with no cal_fail.
   * - 5
     - The band search starts while the bias filter (0.8 MHz) is still settling and
       keeps too high a band.
     - serious
     - The sequencer enables the bias with the filter resistor bypassed (bias input
       ``fast``) and waits 75 reference cycles before the search.
     - Bench ``bias`` (rows bias_settle and bias_release: 46 cycles at ss against
       the wait of 75) and the case 5 check of bench ``logic``.

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The headroom rule VDD - 0.15 V leaves less room at ss than where the first
       pump already gave a 27% lead-lag error, and ignores the rise of vcp in a kick.
     - serious
     - The headroom is set by the pump bench: the smallest drop at which 0.1 and
       0.5 UI kicks agree within 5% at ss (0.221 V from ``make headroom``), plus
       the kick's 24 mV excursion.
     - Row pump_headroom (bench ``pump``, at least 0.245 V at every corner): 0.254 V
       at tt, 0.236 V at ss and 0.269 V at ff (``sim pump`` at 94199a8). With junction
       geometry and the ring at l=20n, 0.280, 0.267 and 0.289 V (``sim pump`` at
       83850ce), met at every corner.
   * - S2
     - Weighted pump band legs leave +-10.5% of Kp across the bands; a current-only
       band bank needs a 4% bottom step and breaks the search residual.
     - serious
     - Band bits switch stage width with current, so vring stays flat (0.39 to
       0.43 V at every corner).
     - Rows kp_low and kp_high (bench ``pump``) and band_step (bench ``tuning``).
       Kp is 0.234 to 0.266 at tt, down to 0.195 at ss (band 56, code 32) and up to
       0.292 at ff (band 1), ``sim pump`` at 94199a8; open at ss and ff.
   * - S3
     - With 0.6% steps a target between two codes sits outside the window, and the
       loop never sees 32 step-free cycles.
     - serious
     - Iunit/Icp of 1.31 to 1.43%, so the largest unit (+31%) stays under w Icp/6.
     - Row storage_unit_step (bench ``storage``, the largest step against w Kp/6 at
       least 1.31 times over): 1.84 at tt, 2.49 at ss, 1.062 at ff (open at ff).
   * - S4
     - Kp 0.281 at ss and 375 MHz gives 22.6 MHz against 22.5 MHz.
     - moderate
     - Kp centred at 0.25.
     - Rows bandwidth_250 and bandwidth_375 (bench ``model``) at every corner: 12.1
       to 14.0 MHz and 16.0 to 19.4 MHz (``sim model`` at 94199a8), met.
   * - S5
     - A bias wait fixed in reference cycles is 1.5 times longer at 250 MHz, and
       acquisition takes up to 115 cycles.
     - moderate
     - The wait is set for ss at 375 MHz (75 cycles against 46 measured), and the
       model budgets the whole acquisition.
     - Row lock_time (bench ``model``, both references, every corner: 1.63 to 1.69
       us, met) and row bias_settle (bench ``bias``).
   * - S6
     - Started at the lock code, a storage bank that never steps still passes the
       lock rows.
     - moderate
     - The settling run and the whole loop start two storage steps off the lock
       code, and the model starts in the deck's step-slot state.
     - Rows lock_corners, lock_typical, settle_step_free and model_agreement (bench
       ``settle``).
   * - S7
     - Counted per reference cycle, a 0.5 UI step can put 13 output edges in one
       cycle of a working loop.
     - moderate
     - Output cycles are counted between consecutive feedback edges.
     - Row lock_count (bench ``settle``). The divide ratio itself is held by rows
       divider_ratio and divider_ratio_low, which catch a planted divide-by-8.
   * - S8
     - The CI budget counted one run, while the settle and loop benches measure
       their blocks again at every corner.
     - moderate
     - The settle and loop benches measure only what their comparison needs.
     - Every bench prints ``cpu_s``. The CI run on a clean clone of 18d0dd2 took
       111 minutes on 8 cores, over the 45-minute aim (open as ``ci_time``); the
       bench times are in the README.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The window replica runs on vring through 100 Ohm and draws its charge from the ring's
       supply after every reference edge, so the ring slows in lock and carries a phase
       sawtooth.
     - serious
     - The replica takes its own scaled copy of the ring's feed, held at vring by a shunt
       and an amplifier.
     - vring_stretch and fit_agreement at the 4.5 and 3.0 GHz lock points of every corner
       (the vring bench), met in CI 345e2eb: the period changes by at most 0.0027 UI after a
       reference edge, and the top level without the storage bank runs within 0.07% of the
       whole top level, so the settling and loop benches fit that deck. The ring without the
       detector as well runs 0.12 to 0.28% slower than the top level, because the pump's
       equal pulses shorten the periods after each edge, so the fit keeps the detector. With
       the replica on its own feed the lock rows are met at 250 MHz at every corner.
   * - T2
     - The top level had no operating point at ff, and no deck showed that the chip starts.
     - serious
     - A power-up bench ramps the supply from 0 with no initial condition, the detector and
       divider held in reset and the bank preset, then releases the divider. No block
       needed a change. The storage bench's bank start at ff is solved at 27 C and settled
       at -40 C from that state.
     - startup_failures, 0 at every corner in CI 345e2eb (ring within 1% of the tuning deck's
       band 0, divide by 12, the bank at 16). The loop decks still start from pinned or
       settled nodes, not from the ramp, because the bank's preset gives only code 16.
   * - T3
     - The bias followed supply and temperature, so a loop locked cold lost lock as the die
       warmed.
     - serious
     - A reference that holds the gate-source voltage of one nmos across a resistor, with a
       start-up leg and trims against the ring's drift (doc/bias.rst).
     - The rows drift_hold and drift_reach at every corner, missed in CI 345e2eb (8.2%,
       -10.8% and 18.6% held drift), because the trims were set against the ring before its
       l=20n revision. The trim of least worst case leaves 5.3% and meets drift_reach, but
       it moves the ff lock point to a band whose storage window misses, so it is not in
       (doc/failures.rst, "Bias trim of least worst case not adopted"); open in
       ``signoff/pending``.
   * - T4
     - No device had junction capacitance, so the ring ran on optimistic loads and
       range_high at ss kept only 3% over its 4.75 GHz project row.
     - serious
     - Every device carries drain and source junctions of one fin pitch by half a
       contacted gate pitch for each fin. The ring then ran at 0.63 to 0.66 of its
       speed, so its stages went to l=20n with a keeper pair on every second unit, and the
       storage bank's replica, the pump's copy and the bias followed.
     - Every row rerun in CI 5273c85 with the geometry (README, "Every row"). The range
       rows are met at every corner (5.447 GHz at ss for range_high_margin).
   * - T8
     - CI took 111 minutes of its 120 on 8 cores (11.7 CPU hours), with alignment
       spans simulated twice, band searches that were mostly warm-up slots, decks held
       at 3 to 4 ps, a wall-clock limit inside the benches and the whole transistor loop
       in CI.
     - serious
     - The lock rows read the settling bench at tt as well, and the whole loop is a
       make target. Each closed-loop run places its reference edges while paused, so
       only a short look-ahead span is simulated twice. Band searches and the model's
       code table run in order, the model bench measures only the bands that the
       search reads and Kp from one kick, and no bench has a wall-clock limit. The
       step stays at 4 ps (2.5 ps at ff), because the loop's own fast internal
       edges, not the reference driver, stall ngspice above about 4.4 ps.
     - Every bench prints ``cpu_s``. The CI run on a clean clone of f54359f ran
       every lock row at every corner in 109 minutes 55 s (43,077 CPU s of benches),
       with the same figures as the run of e00a8db, and shared nine band search decks
       between benches. The steps that the rule allows wait for junction geometry,
       which schematic hand runs showed to cure the stall and to slow the ring to 0.63
       to 0.66 (README,
       CI time; doc/failures.rst). With the geometry and the revised circuits, CI
       5273c85 took 50 minutes 24 s and 17,673 CPU s, with two settling runs stopped
       early. CI 345e2eb ran every settling run through, with the pump-ratio fault as a
       third fault, in 61 minutes 2 s and 22,153 CPU s. Open as ``ci_time``.
   * - T9
     - The detector drove 128-fin pump switches from 2-fin outputs, and its bench loaded it
       with 2 fF.
     - moderate
     - Tapered, balanced output buffers; the detector bench loads the outputs with the pump
       and the bank's first gate levels.
     - The rows pfd_swing, pfd_swing_hot and pfd_rise, met at every corner in CI 5273c85
       (smallest swing 1.012 of VDD, slowest rise 12.1 ps).
   * - T13
     - The detector saw 20 ps less phase error than the pins, so the loop rested outside its
       window.
     - serious
     - The buffers of T9, and a row holding the settled error at the pins within 1/8 UI.
     - pfd_offset, pfd_offset_hot and pfd_pump_offset, met at every corner in CI 5273c85
       (under 0.9 ps), and lock_window, met at both references at every corner in CI
       345e2eb (at most 0.0802 UI).
