===============
Design failures
===============

Each note below is one failure met while the IP was built, with its cause, its fix and the
run that showed it. Figures are schematic. ``sim BENCH at C`` is ``signoff sim
signoff/prism_lanes.toml BENCH`` at commit C with the corner and reference named, ``CI C``
is the CI run on a clean clone of C, and a hand run is a deck from a bench's build folder run
by hand. Where fixes were tried and taken back, the attempts are numbered with their
figures. The notes are in the order they were met, and a new note goes at the end under a
heading of its own underlined with ``=``.

Ring far too fast at minimum size
=================================

A five-inverter ring of 4-fin devices at l=20n ran at 27.9 GHz from 0.7 V, and a four-stage
starved ring of 16-fin devices at l=40n ran at 15.8 GHz from 500 uA (hand runs of prototype
decks). FinFETs have little capacitance for their drive. The ring therefore has wide stages
with keepers on a current-fed supply (vring). The present stage length and keepers come from
"Ring too slow with junction geometry".

Pump kick weak and lopsided
===========================

The first pump, with 16-fin switches under a 368-fin source, gave Kp of 0.18 with ref
leading and 0.22 lagging (prototype kick deck, tt, band 20, code 16). The switches dropped
so much that the source left saturation, and the sink's mirror leg ran at a larger drain
voltage and came out 12% strong. Wider switches and a sink ratio of 3.5 in place of 4 gave
0.24 to 0.25 for 0.1 and 0.25 UI leads and lags on the same deck. The pump was resized again
in "Lead and lag kicks apart at small kicks".

Transient stalls on unloaded dummy taps
=======================================

The tuning bench stopped with "timestep too small" after 0.2 to 80 ns, naming bias nodes that
had not moved, whatever the solver options. Bisecting the deck at band 20, code 16 showed
that the seven dummy phase buffers had bare outputs, whose sub-picosecond edges stalled
Newton. Each dummy output now carries 1 fF, the load of the divider's clock input on the real
tap, so p1 to p7 are loaded as p0 is. The deck then ran 100 ns with default settings.

Pump source out of headroom on a 0.5 UI kick
============================================

With Cp of 200 fF a 0.5 UI up pulse lifted vcp by 0.35 V and the pump source left
saturation. Kp with ref leading by 0.5 UI fell to 0.08, against 0.22 lagging, at band 63
(make pump, tt, first loop). Cp is now 1.5 pF with Rh of 1.07 kOhm, the same 1.6 ns, and the
pump_headroom row (at least 0.245 V, set by ``make headroom``) holds the margin.

PFD reset pulse spread over the corners
=======================================

With plain gates in its reset loop the PFD's reset pulse spread 2.0 times from ss to ff, and
ff came out at 62 ps against a 70 ps floor (PFD block deck at every corner). One delay stage
now runs from a resistor-set current that rises when hot, which brings ss over ff to 1.22
(102, 95 and 84 ps at ss, tt and ff). A fall skew of 4.2 ps between up and upb at ss went to
2.6 ps with a larger set-inverter nmos.

Divider divided by 8
====================

The divider's first divide-by-3 gated its evaluation stack with a signal that moved during
evaluation, and the divider block deck counted 8. The NOR moved into the first stage. The
planted fault tests/faults/divider_nor_input.patch also divides by 8, and the divider_ratio
row catches it.

Divider feedback dipped at clock edges
======================================

The first retime held fb high across clock edges, and the TSPC output dipped to 0.55 V at
each edge (divider block deck). fb is now a window of one clk cycle in twelve, retimed on
clk.

Divider leaked with its clock stopped
=====================================

With clk stopped high for 1 us at 125 C the divider's dynamic nodes leaked and fb rose to
0.32 V (divider block deck). An rst inverter and two static hold devices on half_y and
retime_y keep fb below 0.1 mV.

Phase buffer duty drift
=======================

The phase buffer's 3 MOhm self-bias resistor still moved the duty cycle by 0.01 after 20 ns
at ss (buffer block deck). 2 MOhm settles in time.

Bias current moves when the bypass opens
========================================

The bias bench at ss lost 1.5% of its current over the 1.5 us after the filter bypass
opened. The park device on the mirror gate leaked 4.4 nA at 125 C across Rfilt, which put
1.06 mV between pref and pgate. The park device now sits on pref, where its leakage is the
same with the bypass open or closed. bias_release is 0.0193, 0.0235 and 0.0144% at tt, ss
and ff in CI 345e2eb.

Storage window after the ring rebuild
=====================================

Once the ring switched stage width with the band, a window replica made of one fixed ring
stage kept its delay while Tout/8 ran from 27.8 to 41.7 ps, so the window in UI followed the
frequency. The storage bench's estimate runs at d0c8ca5 (tt) gave 0.167 UI at the 4.5 GHz
lock point and 0.106 UI at 3.0 GHz. The replica is now a copy of a ring stage whose slices
are switched by the band bits b2 to b5. Its present sizing is in "Window replica after the
ring revision".

Unit step read on a settling ring
=================================

The storage bench read the first code's step from a two-slot tuning run and got 0.50 and
0.71% of fout at tt (57a7326). The first slot still carries the ring's start, and a switched
unit disturbs the master's gate line. Code 0 is now held for two slots and code 1 for three,
and the second and the last slot are read, which gave 0.39 and 0.47% (5dc0270).

Ring without an operating point at ff
=====================================

The tuning bench found no operating point at ff and -40 C. Bisected hand decks showed three
causes, each enough alone: the ring's symmetric dc point with start values on two phases
only, the divider counting from an unresolved state, and the phase buffers' edges at large
steps. Every phase now gets a start value (``blocks.RING_START``), the tuning deck holds the
divider in reset with its clock input still on the tap, and the step is set by the fastest
point measured.

Width legs gave less span than width
====================================

With current scaled with width, the frequency at constant vring rose only 2.0 times for 3.6
times the width (hand runs, tt). An off finger still loads the outputs with about 40% of an on
finger, and at a fixed current the frequency hardly follows width. The band DAC's current
base (28 units) now sets the span and the bottom step, and the width base (22 units) only
keeps vring flat. b0 and b1 switch current alone.

Slow settling after band jumps
==============================

After a jump from band 6 to band 63 the frequency crept by 0.5% over 3 ns, because iref
recovered from the glitch of the DAC legs with a 3 ns time constant (hand run, tt). Ciref is
now 50 fF in place of 200 fF, the master has 400 fins, and the tuning deck puts warm-up slots
before every jump of more than one band or code.

CPU time counted more than once
===============================

A bench running decks in parallel threads read each run's CPU as the change of
RUSAGE_CHILDREN, so every run also counted the runs reaped meanwhile. The tuning bench at tt
reported 2,167 s for about 1,100 s of work. Each run now reads its own child's usage from
wait4, and a bench reads its total once.

gamma falls with the band
=========================

gamma (d ln f / d ln Iring over codes 0 to 32) falls from band 0 to band 63 at every corner,
0.783, 0.758 and 0.733 at bands 0, 32 and 63 at tt (sim tuning at 83850ce), so the unit step
and Kp vary with the lock band. It is not mended. Kp's spread over the corners is findings
T11 and U8 of doc/design_review.rst.

Unit sources weakly inverted when cold
======================================

The unit source (4 fins at l=160n) runs at the main feed's current density. Estimated from
the feed's current in the tuning runs and gm/Id with 15 mV a device, its sigma is 13.9% at
band 0 and 8.8% at band 63 at tt, but about 18% at band 0 at ff, where -40 C raises gm/Id to
24, against the 15% of finding M4. It is not mended, and the spacing bench, not built yet, is
to measure it.

Pump bench stalls at a kick edge
================================

The pump bench stopped at 36 ns with "timestep too small" (a 5e-24 s step), because a
feedback edge fell on a whole number of 4 ps steps and the step before the breakpoint shrank
to nothing. Every event now sits at least 0.05 ps off the 2.5, 3 and 4 ps grids, which a unit
test holds.

Pump current fell against the ring current over the codes
=========================================================

The first pump mirrored the master alone, so Icp/Iring fell 17% from code 0 to 32 as the
units added to Iring (make pump, tt, first loop). The pump now copies the ring's whole feed,
the main feed and each unit switched by its own storage cell. The main copy is 7/32 and the
unit copies 1/4, so Icp/Iring still rises 2.2% over the codes (finding U8).

Lead and lag kicks apart at small kicks
=======================================

The 0.1 UI lead and lag gains differed by 25% at tt (0.40 against 0.32) while 0.5 UI kicks
differed by 6%. There were two causes. With a 1536-fin source the pump's tail nodes sat at
other voltages on the dump side than on the Cp side, and the bench took its reference from
the run's first event, which was fitted against the ring's start. The pump went to a
480-fin source, 128-fin switches and dump diodes meant to hold the dump sides near vcp, and
each kicked run got a quiet twin with equal edges, the kicks read from the difference.
kick_balance is met (at most 3.956% in CI 345e2eb), but finding U3 found the dump side
0.12 V above vcp, which gives net up charge at zero error.

Kick bench read Kp low
======================

The first kick bench read the ring's phase 7 to 9.8 ns after each kick, when 4 to 10% of the
kick had not yet reached the ring, and loaded the ring with two phase buffers, so it ran 7%
fast. Every edge of a run is now fitted at once with a step and an exponential tail for each
event and one decay time, and the kick decks carry the loop's loads on the ring.

Settling run started too near its lock code
===========================================

Started two codes above a lock code read off a straight line between codes 0 and 32, the
settling runs at tt settled at -0.055 and -0.073 UI without a storage step. The line put the
lock code half a code low, so a dead integral path would have passed too. The whole loop at
tt and 375 MHz disagreed with the model by 41.8% of the step for the same reason. The lock
code now comes from a fitted frequency against code, and the runs start two codes below it,
so the frequency error adds to the lagging 0.5 UI step (finding S6).

First cycle of the whole loop started late
==========================================

The pump enable, rising just before the first reference edge, pulled the shared master gate,
so the first cycle began 0.25 to 0.34 UI late instead of 0.5 UI. The alignment run now
enables the loop as the closed run does, before the divider's release.

Closed-loop runs simulated their start twice
============================================

Each closed-loop run needs its first reference edge 0.5 UI ahead of the first divider edge,
and the benches found that edge with an open-loop run over the same span first. That cost
103.7 CPU s of the ten transistor cycles at tt and 375 MHz (sim settle at 6021acc). We tried
and dropped ``alter`` of a PWL past its last point (its corners were missed), ``snsave`` and
``snload`` (refused in batch mode), predicting the edge (about 2 ps off) and a pause on time
(later edges moved by 30 fs). The closed loop is now one run with ngspice loaded as a library
in a forked process (``blocks.run_session``). The run pauses on node voltages as the
calibration edge returns, a forked copy runs on to the first divider edge, and the paused run
takes its reference edges by ``alter``, one vector point a command, since ngspice cuts a
command line at about 1,000 characters. Every figure stayed the same (sim settle at 52a0391
and 9792074), with 13% fewer time points in the transistor cycles.

Model bench measured more than the model reads
==============================================

The model bench measured 64 bands at three codes and Kp from four kicks, 1,465 CPU s at tt
against 900 s (sim model at 6021acc). It now measures in rounds only the preset code of the
bands that the searches read and codes 0 and 32 of the bands they settle in, and takes Kp
from one 0.5 UI lead kick. That took 394.5 s with the same picks and every row met (sim model
at edf6602). A tuning point repeats to about 0.1% from deck to deck, and the lock times moved
with the table alone.

Model bench shadowed the model package
======================================

``benches/model.py`` was found ahead of the ``model`` package by scripts that put
``benches/`` first on their path ("partially initialized module 'model'"). The script is now
``benches/model_bench.py``.

Kick deck operating point: the detector's free state
====================================================

Kick decks at tt (the 3.0 GHz lock point) and at ff stopped in their operating point. The
detector's flip-flops hold either state at dc with no edges, so Newton had several answers
and met a singular matrix on the way, and a ``.nodeset`` did not help. Since 94199a8 the
detector starts in its reset state by ``.ic`` beside the ring's start values, and the plain
``op`` is gone.

Pump and storage benches: no span simulated twice
=================================================

Both benches at tt (sim pump and sim storage at 6021acc) were checked deck by deck for spans
simulated twice, warm-up slots and unread points. Nothing can go without moving a printed
figure. A kicked run and its quiet twin share only their first 1.5 ns, every kick feeds a
row, and the code sweep needs its twin (fitted without it, Kp at band 38, code 32 read 0.284
to 0.750 against 0.2336). The band search took 585 s of the pump bench and 439 s of the
storage bench.

Found on the way and not mended (``pump_sweep_tails``): the code sweep reads Kp with the lock
segment's kick tails still running in the kicked run and not in its quiet twin. Fitted offline
with those tails, the mean Kp at band 38 rises from 0.2386 to 0.2465 at code 0 and from 0.2336
to 0.2403 at code 32, so kp_low reads low.

Sign-off run oversubscribed its cores
=====================================

CI ace87b5 stopped before any row. Seventeen ngspice runs shared eight cores, so the long runs
would have passed their time-outs, and the loop bench asked the kick function for a zero kick,
which it refuses. Every bench now runs one ngspice job at a time (dc7e95a), and the start
error's kick is taken alone (6d48a82).

Loop does not settle on the final circuits
==========================================

The settling runs and the whole loop at tt (6d48a82) rose from 0.5 UI to about 0.9 UI while
the code stepped up. Each pair of lock pulses fired the storage bank's window replica, which
drew its charge from vring, so the ring ran 2.4% slow (-2.99% against -0.66% with the bank
out, settling deck held at code 14, tt, 375 MHz). A fit without the detector never saw it
(finding T1). The replica now has its own feed ("Window replica on its own feed").

Storage bank start at ff
========================

Every storage deck at ff and -40 C stopped in its operating point. Hand runs found three
causes: a 1 TOhm node shunt that broke the ring's solution, ``.ic`` lines on the decision
flip-flops, and the bank alone, whose hold latches are bistable at the start and which fails
to solve at -40 C at some bands. The first singular-matrix warning named one of its eight
gate loads at zero Vds. The bank's start is now solved at 27 C, a 0.4 ns transient at -40 C
runs by ``uic`` from it with every node held by ``.ic`` and both latches cleared as preset
leaves them, and the run starts from its last row.

Fit deck and transistor cycles without an operating point at ff
===============================================================

The settling bench at ff stopped in its fit deck (2d07e3a) and in its first transistor deck
(6021acc). The storage bank was the cause, since alone it found no operating point at ff.
Since 51d1854 the decks at ff solve the top level without the bank, settle the bank from rest
with the loop enable low and the divider in reset, and hold every node there but the ring's
stages and the phase buffers. tt and ss keep their own operating point, because the settled
start moved the fit by -0.3% at tt.

Model off the whole loop after the fit was shortened
====================================================

The model takes its drift per cycle from the fitted frequency at each code, and at 250 MHz it
misses the transistors (model_agreement 27.19% at tt and 26.74% at ss in CI 345e2eb). Every
deck starts from its operating point and the ring leaves its start over tens of nanoseconds,
partly through the phase buffers' 2 MOhm self-bias, while the fit reads each code for one
reference cycle after a six-code jump. Held for nine cycles, codes 23 and 25 at tt and 250 MHz
ran 0.35 to 0.5% above the fit (hand runs of the fit deck of CI 6fe66c4). Finding U10 puts the
whole 250 MHz disagreement on 0.3% at the lock code. The attempts:

1. A fit of two reference cycles a code over four-code steps (af94806) gave
   model_agreement_typical 7.5% in the whole loop at tt and 375 MHz. Shortened to one cycle
   over six-code steps (2d07e3a) to fit the time-outs, it gave 29.7% and 38.9% at 375 and
   250 MHz (CI 6fe66c4).
2. The lock code's frequency from a deck of its own, two cycles from the operating point
   (7ac1f6e, taken back in af9e64c), gave 9.5% (settle) and 21.6% (loop) at tt and 250 MHz,
   but 104.9% at ss and 375 MHz, where two cycles end inside the start transient.
3. The replica on its own feed and the fit without the storage bank (6601448), which moved
   the tt figures by at most 0.18 points (sim settle at tt, both references). CI 345e2eb
   gives 27.19, 26.74 and 15.22% at 250 MHz and 10.26 to 16.51% at 375 MHz.

The next step, from finding U10, is to hold each fit code for at least three decay times,
read whole cycles that hold a pulse pair, and feed the model the measured window and decay.

Sign-off run near CI's limit
============================

CI 6fe66c4 ran every row in 102 minutes of CI's 120, because signoff starts runs in row order
and the pump rows, which came last, started 67 minutes in. The longest project benches' rows
now come first in signoff/prism_lanes.toml.

Band search decks mostly warm-up
================================

The band search measured five bands at codes 0 and 32 in turn, each point a 32-code jump with
two warm-up slots, so 18 of its 28 slots were warm-ups (185 and 235 CPU s at tt, sim settle
at 6021acc). Since 1381e51 it steps code 0 up the five bands and then code 32 down them, in
12 slots, with the same picks (sim pump at 038115d). Finding U4 counts the warm-ups still
left.

Tuning bench detour at code 16
==============================

The tuning path's detour down six bands at code 16 fed no row. The path is now code 0 up the
bands, one jump, and code 32 up the bands, 130 slots in place of 148 (sim tuning at 6021acc
and f0272ec). Every row's figure stayed within the tuning deck's repeatability of about 0.1%
from one path to another.

Pump-ratio fault back among the faults
======================================

tests/faults/pump_copy_ratio.patch halves the pump's copy of the main feed. Its model runs at
every corner made CI 6fe66c4 overrun, so it was left out of the faults. With the shorter
model bench it is a fault on bandwidth_375 again (8.946 to 9.725 MHz against at least 15 in
CI 345e2eb). It still reruns the model bench at every corner (finding U4).

Transistor decks stall above 4.4 ps
===================================

Every deck with the transistor ring or the storage bank stalled ("timestep too small") at
steps over about 4.4 ps, below the rule's Tout/50 of 6.67 ps at 3.0 GHz, and named the kit
reference driver's drain. Hand runs at tt traced it to fast internal edges on nodes with no
junction capacitance, in the dummy taps and the storage bank's decision gates, which one step
carries whole. The driver's extracted drain has no capacitance, so it is the node named. The
tuning deck, which has no driver, stalled at 6.67 ps and ran at 5.5 ps. No solver option
(Gear, a damped trapezoid, trtol, itl4, the sparse solver), free steps or breakpoint guards
cured it. Junction geometry on every device did (finding T4): the first tuning chunk at tt
then ran at 6.67 ps (hand run on the deck of CI e00a8db), but the ring slowed to 0.64 of its
speed ("Ring too slow with junction geometry"). Separately, a step that divides the
reference's half period fell on the source's grid and took a 1e-17 s step, so steps are
rounded down to three digits.

Tuning step at ss
=================

The tuning decks at ss were stepped at 4 ps in place of 3 ps (fb48aaa, sim tuning and sim
storage at ss). Every frequency read 0.018 to 0.085% lower, growing as the square of the
frequency as the trapezoidal rule's phase error does, and unit_step_margin moved from 2.490
to 2.439. The change was taken back, because a step is adopted only where the picks and the
figures stay the same to their printed precision.

Fit and kick decks at the loop's step
=====================================

The fit and kick decks were stepped at a fiftieth of the highest cycle they measure (8297344,
sim settle, pump and model at tt). The fit read the ring 0.06% slower, about a sixth of a
storage step, and the settling run at 375 MHz went from resting at 0.160 UI at code 20 to
stepping once and resting at 0.030 UI. Kp moved by up to 0.8%. The change was taken back by
the rule above. The run showed that a settling run can rest within a sixth of a storage step
of its decision.

Band searches shared between benches
====================================

Each bench ran its own band search, and at one corner the decks were the same file (four
choose_coarse decks at tt with one md5 sum in CI e00a8db), about 900 CPU s a corner.
``blocks.run_spice`` then kept each deck's outputs in spec/.decks under a digest of what it
simulates, and a bench that reached the same deck copied them (nine decks shared in CI
f54359f). Finding U1 found that the store hides their CPU, booked at 0 s, and makes one bench
wait on another. It is being replaced by one lock-point bench a corner.

Ring too slow with junction geometry
====================================

With junction geometry on every device (08ad7bc) the ring ran at 0.63 to 0.66 of its speed.
Band 63 at code 32 reached 3.80 GHz at tt and 3.19 GHz at ss, against the 4.75 GHz of
range_high_margin (sim tuning on the circuits of 08ad7bc). Every output node carries the
drains of all 82 units of its stage and the gates of the next stage and the keepers, and the
junctions add to the drains. More current would lift vring and eat the pump's headroom. In
study decks (bands 0 and 63 at codes 0 and 32, hand runs) l=20n alone gave 1.2 to 1.3 times
the speed at tt, l=30n with half the keepers reached only 4.62 GHz at ss, and more master
current gave less speed with vring 23 mV higher. Every stage device is now at l=20n with a
keeper pair on every second unit, and the flicker benefit of a longer device is given up.
The ring reached 6.17, 5.34 and 7.54 GHz at tt, ss and ff with vring 24 to 34 mV lower (sim
tuning at 83850ce). gamma rose by about 0.1 and Kp with it by 10 to 21% (sim pump at
83850ce), and the window replica had to follow the new stage.

Detector outputs too weak for the pump and the storage bank
===========================================================

The detector drove the pump's 128-fin switches and the bank's hold latches from x1 gates,
and its bench loaded it with 2 fF. On its real load (the pump and a copy of the bank's first
two gate levels) up rose in 63.5 ps at tt and reached only 0.771 of VDD at ss, and the
detector saw 11 to 40 ps less lead than the pins (finding T13). Each flip-flop now drives two
inverters of 6/8 and 16/24 fins (n/p) outside the reset loop, with up and upb trimmed by a
fin against the heavier load of the p-type switches (six sizing runs by hand). The offset at
zero error went from -20.5 to -0.1 ps at tt and from -39.5 to 0.0 ps at ss (sim pfd at
888e775, with the earlier detector and with the new one).

Supply-independent bias reference
=================================

The supply-referenced bias gave iref = (VDD - VSG)/R, so a locked ring held at its band and
code moved from -7.7% to +27.1% over temperature and supply at ff (finding T3). The bias now
holds the gate-source voltage of one nmos across a resistor, with a start-up leg and Rsup
from vdd for a falling supply coefficient (doc/bias.rst). Hand DC runs and sim bias at every
corner met these failures on the way:

- y floated while the bias was disabled. Npark now holds it.
- A wide Npy gave a second, railed state at ff. Nfb was cut to one fin, then set at two.
- A tail switch left its node floating when disabled. Park devices replaced it.
- Rpu hung from Rsup's switch, whose drop entered the reference. Each has its own switch.

The held decks at -40 C need ``rshunt=1e10`` and 1,000 Newton iterations ("Bias trim against
the l=20n ring").

Steps and the reference driver with junction geometry
=====================================================

With junction geometry each deck was tried at larger steps (hand runs, and sim storage and
settle at tt and ff from copies of 08ad7bc). The kit drivers on an ideal supply stopped the
storage bank's start at ff at every step, and on 10 Ohm to 200 fF it solved. The storage
decks at ff ran at 4 ps with the windows within 0.0003 UI of those at 2.5 ps, and at 5 ps
the kit drivers' own edges stalled them. The ten transistor cycles ran at 6.66 ps, but the
ring ran 0.1% slow and correction_share fell from 1.0071 to 0.9176 at tt and 250 MHz. The
48-cycle run stalled at 6.66 ps where the bank decides and ran at 5 ps at tt, resting at
0.1459 UI against 0.1476 UI. Every kit driver of the loop decks is now on its own 10 Ohm,
200 fF supply (``blocks.driver_supply``), the storage decks at ff step at 4 ps, and the
48-cycle run steps at Tout/50 floored to 10 fs and at most 5 ps (4 ps at ss). The ten
transistor cycles keep 4 ps (2.5 ps at ff) and the kick decks the tuning step.

Window replica after the ring revision
======================================

The replica still copied the old stage, and its windows came out about 1.7 times their
width, 0.214 to 0.240 UI at tt (read back from the estimate runs of sim storage at 83850ce).
It is now a copy of the revised stage at 1/8 of the ring's band units (b2 to b5), with a base
of 10 units and 108 gate loads, sized on the estimate decks by hand. The window grows 0.0018
to 0.0025 UI a 2-fin load, and 6 base units left band 35 0.03 UI under band 9. sim storage at
edc91a8 gave windows of 0.116 to 0.135 UI at every corner with no failures.

First storage step too large
============================

storage_unit_step asks w Kp/6 to be at least 1.31 times the first code's step. The unit
source is the ring's, whose step rose with gamma on the revised ring and is a larger share of
the feed at a low band, so no window inside the 1/8 UI rows covers it at some lock points. No
fix has been tried yet. The runs:

1. Replica on vring (sim storage at edc91a8): margins of 1.48, 0.971 and 1.108 at tt, ss and
   ff, with a first step of 0.573% at band 14 (ss) and 0.436% at band 2 (ff).
2. Replica on its own feed (sim storage at b6a2041): 1.489 and 2.226 at tt and ss, with a
   first step of 0.239% at band 12 at ss. Why the step halved at ss was not found.
3. CI 345e2eb: 1.49, 2.202 and 1.077, with a step of 0.48% at band 25, the 4.5 GHz lock point
   at ff.

A runt first reference edge at ss and 375 MHz
=============================================

The settling bench at ss and 375 MHz (9c9cdc5) lost lock in its first cycle. Its first
reference edge came 7 ps after the calibration edge's return, so ref was low for about
20 ps, and the detector's up flop, which arms only while ref is low, missed it. dn then held
for 2.67 ns and pulled the ring from 4.31 to 3.79 GHz. The circuit did what a detector does
with a 20 ps low phase. The divider is now released after the calibration edge's return
("First divider edge before the calibration edge's return"), and a start whose first
reference edge would leave ref low for under 0.2 ns is refused (``LOW_PHASE`` in
benches/loop.py). A first fix that skipped to the next divider edge held dn for a reference
period and gave a model error of 272.5%, so it was replaced.

First divider edge before the calibration edge's return
=======================================================

CI 9c9cdc5 stopped at tt and 375 MHz with "the first divider edge at 1.328e-09 s comes before
the calibration edge ends". Released at 0.8 ns, the divider gives its first edge on the third
clk edge after the release, wherever the free ring's phase puts it, and on the faster revised
ring a third of the phases put the first reference edge before the return at 1.22 ns. The
divider now leaves reset at 1.3 ns, 80 ps after the return (``loop.RELEASE``), so its first
edge comes at least two output periods later. sim settle at 74bad01 (tt, 375 MHz) then met
every row but model_agreement_typical.

Operating points at ff on the revised circuits
==============================================

CI 9c9cdc5 stopped at ff in three start decks, two fit decks and a kick deck of the model
bench, where Newton, gmin and source stepping all failed. Hand runs with one change at a time
found no single block at fault. Every failing deck solved at 27 C, and 8 of 16 band and code
pairs of one fit deck failed with no pattern. We read it as a nearly singular Jacobian along
the gmin and source paths at -40 C, where nodes held only by off devices (the divider's
stacks) have little conductance. At ff a start deck is now first solved at 27 C, and every
node not set by a source or by ``.ic`` gets a ``.nodeset`` at that solution
(``blocks.warm_seeded``). Every failing deck then solved in plain Newton iterations, and a
kick deck that had solved before gave the same waveforms within 13 uV. A supply ramp as the
seed was tried and dropped, since the bias had not started after 2 ns.

First sign-off run of the revised circuits
==========================================

CI 9c9cdc5 ended SIGNOFF FAIL after 44.5 minutes, because benches stopped early (each stop is
mended in its own note above) and the drift rows failed. CI 5273c85, with those mends, ran
every bench through in 50 minutes 24 s and 17,673 CPU s, but the 48-cycle runs at tt and ss
at 250 MHz lost divider edges, and the ff run at 250 MHz rested at 0.616 UI with the code at
its rail. The replica's load on vring had moved the fitted lock code to the top of the
storage codes (finding T1).

Window replica on its own feed
==============================

The replica drew its charge from vring through Rwin, so the ring slowed in lock and its period
stretched after every reference edge (finding T1). It now has its own feed (``storage_feed``
in circuits/storage_bank.sp), a quarter copy of the ring's feed into vwin, held at vring by a
shunt and a shunt amplifier. The bank touches vicp and vring with gates only.

.. list-table::
   :header-rows: 1

   * - device
     - size
   * - copy of the main feed
     - 176 fins at l=160n on vicp
   * - unit copies
     - 32 of one fin at l=160n, switched by s0 to s31
   * - shunt
     - 16 x 2 fins at l=40n
   * - compensation
     - Cc 0.05 pF, Rz 16 kOhm
   * - decoupling, dc path
     - Cdec 2 pF, Rlift 10 kOhm from vdd

Hand runs of the fit deck at tt, band 35, put the top level within 0.003% of the ring alone,
where it had run 2.9 to 4.1% slow, and the stretch fell from 19 to 25 ps to under 1 ps. Two
failures came up on the way. The bank found no operating point until Rlift gave vwin a firm dc
path (cause not found), and a 1/8 copy left vwin 35 to 50 mV under vring for 8 cycles at band
9. sim storage at b6a2041 gave windows of 0.1203 to 0.1295 UI at tt and 0.1267 to 0.1303 UI
at ss. Finding U2 found that the window follows the offset of the amplifier's 4-fin devices,
and that is being mended.

Power-up from a supply ramp
===========================

No deck showed that the chip starts (finding T2). The power-up bench ramps the whole top
level's supply from 0 in 20 ns with no ``.ic``, ``.nodeset`` or ``uic``, at band 0, the
detector held by loop_en low, and preset and the divider's rst held until the bias has
settled. With a wait of four reference cycles the ring at ff ran 11.3% under the tuning deck
and was still rising, because the bias starts only as the supply nears its level. The bench
now waits bias_settle's figure (17, 30 and 9 reference cycles at tt, ss and ff). Every check
passed at every corner (sim powerup at 5aaa74b), and startup_failures is 0 at every corner in
CI 345e2eb. No block needed a change.

Storage bench at ff with the window feed
========================================

Once started, the storage bench at ff counted one edge failure (sim storage at ae749b5). The
first cycle decided at a lead of 29.01 ps against a mean tie of 29.43 ps, outside the 0.3 ps
deadband. The feed's amplifier takes about 1 ns to restore vwin after the replicas fire, and
every cycle but the first follows a firing (vwin 0.390 V before the first edge and 0.397 V
before the others). The attempts:

1. 1.6 ns in place of 0.6 ns before the first edge (fb36d70). vwin stayed at 0.390 V and the
   failure stayed (29.09 against 29.44 ps). Taken back.
2. An equal pulse pair before the first cycle without a reference edge (c74fc0a). The tie
   stayed at 30.03 ps, and at 3.0 GHz the estimate's dn window (43.6 ps) missed the lock
   run's (37 ps). Taken back.
3. Every run opens with a judged cycle of equal pulses, and the slot counter starts one count
   earlier (812aad2). No edge failure, windows of 0.1130 to 0.1311 UI at ff. Kept.

Settling at 250 MHz with the replica on its own feed
====================================================

The 250 MHz settling runs that failed in CI 5273c85 (lost divider edges at tt and ss, 0.616 UI
at ff) lock at every corner with the replica on its own feed (sim settle at aa7c9c5 and
812aad2). In CI 345e2eb they rest within 0.0802 UI with no step in the last 16 cycles, and the
lock code at tt came back from 31 to 19.

Bias trim against the l=20n ring
================================

The bias was trimmed against the ring before its l=20n revision. The held ring moves +8.19%,
-10.77% and +18.58% at tt, ss and ff (drift_hold, at most 2%), and the storage reach falls
short by 0.93, 5.05 and 11.14% (drift_reach), both in CI 345e2eb. At a fixed iref the l=20n
ring rises from -40 to 125 C by 18.9% in band 8 and 12.1% in band 35 at tt, 14.8 and 9.0% at
ss and 21.5 and 15.3% at ff (sim drift with DRIFT_SOURCE=ideal at aa7c9c5), so one temperature
coefficient leaves about +-2.2% before anything else. Trims were chosen from hand DC sweeps,
swept down from 125 C because a solve at -40 C from the default start fails, with the held
drift predicted from those tables. The attempts:

1. 7b7348e (Npy 4 legs, Nvt 3 fins, Rvt 60 kOhm): -2.64, +4.70 and +5.83% at tt, ss and ff,
   margins of 3.18, 1.60 and 0.87% (sim drift), so drift_reach is met. iref rose to 11.5 uA
   at ff and moved the 3.0 GHz lock point to band 2, and the prediction missed ff by 2.3%.
2. 9515094 (Npy 5 legs, Nvt 4 fins, Rvt 59.4 kOhm), the least worst case of one trim: -2.44,
   +5.29 and +5.18%, margins of 3.39, 1.73 and 1.45% (sim drift). sim bias meets both bias
   rows. Not adopted ("Bias trim of least worst case not adopted").
3. A current density set by the top two band bits, predicted only: -1.77, +1.25 and +2.25%.
   +-2% needs three bits, the band bits at the bias's ports and a code from the logic. Not
   built.

The held decks keep ``rshunt=1e10`` and ``itl1=itl2=1000``. Without them sim drift stopped at
-40 C and 0.735 V at tt and ss (ab91d09, put back in 6b4e503).

Ring alone against the top level
================================

The vring bench holds the ring in the top level against two decks at each corner's lock
points, ``fit`` without the storage bank and ``alone`` without the bank and the detector. The
first version (ccc42df) compared with ``alone`` only, which ran 0.13 to 0.25% slow at tt,
over the 0.1% that the lock code allows. After each reference edge the pump's equal pulses
shorten the periods by up to 0.9 ps, and they recover over about Rh Cp, a net charge on Cp
(finding U3). A fit on ``alone`` put the lock code at 20 against 19. The row fit_agreement
now holds ``fit``, which the settling and loop benches fit, within 0.07% and at 29% of the
earlier fit's CPU (sim settle at tt at aa7c9c5 and after). At ff, ``fit`` and ``alone`` first
solved their own operating point and differed by 3 ps a period before any reference edge, so
they now start from the top level's settled start.

Bias trim of least worst case not adopted
=========================================

The trim of 9515094 ("Bias trim against the l=20n ring") raises iref at ff and -40 C from
10.76 to 11.50 uA and moves the 3.0 GHz lock point at ff from band 4 to band 2. There the
storage window is 0.1104 UI against at least 0.1125 (sim storage at fd2d8b3, ff), while every
other storage row is met at ff and ss. The replica takes b2 to b5 alone, so at band 2 it runs
as band 0 while the ring runs two units faster. The bias keeps its earlier trim, and
drift_hold and drift_reach stay open. Finding U7 asks for the trim with a replica that
follows b1 by a scaled slice, since a lock can use any band.

Sign-off run with the replica on its own feed
=============================================

CI 345e2eb ended SIGNOFF OPEN, with every failing row in signoff/pending and all three faults
caught, in 61 minutes 2 s on 8 cores, over the 60 minutes set for now. The rows took 49
minutes 36 s and the faults 11 minutes 14 s, and the benches 22,153 CPU s, 10,593 s of it in
the settling benches. In the fault run the model bench at ff started only once ss was done,
and the model bench ran its two lock points' kick decks one after the other. They now run
side by side (f5f4a90).

One lock-point bench, no shared decks
=====================================

blocks.run_spice kept every deck's outputs in spec/.decks and handed them to any bench that
built the same deck, which booked it at 0 s (33 decks and 4,444 CPU s in CI 51d08b4). The
store is gone, and the pump, storage, vring and drift benches are one command bench,
``lockpoint``, which runs the band search once a corner and measures from its two picks. The
drift holds had a search of their own; at tt it picks the same points (band 8, code 18 and
band 35, code 16, ``sim drift --corner tt`` at 51d08b4), so drift_pct and margin_pct did not
move. ``sim lockpoint --corner tt`` at 06cefba printed every figure of the four benches as in
CI 345e2eb, in 2,153 CPU s.

The plain decks pfd.sp and divider.sp read ngspice's own cpu time from /proc/$$/stat after the
last analysis, since ngspice has no vector of it. pfd.sp ends its control section with quit,
because batch mode runs a deck with .meas lines a second time after the control section.

Net pump charge at zero error
======================
Steps at each deck's own fastest cycle
======================================

Every deck with the ring stepped at the top band's 3 ps at tt, or 4 ps in the loop decks,
whatever cycle it ran. Each deck now steps at a fiftieth of its own fastest output cycle,
floored to 10 fs (``blocks.cycle_step``), and a deck whose step comes from a prediction checks
its fastest reading afterwards. The fit and the ten transistor cycles share the fit's step,
because the transistor ring slows as the step grows. Warm-up slots go only before a jump of
more than one band, one slot each: a 16-band jump read 0.013 to 0.022% fast after one slot
(``sim settle --corner tt --at fref=375e6`` at 51d08b4), and a code jump needs none.

Comparison runs at tt (``sim BENCH --corner tt``, 51d08b4 against the commit named):

- tuning, bea6015: 656 to 580 CPU s, the same lock picks; the code 0 points read up to 0.1%
  lower, as the trapezoidal rule does at 50 steps a cycle (fmin_ghz 2.2998 to 2.2994,
  overlap_pct 10.605 to 10.569).
- model, 348334f: 293 to 198 CPU s, the same picks; Kp moved by 0.3 and 0.65% and bw375_mhz
  from 18.212 to 18.350, every row still met.
- powerup, bea6015: 412 to 320 CPU s, every figure the same.
- storage, 070a4bf: 831 to 639 CPU s, the same picks and failures; the windows moved by at
  most 0.0013 UI, about the bench's 0.3 ps deadband.

Kit driver stall above 5 ps
===========================

The kit's INVx4 that drives the reference stopped ngspice ("timestep too small" at
xdriver.n_m0_d) at steps over about 5 ps. Its extracted devices carry no junction geometry, so
a driver on a gate or two has almost no capacitance at its output and its edge is far shorter
than one step. Fix: 0.1 fF on each of the eight drains of every kit driver
(``blocks.driver_drains``), about what a 3-fin drain of our geometry has. The 48-cycle settling
run at tt and 250 MHz then ran at Tout/50 (6.66 ps, 674 s against 916 s at 5 ps, ``sim settle
--corner tt --at fref=250e6`` at 348334f). The PFD deck takes free steps up to 2 ps, where its
offsets move by under 0.04 ps and its rise time by 0.19 ps against 1 ps; at 5 ps the offset
moved by 0.43 ps. The bias bench's drivers stay bare, since there the capacitance moved
release_step_pct from 0.0193 to 0.0336%.

Band search at the rule's step flipped a near tie
=================================================

With the band search's fine run at a fiftieth of its top point (5.82 ps at 3.0 GHz, tt), the
ring read about 0.1% slower and the 250 MHz settling run picked band 9, code 13 where it had
picked band 8 (``sim settle --corner tt --at fref=250e6`` at 348334f). The target sat 0.0715
and 0.086 of a span from the middle of bands 8 and 9, so 0.1% decides between them. The fine
run keeps the tuning bench's step, so that the searches pick as the tuning bench does.

Settling bench with the fit and the transistor cycles at one step
=================================================================

With the fit and the ten transistor cycles at the fit's step (4.21 ps at 375 MHz and 6.28 ps at
250 MHz at tt, 3 and 4 ps before), ``sim settle --corner tt`` at 5c2c578 against 51d08b4 kept
the picks at 375 MHz, where the fit read the ring 0.07% slower and model_error_pct rose from
16.51 to 21.20%. At 250 MHz the fit read 0.12% slower, the lock code went from 19 to 20 and
model_error_pct rose from 27.19 to 31.53%. The settle rows keep their margins (lock_error_ui at
most 0.072 UI, correction_share at least 1.17), and the CPU fell from 1,396 and 1,657 s to
1,235 and 1,249 s. The shared step is kept, since the lock code must be that of the ring the
transistor cycles run, and model_agreement stays pending.

Window feed amplifier: offset, then slow recovery
=================================================

The sense pair and mirror that hold vwin at vring were m=2 devices. At 15 mV a device
over sqrt(m), their offset gave vwin a sigma of 18.8 mV, and the window moves 0.4% a
millivolt, so about 7.5% of window (``sim feedloop --corner tt`` at 9fe5a09, dc
sensitivities). Fix: pair and mirror at m=128, which gives 2.5 mV.

The wide pair runs in weak inversion and nearly doubles gm, so the loop lost its margin
(35 degrees at band 63, tt). A 0.3 pF Miller cap with 6k restored 70 degrees, but then the
amplifier slewed so slowly that vwin was still low at the next firing, and the ss window
at 3.0 GHz rose from 0.1314 to 0.1376 UI in the window deck without offsets. With the seeds
on top, storage_window_high missed at ss (0.1383 UI, ``sim storage --corner ss`` at 20b028b).
Fix: the tail at six times its diode and Cc at 0.15 pF with 5k, which gives the window of
the m=2 amplifier back (0.1315 UI) at a margin of 48 degrees at tt.

An ``.ic`` on the node of a voltage source (vicp and vring, set by sources in the window
deck) aborted the transient at once with "doAnalyses: out of memory". The window deck
now leaves source nodes out of its ``.ic`` lines, as the bank's settling run already did.

Storage window at ff over the feed seeds
========================================

With the seeds folded into the window rows, both miss at ff, and tt and ss hold.

- ``sim storage --corner ff`` at fd85737: window 0.1117 to 0.1390 UI over the seeds
  (0.1138 to 0.1352 without offsets), sigma 2.4%. The worst seeds are 5 (narrow) and
  6 and 8 (wide), at the 3.0 GHz point, band 4.
- Window deck at ff, band 4, code 17, seeds 5, 6 and 8, with Cc at 0.2 pF: 0.1118 to
  0.1195 UI, against 0.1118 to 0.1194 at 0.15 pF.
- The same with the tail's bias, diode and tail at four times m and l (same currents, half
  the tail offsets): 0.1118 to 0.1194 UI.

At band 4 and ff, vwin rings after a firing and is still 9 mV over vring when the next
pulses arrive, 1.6 ns later, so the window depends on the loop's large-signal recovery and
moves with seeds whose dc offset is small. Neither the Miller cap nor the tail's matching
moves it. The window without offsets also sits within 1.2% of both limits at ff, so any
spread near 1% breaks one row. What is left: damp the recovery at low bands at ff (the
feed loop's margin is 49 to 52 degrees at band 0, ff), and centre the ff window.

Lock-point bench stopped at the window seeds
============================================

In CI 094db6b the lock-point bench stopped at every corner with a KeyError once its lock
runs were done, so none of its rows had a figure. The window seed runs took their step from
a cap table of the storage bench that lost its tt entry when each storage run came to step at
its own ring's cycle. Fix: the seed runs step at the storage deck's own step (4 ps, as in the
runs that set their figures), and a unit test builds their control lines at every corner.

Rows lost in the merge of this revision
=======================================

CI 9a047af, the first run with the dump follower, the m=128 window feed, the steps at each
deck's own cycle and the lock-point bench together, missed three rows that CI 345e2eb met,
each of which had been met when its change was run alone:

- kick_balance at tt, 5.086% against at most 5% (3.908% in ``sim pump --corner tt`` at
  33c8e14). The lead kicks beat the lag kicks at every point since the follower went in.
- storage_edge at ff, one decision at a lead of -37.84 ps against a window of 38.14 ps in the
  3.0 GHz lock run, inside the 1 ps band. The wider feed amplifier recovers more slowly at low
  bands at ff.
- fit_agreement at ff, -0.236% against at most 0.1% (0.068% in CI 345e2eb): the top level runs
  0.21 to 0.24% faster than the deck without the storage bank and the ring alone.

All three are met in CI 8e7f4ae. The causes and fixes are in the next notes: "Kick gains read a lead
over lag from the step grid", "Fit agreement at ff: the window feed started from rest" and
"Storage edge at ff with the window feed's recovery".

Kick gains read a lead over lag from the step grid
==================================================

kick_balance missed at tt in CI 9a047af (5.086%, top band, 0.1 UI kicks), and the same deck
gave 4.876% at 2.9 ps, 1.254% at 2.8 ps and 2.518% without the drivers' drain capacitance
(hand runs of kick_top at 5a7f410's parent). The lead gain beat the lag gain at almost every
point. The kicked run alone broke its steps at the later edge of each kick, and each of those
breakpoints restarted its steps and moved its ring by about 0.1 ps against the quiet twin,
the same way for a lead and for a lag. Fix: the quiet twin carries the kicked run's edge times
on a source of its own, so both runs break their steps at the same times, and a pair takes
one step off the grid of both. kick_top at tt then gave 1.280% at 3 ps and 1.398% at 2.8 ps,
with Kp 0.2265 and 0.2279 against 0.2269 and 0.2280 before.

Kick decks at the rule's step
=============================

With the twin, the lock-point kicks were stepped at a fiftieth of their fastest cycle, 6.47 ps
at 3.0 GHz and 4.04 ps at 4.5 GHz (sim lockpoint --corner tt on 5a7f410 with that change uncommitted, schematic). The 0.1 UI
lead and lag gains came out 6.5% and 5.6% apart (0.2683 against 0.2513 at 3.0 GHz), so
kick_balance read 6.546%. A 0.1 UI kick moves the ring by about 5 ps, and the ring's phase
error from one step grid to the other is a few percent of that at 6 ps. The kicks keep the
tuning step (3 ps, 2.5 ps at ff). The same run put the vring runs at the rule (6.6 and 4.4 ps):
fit_pct 0.0063% against -0.0052%, stretch 0.00115 UI against 0.00093 UI, vring CPU 260 s
against 478 s.

Settling run at the rule's step at ss and ff
============================================

The 48-cycle run at 250 MHz was stepped at Tout/50 (6.66 ps) in place of its 4 ps cap at ss
and 5 ps cap at ff, from CI 9a047af's fits (hand runs of settle.settling_run). Every cycle
kept its code. The errors moved by at most 0.0020 UI at ss and 0.0115 UI at ff (last error
-0.0956 against -0.0967 UI at ss, -0.0180 against -0.0236 UI at ff), and the runs took 811 s
and 816 s against 1,369 s and 1,093 s. In a second run at ff, from a fit at 4 ps, the 48-cycle
run stalled at 71.2 ns ("timestep too small", vdd_ref), so ff keeps its 5 ps cap and ss steps
at Tout/50.

Ring decks at ff at 2.5 ps
==========================

Every deck with the ring's phase buffers stepped at most 2.5 ps at ff, from stalls of the
tuning deck at 3 and 4 ps before the devices had junction geometry and the kit drivers their
drain capacitance. The vring top and alone runs now ran at 6.6 and 4.39 ps at ff (hand runs
at 8662cdf), and sim settle --corner ff on c381c18 with the cap at 4 ps, as f377e78 set it, ran the ten transistor cycles in
567 s and 410 s against 780 s and 605 s. At 375 MHz the band and lock code held (25, 20) and
lock_error_ui went from 0.0660 to 0.0439 UI, correction_share from 1.2174 to 1.1755 and
model_error_pct from 14.557 to 14.365%. At the rule's 6.28 ps the ten transistor cycles at
250 MHz stalled at the reference driver at 18.3 ns. The cap at ff is now 4 ps.

Fit agreement at ff: the window feed started from rest
======================================================

At ff the bank has no operating point at -40 C, so the fit and closed-loop runs start from a
short run of the top level with the bank at rest. vwin, with its 2 pF, was still at 0.04 V when
the fit began and reached vring some 6 ns later, while the amplifier's tail and output swung
by 0.2 to 0.3 V. Through the sense pair's gates on vring and the feed's gates on vicp this made
the top level's first 16 periods up to 1.4 ps shorter than the fit deck's, and fit_pct read
-0.236% (CI 9a047af). Changes to the circuit (the sense gate buffered or behind 20 or 100 kOhm,
vicp buffered, the old m=2 amplifier) only moved this start transient, to between -0.33% and
+0.27%.

Fix: the feed alone, with vicp and vring on sources, solves at once at ff. Its operating point
starts the settling run and it is solved again at the settled vicp and vring, since the run's
uic start throws both (fa6dcd5, 0.1 to 0.3 CPU s a solve). fit_pct at ff went to -0.0038% at
3.0 GHz and -0.0028% at 4.5 GHz (hand runs of the vring decks), with tt unchanged, and to
-0.01495% in CI 8e7f4ae. The settling bench's runs at ff now start with vwin at 0.39 V, where
CI 9a047af had 0.18 V.

Storage edge at ff with the window feed's recovery
==================================================

In CI 9a047af the 3.0 GHz lock run at ff decided at a lead of -37.84 ps against a window of
38.14 ps, inside the deadband. Two effects added up on the window deck at ff, band 4. The
leading path's replicas fire first and dip vwin, so a cycle's tie fell 0.14 ps for each ps of
lead and the estimate run, at a 52 ps lead, placed the edge 1.6 ps low. vwin also still rang
6 to 8 mV over vring at each firing, so at a fixed lead the tie moved by up to 0.39 ps from
cycle to cycle (feed loop at ff, band 0: 48.7 degrees, 0.41 GHz, settled in 1.97 ns).

Attempts, on the window deck at ff, band 4:

1. Cdec 1 pF: vwin settled by the next firing, but the tie fell 0.21 ps a ps of lead.
2. Cdec 4 pF: 0.05 ps a ps of lead, but the loop slowed to 0.34 GHz and the spread grew to
   0.72 ps.
3. Cdec 3 pF, Cc 0.25 pF, Rz 4k and floors under the amplifier's currents (Rfloor 25k from vdd
   into the tail's diode, Rlift 4k): 0.07 ps a ps of lead, a spread under 0.1 ps and vwin
   within 1.2 mV of vring at each firing. Rlift at 3k left the seeds' deck without an
   operating point at ff.
4. The last stages' load at m=105 in place of m=108 lowered every window by 3 to 4% and met both
   window rows at ff (0.1147 to 0.1359 UI, sim lockpoint --corner ff at 1b2c813), but the tt
   3.0 GHz lock run then found no operating point. Taken back.

Fix: attempt 3 (db59a03). The feed loop has at least 46 degrees at every corner and band
(sim feedloop at db59a03), and the feed draws 0.32 mA at ff, band 0, against 0.15 mA. In CI
8e7f4ae storage_edge is 0 at every corner, storage_window_low is met at ff (0.1183 UI) and the
seeds' sigma at ff fell from 2.5 to 1.3%. With vwin settled the windows rose everywhere, so
storage_window_high misses at ff by more (0.1404 UI against 0.1390), and the re-centring of
attempt 4 waits for a bank start that does not rest on the bank's own operating point.

Range at the slow corner with small passives
============================================

At ss, 0.665 V and 125 C with every R and C of the IP at 0.8, band 0 at code 0 ran at 3.2402
GHz against at most 3.0, so no band reached the 3.0 GHz lock point (sim tuning --corner ss
--at rscale=0.8 --at cscale=0.8 on 4b1412d, which then stopped at that lock point). The
sign-off corners move R and C with the process, and the crossing had last run with the
supply-referenced bias. The bias holds vgs(Nvt) across Rvt, and Nvt, one fin under four of
Npy's legs, ran dense enough that vgs rose 70 mV with the current. iref went from 7.88 uA
with R at 1.2 to 14.29 uA at 0.8, 1.81 times for resistors 1.5 times apart, and the loop's dc
gain fell from 25 to 3.4 dB with ra at 0.48 V (hand DC runs of the bias on the dac diode). A
hand deck of the ring with iref from a current source read band 0 there at 3.237, 2.922 and
2.604 GHz at 14.29, 12 and 10 uA, so 3.0 GHz needs iref under about 12.5 uA.

Fix: Nvt of four fins under five legs of Npy, a quarter of the density, and Rvt at 59.5 kOhm
for 9.05 uA at tt (0c06586). It is attempt 2 of "Bias trim against the l=20n ring", set aside
then for the storage window at band 2 at ff ("Bias trim of least worst case not adopted").
iref goes from 7.05 to 11.75 uA over the same resistors, with 21.6 dB of loop gain, and falls
18% from -40 to 125 C in place of 4.4%. Band 0 runs at 2.8799 GHz at the crossing (sim tuning
at 46d22ee), and fast and hot at low supply, recorded at 3.0158 GHz with the supply-referenced
bias, at 2.8104 GHz (sim tuning at 0c06586). Band 63 at ff with R and C at 1.2, 4.742 GHz
before, runs at 5.1743 GHz (sim tuning at 69f8e96). With the window feed settled since
db59a03, the ff 3.0 GHz lock point now at band 2 keeps storage_window_low at 0.1145 UI, and
drift_reach is met at every corner (sim lockpoint at 46d22ee: 3.01, 0.914 and 1.891%).

Found on the way, and mended in the benches:

- The tuning deck's first chunk found no operating point at ff with R and C at 1.2 (trouble
  at xbias.pref), and solved with one Npy leg more or less. The tuning decks now take the warm
  start at ff, as the loop decks do (69f8e96).
- At the crossing the slow corner's top band runs at 6.66 GHz, 41.7 steps a cycle at the ss
  step of 3.6 ps, so the bench failed its own step rule. Its first chunk steps 2.9 ps there,
  and a crossing faster than its corner takes the first chunk again at the rule (46d22ee).
- The lock-point bench at ff stopped in the window feed's operating point (top_feed, vicp at
  0.4059 V), which solved at 0.40 and 0.41 V. The feed's start takes the warm start at ff
  (46d22ee).

Model agreement at ss after the bias trim
=========================================

With Nvt at four fins ("Range at the slow corner with small passives") iref at ss fell from
7.88 to 7.05 uA, and the 4.5 GHz lock point of the settling bench moved to band 53, code 17.
There model_agreement went from 16.31% (CI 8e7f4ae) to 20.313% against at most 20 (sim settle
--corner ss --at fref=375e6 at 46d22ee). The transistors remove the step faster than the model
and run on past zero to -0.071 UI by the tenth cycle, where the model is at +0.031 UI, as a
lock-code frequency that the fit reads low would show (finding U10). Every lock row holds. The attempts, each on the same bench:

1. Npy 5 legs, Nvt 4 fins, Rvt 59.5 kOhm (ss iref 7.05 uA, band 53, code 17): 20.313%.
2. Npy 6 legs, Rvt 61.7 kOhm (7.16 uA, band 52, code 17): 20.091%.
3. Npy 4 legs, Rvt 57.0 kOhm (6.93 uA, band 54, code 18): 19.796%, but its steeper
   temperature coefficient takes drift_reach at ss to -0.498% and drift_hold to 7.562% (sim
   lockpoint --corner ss on that trim), where attempt 1 meets drift_reach at 0.914%.

Attempt 1 stays. Over the trims the figure moves by half a point, so it is the model's fit
and not the bias, and the row waits for the model's repair (U10).
