Bias reference
==============

The bias block (``circuits/bias.sp``) gives the ring's band DAC its reference current iref.
It keeps the ports, the gate filter, the fast-start bypass and the disabled state of the
earlier supply-referenced source, and replaces the reference itself by a loop that holds
the gate-source voltage of one nmos across a resistor.

Reference
---------

The pmos diode Npd carries the reference current, and three copies of its gate feed the
core: Npr puts half of it into ra, Npy puts half of it into the drain of Nvt (node y), and
the output Nout copies it 1:1 into iref through the filter. Nvt's gate is ra, so Nvt sinks
what Npy gives it only when ra equals its gate-source voltage at that current. y drives
Nfb, which closes the loop on the diode. The loop therefore settles where::

    iref = 2 (vgs(Nvt)/Rvt - (vdd - vgs(Nvt))/Rsup)

The supply reaches iref only through Rsup and the mirrors' output conductance. Cy (100 fF)
on y is the dominant pole. A 5% supply step with the bypass closed (hand transient runs
with the diode load at tt, ss hot and cold and ff cold) kicks iref up by 3.3 to 4.3%, and it
settles with less than 0.1% of undershoot.

Nfb is kept small on purpose. The loop also has a positive path through Npy, y, Nfb and
Npd, and once Npr drops into triode with ra near vdd, nothing holds it: the loop rails with
Nvt fully on and Nfb carrying several times the normal current. With Nfb of four fins the
operating point at ff solved into that state (41 uA) for 6 legs of Npy. With two fins, hand
DC runs at tt, ss and ff and the four ends found it at 7 legs and not at 3 to 6.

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
bench measures with ``DRIFT_SOURCE=ideal`` (``make drift-ring``). Two trims set it:

.. list-table::
   :header-rows: 1

   * - trim
     - sets
     - step
   * - legs of Npy (now 4), each an eighth of the diode current
     - the current density in Nvt and with it the temperature coefficient
     - one leg more makes iref fall about 4% less from -40 to 125 C
   * - Rsup (now 470 kOhm)
     - the supply coefficient
     - 470 kOhm gives about -4.7% and 400 kOhm -5.8% of iref from 0.665 to 0.735 V at tt
   * - Rvt (now 78 kOhm)
     - iref at tt, once the other two are set
     - iref scales about as 1/Rvt

To set them after a change of the ring:

#. Run ``make drift-ring``. It prints the ring's own drift at each lock point (lock
   condition to each of the four ends) with iref held at the value that the bias gives at
   the lock condition.
#. Choose the Npy leg count and Rsup so that iref moves against the ring: the ring's
   drift divided by gamma (d ln f / d ln iref, about 0.6 to 0.7, which the bench's rails
   give) is the iref move needed. The ring rises with the supply at every lock point, so
   Rsup stays. Its temperature coefficient differs by lock point (see below), so the
   temperature trim is a compromise over all lock points and corners.
#. Reset Rvt for iref at tt and check the lowest corner current against the range at ss.
#. Run ``make drift`` and the bias bench at tt, ss and ff.

Npy must stay at 6 legs or fewer, because 7 legs reach the railed state above.

Held drift
----------

The drift bench (``make drift``) locks each corner at its own temperature and supply (tt
at 25 C and 0.7 V, ss at 125 C and 0.665 V, ff at -40 C and 0.735 V). It finds the band and
code for 3.0 and 4.5 GHz as the search would, then holds them with the bias running at
-40 and 125 C and 0.665 and 0.735 V. Each held deck starts from its operating point, holds
the lock point for 2.5 reference cycles at 375 MHz and then each code rail for one cycle.
drift_pct is the largest move from the locked frequency, and margin_pct the storage reach
left past the target (negative once the rails no longer reach it). With this branch's
junction-loaded ring no corner reaches 4.5 GHz with the new bias, so only 3.0 GHz is held.
The earlier bias is the same bench on the same commit with the bias of 08ad7bc.

.. list-table::
   :header-rows: 1

   * - corner, lock point
     - earlier bias: drift_pct
     - margin_pct
     - this bias: drift_pct
     - margin_pct
   * - tt, 3.0 GHz
     - +13.68%
     - -7.67%
     - -1.20%
     - +3.99%
   * - ss, 3.0 GHz
     - +12.74%
     - -7.51%
     - +4.24%
     - +1.98%
   * - ff, 3.0 GHz
     - +15.34%
     - -9.76%
     - +3.67%
     - +2.37%
   * - ff, 4.5 GHz
     - -13.85%
     - -10.87%
     - not reached
     -

The held ring stays within the storage reach at every end, but within +-2% only at tt.
At ss the ring is fastest cold (+4.24% at -40 C and 0.735 V), and at ff fastest hot
(+3.67% at 125 C and 0.665 V), each measured from a lock at the opposite end. The cause is
the ring's own drift at a fixed current below.

The bench took 274, 220 and 303 CPU s at tt, ss and ff (sim drift at 815bd62 on a loaded
machine). A held deck is about 30 CPU s, 40 to 75 s at -40 C and at ff.

Ring's own drift
----------------

``make drift-ring`` holds iref at the value that the bias gives at the lock condition and
prints how far the ring itself moves from its locked frequency (sim drift with
DRIFT_SOURCE=ideal at 815bd62; the 4.5 GHz row is a hand run of the same mode on the first
reference, whose higher iref at ff reached 4.5 GHz):

.. list-table::
   :header-rows: 1

   * - corner, lock point (iref)
     - -40 C, 0.665 V
     - -40 C, 0.735 V
     - 125 C, 0.665 V
     - 125 C, 0.735 V
   * - tt, band 40 code 17 (9.05 uA)
     - -2.70%
     - +0.37%
     - +0.08%
     - +3.62%
   * - ss, band 58 code 16 (7.88 uA)
     - +1.56%
     - +5.12%
     - 0 (lock)
     - +4.41%
   * - ff, band 28 code 18 (10.76 uA)
     - -2.98%
     - 0 (lock)
     - +3.42%
     - +6.27%
   * - ff, 4.5 GHz, band 62 code 17 (12.05 uA)
     - -3.59%
     - 0 (lock)
     - -4.67%
     - -1.07%

The ring rises with the supply by 2.9 to 4.4% over 0.665 to 0.735 V at every lock point,
which Rsup takes back. Its temperature coefficient changes with the band: from -40 to 125 C
it gains about 3% at tt in band 40 and 6.3% at ff in band 28, but loses about 1.1% at ss in
band 58 and at ff in band 62. An iref falling about 4% over temperature is the compromise,
and no single coefficient holds both ends of the band range within +-2%. With a linear iref
fitted over temperature and supply against the same four tables from the first hand runs
(doc/failures.rst), the worst end is still 4.15% from a lock at each corner's own
condition. Holding +-2% at every corner needs a ring whose temperature coefficient does not
change sign with the band, or a reference coefficient that follows the band bits.

Reference current
-----------------

iref into the ring's dac diode (a copy of its two-fin nmos diode), from hand DC runs of the
bias at 3e495db with each corner's passives:

.. list-table::
   :header-rows: 1

   * - corner, supply
     - -40 C
     - 25 C
     - 125 C
   * - tt, 0.665 V
     - 9.289 uA
     - 9.253 uA
     - 8.910 uA
   * - tt, 0.7 V
     - 9.092 uA
     - 9.048 uA
     - 8.688 uA
   * - tt, 0.735 V
     - 8.894 uA
     - 8.840 uA
     - 8.462 uA
   * - ss, 0.665 V
     - 8.106 uA
     - 8.127 uA
     - 7.880 uA
   * - ss, 0.7 V
     - 7.942 uA
     - 7.957 uA
     - 7.698 uA
   * - ss, 0.735 V
     - 7.777 uA
     - 7.784 uA
     - 7.512 uA
   * - ff, 0.665 V
     - 11.251 uA
     - 11.199 uA
     - 10.807 uA
   * - ff, 0.7 V
     - 11.005 uA
     - 10.942 uA
     - 10.526 uA
   * - ff, 0.735 V
     - 10.758 uA
     - 10.682 uA
     - 10.242 uA

So iref falls 4.4% from -40 to 125 C at tt and ff and 3.1% at ss, and 4.2 to 4.6% from
0.665 to 0.735 V. The earlier bias rose about 17% over the same temperatures and 18% over
the same supplies. When
disabled the bias draws 0.1 nA at -40 C, 2 nA at 25 C and up to 0.13 uA at 125 C (ff), all
leakage.

The reference starts from a supply ramp of 10 ns or 1 us with en tied high, with the bypass
closed or open, at tt (25 and -40 C), ss (-40 and 125 C) and ff (-40 and 125 C), and
settles to the values above (hand transient runs with the diode load). The bias bench
covers the start from en rising.

Bias bench
----------

The bias bench (sim bias at 3e495db) meets both rows at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - iref
     - 9.049 uA
     - 7.880 uA
     - 10.758 uA
   * - settle_cycles_375 (bias_settle, at most 75)
     - 17
     - 30
     - 9
   * - release_step_pct (bias_release, at most 0.5%)
     - 0.0193%
     - 0.0235%
     - 0.0144%
   * - bias_wait_cycles
     - 26
     - 45
     - 14
