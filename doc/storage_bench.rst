Storage bench
=============

The storage measurement (``benches/storage.py``, run by the ``lockpoint`` bench) runs the storage bank with
the real ring, bias, phase buffers and divider at the corner's lock points for 4.5 GHz
and 3.0 GHz, as ``blocks.choose_band_code`` picks them. vwin therefore comes from the
bank's own copy of the ring feed, held at vring, as in the loop. Kit inverters (INVx4) drive ref, up, dn, preset and
loop_en with real edges. The divider is held in reset, as in the tuning deck, and its
clock input loads the tap.

Every run starts in two steps. A start deck solves the operating point with the ring's
start values and the cells at the run's code set by ``.ic``, the flip-flops free. The run
then holds every node at that solution by ``.ic`` and sets the slot counter and the other
flip-flops, so its own operating point has nothing left to solve. With the flip-flops'
``.ic`` lines in a single step, the operating point failed at ff and -40 C (see the design
failures). Where the start deck has no operating point either, as at ff with the cells at a
lock code, the ring's part is solved alone with the cells as sources, and the bank's part
alone with vicp and vring from sources at the ring's values. The step is 4 ps at tt and ss and
2.5 ps at ff, as in the tuning deck.

The bank is clocked at a 1.6 ns reference in every run. Each half cycle is then shorter
than at 375 MHz, so the decision and the register have less time than in use. The window
does not depend on the reference period, and the master of a storage cell, the only
node that floats, drifts 34 mV in a 2 ns half cycle at ss and 125 C.

Runs
----

We run four transient decks a corner, one at a time, each after its start deck:

- At each lock point, an estimate run starts at a rail (code 32 at 4.5 GHz, code 0 at
  3.0 GHz) with a step slot in its first cycle. Up leads by 1.25 Tout/8 in one cycle and
  dn in the other. The request timing at the arbiters gives the two window edges to
  about a picosecond. At the top rail preset follows, with decisions in every cycle.
- At each lock point, a lock run starts at the lock code. Each window edge is bracketed
  1 ps below and above. At 4.5 GHz the up edge falls in the first slot, and dn pulses
  far outside the window run into the next slot eight cycles later. At 3.0 GHz an up
  step opens the run, and the dn edge is decided in a cycle without a slot.

A short tuning run at each lock band holds code 0 for two slots and code 1 for three,
and gives the first code's frequency step.

Window seeds
------------

The feed's amplifier holds vwin at vring, and every replica runs from vwin, so the
amplifier's offset moves the window by about 0.4% a millivolt. After the lock runs, each
lock point's window is measured again over eight fixed seeds (1 to 8) with a threshold
offset on every transistor of ``storage_feed`` and of each of its 32 unit sources: the sense
pair, the mirror, the tail, the bias, the shunt and the feed copies. An instance of m devices
takes a normal offset of 15 mV/sqrt(m), drawn by numpy's default generator at the seed in
the order of the netlist. The offset is the OSDI instance parameter ``delvtrand``, written on
the N line of a seeded copy of the netlist in the point's ``seeds`` folder. A unit source is
instantiated 32 times, so the copy holds one subcircuit for each unit. In a one-device deck,
``delvtrand=15m`` gives exactly the current of a gate driven 15 mV higher, for nmos and
pmos alike, so a positive offset lowers the threshold.

The seeds run a smaller deck than the lock run. vicp and vring are sources at the lock run's
mean levels, the storage cells give way to sources at the lock code, and every gate left
driving only nets that nothing else touches is pruned (the step control, the slot counter
and the rail logic). The replicas, their loads, the sense amplifiers, the hold latches and
the arbiters with their capture delays stay, 499 transistors against 1,095 in the bank.
Each run holds the deck's start, solved once without offsets, by ``.ic`` (source nodes left
out) and clocks three cycles: an equal pair,
then up leading at the lock run's up window and dn leading at its dn window. The deck
without offsets is run too, and each seed's windows are its change from that run added to
the lock run's windows. A seed whose window lands more than 3 ps from its lead runs again
at the window it read. A run takes 10 to 16 CPU s, and the seeds of both points took
217 CPU s of the bench's 1,017 at tt (``sim storage --corner tt`` at fd85737).

The seeds' worst window is folded into window_min_ui and window_max_ui, because the rows
ask for the window of the corner, and an amplifier offset is part of every real bank.

Feed loop
---------

The feed loop bench (``benches/feed_loop.py``, bench ``feedloop``, no row) checks the
amplifier alone: ``storage_feed`` with Cdec, vicp and vring at the ring's start levels at
bands 0 and 63, code 16, idle and with a third of the feed's current drawn from vwin as the
replicas' largest mean draw. vwin is the amplifier's own inverting input, so the loop gain
is T = H/(1 - H) with H the ac response of vwin to vring, which gives the phase margin. A
2 mV step on vring gives the overshoot and the time to settle within 5%. The offset sigma
comes from each feed device's dc sensitivity at 15 mV/sqrt(m).

==========================  ==========  ==========  ==========
figure (worst of the four)  tt          ss          ff
==========================  ==========  ==========  ==========
phase margin, degrees       59.3        64.4        46.1
settling, ns                2.35        2.61        1.56
vwin offset sigma, mV       2.4         2.4         2.4
==========================  ==========  ==========  ==========

The columns are ``sim feedloop`` at db59a03, with floors under the amplifier's tail and shunt
currents, Cc 0.25 pF with 4k and 3 pF on vwin. The smallest margin is at band 63, idle, and the
longest settling at band 0 with the draw, which only the 3.0 GHz lock points use, at a 4 ns
reference period. With the m=2 amplifier of 51d08b4 the offset sigma was 19.0 mV.

Figures
-------

========================  ====================================================================
figure                    meaning
========================  ====================================================================
window_min_ui, _max_ui    the lead at which the arbiter's requests tie, over Tout = 1/(12 fref),
                          from the lock run's cycles within 3 ps of the edge; worst of up, dn,
                          both lock points and the eight seeds
window_nominal_min_ui,    the same without the seeds
_max_ui
window_seed_min_ui,       worst over the seeds alone
_max_ui
window_sigma_pct          the seeds' standard deviation of a window in percent of the window
                          without offsets, largest of up, dn and both lock points
edge_failures             in the edge and bracket cycles: a stup or stdn output between 25
                          and 75% of vdd when ref falls, a decision against its lead more
                          than 0.3 ps from the edge, or a register that steps in the decision
                          cycle, misses the next one, or holds a bubble or an undecided cell
slot_violations           a step outside the cycle after a step slot, or a slot decision
                          that does not step
preset_failures           a code other than 16 under preset or in the cycle of its release
rail_failures             a code past 0 or 32 after a step toward the rail, or top or bottom
                          not following code 32 or 0 in any cycle
unit_step_pct             largest first-code step, in percent of the frequency
unit_step_limit_pct       w Kp/6 with the smaller window of the point and Kp = 0.25
unit_step_margin          the limit over the step, worst of both points
cpu_s                     CPU seconds of every ngspice run of the bench
========================  ====================================================================

The register is checked against a model of the bank's rules, cycle by cycle. A step
slot is the eighth cycle of the counter, which preset clears. The model follows the
measured code, so one wrong step counts once where it happens and once where the
expected step is missing.

Results
-------

=====================  ===============  ===============  ===============
figure                 tt               ss               ff
=====================  ===============  ===============  ===============
lock points            band 35 / 8,     band 53 / 16,    band 22 / 2,
                       code 16 / 18     code 15 / 18     code 17 / 18
window_nominal_min_ui  0.1251           0.1222           0.1154
window_nominal_max_ui  0.1319           0.1267           0.1391
window_seed_min_ui     0.1240           0.1215           0.1145
window_seed_max_ui     0.1349           0.1298           0.1431
window_sigma_pct       1.098            0.967            1.121
window_min_ui          0.1240           0.1215           0.1145
window_max_ui          0.1349           0.1298           0.1431 (miss)
unit_step_pct          0.3627           0.2476           0.4703
unit_step_margin       1.515            2.101            1.086 (miss)
failures               0                0                0
=====================  ===============  ===============  ===============

Each column is the lock-point bench in CI 99d987e. The four failure counts (edge, slot,
preset, rail) are all zero. The seeds move a window by about 1% (sigma), against 7.5% with the
m=2 amplifier. vwin now settles within about 1.5 mV of vring before each firing at every lock
point, so the window no longer depends on the previous cycle. At the 4.5 GHz point at ff
(band 22) the window without offsets is already 1.2% over storage_window_high's limit, and the
seeds add 2.9%.

The start decks set both hold latches cleared, as preset leaves them, because with up, dn
and clear low each latch holds either state. At ff the whole start deck still has no
operating point at some bands, and the bank's own start deck fails at some bands too (hand
runs at ff failed at bands 10 and 63 with the current replica). At the ff lock bands every
start solved.

Cost
----

The bench takes 15 to 20 CPU minutes a corner (1,017 s at tt, 879 s at ss and 1,195 s at ff,
fd85737), of which the seeds take 172 to 249 s. A time point of ring and bank costs about
0.04 s at the 4 ps step that the ring needs, and the bank must be clocked through 22
reference cycles. About a third goes to the tuning runs that pick the lock bands, and each start deck takes
20 to 100 s.
