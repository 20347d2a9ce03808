Bias reference
==============

The bias block (``circuits/bias.sp``) gives the ring's band DAC its reference current iref.
It holds the gate-source voltage of one nmos across a resistor, behind a gate filter with a
fast-start bypass, and draws only leakage when disabled. Every figure below is from the
schematic, and each names its run.

Reference
---------

The pmos diode Npd carries the reference current, and three copies of its gate feed the
core: Npr puts half of it into ra, Npy puts five eighths of it into the drain of Nvt (node
y), and the output Nout copies it 1:1 into iref through the filter. Nvt's gate is ra, so
Nvt sinks what Npy gives it only when ra equals its gate-source voltage at that current. y
drives Nfb, which closes the loop on the diode. The loop therefore settles where::

    iref = 2 (vgs(Nvt)/Rvt - (vdd - vgs(Nvt))/Rsup)

The supply reaches iref only through Rsup and the mirrors' output conductance. Cy (100 fF)
on y is the dominant pole. A 5% supply step with the bypass closed kicks iref up by 0.9 to
1.4% for a 1 ns edge (11 to 15% for a 20 ps edge, through the gate capacitances), and it
settles 1.3 to 1.6% lower with less than 0.01% of undershoot (hand transient runs at
0c06586 with the dac diode as load, at tt, ss hot and cold and ff cold). The loop's dc gain
is 31.5 to 44.7 dB at the corners and three of the crossings, and 21.6 dB at its lowest, at
ss with R and C 20% low, where ra is highest (hand DC runs at 0c06586, the loop opened at
Nfb's gate).

Nfb is kept small on purpose. The loop also has a positive path through Npy, y, Nfb and
Npd, and once Npr drops into triode with ra near vdd, nothing holds it: the loop rails with
Nvt fully on and Nfb carrying several times the normal current. With one Nvt fin and Nfb of
four fins the operating point at ff solved into that state (41 uA) for 6 legs of Npy. With
Nvt at four fins, solves from a railed start (y at vdd, ra at 0.9 vdd, pref at 50 mV) found
only the normal point up to 8 legs, at tt, ss and ff, the four crossings, and ss at -40 C and
ff at 125 C with 0.735 V and R and C 20% low (hand DC runs at 0c06586).

The start-up leg is Rpu, Nsense and Nstart. With no current ra is at ground, Rpu lifts
start and Nstart pulls the diode down. Once ra reaches the vgs of Nvt, Nsense holds start
within 21 mV of ground and Nstart carries at most 1.8 nA, so it does not disturb the running
reference.

When en is low, Noff parks the diode and the mirror gate at vdd, Npark holds y and
Nparkstart holds start at ground, and Nsup and Npu open Rsup and Rpu. No path from vdd to
ground is left but leakage.

Trim
----

The reference is set against the ring's own drift at a fixed current and against the spread
of the resistors. Three trims set it:

.. list-table::
   :header-rows: 1

   * - trim
     - sets
     - step
   * - Npy legs (now 5), each an eighth of the diode current, over Nvt fins (now 4)
     - the current density in Nvt, with it the temperature coefficient, and how far iref
       follows the resistors
     - one leg more makes iref fall about 3% less from -40 to 125 C
   * - Rsup (now 470 kOhm)
     - the supply coefficient
     - 470 kOhm gives -3.4% and 400 kOhm -4.3% of iref from 0.665 to 0.735 V at tt
   * - Rvt (now 59.5 kOhm)
     - iref at tt, once the other two are set
     - iref scales about as 1/Rvt

vgs(Nvt) rises with the current, and the more so the higher the density, so iref follows
the resistors by more than their own ratio. With one Nvt fin under four legs, iref at ss,
0.665 V and 125 C went from 7.88 uA with R at 1.2 to 14.29 uA at 0.8, 1.81 times for 1.5, and
band 0 of the ring ran at 3.24 GHz there. At four fins under five legs it goes from 7.05 to
11.75 uA, 1.67 times, and band 0 runs at 2.88 GHz (doc/crossings.rst). The lower density
also makes iref fall 18% from -40 to 125 C in place of 4.4%, which the ring's own rise when
hot at a fixed current asks for at the 3.0 GHz lock points.

To set them after a change of the ring:

#. Run ``make drift-ring``. It prints the ring's own drift at each lock point (lock
   condition to each of the four ends) with iref held at the value that the bias gives at
   the lock condition.
#. Choose the density and Rsup so that iref moves against the ring: the ring's drift
   divided by gamma (d ln f / d ln iref, about 0.6 to 0.7, which the bench's rails give) is
   the iref move needed. The ring rises with the supply at every lock point, so Rsup stays.
   Its temperature coefficient differs by lock point (see below), so the temperature trim is
   a compromise over all lock points and corners.
#. Reset Rvt for iref at tt. Check band 0 at ss with R and C 20% low, where iref is highest
   (range_low_small_passives in CI), and band 63 at ff with R and C 20% high, cold and hot
   (doc/crossings.rst).
#. Run ``make lockpoint`` and the bias bench at tt, ss and ff.

Held drift
----------

The lock-point bench (``make lockpoint``, figures drift_pct and margin_pct) locks each corner
at its own temperature and supply (tt at 25 C and 0.7 V, ss at 125 C and 0.665 V, ff at -40 C
and 0.735 V). It finds the band and code for 3.0 and 4.5 GHz as the search would, then holds
them with the bias running at -40 and 125 C and 0.665 and 0.735 V. drift_pct is the largest
move from the locked frequency, and margin_pct the storage reach left past the target
(negative once the rails no longer reach it).

The figures are from CI 99d987e (lock-point bench at each corner):

.. list-table::
   :header-rows: 1

   * - corner, lock point
     - -40 C, 0.665 V
     - -40 C, 0.735 V
     - 125 C, 0.665 V
     - 125 C, 0.735 V
   * - tt, 3.0 GHz, band 8 code 18
     - -2.39%
     - -2.02%
     - +0.69%
     - +0.35%
   * - tt, 4.5 GHz, band 35 code 16
     - -0.68%
     - +0.23%
     - -2.00%
     - -1.82%
   * - ss, 3.0 GHz, band 16 code 18
     - -0.75%
     - +0.60%
     - 0 (lock)
     - +0.82%
   * - ss, 4.5 GHz, band 53 code 15
     - +3.77%
     - +5.32%
     - 0 (lock)
     - +0.84%
   * - ff, 3.0 GHz, band 2 code 18
     - -0.46%
     - 0 (lock)
     - +5.09%
     - +4.44%
   * - ff, 4.5 GHz, band 22 code 17
     - -0.65%
     - 0 (lock)
     - +0.36%
     - +0.08%

The storage codes left after the search reach past every one of these, by 3.01, 0.91 and
1.89% at the nearest end at tt, ss and ff (drift_reach). The held ring stays within +-2% at
three of the six lock points. The tt 3.0 GHz point runs 2.39% slow when cold, the ss 4.5 GHz
point up to 5.32% fast when cold, where iref has risen 16 to 20%, and the ff 3.0 GHz point up
to 5.09% fast when hot, where it has fallen 16 to 19%. The cause is the ring's own drift at a
fixed current below.

Ring's own drift
----------------

At a fixed iref the ring rises from -40 to 125 C by 18.9% in band 8 and 12.1% in band 35 at
tt, 14.8 and 9.0% at ss and 21.5 and 15.3% at ff (sim drift with DRIFT_SOURCE=ideal at
aa7c9c5, on the present ring, at the lock points of that revision). The rise differs by band
and by corner, so no single coefficient of iref holds both lock points within +-2% at every
corner. That needs a reference coefficient that follows the band bits (finding U7 of
doc/design_review.rst).

Reference current
-----------------

iref into the ring's dac diode (a copy of its two-fin nmos diode), from hand DC runs of the
bias at 0c06586, with the passives at each of their three values at every process:

.. list-table::
   :header-rows: 1

   * - process, passives, supply
     - -40 C
     - 25 C
     - 125 C
   * - tt, R and C x0.8, 0.665 V
     - 12.724 uA
     - 12.103 uA
     - 10.750 uA
   * - tt, R and C x0.8, 0.7 V
     - 12.564 uA
     - 11.958 uA
     - 10.600 uA
   * - tt, R and C x0.8, 0.735 V
     - 12.380 uA
     - 11.779 uA
     - 10.412 uA
   * - tt, R and C x1.0, 0.665 V
     - 9.750 uA
     - 9.195 uA
     - 7.994 uA
   * - tt, R and C x1.0, 0.7 V
     - 9.600 uA
     - 9.047 uA
     - 7.834 uA
   * - tt, R and C x1.0, 0.735 V
     - 9.440 uA
     - 8.885 uA
     - 7.658 uA
   * - tt, R and C x1.2, 0.665 V
     - 7.844 uA
     - 7.336 uA
     - 6.250 uA
   * - tt, R and C x1.2, 0.7 V
     - 7.712 uA
     - 7.202 uA
     - 6.103 uA
   * - tt, R and C x1.2, 0.735 V
     - 7.575 uA
     - 7.061 uA
     - 5.947 uA
   * - ss, R and C x0.8, 0.665 V
     - 13.573 uA
     - 12.991 uA
     - 11.750 uA
   * - ss, R and C x0.8, 0.7 V
     - 13.507 uA
     - 12.993 uA
     - 11.783 uA
   * - ss, R and C x0.8, 0.735 V
     - 13.376 uA
     - 12.899 uA
     - 11.704 uA
   * - ss, R and C x1.0, 0.665 V
     - 10.467 uA
     - 10.000 uA
     - 8.936 uA
   * - ss, R and C x1.0, 0.7 V
     - 10.350 uA
     - 9.902 uA
     - 8.837 uA
   * - ss, R and C x1.0, 0.735 V
     - 10.210 uA
     - 9.770 uA
     - 8.701 uA
   * - ss, R and C x1.2, 0.665 V
     - 8.435 uA
     - 8.014 uA
     - 7.054 uA
   * - ss, R and C x1.2, 0.7 V
     - 8.318 uA
     - 7.903 uA
     - 6.935 uA
   * - ss, R and C x1.2, 0.735 V
     - 8.191 uA
     - 7.776 uA
     - 6.799 uA
   * - ff, R and C x0.8, 0.665 V
     - 11.871 uA
     - 11.165 uA
     - 9.678 uA
   * - ff, R and C x0.8, 0.7 V
     - 11.677 uA
     - 10.971 uA
     - 9.467 uA
   * - ff, R and C x0.8, 0.735 V
     - 11.472 uA
     - 10.763 uA
     - 9.239 uA
   * - ff, R and C x1.0, 0.665 V
     - 9.088 uA
     - 8.452 uA
     - 7.131 uA
   * - ff, R and C x1.0, 0.7 V
     - 8.925 uA
     - 8.285 uA
     - 6.945 uA
   * - ff, R and C x1.0, 0.735 V
     - 8.757 uA
     - 8.111 uA
     - 6.752 uA
   * - ff, R and C x1.2, 0.665 V
     - 7.313 uA
     - 6.734 uA
     - 5.543 uA
   * - ff, R and C x1.2, 0.7 V
     - 7.175 uA
     - 6.590 uA
     - 5.382 uA
   * - ff, R and C x1.2, 0.735 V
     - 7.033 uA
     - 6.443 uA
     - 5.216 uA

So iref falls 12 to 26% from -40 to 125 C and 0.4 to 5.9% from 0.665 to 0.735 V, and it
follows the resistors as R to a power of -1.17 to -1.41. It is highest at ss with R and C 20%
low, where vgs(Nvt) is highest, and lowest at ff with R and C 20% high. When disabled the bias draws
0.13 nA at -40 C, 3 nA at 25 C and 0.13 uA at 125 C (ff, 0.735 V), all leakage.

The reference starts from a supply ramp of 10 ns or 1 us with en tied high, with the bypass
closed or open, at tt (25 and -40 C), ss (-40 and 125 C) and ff (-40 and 125 C), and settles
to the values above (hand transient runs at 0c06586 with the dac diode load). The bias bench
covers the start from en rising, and the power-up bench the whole top level from a supply
ramp.

Bias bench
----------

The bias bench (sim bias at 0c06586) meets both rows at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - iref
     - 9.047 uA
     - 7.054 uA
     - 11.472 uA
   * - settle_cycles_375 (bias_settle, at most 75)
     - 15
     - 26
     - 8
   * - release_step_pct (bias_release, at most 0.5%)
     - 0.0193%
     - 0.0250%
     - 0.0134%
   * - bias_wait_cycles
     - 23
     - 39
     - 12
