Design review
=============

The architecture was reviewed before design work from the requirements and the architecture
alone, a second review read the revised architecture, and later reviews read the loop, its model and its logic as
built, the sign-off's cost and the documents. Each finding is kept below with its
failing case, its severity, the fix, the test or run that covers it and its status. A key such
as ``drift_reach`` is an entry of ``signoff/pending``, where the part stays listed until it is
built or met. Statuses and figures are from CI 345e2eb unless a run is named.

First review
------------

The first review read the requirements and the first plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 21 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Kp set by a transconductor goes as gm/I times VDD. ss against ff moves it from 0.19 to
       0.39, and the bandwidth leaves its 10 to 15 and 15 to 22.5 MHz rows.
     - serious
     - The pump's charge enters the ring supply vring through Rh and Cp, so Kp = gamma
       Icp/Iring, a ratio of currents mirrored from one master.
     - Rows kp_low and kp_high (pump bench, Kp at each corner's 3.0 and 4.5 GHz lock points and
       codes 0 and 32) and the bandwidth rows (model).
     - Bandwidth rows met at every corner (12.36 to 13.44 MHz and 17.04 to 19.15 MHz). kp_low
       (0.209 at ss) and kp_high (0.2817 at ff) open, see T11 and U8.
   * - R2
     - A pull-back switch ending at the fb edge swallows every ref-leading up pulse, and a 0.5
       UI step then differs from the model by about half the step.
     - serious
     - No pull-back. The kick relaxes into vring through Rh.
     - Row kick_balance (0.1 and 0.5 UI kicks with ref leading and lagging).
     - Met, at most 3.956%.
   * - R3
     - A 5% band step, a keep-if-slow search and a 64-cycle count leave up to 6.6% of error
       against a storage reach of 5.3%, and ff at 250 MHz rails and relocks for 3 to 4 us.
     - serious
     - 64 bands with a bottom step under 3.5%, div4 counted over 32 cycles, and the nearer of
       the two bracketing bands kept.
     - Row band_step (tuning bench), the R3 cases of the logic bench (targets one count either
       side of a band boundary at both ends) and lock_time (model).
     - Met. band_step at most 2.975%, lock_time at most 1.668 us, logic_bench 0.
   * - R4
     - 15 mV on each instance of single devices gives a median worst spacing of 4.7 to 8.6 ps
       at ss, against 4 ps.
     - serious
     - Devices that set an edge are built of many separate devices: ring stages of 2-fin units
       (22 in the base), buffer stages of 16 and 24 single fins.
     - Row phase_spacing (spacing bench at ss over fixed seeds, ``spacing_bench``).
     - Open, the bench is not built. A first twelve-seed run at ss in the fourth revision's
       review gave a sigma of 0.69 ps and a worst of 2.21 ps.
   * - R5
     - C and supply spread alone need 2.04 times of range at tt, and the bias current 1.3 to
       1.6 times more, against the 2.6 times first budgeted.
     - serious
     - A 6-bit linear band bank scaling one master current.
     - Rows range_low, range_high, band_overlap and their margin rows (tuning bench at every
       corner), and the crossings of doc/crossings.rst.
     - Met at every corner. The crossings ran on bare devices only (``crossing_range_low``,
       ``crossing_tuning_cold``).
   * - R6
     - The reference current's noise modulates every stage at once. 25 uA at gm/I of 12 gives
       4.8 ps alone.
     - serious
     - The bias mirror gate is filtered at 0.8 MHz (200 kOhm, 1 pF).
     - Row jitter (noise estimate with the noise by source).
     - Open, the noise estimate is not built.
   * - R7
     - 60 cycles of 1,000 instances at 4.4 ps steps take 23 minutes a corner, and the old
       fallback had no transistor trajectory to compare.
     - serious
     - The cost of an instance-step is measured first. The settling run starts two codes off
       the lock code with a 0.5 UI error for 48 cycles, and ten transistor cycles follow a 0.5
       UI step.
     - Every bench prints ``cpu_s``. The settling bench stands in for the whole loop at every
       corner, and the whole loop is the ``loop`` bench outside CI.
     - Met as a method. CI time is met for now (46 minutes, 5.34 CPU hours in CI 8e7f4ae), and
       the 30-minute aim is open (T8, U4).
   * - R8
     - cal_fail judged from open-loop counts fires where a higher code would lock, and a
       reference below the range searches forever.
     - serious
     - Lock after 32 step-free cycles, loss of lock on a held rail with steps still requested,
       cal_fail only at the end bands.
     - Logic bench: references 10% below and above the range end in cal_fail within a bounded
       time with the loop closed.
     - Met (logic_bench 0). Failure away from the end bands is T7.
   * - M1
     - The 64 step-free cycles before the lock flag were left out of the lock time, which came
       to 1.92 us.
     - moderate
     - 32-cycle counts and a 32-cycle lock flag, 1.46 us.
     - Row lock_time (model).
     - Met, at most 1.668 us.
   * - M2
     - A window replica driven by sharp detector edges runs short of Tout/8, and a window 30%
       short is narrower than one step.
     - moderate
     - The replica is a ring stage driven through an identical stage on both paths, so it sees
       ring-like slews.
     - Rows storage_window_low and storage_window_high (storage bench, both lock points of each
       corner).
     - Met, 0.113 to 0.1311 UI. The window's offset is U2.
   * - M3
     - A register clocked by ref samples a decision that resolves one latch delay after the
       same edge.
     - moderate
     - The register moves in the cycle after the decision.
     - Row storage_edge (decisions 1 ps either side of each window edge, checked cycle by
       cycle).
     - Met, 0 failures.
   * - M4
     - A unit step above 1.6 times nominal makes the loop hunt, and one instance at gm/I of 20
       to 26 has a unit sigma of 30 to 39%.
     - moderate
     - Unit sources of 4 fins at l=160n.
     - ``spacing_bench`` (largest unit step over its seeds).
     - Open, the bench is not built. The sigma estimated at band 0 at ff is about 18%
       (doc/failures.rst, "Unit sources weakly inverted when cold").

Second review
-------------

The second review read the revised plan before the first loop.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 21 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - A step every cycle, with Kp 0.26 and one cycle of latency, hunts at 0.19 UI with the
       code swinging by 2, under the 0.2 UI lock row.
     - serious
     - The storage bank steps at most once in eight reference cycles.
     - Row settle_step_free (settling bench, every corner and both references).
     - Met, no step in the last 16 cycles anywhere.
   * - 2
     - Unit and band sources as fixed fractions of one reference cannot keep the step or Kp
       constant over the bands.
     - serious
     - The band bits set the master current after the bias filter and switch the stages' width
       with it. The main feed, the unit sources and the pump's copy (7/32 of the main feed, 1/4
       of each unit) follow the master.
     - The tuning bench prints the fine range and gamma over the bands, and rows kp_low and
       kp_high hold Kp at each corner's lock points.
     - Open through the kp rows (T11, U8).
   * - 3
     - Locked cold and warmed to 125 C without a reset, the ring drifts beyond the storage
       reach that the search leaves.
     - serious
     - A supply-independent bias reference with trims set against the ring's own drift
       (doc/bias.rst).
     - Rows drift_hold and drift_reach (drift bench at every corner).
     - Open, missed (T3, U7).
   * - 4
     - A rail at band 0 after the reference moves from 250 to 375 MHz is called cal_fail
       although higher bands would lock.
     - serious
     - cal_fail only for the bottom rail at band 0 or the top rail at band 63. The opposite
       rail is an ordinary loss of lock.
     - Logic bench: 250 to 375 MHz after lock at band 0, and 375 to 250 MHz at band 63, give
       loss of lock, a new search and lock, with no cal_fail.
     - Met (logic_bench 0).
   * - 5
     - The band search starts while the bias filter (0.8 MHz) is still settling and keeps too
       high a band.
     - serious
     - The sequencer enables the bias with the filter bypassed (bias_fast) and waits 75
       reference cycles before the search.
     - Rows bias_settle and bias_release (bias bench) and the bias wait case of the logic
       bench.
     - Met, 17, 30 and 9 cycles at tt, ss and ff against 75.

Review of the second revision
-----------------------------

This review read the architecture as revised from the first loop at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 21 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The headroom rule VDD - 0.15 V leaves less room at ss than where the first pump already
       gave a 27% lead-lag error, and ignores the rise of vcp in a kick.
     - serious
     - The headroom is set by the pump bench: the smallest drop at which 0.1 and 0.5 UI kicks
       agree within 5% at ss (0.221 V from ``make headroom``) plus the kick's 24 mV excursion.
     - Row pump_headroom (at least 0.245 V at every corner).
     - Met, at least 0.2635 V.
   * - S2
     - Weighted pump band legs leave +-10.5% of Kp across the bands, and a current-only band
       bank needs a 4% bottom step and breaks the search residual.
     - serious
     - The band bits switch stage width with current, so vring stays flat.
     - Rows kp_low and kp_high (pump bench) and band_step (tuning bench).
     - band_step met. The kp rows are open (T11, U8).
   * - S3
     - With 0.6% steps a target between two codes sits outside the window, and the loop never
       sees 32 step-free cycles.
     - serious
     - Iunit/Icp of 1.31 to 1.43%, so the largest unit (+31%) stays under w Icp/6.
     - Row storage_unit_step (the first step against w Kp/6, at least 1.31 times).
     - Open, 1.077 at ff (doc/failures.rst, "First storage step too large").
   * - S4
     - Kp 0.281 at ss and 375 MHz gives 22.6 MHz against 22.5 MHz.
     - moderate
     - Kp centred at 0.25.
     - Rows bandwidth_250 and bandwidth_375 (model) at every corner.
     - Met.
   * - S5
     - A bias wait fixed in reference cycles is 1.5 times longer at 250 MHz, and acquisition
       takes up to 115 cycles.
     - moderate
     - The wait is set for ss at 375 MHz, and the model budgets the whole acquisition.
     - Rows lock_time (model, both references) and bias_settle (bias bench).
     - Met.
   * - S6
     - Started at the lock code, a storage bank that never steps still passes the lock rows.
     - moderate
     - The settling run and the whole loop start two storage steps off the lock code, and the
       model starts in the deck's step-slot state.
     - Rows lock_corners, lock_typical, settle_step_free and model_agreement, and a fault with
       the bank's clock cut.
     - Rows met but model_agreement. The fault is not built.
   * - S7
     - Counted per reference cycle, a 0.5 UI step can put 13 output edges in one cycle of a
       working loop.
     - moderate
     - Output cycles are counted between consecutive feedback edges.
     - Row lock_count (settling bench) and rows divider_ratio and divider_ratio_low, which
       catch the planted divide-by-8.
     - Met, and the divider fault is caught.
   * - S8
     - The CI budget counted one run, while the settle and loop benches measure their blocks
       again at every corner.
     - moderate
     - The settle and loop benches measure only what their comparison needs.
     - Every bench prints ``cpu_s``, and ``ci_time`` holds CI's time.
     - Done in CI 8e7f4ae: each bench measures only what its rows read, and every bench's CPU
       is counted where it runs (T8, U4).

Review of the third revision
----------------------------

This review read the loop, its model and its logic as built at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 21 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - The window replica ran on vring through 100 Ohm and drew its charge from the ring's
       supply after every reference edge, so the ring slowed in lock and carried a phase
       sawtooth.
     - serious
     - The replica takes its own quarter copy of the ring's feed, held at vring by a shunt and
       an amplifier.
     - Rows vring_stretch and fit_agreement (vring bench at both lock points of every corner).
     - Met, at most 0.00267 UI and 0.0685%. The pump's net charge that remains is U3.
   * - T2
     - The top level had no operating point at ff, and no deck showed that the chip starts.
     - serious
     - A power-up bench ramps the supply from 0 with no initial condition, the detector held
       and the divider in reset, then releases the divider. At ff the loop decks start from a
       solve at 27 C.
     - Row startup_failures (ring within 5% of the tuning deck, divide by 12, the bank at 16).
     - Met at every corner.
   * - T3
     - The bias followed supply and temperature, so a loop locked cold lost lock as the die
       warmed.
     - serious
     - A reference that holds the gate-source voltage of one nmos across a resistor, with a
       start-up leg and trims against the ring's drift.
     - Rows drift_hold and drift_reach at every corner.
     - Open, missed by up to 18.58% (doc/failures.rst, "Bias trim against the l=20n ring", and
       U7).
   * - T4
     - No device had junction capacitance, so the ring ran on optimistic loads.
     - serious
     - Junction geometry on every device, one fin pitch by half a contacted gate pitch a fin.
       The ring went to l=20n with a keeper pair on every second unit to win its speed back.
     - Every row rerun with the geometry.
     - Done (CI 5273c85 and CI 345e2eb).
   * - T5
     - Peaking was taken from the linear H(z) alone. With the bang-bang integral path the
       model's recurrence gives +1.0 to +2.1 dB at tt and 375 MHz and +3.2 to +4.7 dB at ff and
       250 MHz.
     - serious
     - The peaking rows take the larger of the H(z) peak and the worst time-domain
       jitter-transfer gain over 0.05 to 1 UI. A smaller step or a longer slot if they then
       fail.
     - Rows peaking_250 and peaking_375, and a unit test with a known bang-bang case
       (``peaking_integral_path``).
     - Open. The model bench prints the H(z) peak alone, and U10 gives +3.0 dB at 250 MHz and
       +3.8 dB at 375 MHz at tt.
   * - T6
     - The lock flag survives a lost reference and a hunting loop. With the reference stopped
       for 3 or 10 periods after lock, the code moves while lock stays high and lol never
       rises.
     - serious
     - lock falls on step requests crowding a window and on a reference watchdog counted in
       div4 edges.
     - Logic bench cases with the reference stopped and moved.
     - Open, not built.
   * - T7
     - Calibration failure away from the end bands relocks forever: feedback stuck while div4
       runs starts a new search every 629 cycles and never sets cal_fail.
     - serious
     - Three searches in a row without lock set cal_fail.
     - Both cases in the logic bench.
     - Open, not built.
   * - T8
     - CI took 111 minutes of its 120 on 8 cores, with spans simulated twice, band searches
       mostly warm-up slots, decks held at 3 to 4 ps and a wall-clock limit inside the benches.
     - serious
     - The whole loop is outside CI, closed-loop runs simulate their start once, the band
       searches lost their warm-ups, and no bench has a wall-clock limit.
     - Every bench prints ``cpu_s``, and ``ci_time`` holds CI under 60 minutes on 8 cores.
     - Done for the limits set now: CI 8e7f4ae took 46 minutes 2 s on 8 cores and 5.34 CPU
       hours. ``ci_time`` stays pending against the 30-minute aim.
   * - T9
     - The detector drove 128-fin pump switches from 2-fin outputs, and its bench loaded it
       with 2 fF.
     - moderate
     - Tapered, balanced output buffers. The detector bench loads the outputs with the pump and
       the bank's first gate levels.
     - Rows pfd_swing, pfd_swing_hot and pfd_rise.
     - Met, swing at least 1.012 of VDD, rise at most 12.07 ps.
   * - T10
     - The registers are reset with the sequencer, so a BIAS_WAIT written after the bias wait
       is read back but never used.
     - moderate
     - A power-on reset for the registers, and a restart runs the bias wait.
     - A logic bench case writing BIAS_WAIT after lock, then a restart.
     - Open, not built.
   * - T11
     - Kp follows gamma, which temperature sets: 0.195 at ss and 125 C to 0.292 at ff and -40
       C, because the pump copies the ring's current, not its gamma.
     - moderate
     - A Kp self-calibration once the specification stands (U8).
     - Rows kp_low and kp_high at every corner.
     - Open, 0.209 at ss and 0.2817 at ff.
   * - T12
     - Mutations flipping the worst-lock comparison or setting the default latency to 2 pass
       every unit test.
     - moderate
     - Unequal values in both orders wherever a worst is picked, and a known trajectory that
       pins the latency.
     - Those unit tests.
     - Open, the tests are not written.
   * - T13
     - The detector saw 20 ps less phase error than the pins, so the loop rested outside its
       window.
     - serious
     - The buffers of T9, and a row holding the settled error at the pins within 1/8 UI.
     - Rows pfd_offset, pfd_offset_hot, pfd_pump_offset and lock_window.
     - Met, offsets at most 0.8861 ps, lock_window at most 0.0802 UI.

Review of the fourth revision
-----------------------------

This review read the revised circuits, the sign-off's cost and the documents at 51d08b4. It
found T1, T9 and T13 holding: the period moves 0.0024 UI after a reference edge, vring
ripples 2.7 mV, and the detector's offset on its real loads is under 1.2 ps at tt and at ff
hot. It also found twelve seeds at ss giving a spacing sigma of 0.69 ps and a worst of 2.21
ps, a lane rise of 45 ps at ss, and 2.27 mW at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 21 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - U1
     - Benches share results through a deck cache in spec/.decks. CI at 51d08b4 read 33 decks
       from other benches and booked them at 0 s (4,444 CPU s hidden), and a settling run
       waited 135 s on another bench's lock.
     - serious
     - No store. One lock-point bench a corner runs the band search once and measures the
       pump's Kp, the storage window and step, vring's stretch, the drift holds and the spur,
       and the model and settling benches measure what they read themselves.
     - No bench reads a file outside its own run folder, and every bench prints its own CPU
       seconds, all of them counted.
     - Done in CI 8e7f4ae: the store is gone, the lock-point bench runs the band search once a
       corner, and every bench and the pfd and divider decks print their own CPU seconds. The spur
       deck joins it when built.
   * - U2
     - The storage window follows the offset of a 4-fin amplifier. +15 mV on its sense device
       moves the up window from 32.52 to 30.53 ps (-6.1%) at tt, band 35, and the pair and
       mirror give about 7.5% sigma against the window's +-10%.
     - serious
     - Pair and mirror of m=64 or more (about 1.2% of window), with the compensation rechecked.
     - The storage bench's window rows over fixed seeds with delvtrand on the feed.
     - Built: pair and mirror at m=128 (2.4 mV sigma of vwin), with floors under the tail and
       shunt currents so that vwin settles before each firing. Over eight seeds
       storage_window_low holds at every corner and storage_window_high at tt and ss. It misses
       at ff (0.1404 UI, CI 8e7f4ae), with its attempts recorded, and stays pending.
   * - U3
     - The pump delivers net up charge at zero phase error, because the source side's dump node
       idles at 0.513 V against vcp at 0.390 V: 4.6 fC a cycle at tt and ff hot, +0.26% of
       frequency, and a spur estimated near -29 dBc at ff and 250 MHz.
     - serious
     - Both dump nodes driven by a unity-gain follower of vcp.
     - A pump row on the net charge per cycle at zero error, and the spur bench.
     - Done: pump_charge -0.24, 0.01 and -0.31 fC and pump_charge_hot 0.22 fC against 0.5 fC, and
       kick_balance 2.321, 4.081 and 3.815% (CI 8e7f4ae). The spur bench is not built.
   * - U4
     - CI overruns its limit on a shared machine: 130 minutes at 51d08b4 with about 2.7 other
       processes beside it, and the faults ran last for 26 minutes, the pump-ratio fault
       rerunning the model bench at every corner.
     - serious
     - A budget in points times transistors with 1.5 times margin, the pump-ratio fault aimed
       at a tt-only row, every deck at 50 steps of its own fastest cycle, and the warm-up slots
       cut.
     - CI under 60 minutes on 8 cores from its own figures, with every bench of the
       specification.
     - Done: CI 8e7f4ae took 46 minutes 2 s and 5.34 CPU hours, with the pump-ratio fault on
       bandwidth_375_typical at tt alone (190 s for all three faults). The kick decks keep
       3 ps, which their 0.1 UI kicks need. ci_time stays pending against the 30-minute aim.
   * - U5
     - The README hid the verdict and misled an integrator: later sections contradicted its
       table, two make targets failed, there was no pin table or start-up sequence, prism_ctrl
       drove no divider reset, fb_clk had no pin on prism_lanes, and the eight 20 fF lane loads
       sat inside the IP.
     - serious
     - The README opens with the verdict and the binding rows with their source and status, a
       datasheet gives the pins, the sequence and who drives each, and the lane loads move to
       the benches.
     - The make targets that the README lists run, and the lane loads are in the benches only.
     - Done: README verdict and binding rows, doc/datasheet.rst, div_rst and the fb pin, lane
       loads in the benches, make loop and make logic run (make logic exits 0 on the passing
       logic).
   * - U6
     - T5, T6, T7, T10 and T12 were open and missing from this table. A reference stopped for
       10 us after lock leaves lock high, and feedback held at a rail starts 11 searches with
       no cal_fail.
     - moderate
     - The table keeps every finding, and each is fixed and tested as in T5 to T12.
     - This table, and the tests of T5 to T12.
     - Table done (T5 to T12 above). T5, T6, T7, T10 and T12 are open.
   * - U7
     - The trim of least worst case meets drift_reach with 1.4 to 3.4% of margin, but was set
       aside because the window misses at band 2, although the window must hold at every band
       that a lock can use.
     - moderate
     - Adopt that trim and make the replica follow b1 with a scaled slice, then a band-coded
       temperature term in iref (hand estimate +-1.5%).
     - Rows drift_hold and drift_reach at every corner.
     - Trim adopted for U11. drift_reach met at every corner, drift_hold open (CI 99d987e). The
       replica's b1 slice and the band-coded term are not built.
   * - U8
     - The pump copies the main feed at 7/32 but the units at 1/4, so Icp/Iring rises 2.2% over
       the codes, and ss alone spans 0.209 to 0.249, wider than the window.
     - moderate
     - A Kp self-calibration after lock: div4 counted at two codes over 1,024 cycles and the
       pump's copy trimmed in 4% steps, about +-3%.
     - Rows kp_low and kp_high at every corner.
     - Open, not built.
   * - U9
     - The failure notes were a diary of 60 sections in 4,388 lines, where the specification
       asks for a short note a failure with its cause and fix.
     - moderate
     - Each note a few lines.
     - doc/failures.rst.
     - Done, 76 notes in 914 lines, with the attempts that pending rows rely on numbered and
       the comparison runs of the step changes in a few lines each.
   * - U10
     - The model's lock-code frequency is 0.3% low, which is the whole 250 MHz disagreement:
       each fit code is read for one reference cycle 0.8 ns after a six-code step, while vring
       still settles.
     - serious
     - Hold each fit code for at least three decay times and read whole reference cycles that
       each hold a pulse pair, and feed the model the measured window and decay.
     - The drift implied by the ten transistor cycles matches the model's within 0.05% at every
       corner, and the peaking rows stay pending until met.
     - Open (model_agreement, model_agreement_typical, ``peaking_integral_path``).
   * - U11
     - At ss, 0.665 V, 125 C with R and C at 0.8, iref reached 14.29 uA and band 0 3.24 GHz.
     - serious
     - Nvt at four fins under five Npy legs.
     - Row range_low_small_passives.
     - Met, 2.8799 GHz (schematic, CI 99d987e).
