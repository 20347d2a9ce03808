Sampled loop model
==================

The loop model in ``model/`` is a per-reference-cycle recurrence of the phase error, built
on the sampled loop gain of the semi-digital PLL (Yogesh, *A Self-compensated, Bandwidth
Tracking Semi-digital PLL Design in 65nm CMOS Technology*, section 1.2.5, equations 1.5 to
1.12). Phase is counted in output UI, and an error is positive when the feedback edge lags
the reference, as in the bench measurements.

Proportional path
-----------------

A PFD error e puts a charge on Cp that moves the ring by Kp e once it has all reached
vring. Through Rh the share 1 - a of what is left on Cp reaches the ring in each reference
cycle, with a = exp(-Tref/(Rh Cp)). Inside the window the loop is therefore

    H(z) = Kp F(z) z^-1 / (1 - z^-1 + Kp F(z) z^-1),  F(z) = (1 - a)/(1 - a z^-1)

``loop.bandwidth_hz`` finds the lowest frequency where |H| falls to -3 dB, and
``loop.peaking_db`` the largest |H| below fref/2. With a = 0 the bandwidth has a closed form,
cos(w) = (1 + (1 - Kp)^2 - 2 Kp^2) / (2 (1 - Kp)), which gives 0.0461 fref at Kp = 0.25.
The unit tests hold the model to it, to H = -Kp/(2 - Kp) at fref/2, and to Kp fref/(2 pi)
for a small Kp.

Integral path
-------------

The comparators flag an error outside +-window_ui at every reference edge. Only an edge in
the one-in-eight step slot moves the storage code, toward the error, and the code moves
``latency`` edges later (one, since the register is clocked in the high half of the next
cycle). The code stays within 0 to 32. A storage step moves the feedback edge by step_ui a
reference cycle, 12 times its fractional frequency step.

Start-up
--------

``model/startup.py`` runs the ring and the storage bank around ``model/sequencer.py``, one
reference cycle a step. The ring frequency comes from a tuning table, linear in the storage
code between the measured codes of a band. The div4 edges of each reference cycle are
counted from the ring frequency, and the comparator flags of an edge reach the sequencer at
the next edge. Lock time runs from the release of reset to the rise of the lock flag, so
it holds the bias wait, the search and the acquisition.

The PFD leaves reset just after a reference edge, so the feedback edge arrives first and
the first error is a lead of 0 to 12 UI. The worst lock time is taken over:

- 32 references across one band step from the end of the range inward (250 MHz upward,
  375 MHz downward), so that the search leaves every residual, a target one count either
  side of a band boundary included;
- first errors of -0.01 to -11.9 UI;
- all eight step-slot phases, and two div4 phases.

Model bench
-----------

The bench ``model`` (``benches/model_bench.py``) measures at its corner:

- the ring frequency at the preset code 16 at every fourth band, and at every other band
  whose estimate lies within 5% of a reference of the lock sweep;
- codes 0 and 32 of every band that a search of the sweep settles in;
- Kp at the lock point of each reference, from the lead and lag kicks of the pump bench;
- Rh Cp from the chargepump netlist, scaled by the corner's rscale and cscale.

The search sees the remaining bands as estimates, linear between their measured
neighbours. Such a band is more than 5% from every target, so its count never lies near the
threshold of 96. The whole 64-band table at three codes cost 23 CPU minutes at tt, against
the bench's budget of 15. A band that the model needs and the bench did not measure stops
the bench with an error, and ``model_tuning.csv`` in the run folder marks each point as
measured or estimated.

The window is the nominal 1/8 UI until the storage bank bench measures it.
