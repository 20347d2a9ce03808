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

Figures
-------

========================  ====================================================================
figure                    meaning
========================  ====================================================================
window_min_ui, _max_ui    the lead at which the arbiter's requests tie, over Tout = 1/(12 fref),
                          from the lock run's cycles within 3 ps of the edge; worst of up, dn
                          and both lock points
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

=================  ===============  ===============  ===============
figure             tt               ss               ff
=================  ===============  ===============  ===============
lock points        band 35 / 9,     band 47 / 14,    band 22 / 2,
                   code 17 / 14     code 17 / 14     code 16 / 16
window_min_ui      0.1276           0.1307           0.1160
window_max_ui      0.1322           0.1341           0.1352
unit_step_pct      0.3612           0.5731           0.4361
unit_step_margin   1.48             0.971 (miss)     1.108 (miss)
failures           0                0                0
cpu_s              562              531              995
=================  ===============  ===============  ===============

Each column is one ``signoff sim signoff/prism_lanes.toml storage --corner C`` at commit
edc91a8, on the revised ring with junction geometry. The four failure counts (edge, slot,
preset, rail) are all zero. The unit step misses at ss and ff at the 3.0 GHz lock point,
where a low band leaves the unit a large share of the feed.

The start decks set both hold latches cleared, as preset leaves them, because with up, dn
and clear low each latch holds either state. At ff the whole start deck still has no
operating point at some bands, and the bank's own start deck fails at some bands too (hand
runs at ff failed at bands 10 and 63 with the current replica). At the ff lock bands every
start solved.

Cost
----

The bench takes 9 to 17 CPU minutes a corner (562 s at tt, 995 s at ff, edc91a8), against
the 3 budgeted for it. A time point of ring and bank costs about 0.1 s at the 4 ps step that the
ring needs (2.5 ps at ff), and the bank must be clocked through 22 reference cycles.
About a third goes to the tuning runs that pick the lock bands, and each start deck takes
20 to 100 s.
