Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix.
Figures are schematic, tt, from the run named in the entry.

Ring far too fast at minimum size
---------------------------------

A five-inverter ring of 4-fin devices at l=20n ran at 27.9 GHz from 0.7 V, and a
four-stage starved ring of 16-fin devices at l=40n still ran at 15.8 GHz from 500 uA
(hand runs of prototype decks).
The FinFETs have very little capacitance for their drive.

Fix: the ring stages use l=80n (also twice the minimum length and more, for flicker) and
96 fins a main inverter, with keepers at a third. The ring then runs 3.2 to 4.6 GHz from
300 to 600 uA with vring at 0.39 to 0.46 V. The measured gamma (d ln f / d ln Iring)
is only 0.5 in this supply-fed ring, so the pump ratio k was set from that, not from the
plan's 0.8 to 1.

Pump kick weak and lopsided
---------------------------

The first pump, with 16-fin steering switches under a 368-fin source, gave Kp of 0.18
for ref leading and 0.22 for ref lagging at band 20, code 16 (prototype kick deck, tt).
The switches dropped so much that the source left saturation, and the sink's mirror leg
ran at a larger drain voltage than the source, which made the sink 12% strong.

Fix: 64-fin switches and 128-fin enables, and a sink of 3.5 rather than 4 times its
diode. The same deck then gave Kp of 0.25, 0.25, 0.25 and 0.24 for ref leading and
lagging by 0.1 and 0.25 UI.

Transient stalls on unloaded dummy taps
---------------------------------------

The tuning bench aborted with "timestep too small" after 0.2 to 80 ns, each time naming a
bias node (xbias.pref, xbias.pgate, iref) or vdd, none of which had moved. Solver options
(trtol, reltol, gmin, rshunt, xmu, itl4, either linear solver, gear) only moved the abort.
Bisecting a deck at band 20, code 16 found the cause: the seven dummy phase buffers had
bare outputs, 0.15 fF of wire under a 24-device inverter, and their sub-picosecond edges
stalled Newton. The named node was only where the stalled iteration was worst.

Fix: each dummy output carries 1 fF for the divider's clock input that the real tap
drives, so p1 to p7 also see the tap's loaded Miller capacitance as p0 does. The same
deck then ran 100 ns with default trapezoidal settings.

Closed-loop deck stalls at Tout/50 steps
----------------------------------------

The first closed-loop deck at tt and 250 MHz, with steps of Tout/50 (6.7 ps), stalled
with "timestep too small" 0.54 ns into the open-loop alignment run, naming the reference
driver's drain or the ref net. Without the kit driver, without the PFD, without the
divider or with the divider held in reset it still stalled, within 0.5 to 2 ns. The same
deck with steps of 4 ps ran through.

Fix: the loop bench steps at Tout/50 or 4 ps, whichever is smaller. The rule of at most
Tout/50 holds at every reference.

Pump source out of headroom on a 0.5 UI kick
--------------------------------------------

With Cp at 200 fF, a 0.5 UI up pulse at band 32 put about 70 fC on Cp and lifted it by
0.35 V, so the pump source left saturation. Kp for ref leading by 0.5 UI fell to 0.08
against 0.22 lagging at band 63 (``make pump``, tt, before the fix).

Fix: Cp of 1.5 pF with Rh of 1.07 kOhm, the same 1.6 ns. Band 63 still differs by 19 to
27% between lead and lag, because vring sits at 0.52 V there; it is open as
``pump_kick_balance``.

Block benches
-------------

These came up on the block decks (``signoff sim`` at tt, ss and ff) before the loop closed:

- PFD reset pulse spread 2.0x from ss to ff with plain gates, so ff came out at 62 ps
  against the 70 ps floor. One delay stage now runs from a resistor-set current that
  rises when hot, which brought ss/ff to 1.22x (102, 95 and 84 ps at ss, tt and ff).
- PFD fall skew between up and upb reached 4.2 ps at ss; a larger set-inverter nmos
  brought it to 2.6 ps.
- The divider's first divide-by-3 gated its evaluation stack with a signal that moved
  during evaluation and divided by 8. The NOR moved into the first stage.
- The divider's first retime held fb high across clock edges, and the TSPC output dipped
  to 0.55 V at each edge. fb now comes from a one-cycle window retimed on clk.
- With the clock stopped high for 1 us at 125 C the divider's dynamic nodes leaked and fb
  rose to 0.32 V. An rst inverter and two hold devices keep fb below 0.1 mV.
- The phase buffer's 3 MOhm self-bias resistor still drifted the duty by 0.01 after 20 ns
  at ss; 2 MOhm settles in time.

Bias current moves when the bypass opens
----------------------------------------

With the park device on the mirror gate, the bias bench at ss (``signoff sim ... bias
--corner ss``) settled with the bypass closed and then lost 1.5% of its current over the
1.5 us after the bypass opened. An operating point at 125 C showed 1.06 mV between pref
and pgate, which is the 4.4 nA off-state leakage of the park device across Rfilt. Removing
the device brought the offset to 3 uV, so the mirror's gate leakage is not the cause.

Fix: the park device now sits on pref, where its leakage meets the diode rather than
Rfilt and is the same with the bypass open or closed. Release steps are now 0.012, 0.022
and 0.014% at tt, ss and ff.

Storage window after the ring rebuild
-------------------------------------

The window replica was one stage of the first ring (96 fins at l=80n) at 1/32, fed from
vwin. Once the rebuilt ring switched stage width with the band bits, vring stayed near
0.41 V at every band, so the replica's delay stayed at about 37 ps while Tout/8 runs
from 27.8 ps at 4.5 GHz to 41.7 ps at 3.0 GHz. The storage bench's estimate runs at tt
(commit d0c8ca5) gave 0.167 UI at the 4.5 GHz lock point (band 36) and 0.106 UI at the
3.0 GHz one (band 4), against 0.1125 to 0.1375 UI. A replica without the band cannot meet
both, because the window in UI then follows the frequency.

- Attempt 1: the replica became a ring stage at 1/8 with the ring's band fingers, switched
  by the band bits (a new port of the bank), and the ring's base of 24 units scaled to 3.
  Estimate runs at tt: 0.137 UI at 4.5 GHz and 0.185 UI at 3.0 GHz. The replica's delay
  followed 24 + band, while the ring's frequency follows about 60 + band (tuning at
  code 16, tt). We think the ring's off fingers keep carrying charge because all four
  running stages share their floating rails, while the replica's idle between pulses.
- Attempt 2: a base of 7 units. Estimate runs at tt: 0.107 and 0.103 UI, a delay ratio of
  1.45 between the lock points against 1.50. vwin dipped 36 mV whenever the replicas
  fired, and the dip slowed the fuller replica at the high band most.
- Attempt 3: a base of 6.5 units, 1 pF from vwin to ground inside the bank, and the gate
  load on the last replica stages raised from 15 to 23 units to bring the delay to
  Tout/8. Two sizing runs at tt set it (base 7 and 6.5 with 21 units of load: 0.113 and
  0.120 UI at 4.5 GHz, 0.110 to 0.113 and 0.119 to 0.122 UI at 3.0 GHz). The results
  of the storage bench with this bank are in the table below.

Unit step read on a settling ring
---------------------------------

The first storage bench read the first code's frequency step from a two-slot tuning run,
code 0 in the first slot and code 1 in the second. It gave 0.50 and 0.71% of fout at tt
(4.5 and 3.0 GHz lock points, commit 57a7326) and 1.66 and 1.16% at ss, where a unit is
0.52% of the ring's feed. The first slot carries the ring's start: in a five-slot run at
tt, the frequency at code 0 still rose 0.18% (4.5 GHz) and 0.37% (3.0 GHz) from the first
slot to the second. Switching a unit on also disturbs the master's gate line, and the
code 1 slots kept rising by 0.02% and then 0.01%.

Fix: the bench holds code 0 for two slots and code 1 for three, and reads the second and
the last. At tt that gives 0.39 and 0.47% (commit 5dc0270).

Results of the storage bench with the band-switched replica:

======  ==================  ==================  =================  ============  =============
corner  window up / dn,     window up / dn,     unit step,         failures      run
        4.5 GHz (UI)        3.0 GHz (UI)        4.5 / 3.0 GHz      (all four)
======  ==================  ==================  =================  ============  =============
tt      0.1283 / 0.1278     0.1217 / 0.1222     0.29 / 0.24%       0             commit 5024f19
tt      0.1286 / 0.1287     0.1277 / 0.1282     0.39 / 0.47%       0             commit 5dc0270
ss      0.1212 / 0.1209     0.1297 / 0.1291     two-slot only      0             commit 57a7326
ff      no figure           no figure           no figure          no figure     stalls
======  ==================  ==================  =================  ============  =============

Each run is ``signoff sim signoff/prism_lanes.toml storage --corner CORNER``; the four
failure counts are edge, slot, preset and rail. At ff the tuning run that picks the lock
bands stalls at 1.67 ns. The first tt row is the current ring, whose band bits 0 and 1
no longer switch width; the other two rows ran with the ring before that change. The
window meets 1/8 UI within 3% at tt and 4% at ss. The unit step margin at tt went from
1.13 to 1.84 with the current ring (limit 0.51%). The lock run of the current ring at tt
first stalled in its operating point at xbias.pref; a 1 TOhm shunt on every node
(``.option rshunt``) lets it converge.

Ring with width-switched bands
------------------------------

These came up while the ring was split into ring_feed and ring_core and the band bits
were given stage width as well as current. Runs are hand decks of the ring with its real
loads unless a ``signoff sim`` command is named.

**No operating point at ff and -40 C.** The first loop's tuning bench found none, reported
at xbias.pref. Bisecting the deck at ff showed three causes, each of which stalled the
run on its own:

- With only p0 and p4 given start values, the ring's symmetric dc point left Newton
  without a solution. Bias and ring alone converged once all eight phases had a start
  value, and failed without it.
- The divider counting from an unresolved state failed the operating point with rst low.
  Held in reset it converged, but after reset was released the transient stalled at
  0.89 ns with 4 ps steps (3 ps ran).
- The phase buffers' internal node swung 0.5 V within one 4 ps step at -40 C, and the
  transient stalled between 1.1 and 4.7 ns whether the dummies or the lanes were left
  out. With 3 ps steps it ran through.

Fix: the tuning deck gives every phase a start value (``blocks.RING_START``), holds the
divider in reset (its clock input still loads the tap) and steps at 3 ps, which is also
50 steps a cycle at 6.6 GHz. The whole bench at ff (``signoff sim ... tuning --corner
ff``) then still stalled in one chunk of three, at 0.79 ns from band 49, reported at
xbias.pref again. The same deck ran with the bias replaced by a current source, and with
2.5 ps steps, so ff now steps at 2.5 ps (its top band reaches 6.8 GHz). A deck that runs
the divider or the loop at ff will need the same start values and step.

**Width legs gave less span than width.** With a width base of 24 units and legs of 1 to
32, and current scaled with width, the frequency at constant vring rose only 2.0 times
for 3.6 times the width (ideal current into vring, tt). An off finger still loads the
outputs, but with its source floating only through overlap and junction capacitance,
about 40% of an on finger. At a fixed current the frequency hardly depends on width, so
the span is set by the current and the width only holds the density.

Fix: the dac's current base (28 units) sets the span and the bottom step (about
gamma/28); the width base (22 units) is chosen for flat vring. Bits 0 and 1 switch
current alone, since their three units move vring by about 10 mV at band 0, and two
slices (64 transistors) are saved.

**Slow settling after band jumps.** With Ciref at 200 fF the frequency crept by 0.5% over
3 ns after a jump from band 6 to band 63: iref recovered from the glitch of the switching
dac legs with a time constant of about 3 ns. A small master (112 fins for 768 of feed)
also left vicp with a time constant near 0.7 ns.

Fix: Ciref of 50 fF, a master of 400 fins for 704 of feed, and warm-up slots before every
jump of more than one band or code in the tuning deck, which now measures whole periods
of lane0 over 0.73 ns slots after a 4 ns lead.

**CPU time counted more than once.** ``run_spice`` took the difference of
RUSAGE_CHILDREN around each run, and with three chunks in parallel threads every run
also counted the runs reaped meanwhile: the tuning bench at tt reported 2,167 s for
about 1,100 s of work (chunks at 350, 718 and 1,099 s). Each run now reads its own
child's usage from wait4.

**gamma still falls with band.** With vring held within 13 to 21 mV over the bands, gamma
(d ln f / d ln Iring from codes 0 and 32) is 0.71, 0.65 and 0.63 at bands 0, 32 and 63 at
tt, 0.68, 0.61, 0.59 at ss and 0.74, 0.69, 0.65 at ff (``signoff sim ... tuning`` at each
corner). Flat vring removed the first loop's fall from 0.5 to 0.3, but not a fall of about
12% from band 0 to band 63 at one corner. Over the lock points of 3.0 and 4.5 GHz gamma
runs from 0.595 (ss, 4.5 GHz) to 0.748 (ff, 3.0 GHz), so the unit step is 0.30 to 0.41%
of fout against the 0.34 to 0.37% asked for. Not mended: a pump ratio that follows the
band, or a band correction in the pump's copy, is the remedy the plan allows.

**Unit sources weakly inverted when cold.** The unit source is four fins of l=160n at the
main feed's current density. From the feed's operating current in the tuning runs and
the device's gm/Id, its sigma (15 mV a device) is 13.9% at band 0 and 8.8% at band 63 at
tt, 10.5% at band 0 at ss, but about 18% at band 0 at ff, where -40 C raises gm/Id to 24.
Not mended: a longer unit and feed, or more current a fin at the low bands, would bring
ff under 15% at the cost of vicp settling time.

Pump bench stalls at a kick edge
--------------------------------

``make pump`` at tt on the first loop stopped in kick_b0_c0 at exactly 36 ns with
"timestep too small" (a 5e-24 s step), naming vs31#branch, a storage-cell source that does
not move. The feedback edge of the fourth kick fell on 36 ns, a whole number of the 4 ps
steps, and the step before the breakpoint shrank to nothing. The same deck with that edge
and its partner moved by 1.3 ps ran through 36.5 ns.

Fix: the kick bench places every event at least 0.05 ps off the 2.5, 3 and 4 ps step
grids, which a unit test holds.

Pump current fell against the ring current over the codes
---------------------------------------------------------

The first pump mirrored the master alone, so Icp/Iring fell 17% from code 0 to 32 as the
unit sources added to Iring (``make pump``, tt, first loop).

Fix: the pump takes a quarter-size copy of the ring's whole feed (a quarter of the main
feed and of each unit source, each unit switched by its own storage cell, the band through
vicp) into one diode, and the sink and the source mirror that copy. Over codes 0, 32 and
the lock code of the 4.5 GHz band the pump bench now gives a Kp spread of 3.1% at tt and
7.1% at ss (``make pump``), which is left to the ring's gamma.

Lead and lag kicks apart at small kicks
---------------------------------------

With a 1536-fin source and 256-fin switches, the 0.1 UI lead and lag gains at the 3 GHz
lock point differed by 25% at tt (0.40 against 0.32), while 0.5 UI kicks differed by 6%.
A pump and detector deck with vring held by a source (the ring feed without its stages)
gave the charge of each event: the event with equal edges sat 0.9 fC below both the lead
and the lag lines. The tail nodes, with the drain capacitance of the large source, sat at
a different voltage on the dump side than on the Cp side.

Fix: a 480-fin source, 128-fin switches and dump diodes that hold the dump sides near
vcp. The same deck then gave 0.9% at band 36 (tt, 4.5 GHz) and 2.2% at ff.

The bench still printed 37% at tt and 79% at ss after this fix, while the charge of each
event, read from vcp and the current in Rh, differed by no more than 7% between lead and
lag. The bench took the reference for the kicks from an event with equal edges in the
same run, which was the first event and was fitted against the ring's start-up. Its
fitted advance was 1 ps off the line through the others, which is 10 to 30% of a 0.1 UI
kick.

Fix: each run has a quiet twin with the same events and equal edges, and the kicks are
measured on the difference of the two runs' edges. The same pump then gave 2.7% at tt,
and 2.0% at tt and 5.3% at ss after the pump current was raised by 4% to centre Kp.

Two smaller effects were found on the way and are left as they are:

- The detector's reset arrives about 3 ps later when ref fires last, so the up pulse of
  an event with dn first carries 0.38 fC more than with equal edges (switch currents in
  the pump and detector deck, band 4, tt). It moves the static phase offset, not the gain.
- At each switch crossover the complementary gates cross near 0.35 V, where neither
  switch of a pair conducts, so the tails dip for a moment. Drivers that make each pair
  close before it opens removed the dips in the same deck but raised the charge mismatch
  at the 3 GHz points to 33% (tt) and 53% (ss), so they were not kept.

Kick bench read Kp low and counted CPU twice
--------------------------------------------

The first kick bench read the ring's phase 7 to 9.8 ns after each kick, when 4 to 10% of
the kick (Rh Cp with the ring's conductance, 2.1 ns at tt, about 3 ns at ss) had not yet
reached the ring, and it took each run's CPU time from the process-wide child usage while
two runs shared the process, which counted finished runs twice (183 s of CPU for a 112 s
run). Its decks also loaded the ring with two phase buffers, so the ring ran 7% faster
than in the tuning deck at the same band and code (4.82 against 4.5 GHz, band 36).

Fix: every edge of a run is fitted at once, with a step and an exponential tail for each
event and one decay time, so no tail needs to die out; the bench prints one CPU total for
all its runs; and the kick decks carry the loop's loads on the ring (eight lanes, the
divider tap with the divider in reset, seven dummy taps).

Settling run
------------

The settling run replaces the ring's stages and the divider by a fitted load on vring, a
phase integrator and a divider waveform, and keeps every other block as transistors.

**The deck stalls above 6.7 ps steps.** We hoped that a deck without a 4.5 GHz ring would
take long steps between reference edges. The alignment run of the settling deck (tt,
250 MHz) stopped with "timestep too small" at a maximum step of 8, 10, 20 and 50 ps, each
time within the first 5 ns at a switching event (the calibration edge at 0.2 ns, the loop
enable at 0.5 ns or the first feedback edge). Gear, backward Euler, the sparse solver,
itl4=100, trtol=1, chgtol=1e-16, abstol=1e-10 and rshunt=1e9 all stopped the same way.
With hand-made inverters in place of the kit cells it still stopped, now naming ref, and
an enabled PFD alone with both inputs low sits at a mid-rail operating point (up 0.59 V,
rst 0.39 V) and stalls at 20 ps steps. We found no cure, so the settling run steps at
4 ps like the whole loop. It then costs 26 ms a step against about 41 ms for the whole
loop, because the storage bank holds 824 of its 1,023 transistors: at 250 MHz the 48
cycles took 1,222 CPU s, and at 375 MHz 891 CPU s.

**The first runs never stepped.** Started two codes above the lock code that the tuning
table's straight line gives, the settling runs at tt (250 and 375 MHz) settled at -0.055
and -0.073 UI without a storage step. The line put the lock code about half a code low,
so the start was only 1.4 codes fast, and with the measured Kp near 0.46 the error stayed
inside the window: a dead integral path would have passed. The lock code now comes from
the fitted frequency against code, and the run starts two codes below it, so that the
frequency error adds to the lagging 0.5 UI step.

**The whole loop disagreed with the model by 42%.** The loop bench at tt and 375 MHz,
with the lock code and the frequency against code taken from the straight line between
codes 0 and 32, gave 41.8% of the step (``signoff sim ... loop --corner tt --at
fref=375e6``). The line put the lock code near 16 where the ring needs 17, so the run
started about three codes slow. The transistor error stayed near 0.5 UI for seven cycles
while the model, which saw two codes, fell to 0.31 UI, and after two steps the
transistors rested at 0.157 UI at code 16 where the model settled at -0.027 UI. The loop
bench now takes the lock code and the frequency against code from the same short fitted
ring run as the settling bench. That version has not been run yet.

**The first cycle of the whole loop started late.** The alignment run was made with the
pump disabled, and the pump enable, rising just before the first reference edge, pulled
the shared master gate, so the first cycle began 0.25 UI (250 MHz) and 0.34 UI (375 MHz)
late instead of 0.5 UI. The loop is now enabled at 0.5 ns in the alignment run as in the
closed run, with the divider held in reset until 0.8 ns, and the first reference edge is
placed 0.5 UI ahead of the first divider edge. At tt and 375 MHz the first error is now
0.5005 UI (project row loop_start_error).

Model bench over its CPU budget
-------------------------------

The first model bench measured the whole tuning table (64 bands at codes 0, 16 and 32) in
two parallel decks and took Kp from a kicked and a quiet run at each lock point. At tt
(``signoff sim ... model --corner tt``) the table alone cost 1,374 CPU s and the four kick
runs about 370 s, against a budget of 900 s. The bench also added the two runs' own CPU
figures, and each of them already held its neighbour's, so it printed 2,787 s.

Fix: the bench measures the preset code at every fourth band, then at the bands whose
estimate lies within 5% of a target of the lock sweep, then codes 0 and 32 only at the
bands where a search of the sweep settles (44 points in place of 192). It reads its CPU
time once, from its own and its children's totals. At tt the table then cost 650 CPU s,
with the machine loaded at 11 to 13 runnable processes on 8 cores.

Model bench shadowed the model package
--------------------------------------

A bench script named ``benches/model.py`` is found ahead of the ``model`` package by any
script or test that puts ``benches/`` first on its path. The logic bench's tests then
failed to import ``model.loop`` ("partially initialized module 'model'"). The script is
now ``benches/model_bench.py``.

Kick deck without an operating point at the model's lock point
--------------------------------------------------------------

On the circuits of 1840559 the model bench at tt (``signoff sim ... model --corner tt``)
stopped in the pump's kick deck at the 3.0 GHz lock point that the search picks (band 7,
code 15): the operating point failed with "timestep too small" at the reference driver
(xref_driver.n_m0_d). The bench then has no figure at tt, and the model rows stay open.
With the pump of 0e1943d and the ring before its 704-fin feed, the same bench had given
every model row at tt and ss. The kick deck needs an operating point that converges at
every lock point that the search can pick.

Pump bench over its CPU budget
------------------------------

The pump bench takes 1,678 CPU s at tt and 1,709 s at ss (``make pump``, two jobs, about
15 minutes of wall time each) against 360 s. The width-switched ring costs 20 to 30 ms a
4 ps step in the kick decks with the loop's loads, twice the first ring. The two calls of
blocks.choose_band_code take 290 to 330 s, and each kicked run has a quiet twin, which
doubles the kick decks (about 1,380 s). The two lock points now share one coarse tuning
run, which saves about 70 s. Still open: measuring the code sweep, which needs only the
mean of a lead and a lag kick, without its quiet twin.

Kick deck without an operating point on the current ring
--------------------------------------------------------

On the ring of commit 60ca06d (704-fin main feed, new band dac, 3 ps steps at tt) the pump
bench at tt chose band 7, code 15 for 3.0 GHz and band 38, code 15 for 4.5 GHz, and ran the
4.5 GHz and top-band decks, but the 3.0 GHz kicked deck stopped at the transient's
operating point ("Transient op failed, timestep too small", xref_driver.n_m0_d). The cause
and its fix (commit 94199a8) are in a note further down.

CI run
------

Two faults stopped the whole sign-off run on a clean clone of commit ace87b5, before any
row was judged:

- signoff runs eight benches side by side, and the tuning, pump, model, storage and settle
  benches each started two or three ngspice jobs of their own. Seventeen runs shared eight
  cores, so the single-threaded whole loop at 250 MHz, which needs about an hour of CPU,
  would have run past its time-out. Fix: every bench runs one ngspice job at a time
  (commit dc7e95a), and the long block benches have an hour's time-out.
- The loop bench (and the settle bench through it) asked the pump bench's Kp function for
  a zero kick beside the 0.5 UI one, which that function refuses ("every kick needs
  unequal edges"), so both benches failed after their first five minutes. Fix: the kick
  of the start error alone (commit 6d48a82).

Loop does not settle on the final circuits
------------------------------------------

On commit 6d48a82 the settling bench at tt and ss, both references, and the whole loop at
tt and 375 MHz (``signoff sim ... settle`` and ``loop``, one run each) never settle: the
phase error rises from 0.5 UI and levels off near 0.9 UI, while the storage code steps
up once in eight cycles. With Kp 0.24 that level means the ring in the loop deck runs
about 2% slower at the lock code than the fitted ring run says.

Cause, measured on the settling deck of that run (tt, 375 MHz, band 38, storage cells held
at code 14, 16 ns each, the drift of the behavioural ring's phase read directly):

.. list-table::
   :header-rows: 1

   * - Deck
     - vring (V)
     - Frequency error
   * - Fit deck's set: no pump, no storage bank
     - 0.40730
     - -0.66%
   * - Pump added, detector inputs tied so that it pulses as in lock
     - 0.40744
     - -0.57%
   * - Storage bank added as well
     - 0.40410
     - -2.99%
   * - Storage bank, detector disabled
     - 0.40730
     - -0.66%

Code 14 is two steps below the lock code, which accounts for the -0.66%. The pump is not
the cause. Each pair of lock pulses fires the storage bank's window replica, which draws
its charge from vring through vwin (vwin sits 1.7 mV under vring, about 17 uA through
Rwin), so vring falls 3.3 mV and the ring runs 2.4% slow, about five storage codes. The
load comes only with the pulses, so a fit deck without the detector never sees it.

Fix (commits af94806 and 2d07e3a): the fit deck carries the whole top level with the storage
cells held by sources and the bank's own outputs on nets of their own. The detector's inputs
share the reference, so the bank's replica fires every reference cycle as in lock, and each
code is averaged over one whole reference cycle. The fitted codes span twelve steps either
side of the tuning guess, because the lock code moved by 5 to 9 codes (tt, 375 MHz: from 16
to 22; tt and ss, 250 MHz: by 9), and the fit is run again around the lock code if it still
falls outside. The fit deck now costs 500 to 700 CPU s instead of 55 s. With it the
settling run at 375 MHz locks at tt and ss (lock error 0.027 and 0.148 UI, no step in the
last 16 cycles; ``sim settle`` at af94806).

Still open: the tuning bench, and with it the range rows and the lock points that the
pump, storage and model benches choose, runs without this load.

Storage bench without an operating point at ff
----------------------------------------------

At ff and -40 C every storage deck stopped in its operating point: dynamic and true gmin
stepping and source stepping failed, and then the transient operating point ("timestep too
small", trouble at xbias.pref). Hand runs of the 4.5 GHz estimate deck at ff (band 23,
code 32), each with one change, found two causes:

- The 1 TOhm node shunt (``.option rshunt``) that the storage decks carried for the tt
  lock run breaks the ring's operating point at ff. The tuning deck at the same band
  converges without it and fails with it.
- The ``.ic`` lines that set the slot counter and the decision flip-flops. The bank alone,
  with vwin from a source, converges at ff with no ``.ic`` or with the cells' alone, and
  fails with the flip-flops' lines. The line of any one flip-flop was enough in five of
  the seven, and lines for q and qb alone failed too. ``.nodeset`` in their place
  converged to other states.

Fix: a start deck solves the operating point with the ring's start values and the cells at
the code, the flip-flops free, and no shunt. The run then holds every node at that solution
by ``.ic`` and sets only the flip-flops, so its operating point has nothing left to find.
A start with ``uic`` instead leaves every device-internal node at 0 V and knocked vring
down by 0.12 V in the first step. The divider is held in reset, as in the tuning
deck, and the step at ff is 2.5 ps. At tt the lock decks (bands 38 and 7) also solve
without the shunt this way.

The first full run at ff with this fix (commit f188726) ran both estimate runs and then
stopped in the lock runs' start decks, with the cells at lock codes, on the same failure.
The ring alone at band 23 and code 18 (the tuning deck) and the bank alone at that code
each solve. Fix (commit 4c2c831): where the start deck fails, the ring's part is solved
alone with the cells as sources, then the bank's part alone with vwin from a source at
the ring's value, and the run holds every node at the union. At ff the run then went to
its end (``signoff sim ... storage --corner ff`` at commit 2cfbba2, 1,955 CPU s). The
windows (0.1139 to 0.1275 UI) and the four failure counts are met. storage_unit_step is
not: 1.062 against 1.31, because the first code moves the ring by 0.447% at the 3.0 GHz
lock point (band 1). No attempt on it has been made yet.

Kick deck operating point: the detector's free state
----------------------------------------------------

The kick deck ran a plain ``op`` before its transient, to print the source currents. At
tt and the 3.0 GHz lock point (band 7, code 15) that ``op`` failed (gmin and source
stepping, then "timestep too small" at xref_driver.n_m0_d), so the bench stopped, although
the transient's own operating point, which holds the ring phases, converged after it. At
ff and -40 C (the settling bench's Kp deck at 375 MHz, band 23, code 19) the transient's
operating point failed as well, reported at xring.xcore.rbase.

We cut the deck down at ff to find the cause. Without the detector, or with the detector
but ideal levels on ref and fb, or with the drivers but ideal levels on up and dn, the
operating point converged. With the drivers and the detector together it failed. The
detector's flip-flops hold either state at dc with no edges (their set nodes are kept by
weak latches), so the Newton iteration had several answers to choose from and ran into
a singular matrix on the way. A .nodeset on the set nodes did not help; holding them at
vdd with .ic did.

Fix (commit 94199a8): the kick deck starts the detector in its reset state (upsetb and
dnsetb at vdd, as after en rises with no edges) with .ic beside the ring's start values,
and drops the plain ``op``. The source currents that it printed are now the means over
the nanosecond before the first kick, from the transient. Run: one 0.5 UI lead kick and
its quiet twin at tt, band 7, code 15 (Kp 0.265) and at ff, -40 C, band 23, code 19
(Kp 0.266) both finished; no solver option was changed.

Fit deck without an operating point at ff
-----------------------------------------

On commit 2d07e3a the settling bench at ff and 375 MHz (``signoff sim ... settle --corner
ff``) stopped at the fit deck: gmin and source stepping failed, then "Transient op failed,
timestep too small" at xdriver.n_m0_d. Every node was NaN by then, so the named node says
nothing. Taking blocks out of that deck one at a time (at band 23, code 10, run by hand)
showed that the storage bank alone is the cause:

- Without the bank, the rest of the top level converges.
- The bank on its own, with its inputs on sources and no .ic line at all, fails at ff and
  converges at tt. The storage bench's start deck fails at the same band and code.
- Holding the bank's nodes at a settled state and leaving the rest free fails, and so does
  the converse. Holding both converges.

Fix: at ff the fit deck's start is made in two short runs. The first solves the top level
without the bank. The second starts every node there by uic, with the bank at rest and its
cells at the first code, and runs 0.4 ns, up to just before the enable. The fit deck then
holds every node at the end of that run, except the ring's stages and the phase buffers,
which solve their operating point with the ring's start values as before. The closed-loop
decks with the behavioural ring (settle_align and settle) carry the same bank and start
the same way at ff. Their settling run holds the loop enable low and the divider in reset
for 2 ns, so that the reference's calibration edge does not reach the bank.

The bank settles into a different quiescent state than the operating point picks. At tt
(band 38, codes 7 to 23, one reference cycle a code) the settled start moved every code of
the fit by -0.46 mV in vring, -0.3% in frequency and -0.4% in stage current, and the
alignment run's first divider edge by 12 ps. So tt and ss keep their own operating point,
and only ff starts from the settled bank. The decks with the whole top level as xdut (the
transistor cycles) have not been run at ff.

Model off the whole loop after the fit was shortened
----------------------------------------------------

To keep the settle and loop benches within their time-outs, the fit went from two
reference cycles a code over codes 8 apart (four-code steps) to one reference cycle a code
over codes 24 apart (six-code steps), commit 2d07e3a. In the CI run of 6fe66c4 the whole
loop at tt still locks as before (0.131 UI at 375 MHz, the same as with the longer fit),
but model_agreement_typical went from 7.5% (``sim loop`` at af94806) to 29.7%, and is
38.9% at 250 MHz. The settling run's ten transistor cycles agree with the model at 375 MHz
(5.2% at tt, 18.1% at ss) and not at 250 MHz (41.7% and 47.6%), where the transistor
cycles remove more than the whole step.

The model takes its drift per cycle from the fitted frequency at each code. At tt and
250 MHz the transistor cycles overshoot to -0.15 UI, which needs a ring about 0.35% fast at
the lock code (code 25), while the fit put code 25 at 2.9998 GHz, on the target.

Cause, from hand runs of that run's fit deck (tt, 250 MHz, band 7) with one code held from
the operating point for nine reference cycles, the frequency averaged over each cycle:

.. list-table::
   :header-rows: 1

   * - Code
     - Fit
     - First cycle
     - Second cycle
     - Ninth cycle
     - Mean of nine
   * - 23
     - 2.9809 GHz
     - 2.9903 GHz
     - 2.9938 GHz
     - 2.9973 GHz
     - 2.9953 GHz
   * - 25
     - 2.9998 GHz
     - 3.0087 GHz
     - 3.0119 GHz
     - 3.0102 GHz
     - 3.0107 GHz

Every code reads 0.35 to 0.5% above the fit, and code 23's mean agrees with the whole
loop, which holds 0.075 UI at code 23. vring and the stage current settle within two
cycles (0.41515 V and 298.9 uA at code 23), but the frequency keeps moving, so the ring
leaves its start over tens of nanoseconds. Part of that is the phase buffers: a run with
their nodes probed shows the gates start at 0.3374 V from the operating point, rise to
0.372 V on average over the first cycle as the ring starts, and come back to 0.3428 V over
about 20 ns through the 2 MOhm bias resistor, which moves the ring's load with them. The
fit reads each code for one cycle after a jump of six codes, and the slot and the
reference edges slip against each other from code to code, so its frequencies carry part
of that transient.

Attempt 1 (commit 7ac1f6e, taken back in af9e64c): the model's drift took the frequency of
the lock code, and in the loop bench of the start code too, each from a deck of its own,
started at the operating point as the closed-loop decks are and averaged over two reference
cycles. The fitted curve was moved onto these points and still picked the lock code and
drove the behavioural ring, so the lock runs did not change. Runs on that commit
(``sim settle`` and ``sim loop`` at tt, ``sim loop`` at ss, each at both references):

.. list-table::
   :header-rows: 1

   * - Run
     - Lock point against the fit
     - model_error_pct, fitted curve
     - model_error_pct, attempt 1
   * - settle, tt, 250 MHz
     - +0.40%
     - 41.7%
     - 9.5%
   * - settle, tt, 375 MHz
     - -0.14%
     - 5.2%
     - 13.5%
   * - loop, tt, 250 MHz
     - +0.39%
     - 38.9%
     - 21.6%
   * - loop, tt, 375 MHz
     - -0.14%
     - 29.7%
     - 15.7%
   * - loop, ss, 250 MHz
     - +0.33%
     - 45.1%
     - 15.6%
   * - loop, ss, 375 MHz
     - -0.84%
     - 23.4%
     - 104.9%

The fitted-curve figures at tt are from the CI run of 6fe66c4; the two at ss were worked
out from the attempt's own runs with the bench's model functions. At 375 MHz two
cycles end 6.1 ns after the start, still inside the start transient. A hand run of the ss
lock-point deck of the attempt's ss run (375 MHz, band 56, code 23, extended to four
cycles) gave 4.4282, 4.4831, 4.4902 and 4.4933 GHz over its first
four cycles, against about 4.500 GHz that the whole loop's static error implies, and with
the buffers' resistor at 500 kOhm their gates settled within two cycles but the frequency
still went 4.4562, 4.4834, 4.4900 and 4.4922 GHz. So the buffers are not the whole of the
transient, and a smaller resistor alone would not remove it. The points were taken back,
because they make the model worse at ss. Next step: start the closed-loop decks and the
model's frequency points from a state run long enough to leave the transient, rather than
from the operating point.

Sign-off run near CI's limit
----------------------------

The CI run on a clean clone of 6fe66c4 ran every row in 102 minutes on 8 cores, of CI's
120, and then its faults, 126 minutes in all. signoff starts runs in row order, and the pump runs, whose
rows came last, started 67 minutes in and ended last. The pump-ratio fault was caught, but
its model run after every row took 23 minutes and passed 120 minutes, so it is not a
[[fault]] entry yet and stays listed (fault_circuit_model). Fix for now: the
pump and storage rows come first among the project rows, so that those runs start early.
The CI run of 0ffc4db, with that order and the two other faults, took 6,564 s (109 minutes),
and the CI run on a clean clone of 18d0dd2 took 6,664 s.

The behavioural settling run is the largest share of the settling bench. Its steps are set
by the 4 ps limit alone (50,049 points in 197.7 ns, tt, 250 MHz, CI run of 6fe66c4), so a
longer limit would halve it. A hand run of that deck with an 8 ps limit stopped at 0.51 ns
with "timestep too small" at the reference driver, as the whole loop did at 6.7 ps, so the
limit stays at 4 ps.

Transistor decks stall above 4.4 ps
-----------------------------------

Every deck with the transistor ring stepped at 3 or 4 ps (2.5 ps at ff), under the 50 steps
a cycle that the rule asks for at 3.0 GHz (6.67 ps). The stall was put down to the kit
inverter that drives ref, because "timestep too small" named its drain
(xdriver.n_m0_d). Small decks at tt, run by hand from the netlists of the settling bench's
baseline run at 250 MHz, show that the driver is not the cause:

- The driver alone, fed by the bench's PWL with 20 ps edges, runs at fixed steps of 4, 6.67,
  10 and 20 ps, and at free steps of up to 8 ps with a 1 fF load.
- The settling bench's open-loop alignment deck with the whole transistor top level (band 7,
  code 13, 250 MHz) stalls at 6.67 ps at 0.1152 ns, before the first reference edge at
  0.2 ns. With the driver's output cut from ref and ref tied to ground, with 0.15 fF on ref,
  or with 1 kOhm in series with the driver's input, it stalls at the same time, now naming
  xbias.pref or iref.
- The tuning deck, which has no driver, no detector and no storage bank, stalls at 6.67 ps at
  0.1153 ns too. At 5.5 ps it runs through. At the last good point the outputs of the dummy
  taps 1 and 5 (1 fF and 0.15 fF of wire under the 24-fin output inverter) have moved
  0.41 and 0.22 V in one step. With breakpoints every 4 ps over the first 0.6 ns the
  stall moved to 1.12 ns, again as dummy1 and dummy5 switched by 0.42 and 0.48 V in one
  step. Gear moved it to 2.39 ns. With 3 fF on the dummy outputs (a circuit change, run only
  to confirm the cause) the deck ran through at 6.67 ps.
- The behavioural settling deck (375 MHz, the baseline run's deck) stalls at fixed steps of
  6.25 and 6.67 ps, 0.59 and 0.12 ns after the first reference edge. At the last good point
  the storage bank's decision logic (mux_dn_b, req_u1, req_d1, cap_up1) has moved 0.2 to
  0.33 V in one step. At 5 ps it runs through 15 ns.
- The settling bench at 250 MHz with every loop deck at 5 ps (commit 480007f) stopped in
  its ten transistor cycles, 5.81 ns into the run, again naming xdriver.n_m0_d. The same
  bench at 375 MHz ran its transistor cycles at 4.44 ps.

Once one step has carried such an edge whole, Newton fails at every smaller step down to
the minimum, so the named node only says where the last iteration was worst. trtol=1e6,
itl4=200, the sparse solver and cshunt=1e-18 stalled at the same time, so no solver
option is the cure, and a driver or source change cannot be one either. The limit is set
by the fastest internal edges of the loop itself (the dummy taps and the storage bank). We
then stepped every loop deck at a fiftieth of the highest output cycle that it measures,
never above 4.44 ps at tt, the step of 4.5 GHz (commit cbce23f). That attempt is taken back
below. The ff stall ("the phase buffers and divider stall at 3 ps or more") was met in the tuning
deck, which has no driver, so it is the same kind of stall and not the driver's.

In that attempt the tuning decks kept 3 ps, because their sweep reaches the top band
(under 6 GHz at tt). The fit decks stepped at the lock point's output frequency, and so did
the kick deck that gives the loop model its Kp. The pump and model benches' kick decks kept
the tuning step.

**Free steps in the settling run.** The settling run has no transistor ring, so we tried
free steps (a maximum, not a fixed step). They stall where a fixed step does, for the same
reason:

- At a 20 ps maximum the deck stalled 24 ps after the calibration edge, when the slot
  counter's first flip-flop toggled (count0_b fell 0.54 V within one 12.8 ps step). At
  8 ps it stalled inside the driver's input ramp, 12 ps after the breakpoint. A deck of
  the driver and the storage bank alone, with the bank's other inputs on sources,
  reproduces both. A 1 kOhm source resistance cured the stall in the ramp but not the
  one after it.
- Breakpoints inside each source ramp and from 10 to 160 ps after it let that small deck run
  10 ns at a 50 ps maximum, but the settling deck then stalled where the bank decides, 64
  to 590 ps after the first reference edge, at maxima of 20, 10 and 6.9 ps.
- ngspice cuts the step to a tenth of the gap after every breakpoint, so a guard of
  breakpoints every 20 ps costs about five steps each. At a 5 ps maximum with the guard the
  deck took 143 CPU s for its first 15 ns, against 125 s at a fixed 5 ps.

So the settling run keeps fixed steps.

**A step that divides the reference period.** At exactly Tout/50 the reference's half
period is 300 steps at 375 MHz (450 at 250 MHz). ngspice restarts its steps after every
source corner, and the 20 ps ramp and the restart together are six whole steps, so the
steps from one ramp's end summed to just short of the next edge. The settling run of the
375 MHz bench at commit 480007f (4.44444 ps) then took a step of about 1e-17 s at 100.64 ns,
its time points printed as one at nine digits, and the bench stopped reading the run ("time
does not increase"). Rounding the step down to three digits (4.44 ps) leaves the half
period 0.3 of a step off the grid at 375 MHz and 0.45 at 250 MHz, as the kick bench's
events already are, and that run's reading went through.

**Comparison runs.** The settling bench at tt before (commit 6021acc, the baseline runs) and
with the steps above (commit cbce23f), each as `signoff sim signoff/prism_lanes.toml settle
--corner tt --at fref=F`. The run at 375 MHz went through every deck but the last: the
settling run, at 4.44 ps, stopped with "timestep too small" at 114.0 ns (of 132 ns),
naming xdriver.n_m0_d. The run at 250 MHz had not finished by the time of writing. So no
comparison run gave its figures, and the step changes are taken back: every deck steps as
before (3 ps in the tuning, fit and kick decks, 4 ps in the closed-loop decks at tt). The
behavioural settling deck, like the whole loop, needs steps under about 4.4 ps, and a
longer run of it meets more of the bank's events, so a limit found on a 15 ns deck does not
hold over 48 cycles.

Both runs shared the machine, the baseline at nice 19 under a load near 9, so CPU seconds
carry a load factor: the two tuning decks, which did not change, took 0.66 to 0.93 of their
baseline CPU. The time points of each deck are the measure that does not depend on the
load. The decks that finished at 4.44 ps, against 3 and 4 ps before:

.. list-table::
   :header-rows: 1

   * - Deck
     - 375 MHz, before
     - 375 MHz, after
     - 250 MHz, before
     - 250 MHz, after
   * - choose_coarse (unchanged)
     - 131.3 s
     - 86.3 s
     - 127.3 s
     - 77.1 s
   * - choose_fine (unchanged)
     - 234.6 s
     - 158.8 s
     - 184.9 s
     - 171.5 s
   * - fit, 3 to 4.44 ps
     - 478.4 s, 5,928 points
     - 342.2 s, 4,100 points
     - 581.7 s, 8,144 points
     - 415.5 s, 5,591 points
   * - cycles_align, 4 to 4.44 ps
     - 103.7 s, 1,196 points
     - 104.3 s, 1,095 points
     - 142.5 s, 1,640 points
     - 144.7 s, 1,496 points
   * - cycles, 4 to 4.44 ps
     - 550.4 s, 7,330 points
     - 493.6 s, 6,718 points
     - 754.4 s, 10,838 points
     - 704.4 s, 9,869 points
   * - kick, kicked and quiet, 3 to 4.44 ps
     - 78.8 s, 3,790 points
     - 74.4 s, 2,598 points
     - 86.0 s, 3,790 points
     - 73.3 s, 2,595 points
   * - settle_align, 4 to 4.44 ps
     - 38.3 s, 1,196 points
     - 52.0 s, 1,095 points
     - 85.9 s, 1,640 points
     - 62.6 s, 1,496 points
   * - settle, 4 to 4.44 ps
     - 1,329.6 s, 33,603 points
     - stopped at 114.0 ns
     - 1,648.8 s, 50,049 points
     - not finished
   * - bench cpu_s
     - 2,945.1 s
     - not finished
     - 3,611.4 s
     - not finished
