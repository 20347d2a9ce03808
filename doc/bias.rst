Bias reference
==============

The bias block (``circuits/bias.sp``) gives the ring's band DAC its reference current iref.
It keeps the ports, the gate filter, the fast-start bypass and the disabled state of the
earlier supply-referenced source, and replaces the reference itself by a loop that holds
the gate-source voltage of one nmos across a resistor.

Reference
---------

The pmos diode Npd carries the reference current, and three copies of its gate feed the
core: Npr puts half of it into ra, Npy puts five eighths of it into the drain of Nvt (node y), and
the output Nout copies it 1:1 into iref through the filter. Nvt's gate is ra, so Nvt sinks
what Npy gives it only when ra equals its gate-source voltage at that current. y drives
Nfb, which closes the loop on the diode. The loop therefore settles where::

    iref = 2 (vgs(Nvt)/Rvt - (vdd - vgs(Nvt))/Rsup)

The supply reaches iref only through Rsup and the mirrors' output conductance. Cy (100 fF)
on y is the dominant pole. A 5% supply step with the bypass closed (hand transient runs
with the diode load at tt, ss hot and cold and ff cold, on the first trim) kicks iref up by
3.3 to 4.3%, and it settles with less than 0.1% of undershoot.

Nfb is kept small on purpose. The loop also has a positive path through Npy, y, Nfb and
Npd, and once Npr drops into triode with ra near vdd, nothing holds it: the loop rails with
Nvt fully on and Nfb carrying several times the normal current. With Nfb of four fins the
operating point at ff solved into that state (41 uA) for 6 legs of Npy. With two fins, hand
DC runs at tt, ss and ff and the four ends found it at 7 legs and not at 3 to 6, with Nvt of
one fin. With the present trim (five legs into Nvt of four fins), a DC solve started in
that state (ra 20 mV under vdd, y at vdd) fell back to the normal state at every corner and
end (hand DC runs of the bias with the dac diode load).

The start-up leg is Rpu, Nsense and Nstart. With no current ra is at ground, Rpu lifts
start and Nstart pulls the diode down. Once ra reaches the vgs of Nvt, Nsense holds start
within a few millivolts of ground and Nstart is off, so it does not disturb the running
reference.

When en is low, Noff parks the diode and the mirror gate at vdd, Npark holds y and
Nparkstart holds start at ground, and Nsup and Npu open Rsup and Rpu. No path from vdd to
ground is left but leakage.

Trim
----

The reference is set against the ring's own drift at a fixed current, which the drift
bench measures with ``DRIFT_SOURCE=ideal`` (``make drift-ring``). Three values set it:

.. list-table::
   :header-rows: 1

   * - trim
     - sets
     - value now
   * - legs of Npy (an eighth of the diode current each) and fins of Nvt
     - the current density in Nvt, and with it the temperature coefficient. A lower density
       makes iref fall faster with temperature.
     - 5 legs into 4 fins: iref falls 18% from -40 to 125 C at tt
   * - Rsup
     - the supply coefficient
     - 470 kOhm: iref falls 2.9 to 4.5% from 0.665 to 0.735 V
   * - Rvt
     - iref at tt, once the other two are set
     - 59.4 kOhm: 9.07 uA at tt

To set them after a change of the ring:

#. Run ``make drift-ring``. It prints the ring's own drift at each lock point (lock
   condition to each of the four ends) with iref held at the value that the bias gives at
   the lock condition.
#. For each lock point, the iref move that cancels the ring's drift is the drift divided
   by gamma (d ln f / d ln iref, 0.66 to 0.82, from the code rails that the bench prints,
   since code 32 adds 18.2% to the feed). Choose the density and Rsup whose iref (hand DC
   runs of the bias with the dac diode as load) best meets the worst lock point.
#. Reset Rvt for iref at tt and check the lowest corner current against the range at ss.
#. Run ``make drift`` and the bias bench at tt, ss and ff.

Npy must stay at 6 legs or fewer with Nvt of one fin, because 7 legs reach the railed
state above. A DC solve from the railed state checks any new density.

Held drift
----------

The drift bench (``make drift``) locks each corner at its own temperature and supply (tt
at 25 C and 0.7 V, ss at 125 C and 0.665 V, ff at -40 C and 0.735 V). It finds the band and
code for 3.0 and 4.5 GHz as the search would, then holds them with the bias running at
-40 and 125 C and 0.665 and 0.735 V. Each held deck starts from its operating point, holds
the lock point for 1.5 reference cycles at 375 MHz and then each code rail for one cycle.
drift_pct is the largest move from the locked frequency, and margin_pct the storage reach
left past the target (negative once the rails no longer reach it).

.. list-table::
   :header-rows: 1

   * - trim, run
     - drift_hold tt
     - ss
     - ff
     - drift_reach tt
     - ss
     - ff
   * - Npy 4, Nvt 1 fin, Rvt 78 kOhm (CI 5273c85)
     - +8.19%
     - -10.77%
     - +18.58%
     - -0.93%
     - -5.05%
     - -11.15%
   * - Npy 4, Nvt 3 fins, Rvt 60 kOhm (sim drift at 7b7348e)
     - -2.64%
     - +4.70%
     - +5.83%
     - +3.18%
     - +1.60%
     - +0.87%
   * - Npy 5, Nvt 4 fins, Rvt 59.4 kOhm (sim drift at 9515094)
     - -2.44%
     - +5.29%
     - +5.18%
     - +3.39%
     - +1.73%
     - +1.45%

The storage reach now covers the held ring at every end of every corner, so drift_reach
is met. drift_hold is not met at any corner. The worst ends, all on the present trim, are:

- tt, 3.0 GHz (band 8): -2.44% at -40 C and 0.665 V. The 4.5 GHz point (band 35) stays
  within -1.82 to +0.41%.
- ss, 4.5 GHz (band 52): +5.29% at -40 C and 0.735 V. The 3.0 GHz point (band 16) stays
  within -0.80 to +0.83%.
- ff, 3.0 GHz (band 2): +5.18% at 125 C and 0.665 V. The 4.5 GHz point (band 22) stays
  within -0.74 to +0.35%.

So the trim is too strong for band 52 at ss and too weak for band 2 at ff, and every
corner has one lock point inside +-2%. This is the band dependence of the ring's own
temperature coefficient below. The bench took 550, 387 and 484 CPU s at tt, ss and ff
(sim drift at 9515094).

The held decks carry a 10 GOhm shunt on every node and allow 1,000 Newton iterations.
Without them the decks at -40 C and 0.735 V find no operating point at tt and ss (trouble
at xbias.pref, sim drift at ab91d09). The shunts lower iref and the held frequency by
about 0.04% alike at the lock point and the ends, so the drift moves by under 0.01% (hand
runs of the held decks at ff and -40 C).

Ring's own drift
----------------

``make drift-ring`` holds iref at the value that the bias gives at the lock condition and
prints how far the ring itself moves from its locked frequency (sim drift with
DRIFT_SOURCE=ideal at aa7c9c5, the l=20n ring with the bias of 3e495db at the lock
condition):

.. list-table::
   :header-rows: 1

   * - corner, lock point (iref)
     - -40 C, 0.665 V
     - -40 C, 0.735 V
     - 125 C, 0.665 V
     - 125 C, 0.735 V
   * - tt, 3.0 GHz, band 8 code 18 (9.05 uA)
     - -8.06%
     - -5.03%
     - +9.29%
     - +12.04%
   * - tt, 4.5 GHz, band 35 code 16 (9.05 uA)
     - -5.70%
     - -2.70%
     - +5.67%
     - +9.32%
   * - ss, 3.0 GHz, band 12 code 16 (7.88 uA)
     - -12.93%
     - -9.89%
     - 0 (lock)
     - +3.46%
   * - ss, 4.5 GHz, band 45 code 16 (7.88 uA)
     - -8.22%
     - -4.70%
     - 0 (lock)
     - +3.63%
   * - ff, 3.0 GHz, band 4 code 17 (10.76 uA)
     - -2.99%
     - 0 (lock)
     - +18.24%
     - +21.54%
   * - ff, 4.5 GHz, band 25 code 17 (10.76 uA)
     - -3.15%
     - 0 (lock)
     - +12.08%
     - +15.30%

The bench took 594, 552 and 561 CPU s at tt, ss and ff. The ring rises with the supply
by 2.5 to 3.8% over 0.665 to 0.735 V at every lock point. Over temperature it now rises at
every lock point, but by a different amount in each band:

.. list-table::
   :header-rows: 1

   * - corner, lock point
     - ring, -40 to 125 C
     - gamma
     - iref fall that cancels it
   * - tt, band 8
     - +18.9%
     - 0.77
     - 20.1%
   * - tt, band 35
     - +12.1%
     - 0.73
     - 14.4%
   * - ss, band 12
     - +14.8%
     - 0.71
     - 17.7%
   * - ss, band 45
     - +9.0%
     - 0.66
     - 12.2%
   * - ff, band 4
     - +21.5%
     - 0.82
     - 21.1%
   * - ff, band 25
     - +15.3%
     - 0.79
     - 16.5%

The temperature figures are at the lock supply of ss and ff and at 0.665 V at tt. Within
each corner the low band needs 4.6 to 5.7% more fall of iref than the high band, so one
temperature coefficient leaves about +-2.2% at each end of the band range at ss and
+-2.3% at ff even with the supply cancelled exactly, before the spread between corners.
The lock bands also move with the trim (ff locks at band 2 on the trims below, band 4
before), and band 2 runs hotter still.

The least worst case of one trim over tt, ss and ff is about 5.0 to 5.3%. That is the
prediction from the held drift at 7b7348e, rescaled by the iref of each candidate trim
(hand DC runs of the bias over Npy : Nvt densities of 1 to 2 legs a fin and Rsup of 300
to 650 kOhm). The trim now was predicted at -2.43, +5.27 and +5.02% at tt, ss and ff and
measured at -2.44, +5.29 and +5.18%. A trim of 4 legs into 3 fins with Rsup 330 kOhm was
predicted 0.3% lower in the worst case but 1.4% worse at tt, within what the prediction
can tell apart, so Rsup stays.

Band-dependent trim
-------------------

A temperature code that follows the band would hold each lock point nearer its own
coefficient. Predicted from the held drift at 7b7348e and hand DC runs of each trim (not
run as a bench), a code on the two top band bits that sets the density in Nvt gives:

.. list-table::
   :header-rows: 1

   * - b5 b4 (bands)
     - Npy legs : Nvt fins
     - Rvt
   * - 00 (0 to 15)
     - 1 : 1
     - 57.1 kOhm
   * - 01 and 10 (16 to 47)
     - 4 : 3
     - 60.2 kOhm
   * - 11 (48 to 63)
     - 2 : 1
     - 65.5 kOhm

With it the worst held drift is predicted at -1.77% at tt (band 8), +1.25% at ss (band 52)
and +2.25% at ff (band 2). Band 2 at ff and band 8 at tt want different densities, so
holding +-2% everywhere needs a finer code (the top three band bits). Each code keeps
iref at tt within 0.3% of 9.05 uA, so the tuning curve keeps its shape at tt, but at -40
and 125 C iref steps between codes. The bias then needs the band bits as ports, and the
top level and every bench that places the bias must wire them, so it is not built.

Reference current
-----------------

iref into the ring's dac diode, read in the held decks of the drift bench (sim drift at
9515094):

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, 0.665 V
     - -40 C, 0.735 V
     - lock condition
     - 125 C, 0.665 V
     - 125 C, 0.735 V
   * - tt
     - 9.776 uA
     - 9.468 uA
     - 9.073 uA
     - 8.019 uA
     - 7.683 uA
   * - ss
     - 8.458 uA
     - 8.215 uA
     - 7.075 uA
     - 7.075 uA
     - 6.822 uA
   * - ff
     - 11.902 uA
     - 11.506 uA
     - 11.506 uA
     - 9.708 uA
     - 9.270 uA

So iref falls 18.0% from -40 to 125 C at tt, 16.4% at ss and 18.4% at ff (at 0.665 V), and
2.9 to 4.5% from 0.665 to 0.735 V. At ss and 125 C it is 7.08 uA against 7.88 uA with the
first trim. The tuning bench on this trim (sim tuning at bcf6cf6 for ss and ff, at
1be2b07 for tt, the same circuits) meets every range row:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band 0, code 0 (range_low, range_low_margin)
     - 2.304 GHz
     - 2.020 GHz
     - 2.626 GHz
   * - band 63, code 32 (range_high, range_high_margin)
     - 6.190 GHz
     - 5.133 GHz
     - 7.512 GHz
   * - band_overlap, overlap_margin
     - 10.60%
     - 9.56%
     - 11.37%
   * - band_step
     - 2.83%
     - 3.04%
     - 3.00%
   * - 3.0 GHz lock point
     - band 8, code 18
     - band 16, code 17
     - band 2, code 17
   * - CPU
     - 610 s
     - 551 s
     - 799 s

Against CI 5273c85 the top band at ss fell from 5.447 GHz and band 0 at ff rose from
2.494 GHz. The lock points move with iref, so the pump, storage and settling benches,
which were not run on this trim, will lock in other bands at ss and ff. When disabled the bias draws only leakage (0.1 nA at -40 C, up to
0.13 uA at 125 C at ff, on the first trim).

The reference starts from a supply ramp of 10 ns or 1 us with en tied high, with the bypass
closed or open, at tt (25 and -40 C), ss (-40 and 125 C) and ff (-40 and 125 C), and
settles to its running value (hand transient runs with the diode load, on the first trim).
The bias bench covers the start from en rising.

Bias bench
----------

The bias bench (sim bias at 9515094) meets both rows at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - iref
     - 9.069 uA
     - 7.073 uA
     - 11.50 uA
   * - settle_cycles_375 (bias_settle, at most 75)
     - 15
     - 26
     - 8
   * - release_step_pct (bias_release, at most 0.5%)
     - 0.0193%
     - 0.0249%
     - 0.0134%
   * - bias_wait_cycles
     - 23
     - 39
     - 12
   * - CPU
     - 7.8 s
     - 7.7 s
     - 5.3 s

On the first trim (sim bias at 3e495db) the bench gave 17, 30 and 9 cycles and 0.0193,
0.0235 and 0.0144%.
