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
