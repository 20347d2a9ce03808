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
0.8 to 1 first assumed.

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
Tout/50 holds at every reference. The stall is not the driver's: the later runs of
"Transistor decks stall above 4.4 ps" trace it to the loop's own fast internal edges.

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
band, or a band correction in the pump's copy, is the remedy left.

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

Closed-loop runs simulated their start twice
--------------------------------------------

Every closed-loop run places its first reference edge 0.5 output UI ahead of the first
divider edge after reset, and that edge falls where the free ring's phase puts it. The
benches found it with an open-loop run from 0 to 16 output cycles and 0.3 ns past the
reset, then ran the closed deck over the same span again. At tt and 375 MHz the open-loop
run of the transistor cycles cost 103.7 CPU s (``sim settle --corner tt --at fref=375e6``
on 6021acc), and the settling run and the ff starts paid for it too.

We tried these on small decks (ngspice 45) before the fix:

- ``alter`` of the reference PWL while a run is paused. The new values are used, but
  ngspice sets a PWL source's next breakpoint only when the run passes the source's pending
  one, and after the last point of a PWL none is pending. On an RC deck with a 10 ps step
  the corners of an edge added after the source's last point were missed (the new fall at
  2.000 ns started between time points at 1.995 and 2.005 ns).
- Snapshots. ``snsave`` works after a stop, but ``snload`` refuses in batch mode ("there is
  already a circuit loaded") and segfaulted in pipe mode on a deck with the kit's OSDI
  models.
- Predicting the divider edge from earlier ring edges. At tt and 375 MHz (band 38, code 20)
  the first divider edge comes on the third clk edge after reset, 11.2 ps after it, while
  clk to half takes 13.6 ps, and the clk period still moved by 0.2 ps a cycle. The
  divider's own delay is not seen before its first output edge, so the prediction would
  miss by about 2 ps (0.01 UI). That holds settle_start_error, but 30 fs is already
  0.00014 UI at 4.5 GHz, the fourth printed digit of the errors.
- Pausing on time. ``stop when time > t`` puts a breakpoint at t, where the integration
  order is cut, and it moved every later edge of a five-stage ring of kit inverters by 29
  to 36 fs. A pause on a node voltage left the same ring's edges unchanged.

Fix: the closed loop is one run, with ngspice loaded as a library in a forked process
(``blocks.run_session``, ``loop.aligned_script``). The run pauses on node voltages just
after the calibration edge starts to return (1.2 ns). A forked copy of the paused run goes
on without reference edges to the first divider edge and writes it, and the paused run
then takes the reference edges by ``alter`` and goes on to the old deck's stop time. The
calibration edge's end at 1.22 ns is still the source's pending breakpoint at the pause,
so every corner of the new edges is a breakpoint as in the batch deck. The span from the
pause to the first divider edge is still simulated twice: 0.18 ns for the transistor
cycles at tt and 375 MHz, and about 2.3 ns (375 MHz) and 3.6 ns (250 MHz) for the
settling run, whose behavioural divider fires one reference cycle after reset. The batch
deck of the same run is still written (``cycles.sp``, ``settle.sp``). The run needs
``libngspice.so`` beside the ``ngspice`` command.

The first comparison run (52d3d61) failed in the settling run with "only 16 reference
edges": ngspice cuts a command line at about 1,000 characters, and ``alter`` with the 49
edges' 414 numbers on one line silently kept the first 209. The points now go into a
vector one command each, which took 400 values in a unit test. Commit 6a9ee98 moved those
commands into ``Session.alter`` after the comparison run below, and the bench was not run
again on it.

Comparison run: ``signoff sim signoff/prism_lanes.toml settle --corner tt --at
fref=375e6`` on 52a0391 (before) and on 9792074 (after). Both picked band 38, lock code 22
and start code 20, and every printed figure is the same:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - f_lock_ghz, step_pct
     - 4.50156, 0.3811
     - 4.50156, 0.3811
   * - start_error_ui, lock_error_ui, final_code, steps_last16
     - 0.4976, 0.1600, 20, 0
     - 0.4976, 0.1600, 20, 0
   * - cycles_start_error_ui, count_error, correction_share, model_error_pct
     - 0.4993, 0, 0.9779, 5.213
     - 0.4993, 0, 0.9779, 5.213
   * - kp, rc_ns, slot_phase
     - 0.2409, 1.6050, 6
     - 0.2409, 1.6050, 6

The closed decks written by both runs are the same. Over the old closed runs' span both
have the same time points (7,330 for the transistor cycles, 33,603 for the settling run),
the one run writing one more point past its stop, and the ref and fb edges lie within
0.09 fs (transistor cycles) and 0.6 fs (settling run) of the two-run method's. The cost,
as CPU s from wait4 and time points:

.. list-table::
   :header-rows: 1

   * - Deck
     - Before
     - After
   * - choose_coarse, choose_fine, fit
     - 131.3, 234.6, 478.4 s
     - 66.0, 140.6, 311.2 s
   * - transistor cycles
     - 103.7 s (1,196 points) and 550.4 s (7,330 points)
     - 412.7 s (7,331 points and 50 ahead)
   * - kick_kicked, kick_quiet
     - 37.8, 41.0 s
     - 32.2, 33.3 s
   * - settling run
     - 38.3 s (1,196 points) and 1,329.6 s (33,603 points)
     - 1,331.6 s (33,604 points and 558 ahead)
   * - cpu_s
     - 2,945.1 s
     - 2,327.5 s

The before run shared the machine with more runs than the after run, and decks that did
not change ran up to twice as long in it, so the CPU seconds compare only roughly. The
time points do: the transistor cycles simulate 13% fewer, and the settling run 2% fewer.
By the old runs' cost a point, the change saves about 120 CPU s of each settling bench at
375 MHz. The after run also failed the rows power and model_agreement_typical, which read
figures (``power_mw``, ``model_error_settling_pct``) that the settling bench does not yet
print; the before run was made on the configuration without those rows.

The benches also lost their wall-clock limit (``blocks.run_spice`` killed ngspice after 30
minutes, the loop bench's runs after 100 and the bias bench's after 5). A run is now
bounded by its cycles, and signoff's bench time-out is the only clock.

The transistor cycles' deck (tt, 375 MHz, band 38, code 20, one cycle, run by hand on
52d3d61) gave the same time points and the same first edge as the two runs, node voltages
within 2.1 uV and ref, fb and clk edges within 0.03 fs. The differences start at the first
pause, so a resume does not restart the run exactly where it stopped, but we did not find
which state it resets. It cost 122.6 CPU s against
113.1 and 99.6 s for the two runs.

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
run, which saves about 70 s. Measuring the code sweep without its quiet twin was tried
later and does not hold the figures (see the next entry).

Pump and storage benches: no span simulated twice
-------------------------------------------------

We ran both benches at tt on commit 6021acc, one after the other, while the settle, model
and tuning benches ran beside them (``signoff sim signoff/prism_lanes.toml pump --corner
tt``, then ``... storage --corner tt``). Both gave the figures of the README: band 7, code
15 and band 38, code 15 for the lock points, kp_min 0.2336 (band 38, code 32), kp_max
0.2663, kick_mismatch_pct 1.833 and headroom_v 0.2543, windows of 0.1217 and 0.1283 UI,
unit_step_margin 1.84 and no storage failures. Each deck's CPU is its "NAME: X s cpu" line
and its time points are the rows of its log:

================================  ==============  ==============  ==============
deck                              time points     pump (s)        storage (s)
================================  ==============  ==============  ==============
choose_coarse                     6,867           120.2           118.2
choose_fine, 3.0 GHz              13,212          221.5           142.5
choose_fine, 4.5 GHz              13,212          243.7           178.5
kick_4g5, kicked and quiet        12,755          341.0, 309.3
kick_3g0, kicked and quiet        5,976           108.5, 95.2
kick_top, kicked and quiet        5,977           117.4, 105.9
unit_step, 4.5 and 3.0 GHz        3,483                           67.0, 33.5
estimate_start, lock_start (4)    16                              15.3 to 30.1
estimate, 4.5 and 3.0 GHz         1,890, 1,016                    92.2, 47.8
lock, 4.5 and 3.0 GHz             4,450, 2,735                    315.0, 169.6
cpu_s                                             1,662.7         1,252.8
================================  ==============  ==============  ==============

The band search (blocks.choose_band_code) takes 585 s of the pump bench and 439 s of the
storage bench. The rest was checked for spans simulated twice, for warm-up slots and for
points that no row reads, and nothing was found that can go without moving a printed
figure:

- A kicked run and its quiet twin are the same deck only up to the first kick, 1.5 ns of
  17.6 or 37.6 ns. Sharing it would need a run saved there and resumed twice, and
  ngspice's snload did not resume a saved run in a small test deck. The kick deck's
  operating point takes 1.6 s (hand run of kick_4g5_kicked.sp with ``rusage``).
- Every kick feeds a row. The lock points' four kicks give Kp and kick_balance, the code
  sweep's lead and lag give kp_low (code 32 is the smallest Kp at tt), and the top band's
  four kicks give kick_balance and pump_headroom.
- The code sweep cannot do without its twin. Fitted offline on this run's kicked edges
  alone, with a drift of order 1, 2 or 3 in place of the twin, Kp at band 38, code 32
  came out at 0.750, 0.424 and 0.284 against 0.2336, because the ring's frequency still
  moves after the code jump.
- The last 4 ns after the last kick of a run are needed. Read offline from the same
  edges, a span 0.5 ns shorter moves kick_mismatch_pct from 1.833 to 1.830 and kp_min
  from 0.2336 to 0.2337.
- The storage decks solve a different band and code in each start deck (a rail code for
  the estimate run, the lock code for the lock run). The start's operating point needs
  gmin stepping in the bank, which alone with vwin from a source took 18.5 s and 1,135
  iterations (hand run, band 38, code 15), as long as the whole deck. Solving the ring
  and the bank apart therefore saves nothing at tt.
- The estimate run sets the lock run's bracket and also carries the rail and preset
  checks, so it stays a run of its own. The unit-step run holds one band and steps by
  one code, so it has no warm-up slot.

Found on the way, and not mended: the code sweep reads Kp with the lock segment's kick
tails still running. The kicked run carries the lock segment's kicks into the sweep
segments and the quiet twin does not, and the fit takes only a constant from earlier
spans. The last kick of the lock segment (0.5 UI lag) lands 6 ns, about three decay
times, before the first sweep kick. Fitted offline on the edges of this run with a tail
of the same decay time for each of the lock segment's last two kicks, the lead and lag
gains at band 38 come to 0.2459 and 0.2472 at code 0 (bench 0.2297 and 0.2475) and
0.2383 and 0.2422 at code 32 (bench 0.2249 and 0.2422). Their mean, the Kp that kp_low
reads, then rises from 0.2386 to 0.2465 and from 0.2336 to 0.2403, and the lead and lag
gains agree within 1.6% as they do at the lock points. The top band's kick_mismatch_pct
also depends on where its span ends, from 1.704 to 0.835% as the span is cut by 0 to
2 ns, so the single decay time fits the top band's tails less well than the others.

CPU seconds moved with the machine's load in these runs. The same choose_fine deck took
221.5 s in the pump run and 142.5 s in the storage run. Hand runs of the two unit-step
decks (at nice 19 beside the benches) counted 14,369 and 13,292 Newton iterations over
3,483 time points, yet took 67.0 and 33.5 s in the bench. Cost is compared here by time
points, and a per-deck CPU figure is only worth as much as the load it ran under.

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

Band search decks mostly warm-up
--------------------------------

blocks.choose_band_code measured the five bands near its guess at codes 0 and 32 in turn,
(b-2, 0), (b-2, 32), (b-1, 0) and so on. Every point but the first is a jump of 32 codes,
so tuning_schedule put two warm-up slots before each: 18 of the deck's 28 slots were
warm-ups, and the deck cost 185 and 235 CPU s at tt (the unchanged settling bench at
6021acc, ``signoff sim signoff/prism_lanes.toml settle --corner tt --at fref=250e6`` and
``375e6``). The search runs about twelve times in a CI run (settle, pump and storage
benches).

Fix (commit 1381e51): the deck steps code 0 up the five bands and then code 32 down them,
so the only jump is the code change at the top band. The deck has 12 slots.

Run: the pump bench at 038115d (``signoff sim signoff/prism_lanes.toml pump --corner tt``),
stopped once it had printed its two picks, against the searches of the two settling runs
above. The coarse deck is unchanged and gave the same frequencies to every digit.

.. list-table::
   :header-rows: 1

   * - Target
     - 6021acc: pick, band ends
     - 038115d: pick, band ends
     - CPU of the fine deck
   * - 3.0 GHz
     - band 7, code 15; 2.83935 and 3.17210 GHz
     - band 7, code 15; 2.83897 and 3.17211 GHz
     - 184.9 s, then 99.9 s
   * - 4.5 GHz
     - band 38, code 15; 4.28036 and 4.75034 GHz
     - band 38, code 15; 4.28388 and 4.74921 GHz
     - 234.6 s, then 91.8 s

The picks are the same. The band ends moved by up to 0.08%, as the tuning deck does from
one path to another, and the fractional lock codes (15.45 and 14.95 before, 15.47 and 14.86
after) stay well inside their rounding. The settling, pump and storage benches take only
the band and code from the search.

Tuning bench detour at code 16
------------------------------

The tuning path went up the bands at code 0, down six bands at code 16 (63, 60, 35, 32, 3
and 0) and up again at code 32. The detour's six points and its 14 warm-up slots fed only
the vring spread and the ring currents at code 16, which no row reads. The path is now code
0 up the bands, one jump, and code 32 up the bands: 130 slots in place of 148. The vring
figures are taken over every point of the table and are renamed vring_c0_c32_min, _max and
_spread_mv. The ring currents are printed at codes 0 and 32 of bands 0, 32 and 63
(iring_bandB_c0_ua, iring_bandB_c32_ua).

Runs: the unchanged bench at 6021acc and the bench at f0272ec, each
``signoff sim signoff/prism_lanes.toml tuning --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6021acc
     - f0272ec
   * - fmin_ghz, f_band0_c0_ghz (range_low, range_low_margin)
     - 2.4453
     - 2.4453
   * - fmax_ghz, f_band63_c32_ghz (range_high, range_high_margin)
     - 5.7504
     - 5.7504
   * - overlap_pct (band_overlap, overlap_margin)
     - 9.187
     - 9.195
   * - band_step_max_pct (band_step)
     - 2.416
     - 2.416
   * - band_step_min_pct
     - 0.628
     - 0.627
   * - fine_range_min_pct, fine_range_max_pct
     - 10.553, 12.164
     - 10.556, 12.122
   * - unit_step_min_pct, unit_step_max_pct
     - 0.3298, 0.3801
     - 0.3299, 0.3788
   * - gamma_band0, gamma_band32, gamma_band63
     - 0.7064, 0.6519, 0.6253
     - 0.7062, 0.6519, 0.6253
   * - lock band and code, 3.0 and 4.5 GHz
     - 7, 15 and 38, 15
     - 7, 15 and 38, 15
   * - vring_3g0, vring_4g5
     - 0.4146, 0.4077
     - 0.4146, 0.4077
   * - gamma_3g0, gamma_4g5
     - 0.6852, 0.6459
     - 0.6864, 0.6455
   * - CPU of the three decks
     - 375.2, 388.1, 397.2 s (1,160.5 s)
     - 340.3, 332.1, 327.1 s (999.5 s)

The lock picks and the range and band-step rows are unchanged, but overlap_pct moved from
9.187 to 9.195%, and the fine range, unit step and gamma figures moved in their last
digits. The first deck (bands 0 to 42 at code 0) repeats the first 43 points of the old
first deck and gives the same frequencies to every digit. Every other point now sits at
another place in its deck, and its frequency moved by up to 0.12%. The largest moves are
at the start of a deck, such as band 43 at code 0 (-0.10%) and band 20 at code 32
(+0.12%), where the phase buffers' self-bias is still settling (see "Model off the whole
loop after the fit was shortened"). The overlap's worst band, band 3, moved because its
code 32 point did (2.92723 to 2.92745 GHz). The tuning deck repeats to about 0.1% from one
path to another, and these figures are printed finer than that. At the README's precision
(9.19% overlap, 2.42% band step) both runs agree.

Model bench measured more than the model reads
----------------------------------------------

The model reads the ring at the preset code in every band that a search of the lock sweeps
visits (band 0 through the bias wait, the band above the search band for the sweep's step),
both code ends of every band that a search settles in, Kp at the two lock points, the
nominal window and Rh Cp. The bench measured more: 17 coarse bands and 17 "close" bands at
code 16 (34 points where the searches read 16), codes 0 and 32 alternating band by band with
warm-ups between all of them, and Kp from four kicks (0.1 and 0.5 UI, lead and lag) and a
quiet run at each lock point. At tt it took 1,465 CPU s (1,263 s in CI), against the
15 minutes a corner budgeted for it.

Fix (commits 6e56bf2, c02b28b and edf6602):

- The table is measured in rounds. The first deck holds the preset code at bands 0, 16, 32
  and 48, which every search reads. From the table so far, with each band not yet measured
  estimated by a straight line between measured bands at most four apart, or else by the
  cubic through the four seed bands, the bench runs every search of both lock sweeps,
  records each band that they read, and measures in one deck what is still missing: the
  preset code of the bands read and codes 0 and 32 of the bands settled in. It repeats until the searches read only measured bands, at most four times. Every
  code of a deck goes up the bands, and a gap of one band is measured rather than skipped,
  because that slot is cheaper than two warm-ups. The bench stops if the model reads an
  estimated band.
- Kp at each lock point is one 0.5 UI lead kick against a quiet run, as the settling bench
  takes it.
- The tuning table is no longer deep-copied by each of the 8,192 start-up runs of the
  sweeps, and each frequency is worked out once, which takes the model's own CPU from about
  27 s to 12 s with the same results.

At tt the searches read 16 bands at the preset code and settle in bands 6 to 8 and 36 to
38, as before. The two decks measure 30 points (two of them gap fillers) in 46 slots. The
run below was made with a cubic through the four nearest measured bands as the estimate.
That estimate ran straight lines past band 48, and on the tuning bench's tt table scaled
down by 12% (a stand-in for ss) it needed a third deck, so commit 0d006c3 took the estimate
above. On the tt tables of both runs it picks the same points in the same order, so the
decks at tt are unchanged.

Runs: the unchanged bench at 6021acc and the bench at edf6602, each
``signoff sim signoff/prism_lanes.toml model --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6021acc
     - edf6602
   * - band and code at 250 MHz, 375 MHz
     - 7, 15 and 38, 15
     - 7, 15 and 38, 15
   * - kp_250, kp_375
     - 0.2664, 0.2425
     - 0.2651, 0.2430
   * - step_pct_250, step_pct_375
     - 0.3606, 0.3351
     - 0.3596, 0.3340
   * - bw250_mhz (bandwidth_250, 10 to 15)
     - 12.762
     - 12.689
   * - bw375_mhz (bandwidth_375, 15 to 22.5)
     - 17.756
     - 17.801
   * - peak250_db, peak375_db (at most 2)
     - 0.000, 0.000
     - 0.000, 0.000
   * - lock_us_250, cycles, worst reference
     - 1.6909, 423, 250.16 MHz
     - 1.6834, 422, 250.6776 MHz
   * - lock_us_375, cycles, worst reference
     - 1.0994, 410, 372.94 MHz
     - 1.0953, 408, 372.5053 MHz
   * - lock_us (lock_time, at most 2)
     - 1.6909
     - 1.6834
   * - tuning decks, CPU
     - coarse 397.6 s, close 233.6 s, codes 276.1 s
     - seed 89.3 s, round 160.0 s
   * - kick decks, CPU (kicked and quiet, 250 then 375 MHz)
     - 146.4, 137.6, 135.7, 111.0 s
     - 27.3, 33.9, 32.8, 39.0 s
   * - cpu_s
     - 1,465.3
     - 394.5

The picks are the same, but every figure moved, and the two causes can be told apart by
running the model on one run's table with the other run's Kp:

- Kp. The old figure is the mean of four kicks, the new one a single 0.5 UI lead kick, and
  Kp is the same ratio (the ring's settled advance over the edge offset) either way. The
  four kicks of the old run gave 0.2695, 0.2647, 0.2652 and 0.2660 at band 7 and 0.2440,
  0.2416, 0.2410 and 0.2434 at band 38 (0.1 UI lead and lag, then 0.5 UI lead and lag, from
  that run's waveforms), and the new values, 0.2651 and 0.2430, lie inside both spreads.
  The bandwidths follow Kp alone, which is why bw250_mhz fell 0.6% and bw375_mhz rose 0.3%.
- The table. A point of the tuning deck repeats to about 0.1% from one deck to another
  (band 8 at code 0 read 2.89908 GHz in the old codes deck, 2.90049 GHz in the tuning bench
  and 2.90011 GHz in the settling bench's search), and the step and the worst lock follow
  the table. Worked out from each run's model_tuning.csv with the bench's model functions,
  the old table with the new Kp gives the old lock times (1.6909 and 1.0994 us) and the new
  table with the old Kp the new ones, so the lock times moved with the table alone.

A first run with the preset code measured down the bands (commit c02b28b) read 13 of its 14
points 0.01 to 0.19% lower than the old decks, which measured them up the bands, and gave
step_pct_250 0.3551 and lock_us 1.7108 us (428 cycles). The rounds now go up the bands, as
the old decks did. The points of the run at edf6602 lie within -0.13 and +0.16% of the old
ones (most within 0.05%), and its steps within 0.4%. Every row stays met, and no limit
moved.

The CPU time of one deck varies with the load: the same first deck took 57.4 s in the
run at c02b28b and 89.3 s in the run at edf6602. ss and ff were not run. In the CI run of
18d0dd2 the old bench took 0.95 and 1.12 times its tt time at ss and ff, which would put the
new one near 375 and 440 CPU s.

Pump-ratio fault back among the faults
--------------------------------------

tests/faults/pump_copy_ratio.patch gives the pump's copy of the main feed 88 fins in place
of 176. It was left out of the faults because its model runs at every corner made the CI
run of 6fe66c4 overrun. With the shorter model bench it is a [[fault]] on bandwidth_375
again. The patch still applies to the circuits of edf6602 (``git apply --check``), and the
model bench on a patched copy of that commit (``signoff sim signoff/prism_lanes.toml model
--corner tt``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - edf6602
     - patched copy
   * - kp_250, kp_375
     - 0.2651, 0.2430
     - 0.1467, 0.1362
   * - bw250_mhz (10 to 15)
     - 12.689
     - 6.415
   * - bw375_mhz (15 to 22.5)
     - 17.801
     - 9.059
   * - lock_us (at most 2)
     - 1.6834
     - none: no lock within 4,000 cycles at either reference
   * - cpu_s
     - 394.5
     - 533.0

bandwidth_375 fails at tt, so the fault is caught. The patched bench spends about 57 s of
its own CPU in the start-up runs, which all run to 4,000 cycles without a lock. ss and ff
were not run on the patched copy.

Power and the model over the settling run
-----------------------------------------

The power and model_agreement_typical rows read the settling bench at tt. The bench now
prints power_mw, the mean power drawn from vdd over its ten transistor cycles (from the
first reference edge, ten reference periods, the reference driver on its own vdd_ref),
and model_error_settling_pct, the model started in the settling run's own state (start
code, first error and the step slot read from slot_b in the behavioural deck) against its
48 cycles. The decks are unchanged except for the slot_b vector added to the settling
run's output, so the existing figures must not move.

Comparison at tt and 375 MHz: ``signoff sim signoff/prism_lanes.toml settle --corner tt
--at fref=375e6`` on a clone of 52a0391, whose benches are those of 6021acc (before), and
on commit 2e93a95 (after), each beside other runs on the shared machine:

.. list-table::
   :header-rows: 1

   * - Figure or deck
     - Before
     - After
   * - band, lock code, start code
     - 38, 22, 20
     - 38, 22, 20
   * - start_error_ui, lock_error_ui
     - 0.4976, 0.1600
     - 0.4976, 0.1600
   * - steps_last16, final_code
     - 0, 20
     - 0, 20
   * - cycles_start_error_ui, count_error
     - 0.4993, 0
     - 0.4993, 0
   * - correction_share, model_error_pct
     - 0.9779, 5.213%
     - 0.9779, 5.213%
   * - power_mw
     - not printed
     - 2.0901
   * - model_error_settling_pct
     - not printed
     - 38.646%
   * - CPU: choose_coarse, choose_fine, fit
     - 131.3, 234.6, 478.4 s
     - 123.4, 242.9, 475.5 s
   * - CPU: cycles_align, cycles, kick_kicked, kick_quiet
     - 103.7, 550.4, 37.8, 41.0 s
     - 100.5, 521.6, 39.7, 33.9 s
   * - CPU: settle_align, settle
     - 38.3, 1,329.6 s
     - 60.5, 1,385.8 s
   * - cpu_s
     - 2,945.1
     - 2,983.8

Every figure that both runs print is the same. The settle_align decks of the two runs are
the same file and took the same 1,196 points, so the CPU spread between runs (38 and 60 s
there) is the load of the shared machine, not the change.

The same comparison at 250 MHz (``--at fref=250e6``, before on the clone of 52a0391, after
on 2e93a95) gave band 7, lock code 25, start code 23, final code 24, start_error_ui 0.5000,
lock_error_ui 0.0621, steps_last16 0, cycles_start_error_ui 0.5007, count_error 0,
correction_share 1.2486 and model_error_pct 41.668% in both runs. The new figures were
power_mw 1.5006 and model_error_settling_pct 16.331%. The settling decks differ only in the
slot_b vector and took the same 50,049 points, and the ten-cycle decks the same 10,838.
CPU before and after: choose_coarse 127.3 and 78.7 s, choose_fine 184.9 and 124.0 s, fit
581.7 and 403.6 s, cycles_align 142.5 and 98.5 s, cycles 754.4 and 589.6 s, kick_kicked
47.9 and 31.3 s, kick_quiet 38.1 and 30.7 s, settle_align 85.9 and 53.1 s, settle 1,648.8
and 1,769.8 s, cpu_s 3,611.4 and 3,179.2.

The power, 2.09 mW, agrees with the whole transistor loop's 2.08 mW over its last 16
cycles (CI run on a clean clone of 6fe66c4). At 375 MHz the model misses the settling run by
38.6% of the step. It steps the code up twice (decisions at cycles 6 and 14) and settles near
-0.017 UI, while the transistors never step and rest at 0.158 UI at code 20, outside the
nominal 1/8 UI window at the pins. The detector sees less error than the pins show: the
same deck of the CI run of 52a0391, with the detector's outputs probed, gave up minus dn
of 0.065 UI at rest, about 20 ps less than the pins, which the model does not carry. The
figure is a real disagreement and the row stays pending.

Transistor cycles without an operating point at ff
--------------------------------------------------

Up to commit 6021acc the settling bench at ff stopped in its first transistor deck
(cycles_align): the top level as one instance found no operating point ("timestep too
small"). The cause is the storage bank's, as in the fit deck at ff above. The loop bench
already opened the top level into its blocks at ff, settled the storage bank first and
started the detector in reset (commits c5edf1e and 0ca2936), and its alignment run at ff
and 375 MHz went through.

Fix (commit 51d1854): the ten transistor cycles take the same start at ff. Their
alignment and closed runs each solve the top level without the bank, settle the bank from
rest for 2 ns with the loop enable low and the divider in reset, and hold every node there
but the ring's stages and the phase buffers. tt and ss keep the single instance and their
own operating point.

Run: ``signoff sim signoff/prism_lanes.toml settle --corner ff --at fref=375e6`` on a clone
of 2e93a95. Every deck went through:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 375 MHz
   * - band, lock code, start code, final code
     - 23, 27, 25, 26
   * - start_error_ui, lock_error_ui, steps_last16
     - 0.4995, 0.0329, 0
   * - cycles_start_error_ui, count_error, correction_share
     - 0.4994, 0, 1.3627
   * - model_error_pct, model_error_settling_pct
     - 15.023%, 21.814%
   * - power_mw, kp, slot_phase
     - 2.5639, 0.2665, 2
   * - CPU: choose_coarse, choose_fine, fit (bias, bank, fit)
     - 146.0, 284.4, 568.2 s
   * - CPU: cycles_align (bias, bank, run), cycles (bias, bank, run)
     - 181.5, 868.5 s
   * - CPU: kick_kicked, kick_quiet
     - 59.9, 53.5 s
   * - CPU: settle_align (bias, bank, run), settle (bias, bank, run)
     - 101.7, 1,676.1 s
   * - cpu_s
     - 3,939.7

The transistor cycles step the code up once, at the fourth edge, and carry the error
through zero to -0.18 UI by the tenth, so more than the whole step is removed
(correction_share 1.36).

The same run at 250 MHz (``--at fref=250e6`` on the same clone) went through its fit, its
ten transistor cycles (cycles_align 191.8 CPU s with its bias and bank runs, cycles 1,195.3
s), the kick and the settling run's alignment, and its 48-cycle settling run had not ended
when this note was written. Its ten-cycle figures, worked out from that run's cycles
output with the bench's own functions: first error 0.5033 UI, code 26 stepping to 27 at
the fifth edge, 12 output cycles between every pair of feedback edges (count_error 0),
correction_share 1.505 and power 1.97 mW.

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

Junction geometry and the step stall
------------------------------------

The decks stall above about 4.4 ps because fast internal edges cross nodes that carry no
junction capacitance (see "Transistor decks stall above 4.4 ps"). Two hand runs checked the
integration method and the missing capacitance as causes, on decks of the CI run of
e00a8db.

**Damped trapezoidal and Gear steps.** The behavioural settling deck at tt and 375 MHz
(settle.sp of that run, cut to 40 ns) was run with free steps:

- a 20 ps maximum with trap and xmu = 0.45, with trap and xmu = 0.3, and with Gear
- a 10 ps maximum with trap and xmu = 0.45

Every run stopped with "timestep too small" between 0.231 and 0.255 ns, naming
xdriver.n_m0_d, 30 to 55 ps after the calibration edge. The same deck at the bench's fixed
4 ps ran all of its 132 ns in that CI run. Damping the trapezoidal rule does not move the stall, so the stall is not
trapezoidal ringing.

**Junction geometry.** The first chunk of the tuning bench at tt (tuning0.sp, bands 0 up at
code 0, 57.85 ns) was run with every device given a drain and a source of one fin pitch by
half a contacted gate pitch for each fin (asej = adej = nfin x 27 nm x 27 nm, psej = pdej =
2 (nfin x 27 nm + 27 nm)). On a lone 2-fin NMOS at 0.35 V this gives 0.097 fF of drain
capacitance at 1 GHz, against 0.023 fF bare.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Result
     - Time points
     - CPU
   * - bare devices (the CI deck), first 3 ns
     - 6.67 ps
     - stalled at 1.83 ns, at xbias.pref
     - 284
     - 12.8 s
   * - with junction geometry, first 3 ns
     - 6.67 ps
     - ran through
     - 458
     - 10.4 s
   * - with junction geometry, whole deck
     - 6.67 ps
     - ran through
     - 8,916
     - 196 s
   * - with junction geometry, whole deck
     - 3 ps
     - ran through
     - 19,557
     - 348 s

All of these are schematic hand runs. With the geometry the whole deck runs at the
50-steps-a-cycle limit of 3.0 GHz, and the
6.67 ps run reads the ring 0.05 to 0.09% below the 3 ps run. The same geometry slows the
ring to 0.635 to 0.647 of its frequency on bare devices over the bands of that chunk (read
on lane0 between 30 and 57 ns), so range_high (5.750 GHz at tt, 4.900 GHz at ss in the CI
run of e00a8db) would fall far below 4.5 GHz. The cure of the stall is therefore the ring
revision with junction geometry on every device, and the decks keep their steps until it
lands.

The tuning bench was then run at tt and ss on a scratch copy of f54359f with the same
geometry on every device of circuits/ (``signoff sim signoff/prism_lanes.toml tuning
--corner ss``, and the same at tt). Both benches stopped after their second chunk,
because the tuning window of 0.73 ns holds fewer than three crossings of the slowest bands.
Read from the waveforms over each whole slot, the ring runs at 0.627 to 0.655 of its
frequency in CI f54359f (all schematic, the bare figures from that run's tuning.csv):

.. list-table::
   :header-rows: 1

   * - Band, code
     - tt, bare
     - tt, with geometry
     - ss, bare
     - ss, with geometry
   * - 16, 0
     - 3.310 GHz
     - 2.098 GHz
     - 2.960 GHz
     - 1.859 GHz
   * - 32, 0
     - 4.037 GHz
     - 2.595 GHz
     - 3.556 GHz
     - 2.261 GHz
   * - 63, 0
     - 5.201 GHz
     - 3.409 GHz
     - 4.475 GHz
     - 2.893 GHz
   * - 16, 32
     - 3.691 GHz
     - 2.358 GHz
     - 3.273 GHz
     - 2.070 GHz

At the ratio of band 63 at code 0, the top band at code 32 would run near 3.2 GHz at ss,
against the 4.75 GHz of range_high_margin, so the ring needs about 1.5 times its speed
back before junction geometry can go on every device.

Tuning step at ss
-----------------

The tuning decks stepped at 3 ps at ss, although the fastest cycle they measure there is
band 63 at code 32, 4.8996 GHz in the CI run of e00a8db, which allows 4.08 ps. Commit
fb48aaa steps them at 4 ps, the step of the closed-loop decks at ss (blocks.TUNING_STEP).
At tt (5.7504 GHz, 3.48 ps) and ff (6.8666 GHz) the step is unchanged. The tuning bench now
reads the step from the tran line of its own decks, prints the fewest steps in one output
cycle over every point it measured (steps_per_cycle_min) and fails when that is under 50.
At ss it printed 51.07.

The same step is taken by every deck built on blocks.measure_tuning (the band search decks
choose_coarse and choose_fine, the storage bench's unit_step deck, the drift decks and the
model bench's tuning decks), and at ss by the fit decks of loop.py and the kick decks of
kick.py. Of these, only the decks of the two runs below were run at 4 ps.

Runs on fb48aaa, one after the other, against the CI run of e00a8db:
``signoff sim signoff/prism_lanes.toml tuning --corner ss``, then ``signoff sim
signoff/prism_lanes.toml storage --corner ss``. Every deck went through. Each tuning deck
at 4 ps ended with "timestep too small" at its tstop (57.85, 57.85 and 59.1 ns), 0.1 ns
past the last slot, which is the end that blocks.run_spice accepts past the time a deck
needs. No deck at 3 ps had done that, and no storage deck did.

Time points fell by a quarter in every deck that changed. The estimate and lock decks step
at 4 ps already, were the same decks as in the baseline and gave the same points. The
load was under 1 when the tuning run started and near 7 during the storage run, and the
unchanged decks took 0.93 to 1.07 of their baseline CPU (0.97 in all).

.. list-table::
   :header-rows: 1

   * - Deck
     - Points, 3 ps
     - Points, 4 ps
     - CPU, 3 ps
     - CPU, 4 ps
   * - tuning0, tuning1, tuning2
     - 19,557, 19,557, 19,980
     - 14,702, 14,702, 15,020
     - 335.3, 359.2, 403.5 s
     - 279.5, 201.7, 333.7 s
   * - tuning decks in all (cpu_s)
     - 59,094
     - 44,424
     - 1,098.0 s
     - 814.9 s
   * - choose_coarse
     - 6,867
     - 5,162
     - 104.9 s
     - 107.2 s
   * - choose_fine (two)
     - 6,444 each
     - 4,844 each
     - 132.6, 122.8 s
     - 95.8, 102.9 s
   * - unit_step (two)
     - 3,483 each
     - 2,618 each
     - 74.0, 59.2 s
     - 46.6, 57.1 s
   * - estimate_start, lock_start (four, unchanged)
     - 16 each
     - 16 each
     - 116.1 s in all
     - 108.6 s in all
   * - estimate, 4.5 and 3.0 GHz (unchanged)
     - 1,890, 1,016
     - 1,890, 1,016
     - 152.6, 66.2 s
     - 142.6, 70.7 s
   * - lock, 4.5 and 3.0 GHz (unchanged)
     - 4,449, 2,734
     - 4,449, 2,734
     - 356.7, 201.9 s
     - 341.7, 203.9 s
   * - storage bench cpu_s
     -
     -
     - 1,387.2 s
     - 1,277.2 s

The two choose_fine and unit_step decks are the same size, and their CPU lines do not
name their lock point.

Tuning bench figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - 3 ps (e00a8db)
     - 4 ps (fb48aaa)
   * - fmin_ghz, f_band0_c0_ghz
     - 2.2228
     - 2.2224
   * - fmax_ghz, f_band63_c32_ghz
     - 4.8996
     - 4.8955
   * - overlap_pct
     - 8.096
     - 8.092
   * - band_step_max_pct, band_step_min_pct
     - 2.435, 0.552
     - 2.432, 0.551
   * - fine_range_min_pct, fine_range_max_pct
     - 9.481, 11.249
     - 9.470, 11.243
   * - unit_step_min_pct, unit_step_max_pct
     - 0.2963, 0.3515
     - 0.2959, 0.3513
   * - vring_c0_c32_min, _max, _spread_mv
     - 0.3817, 0.4247, 43.0
     - 0.3817, 0.4247, 43.0
   * - gamma_band0, gamma_band32, gamma_band63
     - 0.6829, 0.6148, 0.5884
     - 0.6823, 0.6135, 0.5876
   * - iring_band0, 32 and 63 at codes 0 and 32 (uA)
     - 188.4, 220.2, 383.8, 449.2, 558.3, 651.2
     - 188.4, 220.2, 383.8, 449.2, 558.3, 651.3
   * - unit_share_pct, transistors
     - 0.5208, 430
     - 0.5208, 430
   * - lock band and code, 3.0 and 4.5 GHz
     - 13, 18 and 56, 16
     - 13, 18 and 56, 16
   * - vring_3g0, vring_4g5
     - 0.3971, 0.3987
     - 0.3970, 0.3987
   * - gamma_3g0, gamma_4g5
     - 0.6407, 0.5933
     - 0.6404, 0.5925
   * - step_cost_us
     - 43.210
     - 42.659

Storage bench figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - 3 ps (e00a8db)
     - 4 ps (fb48aaa)
   * - band and code, 4.5 and 3.0 GHz
     - 56, 16 and 13, 18
     - 56, 16 and 13, 18
   * - vwin_4g5, vwin_3g0
     - 0.3894, 0.3841
     - 0.3894, 0.3841
   * - window up and down, 4.5 GHz (UI)
     - 0.1203, 0.1200
     - 0.1203, 0.1200
   * - window up and down, 3.0 GHz (UI)
     - 0.1289, 0.1292
     - 0.1289, 0.1292
   * - unit_step_4g5_pct, unit_step_3g0_pct
     - 0.2008, 0.0711
     - 0.2050, 0.0642
   * - unit_step_pct, unit_step_limit_pct, unit_step_margin
     - 0.2008, 0.4999, 2.490
     - 0.2050, 0.4999, 2.439
   * - edge, slot, preset and rail failures
     - 0, 0, 0, 0
     - 0, 0, 0, 0

Every band and code pick is the same, and so are the ring currents, vring and the storage
windows. Every frequency of the tuning table (tuning.csv) read lower at 4 ps, by 0.018%
at band 0, code 0 to 0.085% at band 63, code 32. The move grows as the square of the
frequency (the ratio of those two moves is 4.84, the squared ratio of their frequencies
4.86), as the phase error of the trapezoidal rule does, so it is the step's own error and
not the tuning deck's repeatability. If the error is all of that kind, the top band reads
about 0.11% low at 3 ps and 0.19% low at 4 ps. The range rows keep their margin (4.8955
GHz against at least 4.75), and the other tuning figures moved in their last one or two
digits, gamma_band32 the most (0.6148 to 0.6135).

The band search decks moved the same way (choose_coarse by 0.022% at band 0 to 0.078% at
band 63, at code 16). Read offline with the bench's own functions, the code that the
search rounds went from 17.75 to 17.86 at 3.0 GHz and from 15.97 to 16.23 at 4.5 GHz, so
the 4.5 GHz pick is now 0.27 of a code from the next one. The closed-loop decks at ss run
at 4 ps, so the search now reads the ring at the step the loop runs at.

The unit step is the one figure that moved by more than its last digit: 0.0711 to
0.0642% at 3.0 GHz and 0.2008 to 0.2050% at 4.5 GHz, and unit_step_margin from 2.490 to
2.439. It is the ratio of two frequencies 0.07% apart, each read from the two whole
periods that fit in a slot's window at 2.84 GHz, so the 3.0 GHz move is 0.05 ps in
704 ps. Read offline from the baseline's own unit_step run with the crossing level
17.5 mV lower, the 3.0 GHz figure is 0.0666%, so at either step the figure is resolved
only to about 0.005 of a percentage point. The margin row stays well met.

The step change is taken back: the tuning frequencies, gamma and unit_step_margin moved
beyond their printed precision, and steps are adopted only where the figures stay the
same. TUNING_STEP is 3 ps at ss again, and the tuning bench keeps its check of the step
rule (steps_per_cycle_min, about 68 at ss with 3 ps).

Behavioural settling run at ff stalls at 4 and 3.33 ps
------------------------------------------------------

The 48-cycle settling run steps at loop.transistor_step, which caps every loop deck at
2.5 ps at ff because the phase buffers and the divider stall there at 3 ps and above. The
behavioural deck has no transistor ring, phase buffers or divider, so we gave it a step of
its own, Tout/50 rounded down to three digits and capped at 4 ps as at tt and ss (4 ps at
both references). At 2.5 ps it is the longest deck of CI. In the CI run of e00a8db it took
53,426 points and 2,488.5 CPU s at 375 MHz, and 79,717 points and 3,519.2 CPU s (4,074 s
wall) at 250 MHz, against 33,604 and 50,050 points at tt.

Runs: ``signoff sim signoff/prism_lanes.toml settle --corner ff --at fref=375000000.0``
and the same with ``--at fref=250000000.0``, the two benches at once. The 4 ps runs used
e3d52c0 with the change not yet committed, and the 3.33 ps runs used commit 681d09e, which
capped the settling run at 3.33 ps at ff and left tt and ss at 4 ps. Every run stalled in
the settling run ("timestep too small"):

.. list-table::
   :header-rows: 1

   * - Step, reference
     - Stall
     - After a reference edge
     - Points
     - Singular matrix before the stall
   * - 4 ps, 375 MHz
     - 9.135 ns
     - 0.51 ns after the third
     - 2,344
     - xstore.nlu2n_n#di
   * - 4 ps, 250 MHz
     - 5.138 ns
     - 0.58 ns after the first
     - 1,322
     - xstore.xd2.nn4_2#t
   * - 3.33 ps, 375 MHz
     - 3.792 ns
     - 0.50 ns after the first
     - 1,176
     - xstore.d2n
   * - 3.33 ps, 250 MHz
     - 25.08 ns
     - 0.53 ns after the sixth
     - 7,634
     - xstore.xd2.np3_0#t

The runs end at 132.1 ns (375 MHz) and 197.8 ns (250 MHz). ngspice named xdriver.n_m0_d
every time, which only says where the last iteration was worst (see "Transistor decks
stall above 4.4 ps"). The warnings all point into the second stage of the storage bank's
up and down delay lines (u2, d2 and their window loads), and every stall falls 0.50 to
0.58 ns after a reference edge, where the bank decides. This is the same kind of stall as
the one in the behavioural deck at tt at 6.25 and 6.67 ps. At ff (-40 C) the storage bank
stalls at 3.33 ps too, so the 2.5 ps cap at ff is needed by the bank as well as by the
ring, the phase buffers and the divider. The comments at loop.MAX_STEP and
blocks.TUNING_STEP name only the last three.

The bench waits for its transistor cycles before it reports the settling run's failure.
We stopped each run after its settling deck had stalled, so no run printed its figures.
The decks that ran before the stall match the baseline. The band search and fit decks are
the same files apart from their include paths, with the same points (choose_coarse
8,220, choose_fine 7,714 and 6,702, fit 7,081 and 9,744 at 375 and 250 MHz). The settling
circuit is the same apart from the bank's start values, which were settled at the new
step. The band, the lock and start codes and the fitted oscillator were therefore
unchanged. CPU seconds of the unchanged decks, baseline against the 4 and 3.33 ps runs:

.. list-table::
   :header-rows: 1

   * - Deck
     - 375 MHz
     - 250 MHz
   * - choose_coarse
     - 179.7, 166.6, 170.9 s
     - 173.7, 140.0, 164.3 s
   * - choose_fine
     - 168.3, 107.5, 155.4 s
     - 132.5, 76.7, 110.9 s
   * - fit
     - 640.1, 620.3, 625.4 s
     - 789.0, 765.9, 793.7 s

The change is taken back. The settling run steps at loop.transistor_step again, 2.5 ps at
ff, and its cost at ff is as in the baseline. 3 ps was not tried.

Fit and kick decks at the loop's step
-------------------------------------

The fit and kick decks stepped at the tuning deck's 3 ps (2.5 ps at ff), which is set for
the top band. They measure the ring only near a lock point, so commit 8297344 stepped them at a fiftieth
of the highest output cycle that they measure, never above ``loop.MAX_STEP``, rounded down
to three digits (``loop.measuring_step``). The highest frequency is taken from what the
bench has already measured:

- The fit decks (``fit``, and at ff ``fit_bias`` and ``fit_bank``) and the settling
  bench's kick take the fastest slot of the band search's fine run, every slot of which
  is a band end (``loop.search_top``). At tt and 375 MHz that is 4.84 GHz.
- The pump bench's 4.5 and 3.0 GHz kicks take the fine runs of their own searches
  (4.84 and 3.30 GHz at tt).
- The model bench's kicks take the top end of the lock band in its measured table.
- The top-band kicks (``kick_top`` and the headroom sweep) keep ``blocks.TUNING_STEP``,
  because band 63 at code 32 is not measured before them.

At tt and ss every one of these decks reaches the 4 ps limit (the band search of the
baseline run at ss tops out at 4.76 GHz). ff stays at 2.5 ps. The fit and kick decks there
print their time points (POINTS), like the tuning and closed-loop decks.

Runs on commit 8297344, each from the worktree's root with its own ``--out`` folder: the
settling bench (``signoff sim signoff/prism_lanes.toml settle --corner tt --at
fref=375000000.0``) beside the pump bench (``signoff sim signoff/prism_lanes.toml pump
--corner tt``), then the model bench (``signoff sim signoff/prism_lanes.toml model
--corner tt``). The baseline is the CI run of e00a8db, whose decks are those of e3d52c0.
No deck stalled. The baseline's fit and kick logs print no POINTS line, so their points
below are the "No. of Data Rows" that ngspice prints, which is the same count.

.. list-table::
   :header-rows: 1

   * - Deck
     - Step
     - Points before
     - Points after
     - CPU before
     - CPU after
   * - settle: fit
     - 3 to 4 ps
     - 5,928
     - 4,466
     - 507.2 s
     - 411.1 s
   * - settle: kick, kicked and quiet
     - 3 to 4 ps
     - 3,790
     - 2,854
     - 125.8 s
     - 97.5 s
   * - settle: choose_coarse, choose_fine, cycles, settle (unchanged)
     - 3 and 4 ps
     - 6,867, 6,444, 7,331, 33,604
     - the same
     - 2,674.2 s
     - 2,722.7 s
   * - pump: kick_4g5, kicked and quiet
     - 3 to 4 ps
     - 25,412
     - 19,134
     - 778.5 s
     - 580.2 s
   * - pump: kick_3g0, kicked and quiet
     - 3 to 4 ps
     - 11,903
     - 8,962
     - 319.8 s
     - 261.5 s
   * - pump: kick_top, kicked and quiet (unchanged)
     - 3 ps
     - 11,904
     - 11,904
     - 362.4 s
     - 358.6 s
   * - model: four kick decks
     - 3 to 4 ps
     - 7,580
     - 5,708
     - 217.7 s
     - 175.9 s
   * - model: model_seed0, model_round0_0 (unchanged)
     - 3 ps
     - 5,598, 16,596
     - the same
     - 390.9 s
     - 432.1 s

Every changed deck takes 24.7% fewer points. The machine was loaded in both runs
(the baseline more so), and the unchanged decks took 0.95 to 1.16 of their baseline CPU. The bench totals (cpu_s) went from 3,308.0 to
3,231.2 s (settling, where the 48-cycle run dominates), 1,863.8 to 1,593.7 s (pump) and
621.3 to 621.1 s (model, whose unchanged tuning round took 41.6 s more).

Every band and code pick is the same: band 38, lock code 22 and start code 20 in the
settling bench, bands 7 and 38 at code 15 in the pump and model benches. The unchanged
decks (the tuning decks, the ten transistor cycles and the pump's top-band kicks) gave
the same figures to every printed digit: start_error_ui, cycles_start_error_ui,
count_error, correction_share, power_mw, both slot phases and every top-band figure. The
figures that moved:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Move
   * - settle f_lock_ghz
     - 4.50156
     - 4.49878
     - -0.062%
   * - settle step_pct
     - 0.3811
     - 0.3805
     - -0.0006
   * - settle kp
     - 0.2409
     - 0.2402
     - -0.29%
   * - settle lock_error_ui
     - 0.1600
     - 0.0301
     - -0.1299 UI
   * - settle final_code
     - 20
     - 21
     - one step
   * - settle model_error_settling_pct
     - 38.646
     - 38.760
     - +0.114
   * - settle model_error_pct
     - 5.213
     - 7.723
     - +2.510
   * - pump kp_3g0 (lead and lag 0.1 and 0.5 UI)
     - 0.2663 (0.2694, 0.2645, 0.2651, 0.2660)
     - 0.2670 (0.2711, 0.2667, 0.2650, 0.2653)
     - +0.26% (-0.26 to +0.83%)
   * - pump kp_4g5 (lead and lag 0.1 and 0.5 UI)
     - 0.2425 (0.2439, 0.2416, 0.2410, 0.2434)
     - 0.2426 (0.2447, 0.2405, 0.2420, 0.2433)
     - +0.04% (-0.46 to +0.42%)
   * - pump tau_3g0_ns, tau_4g5_ns
     - 2.175, 1.885
     - 2.170, 1.869
     - -0.23%, -0.85%
   * - pump kp_b38_c0, kp_b38_c32
     - 0.2386, 0.2336
     - 0.2390, 0.2317
     - +0.17%, -0.81%
   * - pump kp_min, kp_max
     - 0.2336, 0.2663
     - 0.2317, 0.2670
     - -0.0019, +0.0007
   * - pump kp_code_spread_pct
     - 3.730
     - 4.589
     - +0.859
   * - pump kick_mismatch_pct
     - 1.833
     - 1.755
     - -0.078
   * - model kp_250, bw250_mhz
     - 0.2651, 12.689
     - 0.2642, 12.633
     - -0.34%, -0.44%
   * - model kp_375, bw375_mhz
     - 0.2430, 17.801
     - 0.2427, 17.776
     - -0.12%, -0.14%

The kick gains move by up to 0.8%. The largest moves are in the 0.1 UI gains, whose
settled advance is only about 9 ps at 3.0 GHz, and at code 32, where the ring runs
fastest. kp_code_spread_pct is the spread of three gains, so the -0.81% at code 32 moves
it by 0.86 points. kp_min now sits 0.0017 above the kp_low row's 0.23, where it sat
0.0036 above, and kp_max 0.0030 under kp_high's 0.27 (0.0037 before). The pump vcp
figures and iunit_icp_pct did not move, and neither did the model bench's lock figures
(lock_us 1.6834, 422 and 408 cycles).

The fit reads the ring 0.06% slower at 4 ps, about a sixth of a storage step, so the lock
frequency moved from 1.56 MHz above the 4.5 GHz target to 1.22 MHz below it. The lock code
stays 22, but the two figures that rest on the fitted curve moved a long way:

- The ten transistor cycles are the same deck and gave the same errors to every digit.
  The model that they are compared with now drifts 0.003 UI a cycle slow at code 22, where
  it drifted 0.004 UI fast, so model_error_pct rose from 5.213 to 7.723% (row
  model_agreement, at most 20%).
- The behavioural settling run, whose ring is the fitted curve, now steps from code 20 to
  21 at cycle 8 (counted from 0) and rests at 0.027 UI, where before it never stepped and rested at
  0.158 UI at code 20. lock_error_ui fell from 0.1600 to 0.0301 UI (rows lock_typical and
  lock_corners, at most 0.2 UI), and model_error_settling_pct moved from 38.646 to 38.760%
  (row model_agreement_typical, at most 20%, missed before and after).

So the settling run at tt and 375 MHz sits close to the window's edge at code 20, and a
0.06% change in the fitted ring decides whether it steps. The closed-loop decks step at
4 ps themselves, so the fit then reads the ring at the same step as the loop it stands in
for. The settling bench at 250 MHz, and the benches at ss and ff, were not run with this
change.

The change is not adopted. Steps are adopted only where the comparison run gives the same
picks and the same figures to their printed precision, and here Kp, the bandwidths and
both settling figures moved, one of them from resting outside the window to stepping once.
Main keeps the fit and kick decks at blocks.TUNING_STEP; commit 8297344 keeps the change.
The finding stands on its own: the settling run at tt and 375 MHz rests within a sixth of
a storage step of its decision, so a 0.06% error in the fitted ring decides lock_error_ui.

Band searches shared between benches
------------------------------------

Every bench that needs a lock point runs its own band search, and at one corner the decks
are the same: choose_coarse in both settling runs and in the pump and storage benches, and
choose_fine for 3.0 or 4.5 GHz in one settling run and in the pump and storage benches. In
the CI run of e00a8db the four choose_coarse outputs at tt had the same md5 sum, so each
corner simulated seven of its ten band search decks again, about 900 CPU s a corner.

blocks.run_spice now keeps every deck's outputs in spec/.decks, beside the bench folders of
one sign-off run, under a digest of all that the deck simulates: its own lines, the
corner header and the subcircuits that it reaches. The header's fref parameter is left out
of the digest unless the deck or one of those subcircuits reads fref, since the two
settling runs at a corner differ only there. The first bench to reach a deck runs it under
a file lock, and a bench that reaches it later, or waits on the lock, copies its outputs and
prints "0.0 s cpu, the same deck as" the first run. A deck outside a sign-off run's spec
folder runs as before.

Check run: three band searches for 4.5 GHz at tt started at once in three bench folders of
one run folder, with the header and cells of the CI run's pump, storage and 375 MHz
settling folders (a driver of blocks.choose_band_code in three forked processes). The pump
folder ran choose_coarse (153.8 s) and choose_fine (131.3 s), and the other two waited and
read them. All three picked band 38, code 15, and the six outputs have the md5 sums of the
CI run's own choose_coarse.txt and choose_fine.txt, so no figure can move. The signoff sim
run of the bias bench at tt on the same code gave the figures of the CI run.

In CI f54359f (a CI run on a clean clone) nine choose_coarse decks were read from another
bench's run, 1,334 CPU s that were not spent, and every figure came out as in CI e00a8db.
No choose_fine deck was shared, although the digests match: the pump and storage benches
run their fine searches in subfolders of their bench folders (3g0, 4g5, lock_3ghz,
lock_4.5ghz), and blocks.deck_store looks for spec only two levels up, so those decks ran
without the store. Looking further up would share about four fine searches a corner more.

Ring too slow with junction geometry
------------------------------------

With junction geometry on every device (commit 08ad7bc) the ring lost about a third of its
speed, and the tuning bench could not read its slow bands.

**Tuning window and step.** The bench read each point over 0.73 ns, fewer than three
crossings at the slowest bands once the ring slowed. The slot is now 1.75 ns, so the
window after settling is 1.23 ns, over two whole periods at 2.1 GHz. The first runs of the
longer slot at a round 4 ps (``signoff sim signoff/prism_lanes.toml tuning`` on the
circuits of 08ad7bc, every corner) all stopped in tuning0 at 32 ns with "timestep too
small" at a source branch (vs31 at tt and ss, vb5 at ff). 32 ns is a slot edge and a whole
number of 4 ps steps, and the same tt deck cut to 34 ns ran through at 3.9 ps (hand run),
so the stop was the breakpoint on the step grid and not the circuit.

**Baseline.** The tuning bench at 3.9 ps on the circuits of 08ad7bc (the bench of 83850ce
with a 3.9 ps step at every corner). At tt and ss it printed its range figures and then
failed, because 4.5 GHz lies outside every band. At ff it ran through.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_band0_c0
     - 1.5162 GHz
     - 1.3668 GHz
     - 1.7350 GHz
   * - f_band63_c32
     - 3.7973 GHz
     - 3.1880 GHz
     - 4.6532 GHz
   * - overlap
     - 9.781%
     - 8.598%
     - 10.768%
   * - band_step_max
     - 2.912%
     - 3.021%
     - 2.790%
   * - vring at band 63, code 32
     - 0.4242 V
     - 0.4140 V
     - 0.4324 V
   * - gamma at bands 0, 32, 63
     - 0.759, 0.700, 0.674
     - 0.736, 0.659, 0.633
     - 0.806, 0.741, 0.705
   * - unit step
     - 0.357 to 0.410%
     - 0.320 to 0.384%
     - 0.380 to 0.441%
   * - CPU
     - 421.8 s
     - 390.8 s
     - 459.6 s

range_high_margin wants 4.75 GHz at ss and range_low_margin 2.85 GHz at ff, so the ring
needed 1.49 times its speed at the top of ss and could gain at most 1.64 times at the
bottom of ff. The frequency goes as stage current over node capacitance and swing. Every
output node carries the drains of all 82 units of its stage, enabled or not, and the
gates of the next stage and of the keepers. The junctions add to the drains, so the
capacitance had to come down from the gates and the keepers. More current would lift vring
and eat the pump's headroom (finding S1).

**Study decks.** Hand runs of a four-point tuning deck (blocks.tuning_deck at 3.9 ps:
band 0 and band 63 at codes 0 and 32) with the bias, buffers and divider of 08ad7bc and a
changed ring.sp:

.. list-table::
   :header-rows: 1

   * - Ring
     - Corner
     - Band 0, code 0
     - Band 63, code 32
     - vring
     - gamma, bands 0 and 63
   * - stages at l=20n
     - tt
     - 1.8170 GHz
     - 4.8854 GHz
     - 0.373 to 0.392 V
     - 0.809, 0.729
   * - l=20n, keepers halved
     - tt
     - 2.2954 GHz
     - 6.1647 GHz
     - 0.379 to 0.398 V
     - 0.784, 0.731
   * - l=20n, keepers halved
     - ss
     - 2.1391 GHz
     - 5.3375 GHz
     - 0.361 to 0.387 V
     - 0.729, 0.690
   * - l=20n, keepers halved
     - ff
     - 2.6378 GHz
     - 7.5266 GHz
     - 0.394 to 0.409 V
     - 0.842, 0.758
   * - l=20n, master of 300 fins (1.33 times the current)
     - tt
     - 2.2552 GHz
     - 5.8745 GHz
     - 0.402 to 0.422 V
     - 0.787, 0.708
   * - l=30n, keepers halved
     - ss
     - 1.9233 GHz
     - 4.6155 GHz
     - 0.382 to 0.408 V
     - 0.702, 0.662
   * - l=30n, keepers halved
     - ff
     - 2.4158 GHz
     - 6.6265 GHz
     - 0.407 to 0.424 V
     - 0.817, 0.727

- l=20n alone gave 1.2 to 1.3 times the speed at tt, not enough.
- The smaller master reached 0.95 to 0.98 of the speed of halving the keepers, with vring
  23 mV higher, so it costs pump headroom. Dropped.
- l=30n with half the keepers misses range_high_margin at ss (4.62 GHz). Dropped.
- l=20n with half the keepers sits between both margins at the corners that set them, and
  lowers vring. Adopted.

**Revised stage.** Every stage device is at l=20n, and the keepers have half the units of
each slice (11, 2, 4, 8 and 16 single-fin pairs), so a keeper pair has a quarter of the
main inverter's fins. The band dac, master, feed, units and width switches are unchanged,
so the ring draws the same current, and the phase buffers and the divider are unchanged.
The flicker benefit of the longer stage device is given up, since no length above the
minimum meets range_high_margin at ss. No noise run was made.

The tuning bench on 83850ce (``signoff sim signoff/prism_lanes.toml tuning --corner C``),
at the rule's limit for each corner's fastest point:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_band0_c0 (range_low_margin, at most 2.85 GHz)
     - 2.2958 GHz
     - 2.1392 GHz
     - 2.6380 GHz
   * - f_band63_c32 (range_high_margin, at least 4.75 GHz)
     - 6.1718 GHz
     - 5.3390 GHz
     - 7.5418 GHz
   * - overlap (at least 6%)
     - 10.641%
     - 9.406%
     - 11.424%
   * - band_step_max (at most 3.5%)
     - 2.752%
     - 2.991%
     - 3.004%
   * - vring at band 63, code 32
     - 0.3958 V
     - 0.3803 V
     - 0.4087 V
   * - VDD less vring there
     - 0.3042 V
     - 0.2847 V
     - 0.3263 V
   * - gamma at bands 0, 32, 63
     - 0.783, 0.758, 0.733
     - 0.724, 0.715, 0.690
     - 0.844, 0.792, 0.762
   * - unit step
     - 0.394 to 0.428%
     - 0.359 to 0.400%
     - 0.414 to 0.464%
   * - step, steps_per_cycle_min
     - 3.1 ps, 52.27
     - 3.6 ps, 52.03
     - 2.6 ps, 51.00
   * - CPU
     - 546.3 s
     - 449.7 s
     - 637.0 s

Every row of the bench is met at every corner and every deck ran through. The ring runs
1.51 to 1.68 times its speed at 08ad7bc. The top band keeps 12.4% over range_high_margin
at ss, and band 0 at ff sits 7.4% under range_low_margin. vring at the top band fell by
24 to 34 mV, so VDD less vring there is 0.285 V at ss against 0.251 V at 08ad7bc. gamma
rose by up to 0.06 (at most 9%) except at band 0 of ss, where it fell by 0.01, and the unit
step rose with it by 4 to 12%. Against the bare devices of the CI run of e00a8db, gamma is
about 0.1 higher (0.07 to 0.11 at tt), and Kp moves with it (pump runs below). The steps are at the rule's limit for band 63 at code 32,
which the bench checks, and not at the 6.67 ps of the 3.0 GHz output period, because the
bench measures up to 7.5 GHz. Each chunk costs more CPU than at 3.9 ps because the steps
are smaller.

The divider deck at ss with junction geometry (``signoff sim signoff/prism_lanes.toml
divider --corner ss``) divides by 12 at 3.0, 4.5 and 5.5 GHz and div4 by 4 at 4.5 GHz, and
so do the same decks at tt and ff. The revised ring reaches 6.2, 5.3 and 7.5 GHz at the
top band, beyond the deck's 5.5 GHz, so the deck of each corner was run again by hand at
6.2 and 6.5 GHz (tt), 5.4 and 5.6 GHz (ss) and 6.5, 7.5 and 8.0 GHz (ff), and it divided
by 12 at every one. The divider is unchanged. The buffer deck at ss and ff gives a duty cycle of 0.496 to
0.508 and delays of 30.7 and 19.0 ps at 4.5 GHz, with 1.45 and 1.30 fF of input
capacitance.

Half the keepers still hold the two halves of the ring in antiphase. A hand run of the
tuning deck at band 0, code 0 and band 63, code 32 with p0 to p7 saved (at the bench's
steps) gave phase edges 45.0 degrees apart within 0.3 degrees at ss and ff, with a ring
swing of 0.246 and 0.339 V at ss and 0.319 and 0.388 V at ff.

**Larger step.** The first chunk of the ff tuning deck of that run (tuning0.sp, bands 0
up at code 0) also went through at 6.66 ps, 12,185 points in 125.4 CPU s against 202.5 s
at 2.6 ps (hand run). Its top bands then have fewer than 50 steps a cycle, so the bench
keeps the steps above.

**Pump with the revised ring.** The pump bench (``signoff sim signoff/prism_lanes.toml
pump --corner C`` on 83850ce, chargepump.sp unchanged, 700, 634 and 821 CPU s at tt, ss
and ff) against the bare devices of the CI run of e00a8db:

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - tt
     - ss
     - ff
   * - kp_low, kp_high (0.23 to 0.27)
     - e00a8db
     - 0.234 to 0.266
     - 0.195 to 0.249
     - 0.265 to 0.292
   * - kp_low, kp_high (0.23 to 0.27)
     - 83850ce
     - 0.272 to 0.302
     - 0.236 to 0.287
     - 0.301 to 0.322
   * - kick_balance (at most 5%)
     - e00a8db
     - 1.8%
     - 4.9%
     - 7.5%
   * - kick_balance (at most 5%)
     - 83850ce
     - 2.623%
     - 5.892%
     - 2.123%
   * - pump_headroom (at least 0.245 V)
     - e00a8db
     - 0.254 V
     - 0.236 V
     - 0.269 V
   * - pump_headroom (at least 0.245 V)
     - 83850ce
     - 0.280 V
     - 0.267 V
     - 0.289 V

The lower vring gives pump_headroom 21 to 31 mV more, so that row is now met at ss. Kp
follows gamma up, by 10 to 21%. kp_high now misses at every corner (0.302 at tt and 0.287
at ss, both at the 3.0 GHz lock point, and 0.322 at ff), and kick_balance misses at ss by
0.9 points (0.1 UI kicks at the 3.0 GHz lock point, band 14). At tt, gamma at bands 0, 32
and 63 was 0.71, 0.65 and 0.63 in CI e00a8db, 0.759, 0.700 and 0.674 at 08ad7bc and is
0.783, 0.758 and 0.733 now, so the junction geometry and the shorter stage devices each
brought about half of the rise. The pump copies a fixed share of the ring's feed, so its
ratio Icp/Iring is the lever for the kp rows, and chargepump.sp is not changed here. Centring alone cannot meet both rows, because Kp still
spreads from 0.236 to 0.322 over the corners, wider than the window (finding T11).

**Storage bank with the revised ring.** The storage bench (``signoff sim
signoff/prism_lanes.toml storage --corner C`` on 83850ce, storage_bank.sp unchanged) fails
at tt and ff.

- At tt it stopped with "no cycle came within 3 ps of the up window". Read back from its
  estimate runs with the bench's own functions, the window edges sit at 0.222 and 0.240 UI
  at 3.0 GHz and 0.214 and 0.217 UI at 4.5 GHz, against 0.1125 to 0.1375 UI for the
  storage_window rows and 0.1217 to 0.1283 UI in the CI run of e00a8db. The estimate
  runs lead by 0.156 UI, which now falls inside the window.
- The cause is the window replica (storage_stage in storage_bank.sp). It is a copy of the
  old stage at l=40n with keepers at half the main inverter, while the ring's stage became
  about 1.6 times faster, so the windows came out about 1.7 times their old width in UI.
  The replica must follow the new stage.
- A scratch copy with the replica's stage devices at half their length and half their
  keepers, as in the ring (hand study, storage bench at tt, not committed), went much too
  far: 0.053 and 0.059 UI at 3.0 GHz and 0.023 and 0.024 UI at 4.5 GHz. The replica
  needs its own sizing against the new stage, and storage_bank.sp is not changed here.
- At ff the bank's start deck, which holds no ring, found no start at either lock point
  ("timestep too small" at the first time points, at xref_driver and vb5). The ring's
  lock points at ff moved from bands 25 and 63 at 08ad7bc to bands 2 and 22. The same
  deck with only the band bits changed (hand runs) fails at bands 1, 2 and 22 and runs
  at bands 3, 10, 25, 40 and 63, so the bank's start at some bands is at fault (finding
  T2), not the ring.

The tuning, pump, divider and buffer benches are the only ones run on the revised ring.
The model, settling, storage (apart from the runs above), bias, drift and loop benches
have not been run with junction geometry.

Detector outputs too weak for the pump and the storage bank
-----------------------------------------------------------

The detector drove the pump's 128-fin switches and the storage bank's hold latches from
the x1 inverters of its flip-flops, and its bench loaded each output with 2 fF. We rebuilt
the bench on the real load first and then gave the detector tapered output buffers.

**Bench on the real load.** The PFD bench now instantiates the charge pump as the top
level connects it (the ring replaced by its 400-fin master diode carrying 286 uA, the
master's share of the 549 uA feed at band 38, code 16 in a hand operating point of the
bias and ring feed at tt, and vring at 0.41 V). We first instantiated the whole storage
bank as well, with vwin held at 0.41 V and the bank preset to code 16 through cycle 0. At
tt (hand run of that deck with the detector of 08ad7bc) it reproduced the review's
figures: up rose in 63.5 ps and dn in 42.1 ps, up was 64.1 ps wide against 86.0 ps for dn
at zero error, and the detector's offset (up width minus dn width, less the error at the
ref and fb pins) was -20.9 ps. At ss up reached only 0.677 of VDD and the offset was -43.4
ps. The deck took 8.5 CPU minutes at tt. At ff and -40 C it found no operating point: gmin
and source stepping failed, reported at the reference driver, with the detector's set
nodes held by .ic, with the cells held at code 16, with KLU, with a 1 TOhm shunt on every
node, with preset low at the start, and with the bank's ref input on an ideal source. The
bank alone (its inputs on sources, no detector, no pump) failed the same way. A start with
uic had not finished after 15 wall minutes and was stopped.

The bench therefore takes a copy of the bank's first two gate levels on up and dn: the
hold latches, their inverters and the replica drivers, instantiated from
circuits/storage_bank.sp, with the latches cleared 1 ns after each reference edge. The
copy costs about one CPU minute a corner and agrees with the whole bank at tt within
0.4 ps of offset and 1.5 ps of width, before and after the change below:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - whole bank, 08ad7bc detector
     - copy, 08ad7bc detector
     - whole bank, new detector
     - copy, new detector
   * - up and dn width at zero error
     - 64.1, 86.0 ps
     - 65.0, 85.4 ps
     - 92.7, 94.2 ps
     - 93.5, 93.6 ps
   * - offset at zero error
     - -20.9 ps
     - -20.5 ps
     - -0.5 ps
     - -0.1 ps
   * - up and dn rise, 10 to 90%
     - 63.5, 42.1 ps
     - 63.5, 42.0 ps
     - 7.6, 7.4 ps
     - 7.6, 7.4 ps

The whole-bank runs are hand runs of the first version of the bench (08ad7bc detector, and
the new detector with upb at 17/23 fins, see attempt 5); the copy runs are ``signoff sim``
of commit 888e775 from copies of the tree.

**Buffers.** Each output gets two inverters behind the flip-flop's x1 output, 6/8 fins
(n/p) and then 16/24 fins, a fanout of about 3.5 a stage into 128 switch fins and a latch
input. The buffers sit outside the reset loop, so the reset delay and the pulse at the
flip-flops do not change. Attempts, all hand runs at tt of a fast copy of the bench with
the bank's hold latches alone, cleared by a source:

1. Equal buffers on every output: edges of 7 to 9 ps and full swing, offset -2.2 ps and
   pump offset (upb low against dn high, less the pins' error) -1.1 ps. up rose 1.7 ps
   after dn and fell 0.6 ps before it, because the p-type switch behind up loads it more
   on the rise than the n-type switch loads dn.
2. up's last p-device at 30 fins: offset -1.1 ps. The larger gate slows up's middle node,
   so the rise gained only 0.2 ps.
3. As 2, with up's middle n-device at 7 fins: offset 0.0 ps, but up still rose 0.9 ps late
   and fell 0.9 ps late.
4. up's middle stage at 8/6 and 9/5 fins (n/p), the input load unchanged: offsets +2.1
   and +4.5 ps. One fin moved between the n and p devices moves the rise by -1.1 ps and
   the fall by +1.1 ps.
5. up's middle stage at 7/7 and upb's last stage at 17/23: offset -0.1 ps, pump offset
   -0.7 ps. upb at 16/24 with its middle at 5/9 gave +1.0 ps. Checked at ss and at ff,
   125 C, 0.665 V on the same deck: offsets within 0.9 ps, pump offsets within 1.7 ps.
6. upb's last stage at 18/22: pump offset -0.2 ps, kept.

The 32 transistors added take the whole-loop deck from 1,705 to 1,737. Figures of
``signoff sim signoff/prism_lanes.toml pfd`` at commit 888e775 (after) and of the same
bench with circuits/pfd.sp of 08ad7bc (before), from copies of the tree; ff hot is
``--corner ff --at temp=125 --at vdd=0.665``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
     - ff hot before
     - ff hot after
   * - up, dn width at zero error (ps)
     - 65.0, 85.4
     - 93.5, 93.6
     - 53.4, 93.0
     - 107.8, 107.9
     - 66.7, 77.8
     - 81.1, 81.1
     - 41.4, 68.1
     - 75.9, 76.2
   * - up width, ref 22 ps ahead; dn width, ref 22 ps behind (ps)
     - 85.7, 106.6
     - 113.1, 114.2
     - 76.9, 112.5
     - 126.0, 127.0
     - 87.3, 99.9
     - 101.5, 102.5
     - 63.7, 89.4
     - 94.8, 96.5
   * - up, dn rise 10 to 90% (ps)
     - 63.5, 42.0
     - 7.6, 7.4
     - none, 60.7
     - 12.3, 10.9
     - 41.0, 31.1
     - 5.1, 5.5
     - none, 42.2
     - 8.3, 7.8
   * - upb, dnb fall 90 to 10% (ps)
     - 37.1, 37.4
     - 7.5, 6.8
     - 53.4, 51.6
     - 10.8, 9.6
     - 27.7, 27.6
     - 5.7, 5.0
     - 43.9, 36.8
     - 8.2, 6.8
   * - up, dn high level over VDD
     - 0.956, 0.998
     - 1.027, 1.025
     - 0.771, 0.987
     - 1.021, 1.021
     - 0.994, 0.998
     - 1.031, 1.026
     - 0.826, 0.982
     - 1.024, 1.022
   * - offset at zero error (ps)
     - -20.5
     - -0.1
     - -39.5
     - 0.0
     - -11.1
     - 0.0
     - -26.7
     - -0.3
   * - offset, ref 11 ps ahead, behind (ps)
     - -19.8, -21.1
     - 0.0, -0.4
     - -36.5, -41.5
     - 0.1, -0.3
     - -10.9, -11.8
     - 0.1, -0.3
     - -24.5, -28.3
     - -0.2, -0.7
   * - offset, ref 22 ps ahead, behind (ps)
     - -19.4, -21.7
     - 0.0, -0.5
     - -34.1, -42.1
     - 0.1, -0.5
     - -10.8, -12.3
     - 0.1, -0.4
     - -23.2, -29.1
     - -0.2, -0.8
   * - pump offset, zero error (ps)
     - 15.7
     - -0.2
     - 28.0
     - -0.4
     - 7.1
     - -0.2
     - 18.1
     - 0.0
   * - up, dn pulse at zero error, mean (ps)
     - 75.2
     - 93.5
     - 73.2
     - 107.8
     - 72.3
     - 81.1
     - 54.8
     - 76.1
   * - detector supply power (uW)
     - 7.8
     - 12.5
     - 6.9
     - 11.5
     - 9.3
     - 14.8
     - 8.5
     - 14.1

"none" is a pulse that never reached 90% of VDD in its cycle. The ff hot rise of up before
the change printed as 8,067 ps, a crossing found cycles later, for the same reason. The
high levels over 1 after the change are a 14 to 23 mV overshoot from the switches' drain
coupling. Before the change up and dn were measured at different edges: the bank, which
compares the rising edges, saw 11 to 40 ps less lead than the pins, while the pump's
source, switched by upb, conducted 7 to 28 ps longer than its sink. With ref 2 ps ahead
and behind, up minus dn is now 1.7 to 2.0 ps and -2.1 to -2.4 ps at every corner, so there
is no dead zone.

Not run: the settling, pump, model and loop benches with the new detector. The settling
bench at tt and 375 MHz (``signoff sim ... settle --corner tt --at fref=375e6`` at 888e775)
stopped in its band search, a deck with no detector in it ("2 crossings of 0.35 in [4.5,
5.23] ns, need at least 3"): with junction geometry on every device the ring does not yet
reach the search's frequencies ("Junction geometry and the step stall"). So the loop
figures in the README still come from the detector of 08ad7bc.

Supply-independent bias reference
---------------------------------

The supply-referenced bias made iref = (VDD - VSG)/R, so a locked ring held at its band and
code moved from -7.7% to +27.1% over temperature and supply at ff (``drift_reach``). The
bias now holds the gate-source voltage of one nmos across a resistor (doc/bias.rst), and
the drift bench was rewritten to hold each corner's lock points at the four ends of
temperature and supply. The attempts, in order:

- **Ideal source in the held deck.** To measure the ring's own drift, iref came from an
  ideal current source (hand runs of ``DRIFT_SOURCE=ideal`` on the uncommitted tree based on
  08ad7bc). At tt, -40 C the operating point failed ("trouble with node bias_out"), at
  0.665 V with no start value and at 0.735 V with ``.nodeset v(iref)=0.35``, with more
  gmin and source steps, and with a pwl start at zero. A hand copy of the same deck with
  the bias converged. The ideal mode now solves the operating point with the bias and
  hands over to the fixed source within 20 ps through a behavioural source that takes the
  bias's current away. A hand run of the 0.735 V deck read 8.837 uA flat in every slot.
- **Band search in the tuning deck's slots.** The first held-deck bench searched with
  ``blocks.measure_tuning``. Band 0 at code 16 runs at about 1.6 GHz at tt on this ring
  and its 0.73 ns window held two crossings, so the search failed. The bench now searches
  with its own stepped deck, one 375 MHz reference cycle a point and a 1.6 ns window.
- **First reference, one core leg of two fins.** iref = 2 vgs/R with Nvt of two fins,
  78 kOhm, no supply term. Hand DC runs at tt: -9.9% from -40 to 125 C, +0.27% from 0.665
  to 0.735 V. The bias bench at ff stalled while the bias was disabled (0.79 us, "trouble
  with node vring_hold#branch"), because y then floated. An nmos now parks y. iref at ss
  was 7.1 uA against 7.6 uA of the old bias, and band 63 at code 16 no longer reached
  3.0 GHz there, so the search also tries the top band's upper codes, and Rvt came down.
- **The ring's own drift.** With iref held (hand runs of the ideal mode on the same tree,
  iref 8.84, 7.72 and 12.05 uA), the ring rises with the supply at every lock point (2.9
  to 4.4% over 0.665 to 0.735 V), but its temperature coefficient changes sign with the
  band: +6.1% from -40 to 125 C at ff in band 23 (3.0 GHz), -1.1% at ff in band 62
  (4.5 GHz), +3.1% at tt in band 42 and -1.1% at ss in band 59. One iref cannot cancel
  both. A linear fit of an ideal iref over temperature and supply against those four
  tables leaves at least 4.15% at the worst end when each corner locks at its own
  temperature and supply, and 4.07% of spread over the four ends.
- **Supply trim.** Rsup from vdd into ra (switched off with en) gives iref a negative
  supply coefficient against the ring's positive one. Hand DC sweeps of the bias alone
  over trims, with the held drift predicted from the tables above, picked Rsup between
  400 and 500 kOhm.
- **Fine temperature trim by a larger Npy.** Npy of 16 legs with Nvt of 4 fins gave a
  finer leg step, but the bias bench at ff found no operating point. Npy of 6 legs with
  Nvt of one fin solved into a second, railed state at ff (41 uA, ra at 0.69 V), and 5
  legs did at one end for each of three Rsup values (hand DC runs, Nfb of four fins). The
  loop has a positive path through Npy, y, Nfb and Npd, and once Npr drops into triode
  near vdd nothing holds it. Nfb was cut to one fin, and no trim from 3 to 7 legs then
  found that state.
- **Tail switch.** The cut-off switch below Nfb and Nstart left that node floating when
  disabled, and the bias bench at ff stalled at the en driver. The switch went, and Npark,
  Nparkstart and the pmos switches of Rsup and Rpu now do its work. Rpu first hung from
  Rsup's switch, whose drop then entered the reference, so each has its own switch.
- **Commit ea8f581** (Npy 5 legs, Nvt one fin, Nfb one fin, Rvt 81 kOhm, Rsup 470 kOhm,
  Cy 100 fF). The bias bench met both rows at every corner (19, 34 and 9 cycles; 0.0192,
  0.0233 and 0.0143%). Cy of 200 fF had given 58 cycles at ss, a bias wait of 87 cycles
  against the register's 75, and 50 fF gave 30; 100 and 50 fF both showed no undershoot
  after a 5% supply step. The drift bench gave -1.85% at tt and +4.43% at ss (sim drift
  at ea8f581), and at ff the deck at -40 C and 0.665 V had no operating point ("trouble
  with node xbias.pref"). A first fix, 1,000 Newton iterations, had cured tt at 0.735 V.
- **Commit 3e495db.** Nfb of two fins solved that deck, but left iref almost flat over
  temperature, so Npy went to 4 legs and Rvt to 78 kOhm. The held decks then also held the
  bias's own solution, solved alone with the ring's feed, by ``.ic`` during the operating
  point. It failed again at tt, -40 C, 0.665 V (sim drift at 3e495db).
- **Commit 815bd62.** A 10 GOhm shunt on every node (``rshunt``) with the 1,000 iterations
  solved all seventeen held decks' operating points at the three corners (hand runs), so
  the held solution was taken out again.
- **Result at 815bd62** (sim drift at tt, ss and ff). Held at the 3.0 GHz lock point, the
  ring moves at most -1.20% at tt, +4.24% at ss and +3.67% at ff, against +13.68%, +12.74%
  and +15.34% with the earlier bias on the same bench (and -13.85% at ff, 4.5 GHz). The
  storage reach now covers every end (margins 3.99%, 1.98% and 2.37%, against -7.67%,
  -7.51% and -10.87%). +-2% is met at tt only. The ring's own drift at that commit (the
  ideal mode) confirms the sign change with the band, so the ss and ff misses stay until
  the ring's temperature coefficient is made the same across the bands or the reference
  is given a band-dependent trim. At ff the new iref (10.76 against 11.57 uA) no longer
  reaches 4.5 GHz on this ring, so that lock point is not held anywhere.

Steps and the reference driver with junction geometry
-----------------------------------------------------

With junction geometry on every project device (commit 08ad7bc) we looked again for the
largest fixed step of the storage, settling and kick decks, and at the stalls that name
the reference driver's drain (xdriver.n_m0_d). Every figure below is schematic.

**How the runs were made.** On 08ad7bc every bench stops in its first band search, before
any deck of interest: the tuning window (TUNING_SLOT less TUNING_SETTLE, 0.73 ns) holds only
two crossings of the slowest bands ("2 crossings of 0.35 in [4.5e-09, 5.23e-09], need at
least 3", settle at tt and storage at ff). The ring revision owns that window, so the
committed benches keep it. The study ran ``signoff sim`` from scratch copies of the tree
with TUNING_SLOT at 1.75 ns, the same in the baseline and in every trial copy. To hold three
ngspice runs at a time, the copies ran the storage bench's two lock points one after the
other (JOBS = 1) and the settling bench's runs at ff one after the other, and the copies of
one comparison shared the deck store of the baseline run, so that identical band search,
fit and kick decks ran once. Hand runs are decks copied from those build folders with the
tran line edited.

**The reference driver.** The kit's INVx4_ASAP7_75t_L is parasitic-extracted. Its drains
are joined to the output by 0.03 Ohm resistors with no capacitance at all, and its devices
carry no junction geometry. Hand runs at tt:

- The driver alone with 2 fF on ref, fed by the bench's PWL (20 ps ramps), or by the same
  PWL through 1 kOhm and 20 fF, ran 12 ns at free steps with a maximum of 8, 20 and 50 ps.
- A behavioural settling deck built with settle.py's own functions (band 7, code 23, a
  made-up quadratic in place of the fit, reference edges from 5 ns at 250 MHz) stalled at
  free steps with a 20 ps maximum at 5.084 ns, 64 ps after the first reference edge. In the
  last accepted 20 ps step the slot counter's second flip-flop (xstore.xc1) had switched
  0.46 V. With a 10 ps maximum it stalled at 12.975 ns, where the feedback driver's input
  (the behavioural divider's edge) had moved 0.30 V in one step. With a 6.67 ps maximum it
  ran 20 ns in 3,083 points, more than a fixed 6.66 ps takes (3,003).
- The same deck with the driver on 10 Ohm and 200 fF stalled at 5.084 ns again, now naming
  vdd_ref. With the source's edge rounded by 1 kOhm and 20 fF it stalled at 1.231 ns, naming
  ref_source, and with both at 1.255 ns, naming vdd_ref.

So the driver does not set the step of these decks. Once one step has carried a fast edge
whole, ngspice cuts the step down to about 1e-23 s, where every node with capacitance is
held by C/dt and the node that has none, the extracted drain, is the one left to fail the
convergence test. Give that node a neighbour with a finite impedance and the name moves
there, but the stall stays.

The driver does stop the operating point at ff. The storage bench's split start (the bank
deck with vwin on a source, estimate_bank of both lock points, hand runs) failed the
transient operating point at every step from 2.5 to 6.66 ps ("initial timepoint: trouble
with node xref_driver.n_m0_d"). The five kit drivers of that deck sit on vdd_drive, an
ideal source:

.. list-table::
   :header-rows: 1

   * - vdd_drive
     - 3.0 GHz point (band 25)
     - 4.5 GHz point (band 63)
   * - ideal source, 2.5 to 6.66 ps
     - no operating point
     - no operating point
   * - 0.1 Ohm, 6.66 ps
     - no operating point
     - not run
   * - 1 Ohm, with and without 200 fF, 6.66 ps
     - no operating point (vdd_drive)
     - not run
   * - 10 Ohm, with none, 200 fF or 1 pF, 6.66 ps
     - solved
     - solved (200 fF)
   * - 10 Ohm and 200 fF, 2.5 ps
     - solved
     - solved

The benches now feed every kit driver of the loop decks from its own supply pin through
10 Ohm to 200 fF (blocks.driver_supply), in the storage, fit, closed-loop and kick decks.
This is fair because no driver on a chip sees an ideal source. A cell row's rail reaches
the grid through resistance of this order, with decoupling nearby. The 200 fF holds the
supply within about 10 mV over one edge (a few fF charged to 0.7 V), and the RC of 2 ps is
far shorter than the 20 ps edges, so the drivers' delay barely moves, and the closed-loop
decks take the reference driver's delay out with the calibration edge anyway (the 10 mV is
an estimate, not a measurement). With the supply, the storage bench's whole start deck at
ff also solved for both estimate runs, where it had fallen back to the split start, and the
3.0 GHz lock run still falls back to it. The kick deck at ff is a different case (below), and the supply does
not cure it.

**Storage bench at ff.** Runs of the storage bench from the study copies with the driver
supply, and hand runs of its estimate decks (7 and 3.8 ns) at other steps:

.. list-table::
   :header-rows: 1

   * - Step
     - 3.0 GHz point
     - 4.5 GHz point
     - Cause
   * - 6.66 ps (bench)
     - estimate ran through, 646 points
     - estimate stalled at 3.976 ns, 0.18 ns after the third reference edge (22.3 s)
     - singular matrix at xbank.xd2.nswp3, the down delay line's second stage; named vdd_drive
   * - 5 ps (bench)
     - stalled at 0.795 ns (15.0 s)
     - stalled at 0.777 ns (19.2 s)
     - the up and dn drivers' outputs fell 0.50 V in one 5 ps step at the end of their 20 ps
       input ramp; named vdd_drive
   * - 4 ps (hand)
     - 1,016 points, 34.0 s
     - 1,890 points, 63.2 s
     - ran through
   * - 3.33 ps (hand)
     - 1,210 points, 43.5 s
     - 2,240 points, 80.3 s
     - ran through
   * - 2.5 ps (hand)
     - 1,588 points, 52.5 s
     - 2,940 points, 110.5 s
     - ran through
   * - 4 ps (bench, whole)
     - ran through
     - ran through
     - 571.6 CPU s for the decks not read from the store

The stall at 5 ps is the kit driver's own edge. It sharpens a 20 ps ramp to a few ps into
the bank's inputs, far sharper than the detector's 38 to 63 ps edges in the loop (design
review, T13), and nothing in the extracted cell slows it. Slowing it would need a load on
up and dn, which moves the windows, so we left it. storage.MAX_STEP is now 4 ps at ff
(2.5 ps before), the step of tt and ss. The bench at ff and 4 ps gave windows of 0.1120 to
0.1190 UI (0.1120 misses storage_window_low), unit_step_margin 1.106, and no edge, slot,
preset or rail failures, on bands 25 and 63. Without the driver supply the bench found no
operating point at ff at any step, so the run to set against it is the same bench with the
supply at the old 2.5 ps: bands 63 and 25 and codes 22 and 15 again, windows 0.1119 to
0.1193 UI against 0.1120 to 0.1190 UI (each window within 0.0003 UI, 0.07 ps at 4.5 GHz,
under the bench's 0.3 ps deadband), vwin within 0.2 mV, unit_step_margin 1.106 in both and
no failures. The bench took 683.8 CPU s at 2.5 ps and 571.6 s at 4 ps for the decks that
it ran itself.

**Settling bench at 250 MHz.** The ten transistor cycles and the 48-cycle behavioural run
were run from the study copies (``signoff sim signoff/prism_lanes.toml settle --corner tt
--at fref=250e6``, and the same at ff), with hand runs where a bench could not get there:

.. list-table::
   :header-rows: 1

   * - Deck, corner, step
     - Result
     - Points
     - CPU
   * - cycles, tt, 4 ps (baseline)
     - ran through
     - 10,849
     - 417.1 s
   * - cycles, tt, 6.66 ps (two runs)
     - ran through, but the loop ends 0.04 UI off (below)
     - 6,574
     - 287.4 s, 275.3 s
   * - cycles, ff, 6.66 ps (two runs)
     - ran through
     - 6,581
     - 308.2 s, 305.5 s
   * - settle, tt, 4 ps (baseline)
     - ran through
     - 50,058
     - 1,007.1 s
   * - settle, tt, 6.66 ps
     - stalled at 154.66 ns of 197.8 ns, named vdd_ref; singular matrix in the bank's cell
       switches (x15, x16, x22) and delay lines (lu2, d2) just before
     - none written
     - not printed
   * - settle, tt, 5 ps
     - ran through
     - 40,169
     - 843.5 s
   * - settle, ff, 6.66 ps (hand run of settle.py's settling_run, band 25, lock code 22)
     - stalled at 70.68 ns, 0.10 ns after the reference fell in the 17th cycle, named
       vdd_ref, with no singular-matrix warning before it
     - none written
     - not printed
   * - settle, ff, 5 ps (the same hand run)
     - ran through, 0.046 UI at rest, codes 20 to 22
     - 40,176
     - 835.4 s
   * - settle, tt, free steps (made-up deck above)
     - 20 and 10 ps maxima stalled, 6.67 ps ran 20 ns
     - 3,083 in 20 ns
     - 15 to 19 s
   * - kick, ff, 2.5 ps
     - no operating point, with the ideal vdd_drive (xref_driver.n_m0_d) and with the driver
       supply at 10, 100 and 1,000 Ohm and at 1 ps (vdd_drive)
     - none
     - under 1 s

The transistor cycles at 6.66 ps run through at tt and ff, but the figures move. At tt the
error falls from 0.497 UI to 0.041 UI in ten cycles, against 0.498 to -0.004 UI at 4 ps, so
correction_share drops from 1.0071 to 0.9176. A hand run of the baseline's cycles deck at
6.66 ps with the ideal supply gave the same path (0.508 to 0.041 UI, 0.9190), and at 4 ps
with the driver supply the baseline's (0.498 to -0.004 UI, 1.0070), so the step moves it,
not the supply. The transistor ring runs about 0.1% slower at 6.66 ps than at 4 ps, against
a lock code fitted at 3 ps, and the proportional path holds the difference as a static
error. At ff the same cycles deck (hand runs from the settled start of the 6.66 ps run, same
edges) ended at -0.0141 UI at 2.5 ps (17,260 points, 602.5 s), -0.0062 UI at 4 ps (10,846
points, 384.7 s) and 0.0095 UI at 6.66 ps, so correction_share would read 1.028, 1.012 and
0.981. Every one ran through, but the figure follows the step, so loop.MAX_STEP stays at
4 ps at tt and ss and 2.5 ps at ff.

The behavioural run has no transistor ring, and its step now comes from its own table
(settle.SETTLE_STEP, 5 ps at tt and ff, 4 ps at ss). At 6.66 ps it stalled at both corners,
at tt where the bank decides, as on bare devices, so 5 ps is the largest step that ran all
48 cycles. Steps between 5 and 6.66 ps were not tried.

The kick deck at ff (kick_kicked, at the 250 MHz lock point) found no operating point
whatever its supply. The warnings point at the ring's fourth stage and the pump's vcp
during gmin stepping, so it is the missing operating point of the top level at ff (design
review, T2), not the driver, and the settling bench at ff stops there on this commit
before its figures. The bench therefore has no whole run at ff.

**Kick deck at tt.** The settling bench's kick at the 250 MHz lock point (band 40, code 23,
0.5 UI lead), as kick.run_kicks builds it with the driver supply, run by hand at other steps:

.. list-table::
   :header-rows: 1

   * - Step
     - Kp
     - Points, kicked and quiet
     - CPU of the quiet deck
   * - 3 ps (blocks.TUNING_STEP)
     - 0.2549 (0.254925)
     - 1,901 and 1,889
     - 21.6 s
   * - 4 ps
     - 0.2549 (0.254853)
     - 1,433 and 1,421
     - 16.0 s
   * - 5 ps
     - 0.2547
     - 1,152 and 1,140
     - 13.5 s
   * - 6.66 ps
     - 0.2542
     - 873 and 861
     - 10.2 s

Every step ran through. We did not change kick.step, because it also steps the pump
bench's 4.5 GHz and top-band kicks and the model bench's kicks, whose comparison runs were
not made, and because the pump bench cannot pick a 4.5 GHz point at tt on this commit.

**Comparison at tt.** The storage bench cannot run whole at tt on this commit: the ring no
longer reaches 4.5 GHz there ("target 4500000000.0 lies outside every band"). Its 3.0 GHz
point was therefore run by hand through storage.lock_point and storage.lock_run, at 4 ps,
once with the ideal vdd_drive and once with the driver supply. Both gave band 40, code 17,
vwin 0.3968 V, windows of 0.1188 and 0.1192 UI, a first step of 0.3128%, and no failures.

The settling bench itself at tt and 250 MHz, baseline (08ad7bc, old steps, ideal driver
supplies) against these changes (loop decks at 4 ps, behavioural run at 5 ps, driver
supply), both from the study copies:

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Changes
   * - band, lock code, start code, final code
     - 40, 23, 21, 22
     - 40, 23, 21, 22
   * - f_lock_ghz, step_pct, kp, rc_ns
     - 2.99971, 0.3154, 0.2549, 1.6050
     - the same
   * - start_error_ui
     - 0.4986
     - 0.4993
   * - lock_error_ui
     - 0.1476
     - 0.1459
   * - steps_last16, count_error, slot phases
     - 0, 0, 6 and 6
     - the same
   * - model_error_settling_pct
     - 28.688
     - 28.249
   * - cycles_start_error_ui, correction_share
     - 0.4984, 1.0071
     - 0.4984, 1.0069
   * - model_error_pct, power_mw
     - 8.248, 2.0328
     - 8.231, 2.0328
   * - settle deck: points, CPU
     - 50,058, 1,007.1 s
     - 40,169, 797.2 s
   * - cycles deck: points, CPU
     - 10,849, 417.1 s
     - 10,849, 410.7 s

The picks are the same. The 48-cycle run rests 0.0017 UI (0.6 ps) closer, and its model
error moves by 0.44 points of the step; the transistor cycles move in the fourth digit. We
take these as small and keep the changes. An earlier run with the cycles at 6.66 ps and
everything else as here gave exactly the same settling figures (0.4993, 0.1459, 28.249).

**Where each deck stands.** At 50 steps of a 3.0 GHz cycle (6.66 ps):

.. list-table::
   :header-rows: 1

   * - Deck
     - Step now
     - At 6.66 ps
   * - storage bench, ff
     - 4 ps (2.5 ps before)
     - stalls at the 4.5 GHz point in the down delay line (xbank.xd2), and at 5 ps the kit
       drivers of up and dn stall it
   * - ten transistor cycles, tt and ff
     - 4 ps, 2.5 ps at ff (unchanged)
     - runs through, but the ring runs slow and the figures move
   * - 48-cycle behavioural run, tt and ff
     - 5 ps (4 ps and 2.5 ps before)
     - stalls at tt where the bank decides (xstore cell switches and delay lines), and at
       ff at 70.68 ns
   * - kick at the 250 MHz lock point, tt
     - 3 ps (unchanged)
     - runs through, Kp 0.2542 against 0.2549
   * - kick at ff
     - 2.5 ps
     - no operating point at any step (ring and pump, not the driver)

None of the decks is ready for the rule's limit. Free steps with a maximum do not pay in the
behavioural run, since a maximum low enough to run through takes more points than a fixed
step of the same size. Not run: ss at any step, and every 375 MHz deck, since the ring
reaches 4.5 GHz at ff alone on this commit. At 375 MHz the behavioural run now steps at
Tout/50 floored to 10 fs (4.44 ps, 4 ps before). One hand run of it at ff and 375 MHz (band
63, lock code 28, as for the 5 ps run at 250 MHz) ran all 48 cycles at 4.44 ps in 627.7 CPU
s, resting at 0.088 UI, and it has not been tried at tt or ss. The whole transistor loop at ff (make loop-corners) uses loop.MAX_STEP and is
unchanged.

Changes:

- blocks.driver_supply, 10 Ohm to 200 fF from a supply pin, for vdd_drive in the storage
  and kick decks and vdd_ref in the fit and closed-loop decks. The bias bench's drivers are
  still on an ideal source.
- storage.MAX_STEP at ff 4 ps.
- settle.SETTLE_STEP for the 48-cycle run, 5 ps at tt and ff and 4 ps at ss, through
  loop.rule_step, which floors Tout/50 to 10 fs.
- loop.MAX_STEP and kick.step unchanged in value.

Window replica after the ring revision
--------------------------------------

The storage bank's window replica (storage_stage in circuits/storage_bank.sp) still copied
the old ring stage, and the storage bench on 83850ce failed at tt and ff (see "Ring too slow
with junction geometry"). We resized the replica as a copy of the revised stage and changed
the storage bench's start decks.

**Study decks.** We sized the replica with the estimate decks of the tt storage run on
83850ce (bands 35 and 9, the ring on transistors), with the bank's cells swapped for a
parametrized copy. Each run gives both window edges from the request timing at the arbiters,
read with the bench's own functions, so one run of 30 to 60 CPU s replaces a bench of 600 s.
The stage devices went to l=20n with a 1-fin keeper pair on every second unit, as in the
ring, bits 1 and 0 lost their slices (they add ring current alone), and bits 5 to 2 kept
their 1/8 share of the ring's units.

.. list-table:: Hand runs of the tt estimate decks (commit 656becf with the replica swapped)
   :header-rows: 1

   * - base units, gate load per output
     - band 35 (4.5 GHz), up and dn
     - band 9 (3.0 GHz), up and dn
   * - 6, 23 x 2 fins at 40n
     - 0.011, 0.012 UI
     - 0.048, 0.043 UI
   * - 6, 60 x 2 fins at 40n
     - 0.103, 0.105 UI
     - 0.136, 0.127 UI
   * - 6, 120 x 2 fins at 40n
     -
     - 0.270, 0.254 UI
   * - 10, 80 x 2 fins at 40n
     - 0.073, 0.075 UI
     -
   * - 10, 95 x 2 fins at 40n
     - 0.100, 0.101 UI
     - 0.110, 0.102 UI

- The window grows about linearly with the gate load on the second stage's outputs, 0.0018
  to 0.0025 UI a 2-fin device.
- With 6 base units (the old replica's share of the base) the window at band 35 stayed
  0.03 UI under the one at band 9 at both loads tried. The replica's high bands are too strong
  against its base, as they were on the old ring, where the base needed 6.5 units for 3.
  10 base units brought the two points within 0.01 UI of each other.
- We took 10 base units (keepers 5) and 108 load devices, interpolated from the last rows.

**Bench figures.** ``signoff sim signoff/prism_lanes.toml storage --corner C`` at edc91a8
(every corner):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, integ (83850ce)
     - tt
     - ss
     - ff
   * - lock bands, 4.5 / 3.0 GHz
     - 35 / 9
     - 35 / 9
     - 47 / 14
     - 22 / 2
   * - window_min_ui
     - no figure (0.214 read back)
     - 0.1276
     - 0.1307
     - 0.1160
   * - window_max_ui
     - no figure (0.240 read back)
     - 0.1322
     - 0.1341
     - 0.1352
   * - edge, slot, preset and rail failures
     - no figure
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
   * - unit_step_pct
     - no figure
     - 0.361
     - 0.573
     - 0.436
   * - unit_step_margin (at least 1.31)
     - no figure
     - 1.48
     - 0.971 (miss)
     - 1.108 (miss)
   * - cpu_s
     - 
     - 561.5
     - 531.1
     - 995.0

On integ the bench stopped at tt before its figures and at ff in the bank's start deck; it
was not run at ss.

The windows stay inside the rows at every corner, 0.116 to 0.135 UI, against 0.114 to 0.129
UI on the old ring. At tt and ss the two lock points agree within 0.005 UI. At ff the window
at band 2 (3.0 GHz) is 0.019 UI under the one at band 22, so the replica follows the ring's
low bands less well at ff, with 0.0035 UI left to the lower row. The
unit_step row misses at ss: the first storage code moves the ring by 0.573% at band 14, the
3.0 GHz lock point, which no window inside the rows can cover (it would need 0.18 UI). That
is the ring's unit against its feed at a low band, not the replica. At ff the margin is
1.108 at band 2 (0.436% a code), where a window at the upper row would still leave it at
1.31 only for a step of 0.437% or less, so it misses for the same reason.

**Start at ff.** The bank's start deck is the operating point of the bank alone with vwin
from a source, used at ff once the whole deck has no operating point. On 83850ce it failed at
bands 1, 2 and 22. In hand runs of that deck at band 2 (ff, -40 C) every node went to NaN
after gmin and source stepping had failed, and the transient operating point stopped at the
reference driver.

- The hold latches are bistable at the start. Between pulses up, dn and clear are all low,
  and a solved start (band 2, with the latches set by ``.ic``) has clear at 0, so each latch
  holds either state, and one latch set with the other clear also solves the bank. The
  start decks now set both latches cleared, as preset leaves them (``latch_state`` in
  benches/storage.py). With the old replica this alone made band 2 solve, but bands 1 and 22
  still failed.
- The old replica without its bit 1 and bit 0 slices failed at bands 1, 2 and 22 as well.
- The new replica solved at bands 1, 2 and 22, with and without the latch ``.ic``, and at
  bands 0, 3, 25 and 40. It failed at bands 10 and 63 without it, and at band 63 with it
  ("timestep too small" at vb5 in the first step). With the replica's outputs, drives,
  requests and latches all set to their idle levels by ``.ic``, band 10 solved and band 63
  again stopped in its first step. All of these are hand runs of the ff estimate_bank deck
  of 83850ce (vwin 0.419 V) with only the band bits and the cells changed.

So the bank's start at ff is numerically fragile, and which bands fail moves with the
replica's sizing. We did not find a single cause in the time we had. In the ff bench run the
whole start deck solved for two of the four runs and the split start (ring, then the bank)
was taken for the other two, and every bank start solved at the lock bands 2 and 22. A start
that solves at every band is still open.

Storage start at ff at every band
---------------------------------

On 9c9cdc5 the storage bench at ff stopped at its 3.0 GHz lock point, now band 4. The whole
start deck found no operating point, and the bank's own start deck (the bank alone, vwin from
a source) then stopped in its first transient steps ("timestep too small" at 3.95 fs, trouble
at vb5#branch).

**Cause.** We ran hand copies of that bank deck (ff, -40 C, vwin 0.4126 V, code 0) and of the
lock-code deck (code 17, vwin 0.4161 V) with only the band bits or one part changed.

- At band 4 the bank's operating point solved, with every node at 0, vdd or vwin except two
  stack nodes. No node of the replica, the mutexes, the delay lines or the latches was
  left without a defined state, so the failure was not a floating node.
- In the steps that failed, no node moved by more than 1 nV. The branch currents of the
  ideal sources (vb5, vb4, vdd, vwin) jumped between iterations by more than abstol, so Newton
  did not converge at femtosecond steps.
- Without the latch ``.ic`` the deck still failed at band 4 (12 fs). The lock-code deck found
  no operating point (gmin and source stepping failed), with or without ``.ic`` on the
  replica's drives and outputs, and ``.ic`` on the flip-flops cost the code-0 deck its
  operating point too. Driving the band bits through the kit inverter moved the trouble to
  vdd#branch.
- A gear step solved the code-0 deck at bands 4 and 5, but at the lock code (band 4, code 17)
  it stopped at 0.4 fs, and in the bench run of 5c3bf36 the lock-code bank deck lost its
  operating point. That change was taken back.
- Without the eight gate loads on the last replica stages (Nlu2p_n to Nld2n_p, m=108, drain
  and source on one rail) both decks solved at band 4, with the trapezoidal rule and with gear.
  These devices sit at exactly zero Vds, and the first singular-matrix warning in the gmin
  stepping of the failing decks named the internal drain node of one of them.

**Fix.** The bank's start deck now uses storage_bank_start, a copy of the bank without those
eight loads, made by the bench from the netlist (``unloaded_bank`` in benches/storage.py). The
loads draw gate leakage alone, so the node voltages of the start are the loaded bank's. The
storage run itself keeps the loads and solves again with every node held at the start, as
before. The circuit is unchanged. We did not change the loads themselves (an inverter-like
load with its own output would add Miller charge and move the windows, which were sized with
these devices).

**Sweep.** Hand runs of the lock-code bank deck of the bench run of 5c3bf36 (band 4, code 17,
vwin 0.4161 V) with the bank swapped for storage_bank_start, at commit 6d714e7, bands 0 to 63. Bands 0 to 51 and 56 to 59 solved, with the operating point and the 4 ps step
(about 20 CPU s each). Bands 52 to 55 and 60 to 63 failed: gmin and source stepping failed and the
transient operating point stopped at vdd_drive. So the start at every band is not reached yet,
and bands with bits 5, 4 and 2 set still fail.

**Bench figures.** ``signoff sim signoff/prism_lanes.toml storage --corner ff`` at 6d714e7. The
whole start deck still found no operating point at either lock point, and the split start
solved at both.

.. list-table::
   :header-rows: 1

   * - figure
     - ff
   * - lock bands, 4.5 / 3.0 GHz
     - 25 / 4 (codes 18 / 17)
   * - window_min_ui (at least 0.1125)
     - 0.1185
   * - window_max_ui (at most 0.1375)
     - 0.1328
   * - edge, slot, preset and rail failures
     - 0, 0, 0, 0
   * - unit_step_pct
     - 0.4768
   * - unit_step_margin (at least 1.31)
     - 1.13 (miss)
   * - cpu_s
     - 973.1

At the two lock bands every row was met except unit_step, which misses for the reason given in "Window replica after
the ring revision". The whole deck's operating point at ff (ring and bank together) is still
open, and the start was not swept at tt or ss.

A runt first reference edge at ss and 375 MHz
---------------------------------------------

In the sign-off run of 9c9cdc5 the settling bench at ss and 375 MHz stopped after its ten
transistor cycles with "only 9 of 10 reference edges in cycles found a divider edge". The
cycles deck ran to its end, so the stop time was not the cause. The loop lost lock in its
first reference cycle, and the pairing then had nothing within half a reference period of the
last edge.

**What the waves show.** We read cycles.txt of that run and re-ran its deck by hand to 12 ns
with vring, up, dn and vwin added (hand run of cycles.sp at 9c9cdc5, ss, 375 MHz, lock code
27).

- The first divider edge after the release came at 1.354 ns. Its reference edge, 0.5 UI
  ahead and less the 16 ps driver delay, was placed at 1.227 ns, only 7 ps after the
  calibration edge's return ends (1.220 ns). ref was below 0.1 V for about 20 ps only.
- The detector's up flop charges its arm node only while ref is low, so it missed that edge.
  up did not rise at 1.243 ns, while dn rose at 1.408 ns on the divider edge and stayed high
  until the next reference edge at 3.909 ns.
- That 2.67 ns dn pulse pulled vring from 0.377 V to 0.343 V, and the ring fell from
  4.31 GHz to 3.79 GHz. From then on every divider edge was taken against the following
  reference edge, so the detector kept pulling the ring down. The lag grew to 0.5, 1.0, 3.1,
  5.2 and 6.9 UI, so the fifth reference edge (11.91 ns) had no divider edge within half a
  reference period (6 UI), and the later ones were paired with the divider edge before them.
- The code stayed at 27 and fell to 26 near the end.

At tt and 250 MHz the same placement left ref low for 0.24 ns and the loop held, and at ss and
250 MHz it left 0.6 ns. The 4.31 GHz between the first two divider edges was already measured
with dn held high, so it is not the free ring against the fit's 4.506 GHz at code 27.

So the circuit did what a real detector does with a 20 ps low phase. The bench gave it a
reference that no real source gives, and the revised ring put the first divider edge close
enough to the calibration edge for that to happen.

**Fix.** The first reference edge now leaves ref low for at least 0.2 ns (``LOW_PHASE`` in
benches/loop.py). Where the first divider edge after the release would give a shorter low
phase, but still after the calibration edge's return, the next divider edge is taken, one
divider period later. The look-ahead copy of the run goes on to that second divider edge only
when the first, less 0.5 UI, lies within 0.3 ns of the calibration edge's return, so other
runs cost the same. The check that the first edge follows the calibration edge's return is unchanged, and so
is the calibration edge.

**Run with the fix.** ``signoff sim signoff/prism_lanes.toml settle --corner ss --at
fref=375e6`` on 776adcb. The look-ahead went on to the second divider edge (1.354 ns, then
4.135 ns), and the first reference edge came at 4.024 ns. All ten reference edges found a
divider edge (cycles: 369 s CPU). The errors at the reference edges were 0.499, 1.518, 1.663,
1.463, 1.162, 0.865, 0.607, 0.399, 0.213 and 0.059 UI, and the code stepped from 27 to 28 at
the ninth edge.

The fix has a cost we did not remove. The detector still sees the skipped divider edge at
1.354 ns, and with no reference edge until 4.024 ns dn is held for 2.6 ns, so the ring slows
and the error grows from 0.5 to 1.5 UI over the first reference cycle. The loop then
recovers, but the trajectory no longer starts from a clean 0.5 UI lag, and the figures that
compare it with the model (model_error_pct, correction_share) carry that start.

The bench then finished with its figures (1,549 s CPU). Met: lock_error_ui 0.0122 UI,
count_error 0, correction_share 0.8819, start_error_ui 0.4991 UI, steps_last16 0 and power
2.012 mW. Missed: model_error_pct 272.5% against at most 20% (the ten transistor cycles, whose
start the held dn pulse spoils), and model_error_settling_pct 24.6% against at most 20% (the
48-cycle run, whose first edge came at 3.26 ns on its first divider edge and which this fix did
not touch). A start without the held dn pulse, for example the divider released after the
calibration edge's return so that its first edge leaves ref a full low phase, is still needed
before model_agreement can be judged at ss and 375 MHz.

First divider edge before the calibration edge's return
-------------------------------------------------------

The clean-clone sign-off run of 9c9cdc5 stopped in the settling bench at tt and 375 MHz,
in the ten transistor cycles, after the band search and the fit: "the first divider edge at
1.328e-09 s comes before the calibration edge ends".

Every closed-loop deck starts alike. The ring runs free from its start values at 0, a
calibration edge at 0.2 ns gives the reference driver's delay, and the loop is enabled at
0.5 ns. The run pauses as the calibration edge returns (1.2 to 1.22 ns) and only then
takes its reference edges, so the first of them must come after 1.22 ns. The divider was
released at 0.8 ns. Its first edge comes on the third clk edge after the release, about
15 ps after that clk edge, so it fell 2 to 3 output periods after the release, wherever the
free ring's phase put it: about 1.28 to 1.50 ns at 4.5 GHz. The first reference edge is
placed 0.5 UI (111 ps) and the driver's 15 ps ahead of it, so it cleared the return only
when the divider edge came after 1.347 ns. About a third of the ring's phases failed at
375 MHz, while at 250 MHz the divider edge falls at about 1.50 to 1.84 ns and every phase
cleared. On the old ring the first divider edge came about 0.18 ns after the pause
(1.38 ns), about 30 ps clear.

We ran the failing deck by hand (cycles.cir of the 9c9cdc5 run, band 35, code 26, no
reference edges after the calibration edge, to 2.2 ns). The tap buffer's clk gives its
first clean edge at 0.67 ns and its first edge after the release at 0.885 ns, and the
divider's half, quarter and count all rise on that edge, so fb rose on the third clk edge
at 1.328 ns. The source edge would have been at 1.2020 ns, 18 ps before the return ends.
The bias and the enable take no part in it: the bias starts from the operating point with
bias_en high, vring stays between 0.391 and 0.401 V up to 1.4 ns, and the enable comes
before the release in either timing.

Fix: the divider now leaves reset 80 ps after the calibration edge has returned
(``loop.RELEASE``, 1.3 ns). Its first edge then comes at least two output periods after
the release, so the first reference edge, half a UI ahead of it, follows the return at any
phase, corner and reference. The check in ``loop.first_edge`` is unchanged. A unit test
places a divider edge two 4.5 GHz periods after the release with a 30 ps driver and expects
it to pass. The same start serves the ten transistor cycles, the 48-cycle settling run
(whose behavioural divider fires one reference cycle after the release, so it moved by
0.5 ns as well) and the whole-loop run of the loop bench. The kick decks drive both
detector inputs from sources with the divider held in reset, so they do not depend on it.

The same hand deck with the release at 1.3 ns gave its first divider edge at 1.971 ns. A
clk edge came at 1.313 ns, inside the release ramp; half did not toggle (it rose to 36 mV),
so fb came on the fourth clk edge and the source edge at 1.845 ns, 625 ps clear. The span
that is simulated twice grows from 0.18 to 0.77 ns for the ten transistor cycles and to
2.63 ns for the settling run at 375 MHz.

``signoff sim signoff/prism_lanes.toml settle --corner tt --at fref=375e6`` at 74bad01
(the fix) went through, 1,494 CPU s in all (fit 230 s, transistor cycles 304 s, 48-cycle
run 798 s):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 375 MHz
   * - band, lock, start and final code
     - 35, 26, 24, 24
   * - start_error_ui (settle_start_error, 0.48 to 0.52)
     - 0.4993
   * - lock_error_ui (lock_corners, lock_typical, lock_window)
     - 0.0705
   * - steps_last16 (settle_step_free)
     - 0
   * - model_error_settling_pct (model_agreement_typical, at most 20)
     - 58.918 (miss)
   * - cycles_start_error_ui
     - 0.4984
   * - count_error (lock_count)
     - 0
   * - correction_share (lock_correction, at least 0.5)
     - 0.9333
   * - model_error_pct (model_agreement, at most 20)
     - 13.562
   * - power_mw
     - 2.1976
   * - kp, rc_ns, slot_phase
     - 0.247, 1.605, 6

Every row of the bench is met except model_agreement_typical, which is on the pending
list. The 48 cycles never step: the error falls from 0.499 to 0.068 UI within 16 cycles and
rests there at code 24, two codes below the fitted lock code and inside the window. The
model falls more slowly (0.492 UI after the first cycle, against 0.400), steps in the
slots at cycles 8 and 16 and settles near -0.072 UI. The ten transistor cycles at the lock code follow the model within
13.6% of the step.

The same bench at tt and 250 MHz (``--at fref=250e6``, same commit) was run beside it as a
further check, and failed: "only 37 of 48 reference edges in settle found a divider edge".
Its alignment was clear of the return (first divider edges at 2.283 ns in the transistor
cycles and 5.376 ns in the settling run, source edges 0.88 and 3.97 ns after the return).
The ten transistor cycles ran (399 CPU s), and the 48-cycle run (725 CPU s) started at
0.5 UI but ran away: its feedback period grew from 4.19 to over 6 ns while the code rose
from 24 to 30. The cause is the fit, not the start. The first fit (codes 6 to 30) put the
lock code at 31, so the fit was made again around it at codes 19, 25, 31 and 32, which
put it at 26. In that second fit vring spans only 0.3819 to 0.3862 V and the frequency
rises by 89 MHz from code 19 to 25 but by 14 MHz from 25 to 31, so the quadratic of
frequency against vring peaks at 0.3848 V, inside the span. Above that the behavioural
ring slows as vring rises, and the straight line past the span keeps the falling slope, so
the loop's correction made the ring slower. The fit decks do not use the divider's
release. This is not mended here: the fit at this band needs a curve that rises with vring
over the whole span, or codes that reach below the lock code, and the run has not been
repeated.

Operating points at ff on the revised circuits
----------------------------------------------

The CI run of 9c9cdc5 stopped at ff in three start decks, each in the transient operating
point ("timestep too small ... initial timepoint"): fit_bias of the settling bench at
375 MHz (band 25, code 6), fit_again_bias at 250 MHz (band 4, code 20) and the model bench's
kick_b26_c14_kicked (band 26, code 14). In each log Newton, dynamic and true gmin stepping
and source stepping failed in turn, every node went to NaN, and ngspice named the kit
driver's drain because it has no capacitance. The fit decks hold the storage cells on
sources, the ring at its start values, the detector disabled and the divider in reset. The
kick deck has the detector enabled and set to its reset state by ``.ic``.

**Where the solve fails.** Hand runs of the three decks copied from the CI build folders,
one transient step each, with one change at a time (ff, -40 C, 0.735 V):

.. list-table::
   :header-rows: 1

   * - Change
     - fit_bias, 375 MHz
     - fit_again_bias, 250 MHz
     - kick_b26_c14_kicked
   * - none
     - fails
     - fails
     - fails
   * - reference driver replaced by 0 V on ref (the kick deck keeps its feedback driver)
     - solves
     - solves
     - fails
   * - vdd_ref on 1 mOhm instead of 10 Ohm
     - fails
     - not run
     - not run
   * - detector replaced by sources, up and dn low
     - solves
     - solves
     - not run
   * - charge pump removed
     - solves
     - solves
     - solves
   * - divider removed
     - fails
     - fails
     - fails
   * - bias replaced by a 10 uA source into iref
     - solves (9 to 13 uA too)
     - solves
     - solves
   * - bias nodes and iref held at their solved values by ``.ic``
     - fails
     - not run
     - not run
   * - vicp held by ``.ic`` at 0.383 V (its solution at 375 MHz) and 0.38 V
     - solves
     - solves
     - not run
   * - ``.nodeset`` on vicp at 0.38 V
     - solves (also at 0.30 V, fails at 0.45 V)
     - solves
     - fails
   * - junction geometry taken off every device
     - solves
     - not run
     - not run
   * - junction geometry taken off the bias, the ring or the pump alone
     - solves, solves, fails
     - not run
     - not run
   * - run at 27 C or at 125 C
     - solves at both
     - not run
     - not run

The variants of the 375 MHz fit deck without the driver, the detector or the pump reached the
same state (iref 0.392 V, pref 0.414 V, up and dn low), and no change cures all three decks. The driver is not the cause, since the
kick deck fails with a plain source on ref. The fit deck at 375 MHz was then run at 16 band
and code pairs with nothing else changed. Bands 2, 4, 10, 22, 25 and 40 failed at code 6 or
20 or both (8 of 16 pairs), and bands 26 and 63 solved at both codes, with no pattern in band
or code. All 8 failing pairs solved at 27 C.

We conclude that the top level at ff and -40 C has one operating point inside these start
states, but that ngspice's homotopies do not reach it from the all-zero guess. Which decks
fail depends on small details (one block's junction geometry, the band, the code). The
singular-matrix warnings before each failure name a spread of nodes (the ring's slice rails,
devices of the divider, a detector keeper, the pump's tail and mirror, clk). Our reading is
that at -40 C the nodes that only off devices hold at dc, such as the divider's stacks, have
so little conductance that the Jacobian is nearly singular along the gmin and source paths.
Those are the nodes where two converged solutions of one deck differ most (below), but we did
not measure their conductance.

**Fix.** At the corners in blocks.WARM_START (ff), a start deck is first run as it is at
27 C, and every node that is not set by a grounded source or by the deck's own ``.ic`` gets a
``.nodeset`` at that solution (blocks.warm_seeded). The corner's own solve then starts from
there, at -40 C and with the tolerances unchanged. The seed is used by the fit deck's start
(fit_bias), the closed-loop start (``*_bias`` in loop.loop_start) and every kick deck.
blocks.driver_supply is unchanged.

- All 8 failing pairs, and the three CI decks, solved at -40 C in plain Newton iterations
  from the seed, with no gmin stepping. The 27 C solves needed dynamic gmin stepping and
  succeeded every time.
- At bands 4 and 63 (code 6), which also solve without the seed, the seeded and unseeded
  operating points differ by at most 3.7 and 1.6 mV, both at the divider's stack nodes
  (xdiv.retime_s2 and s3), and by far less elsewhere.
- The kick deck kick_b4_c17_kicked, which ran in CI, gave the same waveforms with the seed
  (within 13 uV) and ring edges within 0.0013 ps of the CI run.
- Each seed costs one warm operating point, 0.6 to 3.3 CPU s in the fit and loop starts and
  1.3 to 6.6 s in the kick decks (bench runs below). The seeded fit_bias itself took 0.4 s,
  against 3.7 s for the unseeded one that solved at 250 MHz in CI.

Tried and dropped:

- A ``.nodeset`` on vicp alone. It cured the 375 MHz fit deck at 0.30 and 0.38 V but not at
  0.45 V, and not the kick deck.
- A supply ramp in place of the operating point: a 2 ns transient from zero with uic, every
  source ramped over 1 ns and the ring phases held by sources, whose end state then seeded
  the operating point. The bias had not started after 2 ns (iref 18 mV against 392 mV),
  with or without its fast bypass, and of four failing band and code pairs seeded this way
  one still failed without the bypass and two with it. A ramp long enough for the bias
  would cost tens of nanoseconds of the whole top level.

**Bench runs at 6560603** (``signoff sim signoff/prism_lanes.toml BENCH --corner ff``):

The model bench ran through at ff in 392.2 CPU s. Its four kick decks, including
kick_b26_c14, ran with their seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - 250 MHz
     - 375 MHz
   * - band, code
     - 4, 17
     - 26, 14
   * - kp
     - 0.2829
     - 0.2670
   * - bandwidth
     - 13.444 MHz
     - 19.148 MHz
   * - peaking
     - 0 dB
     - 0 dB
   * - lock time
     - 1.6374 us
     - 1.1148 us

The bandwidth, peaking and lock_time rows are met at ff. The jitter rows print no figure,
since the noise estimate is still pending, so signoff exits with 1.

The settling bench at ff and 375 MHz ran through in 1,735.6 CPU s, its decks as follows
(CPU s): band search 79.4 and 81.0, fit start 1.5, 0.4 and 5.7 (warm run, seeded fit_bias,
fit_bank), fit 278.5, cycles start 1.3, 0.3 and 28.9, ten transistor cycles 477.3, kick
1.3, 25.7, 1.6 and 24.1, settling start 1.4, 0.1 and 11.0, and the 48-cycle run 715.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 375 MHz
   * - band, lock code, start code, final code
     - 25, 28, 26, 26
   * - f_lock_ghz, step_pct, kp, rc_ns
     - 4.50491, 0.5613, 0.2678, 1.0272
   * - start_error_ui, lock_error_ui, steps_last16
     - 0.5022, 0.0693, 0
   * - cycles_start_error_ui, count_error, correction_share
     - 0.5001, 0, 0.7684
   * - model_error_settling_pct, model_error_pct
     - 76.705, 40.37
   * - power_mw
     - 2.6704

The rows power, lock_typical, lock_corners, lock_count, lock_correction, settle_step_free,
settle_start_error and lock_window are met. model_agreement (40.37%) and
model_agreement_typical (76.705%) miss, and both are listed in signoff/pending. The 48-cycle
run never steps. It starts two codes below the fitted lock code and rests there at
0.069 UI, inside the window, so the bank holds while the model steps. We did not study this
further here.

The settling bench at ff and 250 MHz (``--at fref=250e6``, same commit) also ran through, in
1,994.7 CPU s. fit_again_bias, which stopped the CI run, solved from its seed (warm run
1.0 s, operating point 0.5 s). The other decks took (CPU s): band search 75.1 and 65.2, fit
start 1.0, 0.2 and 5.0, fit 287.2, fit_again_bank 6.5, fit_again 175.4, cycles start 3.3,
0.2 and 23.6, ten transistor cycles 537.3, kick 3.4, 24.2, 3.1 and 21.2, settling start
0.6, 0.1 and 7.8, and the 48-cycle run 752.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 250 MHz
   * - band, lock code, start code, final code
     - 4, 29, 27, 32
   * - f_lock_ghz, step_pct, kp, rc_ns
     - 2.9994, 0.3064, 0.283, 1.0272
   * - start_error_ui, lock_error_ui, steps_last16
     - 0.5013, 0.6163, 1
   * - cycles_start_error_ui, count_error, correction_share
     - 0.5034, 0, 0.9965
   * - model_error_settling_pct, model_error_pct
     - 154.02, 11.29
   * - power_mw
     - 2.104

Here the bench has its figures, but the 48-cycle run does not lock. It steps from code 27 to
the top of the bank (32) and ends 0.616 UI off, so lock_typical, lock_corners, lock_window
(0.6163 UI), settle_step_free (1 step) and model_agreement_typical (154.0%) miss. power,
lock_count, lock_correction, model_agreement (11.29%) and settle_start_error are met. The
fitted lock code, 29 of 32 at band 4, leaves three codes of reach above it, and the first
fit put the lock code at 32, outside its codes. That points at the band choice or the fit at
this corner, not at the start. It was not studied here, and the 250 MHz settling run at ff
is an open failure.

Not run on this commit: the settling bench at tt and ss, the storage bench (whose start
decks are unchanged, and which stopped at ff in the CI run of 9c9cdc5 in estimate_bank,
"timestep too small" at vb5#branch at 4 fs, a deck that the seed does not touch), the
pump and drift benches, and make loop-corners.

First sign-off run of the revised circuits
------------------------------------------

The junction geometry, the revised ring, the buffered detector, the supply-independent bias,
the resized window replica and the bench steps were first run together in a CI run on a
clean clone of 9c9cdc5 (``bash .ci/run`` with CI=true, an empty HOME and a read-only copy of
shared/ beside it). It ended SIGNOFF FAIL after 44.5 minutes, because several benches
stopped early:

- The settling bench stopped in every one of its six runs. At tt and 375 MHz the first
  divider edge came before the calibration edge's return ("First divider edge before the
  calibration edge's return"). At ss and 375 MHz a first reference edge 7 ps after that
  return was missed by the detector ("A runt first reference edge at ss and 375 MHz"). At ff
  the fit decks found no operating point ("Operating points at ff on the revised
  circuits"). At tt and ss at 250 MHz the 48-cycle run lost divider edges (38 and 47 of 48
  found one).
- The model bench at ff stopped in a kick deck without an operating point, and the storage
  bench at ff in the bank's start deck at the new lock band 4 ("Storage start at ff at
  every band").
- The drift rows failed at every corner. The bias was trimmed against the ring before its
  l=20n revision, and the revised ring's own drift is larger: the held ring moved +8.2% at
  tt, -10.8% at ss and +18.6% at ff (125 C, 0.665 V, the 3.0 GHz lock point at band 4), and
  the storage reach fell short by up to 11.1%.
- At tt and 250 MHz the fit put the lock code at 31 and at ff and 250 MHz at 32, the rail
  of the 0 to 32 codes, where the tuning deck's guess was near mid-range. The resized
  replica draws more from the ring's supply than before, so finding T1 now moves the lock
  point by more than the storage reach (the 38 of 48 edges at tt is a loop that cannot
  reach its lock code).

The benches that did run took far less CPU than on bare devices: tuning 544, 448 and
667 s, pump 559, 524 and 698 s, model 273 and 256 s, storage 437 and 385 s, and the
whole settling bench at tt and 250 MHz up to its last check 1,836 s (4,369 s in CI
f54359f).

Each stop was mended on its own branch and merged. The fallback of the runt fix, which
aligned to the next divider edge, was replaced by a refusal of such a start: the detector
still sees the skipped divider edge and holds dn for a whole reference period, which broke
the model's comparison (272% at ss and 375 MHz). With the divider released after the
calibration edge's return, no run of CI 5273c85 met such a start.

**Second run.** The CI run on a clean clone of 5273c85, with those mends, took 50 minutes
24 s and 17,673 CPU s of bench time. Every bench ran through at every corner except the
settling bench at tt and ss at 250 MHz, whose 48-cycle runs lost divider edges (37 and 47
of 48 found one). At ff and 250 MHz the run went through but did not lock: the fitted lock
code was 29, the code climbed to 32 and the error rested at 0.616 UI. All three are the
replica's load on vring (finding T1), which moves the fitted lock code to the top of the
storage codes at 250 MHz. At 375 MHz every lock row is met at every corner (0.0705, 0.0124
and 0.0694 UI at tt, ss and ff, inside the 1/8 UI window now that the detector adds under
1 ps of offset). The drift rows, kp_low at ss, kp_high and storage_unit_step at ff, and the
model's agreement miss. Each failing row is in signoff/pending with its figures.

Window replica on its own feed
------------------------------

The window replica drew its charge from vring through Rwin (100 Ohm) and Cdec (1 pF), so
the ring slowed in lock and its period stretched after every reference edge. The replica
now has its own copy of the ring feed in the storage bank (``storage_feed`` in
circuits/storage_bank.sp), and Rwin is gone. The bank takes vicp and vring in place of vwin
and touches both with gates only.

.. list-table:: Window feed
   :header-rows: 1

   * - device
     - size
     - reason
   * - Ncopy
     - 176 fins, l=160n, on vicp
     - a quarter of the 704-fin main feed, the band comes in through the master
   * - unit copies
     - 32 of one fin at l=160n, switched by s0 to s31
     - a quarter of the ring's 4-fin unit, as the pump switches its own copies
   * - Nshunt
     - 16 x 2 fins, l=40n
     - takes the copy less the replicas' mean draw
   * - shunt amplifier
     - nmos pair of 4 fins at l=80n, tail 22 uA at band 35 (tt) from a 16-fin copy of vicp
     - holds vwin at vring, and its tail follows the band
   * - Cc, Rz
     - 0.05 pF, 16 kOhm
     - Miller compensation across the shunt
   * - Rlift
     - 10 kOhm from vdd
     - gives vwin a firm dc path, see the operating point below
   * - Cdec
     - 2 pF
     - keeps the dip as the replicas fire near that of the old vwin

A copy alone cannot set vwin. The replicas draw charge only when they fire, and a current
source into them runs vwin up until the source drops out. So the copy is sized above the
replicas' mean draw at every band and the shunt takes the rest, which keeps vwin at vring
whatever the ratio. The mean draw was 26 uA at tt, 375 MHz and band 35 (vwin 2.6 mV under
vring across Rwin in the baseline run below), about 5% of the ring's 480 to 540 uA. A 1/8
copy gives about 66 uA there and a quarter copy about 130 uA, and the storage bench's
1.6 ns reference raises the draw to about 45 uA. The first sizing (commit 234bbb8) copied 1/8 of the feed (88 fins, units
of one fin at l=320n) into an 8 x 2-fin shunt with Cc 0.25 pF and Rz 4 kOhm. The table
gives the second (below, "Second sizing").

**Ring alone against the top level.** Hand runs of the fit deck of the tt, 375 MHz settling
run of integ at 9c9cdc5 (band 35, codes 4, 10, 16, 22 and 28, one reference cycle each,
detector pulsing as in lock), with the cells of that commit (baseline), of commit 234bbb8
(new), and of 234bbb8 with the storage bank dropped (ring alone). The stretch is the
longest output period in the slot against its median.

.. list-table:: Hand runs, tt, band 35, 375 MHz
   :header-rows: 1

   * - code
     - ring alone
     - new top level
     - baseline top level
     - stretch, new
     - stretch, baseline
   * - 4
     - 4.3045 GHz
     - 4.3046 GHz
     - 4.1454 GHz
     - 233.0 / 232.3 ps
     - 260.2 / 236.6 ps
   * - 10
     - 4.3875 GHz
     - 4.3876 GHz
     - 4.2570 GHz
     - 228.1 / 228.0 ps
     - 253.6 / 231.5 ps
   * - 16
     - 4.4895 GHz
     - 4.4896 GHz
     - 4.3065 GHz
     - 223.2 / 222.6 ps
     - 252.1 / 227.5 ps
   * - 22
     - 4.5918 GHz
     - 4.5918 GHz
     - 4.4140 GHz
     - 218.3 / 217.7 ps
     - 242.8 / 222.4 ps
   * - 28
     - 4.6927 GHz
     - 4.6927 GHz
     - 4.5580 GHz
     - 213.2 / 213.2 ps
     - 235.2 / 216.1 ps

- The top level and the ring alone agree within 0.003% at every code, against a storage
  step of 0.38% between codes 16 and 22. The baseline ran 2.9 to 4.1% slow.
- The stretch after a reference edge fell from 19 to 25 ps to under 1 ps, the same as the
  ring alone shows. The 4.5 GHz lock code moves from about 26 (baseline) to about 17.
- vwin averaged 1 to 5.5 mV under vring over each slot in the new run, rippling 25 to 30 mV
  as the replicas fire.
- The same deck with the second sizing (cells of b6a2041) gave the same frequencies within
  0.0002 GHz and the same stretch, with vwin within 0.3 mV of vring in every slot and a
  ripple of 20 to 27 mV.

**Operating point.** The first full fit deck on the new bank found no operating point (gmin
and source stepping, then the transient operating point, all failed). The bank's start deck
of the storage bench (bank alone, vicp and vring from sources, tt, band 35, code 16) failed
the same way. Hand runs of that deck:

- vwin from a 0.38 V source: solved.
- the copy into a diode-connected shunt, without the amplifier: failed.
- the copy and amplifier without the unit copies: failed. With a ``.nodeset`` on vwin and
  the amplifier's output: failed.
- 20 MOhm, 1 MOhm or 100 kOhm from vwin to vring: failed. 10 kOhm or 30 kOhm to vss: failed.
- 10 kOhm to vring: solved (source stepping), but that is a path from vring.
- 10 kOhm or 30 kOhm from vdd: solved (source stepping).

We did not find the cause. We kept 10 kOhm from vdd (Rlift), which adds 32 uA that the
shunt takes up, and widened the shunt to 16 fins so that its gate sits near the
amplifier's mirror (1.5 mV offset in the bank deck, 4.4 mV with 8 fins). With it the full
fit deck solves at tt.

**Amplifier sizing.** A unit deck (ring feed at band 35 with vring from a source, the window
feed and Cdec, and a 72 fC current pulse each reference period in place of the replicas)
gave the settling of vwin once the pulses start:

- Shunt of 8 fins without Rlift, tail 5.5 uA, Cc 0.5 pF, Rz 2 kOhm, 2.66 ns period: vwin
  before each pulse sank from 0.380 to 0.369 V and took 10 cycles to settle, then sat 11 mV
  over vring (its mean at vring).
- The same with a tail of 22 uA, Cc 0.25 pF and Rz 4 kOhm (first sizing): settled in 4 to 5 cycles
  with a little overshoot.
- At a 1.6 ns period (45 uA), with Rlift and the 16-fin shunt: the mean of vwin in the first
  two cycles sat 15 to 40 mV under vring with every compensation we tried (Cc 0.05 to
  0.25 pF, Rz 4 to 12 kOhm, Cdec 1 and 2 pF, shunt 16 and 32 fins). The fastest (Cc
  0.05 pF, Rz 12 kOhm) settled in 3 to 4 cycles, the first sizing in 7 to 8.
- A shunt amplifier of finite gain (16 kOhm from its output to the mirror, no Cc) sat 58 mV
  over vring at rest and ran vwin down under the pulses. Dropped.

The first cycles' sag is the draw against the source impedance of vwin. With about 100 uA
in the shunt we estimate that it cannot come much under 2/gm of the shunt, 400 to 600 Ohm,
against about 300 Ohm from the ring and Rwin before (vring moved 195 mV/mA with the stage
current over the baseline run's codes). The ring settled within a cycle, and the shunt's
integrator does not.

**Storage bench, first sizing.** ``sim storage`` at tt on 234bbb8 stopped before its
figures: "no cycle came within 3 ps of the dn window". The bench takes the window edges from the first two cycles
of its estimate run and places the lock run's cycles 1 ps to each side. In both runs vwin
starts from an operating point without pulses, dips in the first cycles and comes back
over 5 to 8 cycles (4.5 GHz point, cycle means: 0.386, 0.379, 0.380 V in the estimate run,
0.381, 0.373, 0.373, 0.376, 0.379, 0.382, 0.384, 0.385 V in the lock run), so the edges that
the estimate reads are not those of the later cycles. The window rows were not measured at
tt, and ss and ff were not run.

The bench's own window readings show it. At the 3.0 GHz point (band 9) the estimate run read
the dn window at 38.8 ps in its first cycle, and the lock run read 42.9 and 44.0 ps in the
two cycles bracketing it (5.2 and 4.2 ps from their leads). At 4.5 GHz the readings moved
by 3 ps over the run, and both edges were still found.

**Second sizing.** The unit deck at band 9 (a 72 fC pulse every 1.6 ns) showed that the
first sizing left vwin 35 to 50 mV under vring for 8 cycles, since the 1/8 copy leaves
little current in the shunt at a low band. A quarter copy with a 32-fin shunt and a faster
amplifier (Cc 0.05 pF, Rz 16 kOhm) brought the first cycles' means to 18, 8 and 2 mV under
vring at band 9 and 11, 3.5 and 2 mV at band 35, settled by the third cycle with no ringing.
Cc 0.03 pF with Rz 24 kOhm settled as fast, and we kept the larger Cc for margin.

One thing stays. vwin before each firing settles 14 to 17 mV over vring (the mean is held
at vring and the replicas fire at the top of the ripple), while the first cycle after a
pulse-free start fires at vring itself. The bench's estimate run reads a window edge in
that first cycle.

**Storage bench, second sizing.** ``sim storage`` with the second sizing (the circuit of
b6a2041) went through at tt and ss. Windows are in UI of the output period.

.. list-table:: sim storage, second sizing
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - lock points (band, code)
     - 35, 16 and 8, 18
     - 45, 16 and 12, 16
   * - window up, dn at 4.5 GHz
     - 0.1295, 0.1286
     - 0.1286, 0.1267
   * - window up, dn at 3.0 GHz
     - 0.1203, 0.1235
     - 0.1275, 0.1303
   * - vwin at 4.5 and 3.0 GHz
     - 0.3850, 0.3823 V
     - 0.3697, 0.3655 V
   * - storage_window_low, storage_window_high
     - 0.1203, 0.1295
     - 0.1267, 0.1303
   * - edge, slot, preset and rail failures
     - 0, 0, 0, 0
     - 0, 0, 0, 0
   * - unit step, storage_unit_step
     - 0.3598%, 1.489
     - 0.2388%, 2.226
   * - CPU
     - 736.6 s
     - 649.5 s

Against the replica on vring (sim storage at edc91a8) the narrowest window at tt went from
0.1276 to 0.1203 UI and the widest from 0.1322 to 0.1295 UI. The estimate runs read vwin at
0.390 to 0.393 V over their cycles at 4.5 GHz and tt, against 0.379 to 0.397 V with the
first sizing.

At ss storage_unit_step now meets its row, with a first step of 0.239% at band 12 against
0.573% at band 14 on edc91a8. The step is read from tuning decks of the ring alone, which
this change does not touch, and the bias changed after edc91a8 (3e495db). We have not found
why the step halved.

At ff the bench stopped before its figures. The whole start deck had no operating point at
either lock point, and the split start's bank deck failed too ("Transient op failed" at
xref_driver). In hand runs of that bank deck at 4.5 GHz (ff, -40 C, band 25) it also failed
with Rlift at 4 kOhm, with Rlift to vring, and with the window feed replaced by a source at
the ring's vring (0.4158 V), as the bank start was before this change. So the ff start fails
at band 25 with or without the new feed. The ff start decks are being mended on another
branch, and ff has no figure here.

The storage_unit_step entry of ``signoff/pending`` had no space between its key and its
reason, so its key did not name the row, and it now has one.

**Settling fit.** The fit of ``sim settle`` at tt and 250 MHz on 234bbb8 (first sizing) read
2.874 to 3.127 GHz over codes 6 to 30 at band 8, and the lock code for 3.0 GHz came out at
19 against the tuning deck's guess of 18. The clean-clone run of integ at 9c9cdc5 put it at
31. The same fit on 57ef503 (second sizing) read the same frequencies within 0.00002 GHz and
the same lock code, 19. We stopped both runs after their fits, since the rest takes over an
hour, so the settling rows were not run.

Power-up from a supply ramp
---------------------------

The loop decks start from pinned nodes, a bank settled without its gate loads or seeds
solved at 27 C, because the top level at ff and -40 C has several operating points or none
with the supply up. None of that shows that the chip starts. The power-up bench
(``benches/powerup.py``, ``make powerup``) ramps the supply of the whole top level
(circuits/prism_lanes.sp, 1,713 transistors) from 0 to VDD in 20 ns with no ``.ic``,
``.nodeset`` or ``uic``. Its operating point is taken at zero supply, where every node sits
at 0. The sequencer's bias-wait state is held through the ramp:

.. list-table:: Inputs during the ramp
   :header-rows: 1

   * - input
     - level
   * - bias_en, bias_fast
     - follow the supply
   * - band
     - 0, the sequencer's reset value
   * - loop_en
     - low, so the detector is held in reset
   * - ref
     - held low
   * - preset, divider rst
     - follow the supply, fall together once the bias has settled

After the release the bench checks three things and counts each that fails in
``startup_failures``:

- the ring: lane0 swings to within 10% of both rails, and its frequency after the release is
  within 5% of the tuning deck's band 0, code 16 figure (2.4516, 2.3361 and 2.6761 GHz at
  tt, ss and ff, the choose_coarse run of sim pump in CI 5273c85);
- the divider: 12 clk edges between each of its first three feedback edges;
- the storage bank: its code stays at 16 from the end of the ramp to the end of the run.

The run ends 30 ring cycles after the release, at the slowest frequency that the ring
check accepts. The step is a fiftieth of the fastest cycle that the check accepts (7.7, 8.1
and 7.1 ps), not the tuning table's step for band 63, because only band 0 runs here.

**Study at the tuning step.** The first decks stepped at the tuning step (3 ps at tt, 2.5 ps
at ff) over 70 ns. We stopped them after about 10 CPU minutes without figures, because at
that step the span would have taken about 40 CPU minutes a corner.

**Bias wait of four reference cycles.** The draft bench released preset and the divider
10.7 ns (four 375 MHz cycles) after the ramp. Hand-launched ``sim powerup`` before commit
5aaa74b, the same deck as that commit apart from the wait:

- tt: the frequency reading failed (2 crossings of lane0 in the window), 146.8 CPU s. The
  bias had barely started at the end of the ramp (iref node at 0.014 V, 0.40 V settled), it
  reached 0.18 V at 30 ns, and the ring first crossed mid-rail at 34.8 ns.
- ff: 1 failure, the ring at 2.3748 GHz (-11.3%), rising from 2.077 to 2.640 GHz between the
  halves of the window. The divider counted 12, the code stayed at 16, and the ring started
  at 27.2 ns. 195.9 CPU s.

Cause: the bias starts only as the supply nears its final level, and then takes about as
long to settle as the bias bench shows from its enable. Nothing in the blocks failed. With
a wait of 30 cycles at tt and ss (the same hand-launched bench), every check passed. The
ring came within 0.2% of its final frequency 42.1 ns after the ramp at tt and 79.5 ns after
it at ss, which is 15.8 and 29.8 reference cycles against bias_settle's 17 and 30 (sim bias,
CI 5273c85). The runs took 521.9 and 417.4 CPU s.

Fix: the bench waits bias_settle's figure at each corner (17, 30 and 9 cycles at tt, ss and
ff), counted from the end of the ramp.

**Result.** ``sim powerup`` at 5aaa74b:

.. list-table:: Power-up, sim powerup at 5aaa74b
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - startup_failures
     - 0
     - 0
     - 0
   * - ring start (first mid-rail crossing of lane0)
     - 34.8 ns
     - 37.2 ns
     - 27.2 ns
   * - ring frequency after the release
     - 2.4435 GHz
     - 2.3136 GHz
     - 2.6702 GHz
   * - against the tuning deck
     - -0.33%
     - -0.96%
     - -0.22%
   * - first and last half of the window
     - 2.4438, 2.4432 GHz
     - 2.3136, 2.3135 GHz
     - 2.6702, 2.6702 GHz
   * - lane0 low and high
     - -0.002, 0.703 V
     - 0.000, 0.666 V
     - -0.002, 0.739 V
   * - feedback edges, counts between them
     - 3, 12 and 12
     - 3, 12 and 12
     - 3, 12 and 12
   * - storage code, lowest and highest
     - 15.990, 16.008
     - 15.991, 16.007
     - 15.989, 16.009
   * - vring after the release
     - 0.3896 V
     - 0.3817 V
     - 0.3955 V
   * - release, end of run
     - 65.3, 78.2 ns
     - 100.0, 113.5 ns
     - 44.0, 55.8 ns
   * - CPU
     - 309.0 s
     - 443.3 s
     - 246.3 s

The three corners take 999 CPU s, most of it in the bias wait with the ring running, and ss
is the longest because its bias settles slowest. Figures other than CPU are the same as in
the hand-launched runs before the commit.

Every block started at every corner, ff and -40 C included, so the divider and the ring
were left as they are. The ring needs no defined start: its symmetric point is left as the
stages' supply rises. By the netlist, the divider's reset fixes every dynamic node, since
rstb holds half_y and retime_y, and the later stages precharge while half and quarter are
held low. The ramp's operating point at zero supply is solved at once, so a start from the
ramp needs no seed at ff.

Storage bench at ff with the window feed
----------------------------------------

With the window replica on its own feed, the storage bench at ff stopped in its bank start
(``sim storage`` at a298cea, "Transient op failed" at xref_driver, band 25). The whole start
deck had no operating point at either lock point, as before, and now the bank's half of the
split start failed too. Hand runs of that bank deck at 4.5 GHz (ff, -40 C):

- A .nodeset on every node from the same deck solved at 27 C still failed.
- A dc sweep of the temperature from 27 C followed the solution smoothly down to -23 C and
  stopped at -26.6 C.
- With vwin on an ideal source at the ring's vring it solved, and with vwin tied to that
  source through 100 Ohm it failed again.
- The deck solved at 27 C in every form, the bank's eight gate loads included.

The fix takes the start that the loop's fit already uses at ff. The bank's start is solved
at 27 C, and a 0.4 ns transient at -40 C starts by uic from that state, every node but the
sources held by .ic. Its last row is the start. In it only the nodes inside the gate stacks,
which leakage alone sets, still move. The whole-deck attempt is no longer made at ff, where
it failed in every run, and the bank starts with its gate loads, so the unloaded copy of
the bank is gone. At ff the bench went from 963 to 796 CPU s.

Once started, the bench at ff counted one edge failure (``sim storage`` at ae749b5). The
bench now prints every failure with its cycle. Cycle 2 of the 4.5 GHz lock run decided at a
lead of 29.01 ps, while the mean tie over the cycles near the window was 29.43 ps, beyond
the 0.3 ps deadband. The ties of the single cycles were 30.10, 29.25 and 28.95 ps, and the
first cycle was the outlier. Before the first reference edge vwin sat at 0.390 V, and
before every later one at 0.397 V. The feed's amplifier takes about 1 ns to bring vwin back
after the replicas fire, and the bench's cycles are 1.6 ns apart, so every cycle but the
first follows a firing. Three attempts:

1. 1.6 ns in place of 0.6 ns before the first reference edge (fb36d70). vwin before the
   first edge stayed at 0.390 V and the failure stayed (29.09 against 29.44 ps). Taken back.
2. An equal pulse pair half a period before the first cycle, without a reference edge
   (c74fc0a). The first cycle's tie at 4.5 GHz stayed at 30.03 ps, and at 3.0 GHz the
   estimate run's dn window came out at 43.6 ps against 37 ps in the lock run, so no bracket
   cycle came within 3 ps of it and the bench stopped. Taken back.
3. Every estimate and lock run opens with a cycle of equal pulses, judged as any other, and
   the slot counter starts one count earlier, so the step slots fall on the same cycles
   (812aad2). At ff the edge failures went to 0, and the windows are 0.1130 to 0.1311 UI
   against 0.1132 to 0.1325 UI at ae749b5. The unit step is as before (0.4768%, margin
   1.077), since its decks are the ring alone.

Settling at 250 MHz with the replica on its own feed
----------------------------------------------------

With the window replica on its own feed, the settling runs at 250 MHz lock again at every
corner (``sim settle --at fref=250e6``, tt and ss at aa7c9c5, ff at 812aad2; the settling
bench and its decks are the same in both). In CI 5273c85, with the replica on vring, the
runs at tt and ss lost divider edges and the run at ff rested at 0.616 UI with the code at
the rail.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band, fitted lock code, final code
     - 8, 19, 18
     - 12, 17, 16
     - 4, 19, 18
   * - lock_error_ui
     - 0.0800
     - 0.0745
     - 0.0706
   * - correction_share
     - 1.1093
     - 1.0968
     - 1.1806
   * - model_error_pct (ten cycles)
     - 27.104
     - 27.489
     - 13.722
   * - model_error_settling_pct (48 cycles)
     - 28.269
     - 32.434
     - 23.876
   * - CPU
     - 1,853 s
     - 1,915 s
     - 2,258 s

Every lock row is met in these runs, with no step in the last 16 cycles and no lost count.
The model's agreement at 250 MHz still misses at tt and ss, and the 48-cycle agreement at
every corner. The model takes its drift from the fitted frequency, which carries the
ring's start transient, so this stays with the model's repair.

Bias trim against the l=20n ring
--------------------------------

The bias was trimmed against the ring before its l=20n revision, and in CI 5273c85 the held
ring moved +8.19%, -10.77% and +18.58% at tt, ss and ff (drift_hold) while the storage reach
fell short by 0.93%, 5.05% and 11.15% (drift_reach). The attempts, in order:

- **The ring's own drift.** The ideal mode of the drift bench (sim drift with
  DRIFT_SOURCE=ideal at aa7c9c5, 594, 552 and 561 CPU s) holds iref at the old bias's value
  at the lock condition. From -40 to 125 C the ring now rises at every lock point, by
  +18.9% in band 8 and +12.1% in band 35 at tt, +14.8% in band 12 and +9.0% in band 45 at
  ss, and +21.5% in band 4 and +15.3% in band 25 at ff. The sign no longer changes with
  the band, but the low bands need 4.6 to 5.7% more fall of iref than the high bands, so
  one coefficient leaves about +-2.2% at ss and +-2.3% at ff before anything else. The
  supply adds 2.5 to 3.8% from 0.665 to 0.735 V, which Rsup of 470 kOhm still takes back.
- **Hand DC runs of the bias.** A DC solve of the bias alone at -40 C from ngspice's
  default start fails for several trims ("trouble with node xbias.pref"), and the same
  trims solve when swept in temperature down from 125 C, so the trim sweeps were made that
  way. Lower current density in Nvt makes iref fall faster: at tt, 0.665 V and Rvt of
  78 kOhm, 4 legs into one fin fall 4.1%, 2 legs 17% and one leg 29%. Legs into more Nvt fins give the
  finer steps in between.
- **Commit 7b7348e** (Npy 4 legs, Nvt 3 fins, Rvt 60 kOhm), chosen by predicting the held
  drift from the ring's own tables and the bias's DC current (4.59% predicted at worst).
  sim drift at 7b7348e: -2.64%, +4.70% and +5.83% at tt, ss and ff, and margins of 3.18%,
  1.60% and 0.87%, so drift_reach is met at every corner. 549, 426 and 549 CPU s. The
  prediction missed ff by 2.3%, because iref there rose to 11.5 uA and moved the 3.0 GHz
  lock point from band 4 to band 2, whose rise with temperature is larger still.
- **Commit 9515094** (Npy 5 legs, Nvt 4 fins, Rvt 59.4 kOhm). The held drift at 7b7348e,
  rescaled by each candidate's DC current, predicted the least worst case of one trim at
  5.0 to 5.3%, this trim at -2.43%, +5.27% and +5.02%. sim drift at 9515094: -2.44%,
  +5.29% and +5.18%, margins 3.39%, 1.73% and 1.45%. 550, 387 and 484 CPU s. The worst
  ends are band 8 at tt (-40 C, 0.665 V), band 52 at ss (-40 C, 0.735 V) and band 2 at ff
  (125 C, 0.665 V). At ss band 52 needs a weaker coefficient and at ff band 2 a stronger
  one, so no single trim can bring both in. sim bias at 9515094 meets both rows: 15, 26
  and 8 cycles and 0.0193, 0.0249 and 0.0134%, 7.8, 7.7 and 5.3 CPU s. A DC solve started
  in the railed state falls back to the normal one at every corner and end.
- **Band-dependent trim, predicted only.** The same rescaling with the density set by the
  top two band bits (1 leg a fin below band 16, 4 legs into 3 fins from 16 to 47, 2 legs a
  fin from 48) gives -1.77%, +1.25% and +2.25% at tt, ss and ff. Band 2 at ff and band 8 at
  tt want different densities, so +-2% needs three bits. It needs the band bits at the
  bias's ports, in circuits/prism_lanes.sp and in every bench that places the bias, and a
  code from the logic, so it was not built.
- **Node shunt and Newton limits in the held decks.** Without ``rshunt=1e10`` and
  ``itl1=itl2=1000`` (commit ab91d09), the held decks at ff and -40 C solved in hand runs,
  with iref and the held frequency 0.03 to 0.04% lower and the drift within 0.01%. sim
  drift at ab91d09 stopped at tt and at ss in the deck at -40 C and 0.735 V ("Transient op
  failed", trouble with node xbias.pref), so the workaround was put back (6b4e503). The
  hard point is the bias's own loop at -40 C, as in the DC runs above. A solve continued
  from a warmer temperature, which ngspice's transient operating point cannot do, or a
  start-up leg that holds the loop off its zero state at -40 C, might remove it. Neither
  was tried.

- **Range on the new trim.** iref at ss and 125 C fell to 7.08 uA from 7.88 uA and at ff
  and -40 C rose to 11.5 uA from 10.76 uA. sim tuning at bcf6cf6 meets every range row at
  ss and ff: band 63 at code 32 runs at 5.133 GHz at ss, band 0 at code 0 at 2.626 GHz at
  ff, band_step 3.04% and 3.00%. At tt (sim tuning at 1be2b07, the same circuits) the
  range is 2.304 to 6.190 GHz, within 0.02 GHz of CI 5273c85.

drift_reach is met at every corner on both trims, so no storage codes are needed beyond the
32 there are. drift_hold is not met at any corner.

Ring alone against the top level
--------------------------------

With the window replica on its own feed, the ring in the top level should run as it does
without the storage bank. The vring bench (``benches/vring.py``, ``make vring``) holds that
at each corner's 4.5 and 3.0 GHz lock points, with the band and code that
``blocks.choose_band_code`` hands it. It runs three decks with the fit deck's timing (the
code held from the operating point, the reference on both detector inputs from 0.8 ns, so
that every reference edge brings the equal up and dn pulses of lock) over two reference
cycles, the first of them the cycle that the fit reads:

- ``top``, the whole top level.
- ``fit``, the same deck without the storage bank.
- ``alone``, the ring without the bank and the detector, the pump's switches held off.

At ff the two decks without the bank are held at the top level's settled start (the bias
deck, then the bank settled for 0.4 ns), as the top level is, so that only the bank's load
differs between them.

The bench prints, for each lock point:

- the largest change of one output period of ``top`` against the held period (``stretch``),
  where the held period is the period of ``alone`` nearest in time plus the median
  difference of the two over the cycle, so that the ring's drift from its start drops out.
  ``bank_stretch`` is the same against ``fit``, the bank's own share.
- ``fit_pct`` and ``ring_alone_pct``, the frequency of ``fit`` and of ``alone`` over that
  of ``top``, less one, in the cycle where they differ most.
- ``phase_step_ui``, the span of the summed period changes over a cycle, which is the phase
  step when a change spreads over several periods.

**Rows.** Two project rows hold the figures at every corner:

- ``vring_stretch``: stretch at most 0.01 UI. A period longer by s UI once a reference
  cycle is a phase sawtooth whose first sidebands are s of the carrier, about
  20 log10(s) dBc, so 0.01 UI is -40 dBc. That leaves 10 dB of ref_spur's -30 dBc for a
  change that spreads over several periods, the pump's mismatch and the detector's offset,
  which the equal pulses of a nominal deck do not show.
- ``fit_agreement``: fit_pct within 0.1%. It holds the deck that the settling and loop
  benches fit (below), and 0.1% is under half the smallest storage step measured (0.239%
  at ss), so the fitted lock code differs from the top level's by at most one code.

**First version: the ring without the detector.** The first bench (commit ccc42df)
compared the top level with ``alone`` only. ``sim vring --corner tt`` at ccc42df:

.. list-table:: sim vring, tt, ccc42df
   :header-rows: 1

   * - lock point
     - band, code
     - top, alone
     - ring_alone_pct, cycle 1 and 2
     - stretch
   * - 4.5 GHz
     - 35, 16
     - 4.5032, 4.4946 GHz
     - -0.191, -0.254%
     - -0.38 ps (0.0017 UI)
   * - 3.0 GHz
     - 8, 18
     - 3.0096, 3.0056 GHz
     - -0.133, -0.177%
     - -0.75 ps (0.0022 UI)

The ring alone ran 0.13 to 0.25% slower than the top level, over the 0.1% that the lock code
allows. Both decks were the same up to the loop enable at 0.5 ns, and vring in ``alone``
then sat 0.2 to 0.3 mV under the top level's. Hand runs of the same decks with the storage
bank dropped and the detector kept (``fit_netlist(bank=False)`` with two cycles at band 35,
code 16 and band 8, code 18, at ccc42df) agreed with the top level within 0.002% in both
cycles, and their stretch against the top level was at most 0.12 ps. So the bank's load is
gone, and what is left is the pump's equal pulses. After each reference edge the top
level's periods shorten by up to about 0.9 ps and recover over about 10 periods, near Rh Cp
(1.6 ns), which points to a net charge of the pulses on Cp that speeds the ring up on
average. A fit without the detector misses that shift. ``sim settle --corner tt --at fref=250e6`` with
its fit switched to ``alone`` (ccc42df with FIT_ALONE set, stopped after the fit) read 0.14
to 0.18% lower at every fit code and put the lock code at 20 against 19 from the top level.
The bench now runs ``fit`` as well, and the row holds that deck, which the benches fit.

**ff from its own operating point.** The first run at ff with ``fit`` and ``alone`` from
their own operating point (warm-seeded, ``sim vring --corner ff`` on the tree just before
35e16da) put them 1.0 to 1.5% over the top level, with a stretch of 5.0 ps (0.0148 UI) at
the 3.0 GHz point. The top level at ff starts from the
bank's settled state, and the decks without the bank from their own operating point, and
their periods differed by 3 ps from the first one on (227.5 against 224.4 ps), before any
reference edge: two starts compared, not two loads. A hand run of ``fit`` and ``alone`` at
ff, band 25, code 18, held at that run's settled start, put ``fit`` within 0.054% and
-0.007% of the top level, and the bench now starts them so.

**Every corner.** ``sim vring`` at tt, ss and ff at 35e16da (the bench is the same at the
later commits of this section). The frequencies are those of the first cycle, and
fit_pct and ring_alone_pct the worse of the two cycles.

.. list-table:: sim vring, every corner
   :header-rows: 1

   * - figure
     - tt, 4.5 GHz
     - tt, 3.0 GHz
     - ss, 4.5 GHz
     - ss, 3.0 GHz
     - ff, 4.5 GHz
     - ff, 3.0 GHz
   * - band, code
     - 35, 16
     - 8, 18
     - 45, 16
     - 12, 16
     - 25, 18
     - 4, 17
   * - top, fit, alone (GHz, cycle 1)
     - 4.5032, 4.5031, 4.4946
     - 3.0096, 3.0096, 3.0056
     - 4.4658, 4.4667, 4.4585
     - 2.9781, 2.9789, 2.9747
     - 4.4719, 4.4743, 4.4666
     - 2.9646, 2.9666, 2.9636
   * - fit_pct
     - -0.0013%
     - -0.0020%
     - +0.0183%
     - +0.0307%
     - +0.0538%
     - +0.0685%
   * - ring_alone_pct
     - -0.254%
     - -0.177%
     - -0.278%
     - -0.240%
     - -0.199%
     - -0.115%
   * - stretch
     - -0.38 ps, 0.0017 UI
     - -0.75 ps, 0.0022 UI
     - -0.26 ps, 0.0012 UI
     - +0.89 ps, 0.0027 UI
     - -0.50 ps, 0.0023 UI
     - -0.55 ps, 0.0016 UI
   * - bank_stretch
     - -0.07 ps
     - -0.12 ps
     - -0.04 ps
     - -0.11 ps
     - +0.10 ps
     - +0.17 ps
   * - phase_step_ui
     - 0.0035
     - 0.0033
     - 0.0032
     - 0.0035
     - 0.0036
     - 0.0027

Both rows are met at every corner. stretch_ui is 0.0022, 0.0027 and 0.0023 UI at tt, ss
and ff (about -53, -51 and -53 dBc by the rule above), and phase_step_ui at most 0.0036 UI
(about -49 dBc), against 0.12 UI and about -16 dBc with the replica on vring (finding T1).
fit_pct is at most 0.069% (ff, 3.0 GHz), and the bank's own stretch at most 0.17 ps.
ring_alone_pct stays at -0.12 to -0.28% at every corner, which is the pump's share and has
no row. The bench took 755, 581 and 766 CPU s at tt, ss and ff, of which 230, 173 and
222 s were the band search decks, which CI shares with the other benches at the corner,
and 341, 282 and 395 s its own decks.

**Fit without the storage bank.** The settling and loop benches now fit the deck without
the bank (``loop.FIT_BANK``), with the detector pulsing as before and, at ff, from the same
settled start. We compared it with the fit of the whole top level in one run at tt at each
reference, ``sim settle --corner tt --at fref=F``: before at aa7c9c5, after with the fit
of the commit that adopts it (at tt its fit deck is the same at every commit of this
section since 35e16da).

.. list-table:: sim settle, tt, whole top level against the fit without the bank
   :header-rows: 1

   * - figure
     - 375 MHz, before
     - 375 MHz, after
     - 250 MHz, before
     - 250 MHz, after
   * - band, lock code, start code, final code
     - 35, 17, 15, 16
     - 35, 17, 15, 16
     - 8, 19, 17, 18
     - 8, 19, 17, 18
   * - f_lock_ghz, step_pct
     - 4.50458, 0.3659
     - 4.50449, 0.3661
     - 2.99610, 0.3662
     - 2.99607, 0.3662
   * - start_error_ui, lock_error_ui
     - 0.4973, 0.0342
     - 0.4973, 0.0346
     - 0.4976, 0.0800
     - 0.4976, 0.0802
   * - steps_last16, count_error
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - model_error_settling_pct, model_error_pct
     - 18.705, 16.333
     - 18.849, 16.510
     - 28.269, 27.104
     - 28.333, 27.194
   * - correction_share, power_mw, kp
     - 1.1895, 2.2920, 0.2475
     - 1.1895, 2.2920, 0.2475
     - 1.1093, 1.6897, 0.2656
     - 1.1093, 1.6897, 0.2656
   * - fit CPU
     - 263.6 s
     - 77.6 s
     - 344.5 s
     - 104.4 s
   * - bench CPU
     - 1,523 s
     - 1,402 s
     - 1,893 s
     - 1,576 s

Band, lock code, the codes and the step counts are the same. The lock errors move by at
most 0.0004 UI and the model errors by at most 0.18 points. The fitted frequencies at the five fit codes differ by at most
0.004% at 375 MHz and 0.003% at 250 MHz. The fit takes 29 and 30% of its CPU before. The
rest of the bench CPU moved with the load of the machine (the same cycles deck took 383
and 315 s). Both 250 MHz runs lock on these circuits, with the replica on its own feed. The
lock code is 19, against 31 in CI 5273c85, where the 48-cycle run lost divider edges.

**Cost in CI.** The vring bench adds its own decks, 341, 282 and 395 CPU s at tt, ss and
ff. The fit without the bank saves 186 and 240 s at tt. ss and ff were not run before and
after. At the same share of the fit we expect about the same saving at ss and more at ff,
where the top-level fit is the slowest, so the two changes together should leave CI's CPU
about where it was or a little under it. The band search decks of the vring bench are the
settling bench's own and are run once in CI. The settling bench at ff and 250 MHz, which
ends the CI run, gets shorter by the fit's saving.

**ff at 250 MHz.** ``sim settle --corner ff --at fref=250e6`` at 6601448, with the fit
without the bank held at the settled start, went through. The fit read band 4 at 2.817 to
3.129 GHz over codes 5 to 29 and put the lock code at 19, against 29 in CI 5273c85, where
the code climbed to 32. The 48-cycle run started at code 17, ended at 18 with no step in
its last 16 cycles and rested at 0.0705 UI. The ten transistor cycles gave a correction
share of 1.1806 and a model error of 15.2% (25.4% for the 48 cycles), at 2.18 mW. The fit
took 117 CPU s with its start decks and the bench 1,931 s, against 2,120 s in CI 5273c85.
The top-level fit was not run here, so this run shows that the fit without the bank works
at ff, not how far it moves the ff figures.

Bias trim of least worst case not adopted
-----------------------------------------

The trim of 9515094 (section "Bias trim against the l=20n ring") raises iref at ff and
-40 C from 10.76 to 11.50 uA, so the 3.0 GHz lock point at ff moves from band 4 to band 2.
The storage bench on it (``sim storage --corner ff`` at fd2d8b3) measured the window there
at 0.1104 UI, against at least 0.1125, while every other storage row stayed met (and at ss
every storage row, ``sim storage --corner ss`` at fd2d8b3). The window replica takes the
band bits b2 to b5 alone, so at band 2 it runs as band 0 while the ring runs two band
units faster, and its window in the ring's UI is the narrowest of any band. storage_window_low
was met at every corner before, so the trim stays out and the bias keeps its earlier trim,
with drift_hold and drift_reach open. Either the replica follows b1 as well (a stage of a
quarter unit, which a single fin cannot give at l=20n), or the reference takes a
temperature code with the band, so that the lock points do not move.

Sign-off run with the replica on its own feed
---------------------------------------------

CI 345e2eb, on a clean clone of 345e2eb, ended SIGNOFF OPEN with every failing row in
``signoff/pending``, and all three faults caught (the halved pump copy by bandwidth_375,
8.946 to 9.725 MHz against at least 15). Every lock and settling row is met at both
references and every corner, and so are the new rows vring_stretch, fit_agreement and
startup_failures.

It took 61 minutes 2 s, over the 60 minutes set for now: 49 minutes 36 s for the rows and
11 minutes 14 s for the faults. In the fault run the model bench ran at tt and ss side by
side and at ff only once ss was done, so the faults took about two model benches in a row.
The rows took 22,153 CPU s, of which the settling benches 10,593 s and the new vring and
powerup benches 2,289 s.

The model bench ran the kick decks of its two lock points one after the other (about 145 s
at ff). They are independent decks with names of their own, so they now run side by side.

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
