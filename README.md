# prism-lanes

prism-lanes is the receive clock multiplier of a four-lane serial transceiver. It takes a
250 to 375 MHz reference, multiplies it by 12 and hands eight phases, 45 degrees apart, at
3.0 to 4.5 GHz to the lanes, each phase into a 20 fF lane load. It is a semi-digital PLL
on the ASAP7 low-threshold FinFET models at 0.7 V +-5%, -40 to 125 C, pre-layout. The
integral path is a bank of 32 digital storage cells that switch unit current sources into
the ring's supply node; the proportional path is a charge pump copied from the ring's own
current sources, whose charge reaches the ring supply through Rh and Cp. Because the pump
current and the ring current are mirrored from one master, Kp = gamma Icp/Iring is a
ratio of currents, and the loop bandwidth follows the reference.

```
ref -+->[ PFD ]--up,dn--+->[ charge pump ]--Rh--+-- vring (ring supply) <-- main feed + 32 unit sources
     |     ^            |   (tail copies feed)   |Cp              ^
     |     |            +->[ window comparators ]-->[ 32 storage cells ]--s0..s31--+
     |     |                                                                        |
     |     +--fb<--[ TSPC /12 ]<--tap buffer on p0 <--[ ring: 4 differential stages, 64 bands b5..b0 ]
     |                  +--div4                       |  p0..p7
     |                                                +--> [ 8 phase buffers ] --> lanes, 8 x 20 fF
     +--> logic (prism_ctrl): bias wait, band search, lock and loss of lock, registers
          bias: filtered reference current into the band DAC, which sets the master
```

## Results

All figures are from the schematic: ngspice 45 on the kit's BSIM-CMG models with 0.15 fF of
wire on every net and junction geometry on every device, and no layout. Each figure names the
run that made it. The table under "Every row" is from `CI 345e2eb`, on the circuits as they
are now. `CI 5273c85` was made the same way with the window replica still on vring, and
`CI e00a8db` and `CI f54359f` on bare devices, before the revisions described there. `sim` means `signoff sim signoff/prism_lanes.toml BENCH --corner C`
(with `--at fref=F` where the row has a reference) on the commit given. Rows that are not met,
or not built, are listed in `signoff/pending` with their reason, and CI prints that list.
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.

### Every row

`CI 345e2eb` is the CI run on a clean clone of commit 345e2eb (`bash .ci/run` with CI=true, an empty HOME and a read-only copy of shared/ beside it). Where two references apply, the figure for each is given. The rows not built yet are listed in `signoff/pending`, as is every missed row with its reason.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low | at most 3 GHz | 2.3 | 2.177 | 2.494 | met |
| range_high | at least 4.5 GHz | 6.181 | 5.447 | 7.173 | met |
| band_overlap | at least 5 % | 10.61 | 9.381 | 11.51 | met |
| bandwidth_250 | 10 to 15 MHz | 12.72 | 12.36 | 13.44 | met |
| bandwidth_375 | 15 to 22.5 MHz | 18.21 | 17.04 | 19.15 | met |
| peaking_250 | at most 2 dB | 0 | 0 | 0 | met |
| peaking_375 | at most 2 dB | 0 | 0 | 0 | met |
| lock_time | at most 2 us | 1.668 | 1.662 | 1.637 | met |
| jitter | at most 5 ps |  |  |  | not built |
| ref_spur | at most -30 dBc |  |  |  | not built |
| phase_spacing | at most 4 ps |  |  |  | not built |
| power | at most 12 mW | 2.292 (375) |  |  | met |
| lock_typical | at most 0.2 UI | 0.0802 (250), 0.0346 (375) |  |  | met |
| lock_corners | at most 0.2 UI | 0.0802 (250), 0.0346 (375) | 0.0751 (250), 0.0067 (375) | 0.0705 (250), 0.0511 (375) | met |
| lock_count | at most 0 cycles | 0 (250), 0 (375) | 0 (250), 0 (375) | 0 (250), 0 (375) | met |
| lock_correction | at least 0.5 share | 1.109 (250), 1.19 (375) | 1.097 (250), 1.186 (375) | 1.181 (250), 1.052 (375) | met |
| model_agreement | at most 20 % | 27.19 (250), 16.51 (375) | 26.74 (250), 10.26 (375) | 15.22 (250), 13.65 (375) | missed |
| model_agreement_typical | at most 20 % | 28.33 (250), 18.85 (375) |  |  | missed |
| selftest | at most 1 counts |  |  |  | not built |
| logic_bench | at most 0 checks | 0 |  |  | met |
| logic_reset | at most 0 outputs | 0 |  |  | met |
| flow_setup_slack | at least 0 ns |  |  |  | not built |
| flow_hold_slack | at least 0 ns |  |  |  | not built |
| flow_violations | at most 0 violations |  |  |  | not built |
| kp_low | at least 0.23 UI/UI | 0.2397 | 0.209 | 0.2651 | missed |
| kp_high | at most 0.27 UI/UI | 0.2647 | 0.2491 | 0.2817 | missed |
| kick_balance | at most 5 % | 3.956 | 3.509 | 1.391 | met |
| pump_headroom | at least 0.245 V | 0.2806 | 0.2635 | 0.2994 | met |
| storage_window_low | at least 0.1125 UI | 0.1204 | 0.1262 | 0.113 | met |
| storage_window_high | at most 0.1375 UI | 0.1291 | 0.13 | 0.1311 | met |
| storage_edge | at most 0 failures | 0 | 0 | 0 | met |
| storage_slot | at most 0 violations | 0 | 0 | 0 | met |
| storage_preset | at most 0 failures | 0 | 0 | 0 | met |
| storage_rails | at most 0 failures | 0 | 0 | 0 | met |
| storage_unit_step | at least 1.31 | 1.49 | 2.202 | 1.077 | missed |
| vring_stretch | at most 0.01 UI | 0.00224 | 0.00267 | 0.00226 | met |
| fit_agreement | -0.1 to 0.1 % | -0.00202 | 0.03073 | 0.06846 | met |
| settle_step_free | at most 0 steps | 0 (250), 0 (375) | 0 (250), 0 (375) | 0 (250), 0 (375) | met |
| settle_start_error | 0.48 to 0.52 UI | 0.4976 (250), 0.4973 (375) | 0.4977 (250), 0.4982 (375) | 0.4923 (250), 0.4999 (375) | met |
| divider_ratio | 12 to 12 output cycles | 12 | 12 | 12 | met |
| divider_ratio_low | 12 to 12 output cycles | 12 | 12 | 12 | met |
| bias_settle | at most 75 cycles | 17 | 30 | 9 | met |
| bias_release | at most 0.5 % | 0.0193 | 0.0235 | 0.0144 | met |
| range_low_margin | at most 2.85 GHz | 2.3 | 2.177 | 2.494 | met |
| range_high_margin | at least 4.75 GHz | 6.181 | 5.447 | 7.173 | met |
| overlap_margin | at least 6 % | 10.61 | 9.381 | 11.51 | met |
| band_step | at most 3.5 % | 2.824 | 2.975 | 2.85 | met |
| lock_window | at most 0.125 UI | 0.0802 (250), 0.0346 (375) | 0.0751 (250), 0.0067 (375) | 0.0705 (250), 0.0511 (375) | met |
| pfd_offset | at most 3 ps | 0.4476 | 0.4791 | 0.3237 | met |
| pfd_offset_hot | at most 3 ps |  |  | 0.7778 | met |
| pfd_pump_offset | at most 3 ps | 0.6024 | 0.8861 | 0.6788 | met |
| pfd_swing | at least 0.95 VDD | 1.018 | 1.012 | 1.02 | met |
| pfd_swing_hot | at least 0.95 VDD |  |  | 1.014 | met |
| pfd_rise | at most 20 ps | 7.438 | 12.07 | 5.423 | met |
| drift_hold | -2 to 2 % | 8.189 | -10.77 | 18.58 | missed |
| drift_reach | at least 0 % | -0.932 | -5.05 | -11.14 | missed |
| startup_failures | at most 0 failures | 0 | 0 | 0 | met |

This revision put junction geometry on every device (drain and source one fin pitch by half
a contacted gate pitch for each fin), which slowed the ring to about 0.64 of its speed on
bare devices. The ring's stages went to l=20n with a keeper pair on every second unit to win
it back. The detector drives the pump and the storage bank through tapered, balanced
buffers, so its offset fell from 11 to 40 ps to under 1 ps. The bias holds the gate-source
voltage of one nmos across a resistor instead of following the supply. The storage bank's
window replica copies the new stage and takes its own quarter copy of the ring's feed, held
at vring by a shunt amplifier, so vring carries the ring and the pump alone. The pump copies
7/32 of the main feed, so Kp sits mid-window at tt. The kit drivers of the benches take
their supply through 10 Ohm to 200 fF, the fast corner's start decks are seeded from a solve
at 27 C, and the divider leaves reset after the calibration edge. doc/failures.rst has a
section for each step.

With the replica on its own feed the settling runs lock at both references at every corner,
and the top level without the storage bank runs within 0.07% of the whole top level
(fit_agreement), so the settling and loop benches fit that deck, at about a third of the
former fit's cost. The period changes by at most 0.0027 UI after a reference edge
(vring_stretch), where the replica on vring stretched it by 0.12 UI. The power-up bench
ramps the supply from 0 with no initial condition, and the ring, the divider and the bank's
preset start at every corner (startup_failures).

Open on this revision, each with its row in `signoff/pending`:

- The bias was trimmed against the ring before its l=20n revision, so the held ring drifts
  by up to 18.6% (drift_hold, drift_reach). A trim of least worst case meets drift_reach and
  leaves 5.3% of drift, but it moves the 3.0 GHz lock point at ff to band 2, where the
  storage window misses, so it is not in (doc/failures.rst, "Bias trim of least worst case
  not adopted").
- Kp spreads over the corners wider than the 0.23 to 0.27 window (finding T11), and the
  first storage code steps the ring too far at ff (storage_unit_step).
- The model's agreement with the transistors at 250 MHz (model_agreement,
  model_agreement_typical).
- CI takes 61 minutes and 6.15 CPU hours (ci_time).

The block sections below keep their design notes. Where a table there names an earlier run, it was made on bare devices or before the revisions above, and the table above replaces it.

### Range, bias and logic

| row | limit | source | tt | ss | ff | run |
|---|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | schematic | 2.296 GHz | 2.139 GHz | 2.638 GHz | sim tuning, 83850ce |
| range_high | at least 4.5 GHz | schematic | 6.172 GHz | 5.339 GHz | 7.542 GHz | sim tuning, 83850ce |
| band_overlap | at least 5% | schematic | 10.64% | 9.41% | 11.42% | sim tuning, 83850ce |
| range_low_margin (project): band 0, code 0 | at most 2.85 GHz | schematic | 2.296 GHz | 2.139 GHz | 2.638 GHz | sim tuning, 83850ce |
| range_high_margin (project): band 63, code 32 | at least 4.75 GHz | schematic | 6.172 GHz | 5.339 GHz | 7.542 GHz | sim tuning, 83850ce |
| overlap_margin (project) | at least 6% | schematic | 10.64% | 9.41% | 11.42% | sim tuning, 83850ce |
| band_step (project): largest band step | at most 3.5% | schematic | 2.75% | 2.99% | 3.00% | sim tuning, 83850ce |
| bias_settle (project): bias settling, cycles at 375 MHz | at most 75 | schematic | 17 | 30 | 9 | sim bias, 3e495db |
| bias_release (project): step when the bypass opens | at most 0.5% | schematic | 0.0193% | 0.0235% | 0.0144% | sim bias, 3e495db |
| divider_ratio, divider_ratio_low (project) | 12 | schematic | 12 | 12 | 12 | sim divider, 83850ce |
| logic_bench: failed checks | 0 | RTL, Icarus | 0 of 14 cases failed | | | sim logic, 0fb11eb |
| logic_reset: unknown outputs after reset | 0 | RTL, Icarus | 0 | | | sim logic, 0fb11eb |

The range, divider and pump rows are from the circuits with junction geometry on every
device and the revised ring, whose stages are at l=20n with a keeper pair on every second
unit (doc/failures.rst, "Ring too slow with junction geometry"). The bias rows are from the new bias on the ring before its revision, and the
other circuit tables predate junction geometry and have not been run again.

The ring holds vring between 0.35 and 0.42 V over every band and corner, because the band
bits switch stage width along with the current, and leaves 0.285 V between VDD and vring
at the top band at ss. gamma (d ln f / d ln Iring over the
codes) is 0.78, 0.76 and 0.73 at bands 0, 32 and 63 at tt, 0.69 to 0.72 at ss and 0.76 to
0.84 at ff, about 0.1 above the bare devices of CI e00a8db.

The bias holds the gate-source voltage of one nmos across a resistor, so iref no longer
follows the supply, and two trims set it against the ring's own drift (doc/bias.rst). The
drift bench (`make drift`) locks at each corner's own temperature and supply, then holds
band and code at -40 and 125 C and 0.665 and 0.735 V. At the 3.0 GHz lock point the ring
moves at most -1.20% at tt, +4.24% at ss and +3.67% at ff, and the storage codes left still
reach past the target at every end (sim drift at 815bd62, the bias at 3e495db). With the
junction-loaded ring of this branch no corner reaches 4.5 GHz, so that lock point is not
held. Every other figure in this file that names a run before 3e495db was made with the
earlier, supply-referenced bias, whose iref was 9.03, 7.59 and 11.57 uA at tt, ss and ff
against 9.05, 7.88 and 10.76 uA now.

### Proportional path and loop model

| row | limit | source | tt | ss | ff | run |
|---|---|---|---|---|---|---|
| kp_low, kp_high (project): Kp over the lock points and codes 0 to 32 | 0.23 to 0.27 | schematic | 0.272 to 0.302 (miss) | 0.236 to 0.287 (miss) | 0.301 to 0.322 (miss) | sim pump, 83850ce |
| kick_balance (project): lead and lag kicks, 0.1 and 0.5 UI | at most 5% | schematic | 2.6% | 5.9% (miss) | 2.1% | the same |
| pump_headroom (project): VDD - vcp in a 0.5 UI kick, top band | at least 0.245 V | schematic | 0.280 V | 0.267 V | 0.289 V | the same |
| bandwidth_250 | 10 to 15 MHz | model | 12.69 MHz | 12.20 MHz | 13.90 MHz | CI e00a8db |
| bandwidth_375 | 15 to 22.5 MHz | model | 17.80 MHz | 15.81 MHz | 19.08 MHz | the same |
| peaking_250, peaking_375 | under 2 dB | model | 0 / 0 dB | 0 / 0 dB | 0 / 0 dB | the same |
| lock_time | at most 2 us | model | 1.683 us | 1.627 us | 1.629 us | the same |

The pump tail is a quarter copy of the ring's whole feed (Icp/Iring = 0.39, so k = 2.6).
With junction geometry and the revised ring, gamma and so Kp rose by 10 to 21%, and Kp now
runs from 0.236 (ss, band 47, code 32) to 0.322 (ff, the 3.0 GHz lock point in band 2),
over the window's top at every corner and wider than the window. At ss the 0.1 UI lead and
lag kicks at the 3.0 GHz lock point differ by 5.9%. The lower vring of the revised ring
meets pump_headroom at every corner (doc/failures.rst, "Ring too slow with junction
geometry"). The model rows below are from bare devices, when the model's Kp ran from 0.211
to 0.291.

Both dump switches steer into one node that a follower holds at vcp (a pair of m=16 with a
mirror load, biased at Icp from the copy, and 0.5 pF on the node to carry it through a
kick), so neither tail moves when its switch turns. In an ac run of the pump with its
switches parked, the follower's gain from vcp to the dump node is -0.54 to -1.55 dB at dc,
falls off from 165 MHz (ss) to 570 MHz (ff) with no peaking, and the node rests 1.95 mV under
to 0.58 mV over vcp (tt, ss, ff and ff at 125 C and 0.665 V, on the circuits of 33c8e14). The charge bench (`sim charge`) runs the
detector on the pump and the storage bank's inputs, with fb from the divider and ref from a
kit driver, and integrates the current into Cp and vring over whole reference cycles at
zero error. It reads -0.240, 0.011 and -0.307 fC at tt, ss and ff and 0.225 fC at ff, 125 C
and 0.665 V (pump_charge and pump_charge_hot, at most 0.5 fC, `sim charge` at 33c8e14), where
the diode-held dump nodes gave 5.24 fC at tt (doc/failures.rst, "Net pump charge at zero
error"). It takes about 25 CPU s a case.
With the charge nulled, the pump's equal pulses in lock run the ring 0.019% faster than the
ring alone at tt, against 0.12 to 0.28% before, and a period changes by at most 0.00043 UI
after a reference edge (ring_alone_pct and vring_stretch, `sim vring --corner tt` on the
circuits of 33c8e14).
On the same circuits the pump bench gives the following (`sim pump`).

| row | tt | ss | ff |
|---|---|---|---|
| kp_low, kp_high: Kp | 0.2341 to 0.261 | 0.2058 to 0.2439 | 0.2574 to 0.2739 |
| kick_balance | 3.908% | 4.264% | 3.251% |
| pump_headroom | 0.2853 V | 0.2681 V | 0.3041 V |

The model bench measures only what the model reads: code 16 of four seed bands, then, in
rounds, code 16 of every band that a search of the two lock sweeps reads and codes 0 and 32
of the bands where the searches settle, and Kp from one 0.5 UI lead kick against a quiet
run at each lock point, as the settling bench does. It took 621, 715 and 743 CPU s at tt, ss
and ff in CI e00a8db, against about 1,300 s before. The peaking figures are the H(z) peak
alone. The locked rows now also ask for the jitter-transfer gain of the sampled loop with
its bang-bang integral path, which the model bench does not print yet
(`peaking_integral_path` in `signoff/pending`).

### Lock

The settling bench (`settle`) runs at each corner and reference: 48 reference cycles with
the ring's stages and the divider behavioural, fitted at that corner, from two storage
steps off the lock code with a 0.5 UI error, and ten reference cycles on transistors
alone, started in lock with the same step. At ff, once the fit is made, the two runs go
side by side, the 48-cycle run in a process of its own. The fit is a run of the whole top level
with the storage cells held at each code and the detector pulsing as in lock. The storage
bank's window replica used to draw its charge from vring on every pair of pulses, which
slowed the ring by 2 to 3% and moved the lock code by 5 to 9 codes (doc/failures.rst, "Loop
does not settle on the final circuits"). It now has its own copy of the ring feed, and the
ring in the top level runs at the frequency of the ring alone (doc/failures.rst, "Window
replica on its own feed"). The whole transistor loop takes 57 and 77 CPU
minutes at tt, so it runs outside CI (`make loop`, `make loop-corners`), and the settling
bench holds the typical-corner rows too.

Each closed-loop run places its reference edges while it runs. It pauses as the
calibration edge returns, a forked copy of the paused run goes on without reference edges
to the first divider edge, and the paused run then takes its edges 0.5 output UI ahead of
that edge. The divider leaves reset at 1.3 ns, after the calibration edge has returned, so
that the first reference edge follows the return at any phase of the free ring
(doc/failures.rst, "First divider edge before the calibration edge's return"). Only the
look-ahead span is simulated twice: 0.77 and 1.08 ns for the ten transistor cycles and
2.63 and 4.18 ns for the behavioural run at tt, 375 and 250 MHz, against whole open-loop
runs of 4.7 ns before.
The figures were the same as with the separate alignment run (doc/failures.rst,
"Closed-loop runs simulated their start twice").

Figures from CI e00a8db, all schematic (in the settling run the ring's stages and the divider
are behavioural, every other block transistors):

| row | limit | reference | tt | ss | ff |
|---|---|---|---|---|---|
| lock_corners | at most 0.2 UI | 375 MHz | 0.160 | 0.099 | 0.033 |
| lock_corners | at most 0.2 UI | 250 MHz | 0.062 | 0.006 | 0.036 |
| settle_step_free (project) | 0 | 375 MHz | 0 | 0 | 0 |
| settle_step_free (project) | 0 | 250 MHz | 0 | 0 | 0 |
| settle_start_error (project) | 0.48 to 0.52 UI | 375 MHz | 0.4976 | 0.4993 | 0.4995 |
| settle_start_error (project) | 0.48 to 0.52 UI | 250 MHz | 0.5000 | 0.4991 | 0.5037 |
| lock_count | 0 | 375 MHz | 0 | 0 | 0 |
| lock_count | 0 | 250 MHz | 0 | 0 | 0 |
| lock_correction | at least 0.5 | 375 MHz | 0.978 | 0.839 | 1.363 |
| lock_correction | at least 0.5 | 250 MHz | 1.249 | 1.270 | 1.505 |
| model_agreement | at most 20% | 375 MHz | 5.2% | 18.1% | 15.0% |
| model_agreement | at most 20% | 250 MHz | 41.7% (miss) | 47.6% (miss) | 37.7% (miss) |
| lock_typical | at most 0.2 UI | 375 MHz | 0.160 |  |  |
| lock_typical | at most 0.2 UI | 250 MHz | 0.062 |  |  |
| model_agreement_typical | at most 20% | 375 MHz | 38.6% (miss) |  |  |
| model_agreement_typical | at most 20% | 250 MHz | 16.3% |  |  |
| power | at most 12 mW | 375 MHz | 2.09 mW |  |  |

The settling runs themselves:

| run | band | lock, start and final code | model_error_settling_pct | power | CPU |
|---|---|---|---|---|---|
| tt, 375 MHz | 38 | 22, 20, 20 | 38.6% | 2.09 mW | 3,308 s |
| tt, 250 MHz | 7 | 25, 23, 24 | 16.3% | 1.50 mW | 4,301 s |
| ss, 375 MHz | 56 | 23, 21, 22 | 27.0% | 1.94 mW | 3,302 s |
| ss, 250 MHz | 13 | 28, 26, 27 | 35.9% | 1.36 mW | 4,242 s |
| ff, 375 MHz | 23 | 27, 25, 26 | 21.8% | 2.56 mW | 4,823 s |
| ff, 250 MHz | 1 | 26, 24, 26 | 12.9% | 1.97 mW | 6,308 s |

power is the mean supply power of the whole transistor top level over the ten transistor
cycles, phase buffers loaded. The reference driver has a supply of its own and is not
counted. The whole transistor loop gave 2.08 mW at tt and 375 MHz over its last 16 cycles
(CI run on a clean clone of 6fe66c4).

model_agreement_typical starts the model in the settling run's own state (its start code,
first error and step slot) and compares it with the 48 cycles. At tt and 375 MHz the model
steps the code twice and settles near -0.017 UI, while the transistors never step and rest
at 0.158 UI at code 20. The detector sees about 20 ps less phase error than the pins (the
settling deck of the CI run of 52a0391 with the detector's outputs probed), so the bank
holds, and the model, which takes the error at the pins, does not carry that offset. The
model misses model_agreement at 250 MHz for another reason. Its drift comes from the fitted
frequency, and every transistor deck starts from its operating point, so the ring leaves
its start over tens of nanoseconds (part of it the phase buffers' self-bias) while the fit
reads each code for one cycle. At tt and 250 MHz a code held for nine cycles runs 0.35 to
0.5% faster than the fit (hand runs of the fit deck of the CI run of 6fe66c4). Lock-point
decks of two cycles for the model's drift (commit 7ac1f6e) brought the tt figures to 9.5 to
21.6% but read 0.84% low at ss and 375 MHz, and were taken back (doc/failures.rst, "Model
off the whole loop after the fit was shortened").

As one instance the whole top level, with the transistor ring and divider, finds no
operating point at ff. There the ten transistor cycles open it into its blocks, settle the
storage bank first and start the detector in reset, as the loop bench does. The fit and the
behavioural closed-loop decks start at ff from a storage bank settled in a solved top level
(commit 3419361).

#### Whole transistor loop, outside CI

The whole-loop deck has 1,705 transistors, every block on transistors. At tt (`make loop`,
CI run on a clean clone of 18d0dd2, when the loop bench was still in CI) it locked at
0.131 UI at 375 MHz and 0.075 UI at 250 MHz from two storage steps off the lock code, with no
step in its last 16 cycles, 2.08 mW at 375 MHz, and a model error of 29.7% and 38.9% of the
step. It took 3,445 and 4,651 CPU s.

The whole transistor loop at ss and ff (the four runs of `make loop-corners`, run side by
side as `sim loop --corner C --at fref=F` at commit 7ac1f6e):

| figure | ss, 375 MHz | ss, 250 MHz | ff, both |
|---|---|---|---|
| lock_error_ui (lock_typical, at most 0.2 UI) | 0.173 | 0.053 | no figure |
| steps in the last 16 cycles | 0 | 0 | no figure |
| start, lock and final code | 21, 23, 22 | 26, 28, 26 | no figure |
| power | 1.93 mW | 1.35 mW | no figure |
| model_error_pct, fitted curve | 23.4% | 45.1% | no figure |
| CPU | 3,640 s | 4,852 s | |

At ss the loop locks at both references. The model figures were worked out from these runs
with the bench's model functions, since the runs carried the lock-point attempt (104.9% and
15.6% with it). At ff both runs stopped at the alignment run's operating point ("timestep
too small"). The loop bench now opens the top level into its blocks at ff, settles the
storage bank first and starts the detector in reset, and with that the alignment run at ff
and 375 MHz went through (commit c5edf1e). Its 48-cycle run, at the lowest priority beside a
CI run, reached the bench's 115-minute limit in signoff, so ff has no whole-loop figure yet.

### Storage bank

The storage bench runs the bank with the transistor ring, bias, phase buffers and divider at
each corner's 4.5 and 3.0 GHz lock points (`sim storage` at commit edc91a8, on the revised
ring with junction geometry). Windows are in UI of the output period.

| row | limit | source | tt | ss | ff |
|---|---|---|---|---|---|
| storage_window_low (project): narrowest window | at least 0.1125 UI | schematic | 0.1276 | 0.1307 | 0.1160 |
| storage_window_high (project): widest window | at most 0.1375 UI | schematic | 0.1322 | 0.1341 | 0.1352 |
| storage_edge (project): decisions at the window edge | 0 | schematic | 0 | 0 | 0 |
| storage_slot (project): steps outside the slot | 0 | schematic | 0 | 0 | 0 |
| storage_preset (project) | 0 | schematic | 0 | 0 | 0 |
| storage_rails (project) | 0 | schematic | 0 | 0 | 0 |
| storage_unit_step (project): w Kp/6 over the first code's step | at least 1.31 | schematic | 1.48 | 0.971 (miss) | 1.108 (miss) |

The lock bands are 35 and 9 at tt, 47 and 14 at ss and 22 and 2 at ff. The window replica
is a copy of the revised ring stage at 1/8 of its band units, with a base of 10 units and a
gate load sized for 1/8 UI (doc/failures.rst, "Window replica after the ring revision").
The table is from the replica on vring through Rwin. On its own feed (commit b6a2041) the
bench gave windows of 0.1203 to 0.1295 UI at tt and 0.1267 to 0.1303 UI at ss, no
failures, and unit step margins of 1.489 and 2.226. At ff the bank's start deck finds no
operating point at band 25, with the new feed or with vwin from a source, so ff has no
figure on the new feed (doc/failures.rst, "Window replica on its own feed").
The first storage code moves the ring by 0.573% at ss (band 14) and 0.436% at ff (band 2),
both at the 3.0 GHz lock point, so the unit step misses there. A window inside the rows
cannot cover that step, since the unit is a larger share of the feed at a low band.

### Phase detector

The detector's outputs drive 128-fin pump switches, and up and dn also the storage bank's
hold latches, through two inverter stages of 6/8 and 16/24 fins (n/p) behind each
flip-flop. up and upb are trimmed by a fin or two against the heavier load of the p-type
switches. The PFD bench (`sim pfd`) loads the detector with the charge pump and a copy of
the bank's first two gate levels on up and dn, and prints the widths, edges and swing of
the outputs and the detector's offset: up width minus dn width, less the lead of ref over
fb at the pins. The pump offset takes the span of upb low against that of dn high.

| figure | tt | ss | ff | ff, 125 C, 0.665 V |
|---|---|---|---|---|
| up, dn width at zero error | 93.5, 93.6 ps | 107.8, 107.9 ps | 81.1, 81.1 ps | 75.9, 76.2 ps |
| up, dn rise, 10 to 90% | 7.6, 7.4 ps | 12.3, 10.9 ps | 5.1, 5.5 ps | 8.3, 7.8 ps |
| smallest swing of up, upb, dn, dnb over VDD | 1.018 | 1.012 | 1.020 | 1.014 |
| offset, zero error | -0.1 ps | 0.0 ps | 0.0 ps | -0.3 ps |
| offset, ref 11 ps ahead, behind | 0.0, -0.4 ps | 0.1, -0.3 ps | 0.1, -0.3 ps | -0.2, -0.7 ps |
| offset, ref 22 ps ahead, behind | 0.0, -0.5 ps | 0.1, -0.5 ps | 0.1, -0.4 ps | -0.2, -0.8 ps |
| pump offset, zero error | -0.2 ps | -0.4 ps | -0.2 ps | 0.0 ps |
| offset with the detector of 08ad7bc, zero error | -20.5 ps | -39.5 ps | -11.1 ps | -26.7 ps |

All figures are `sim pfd` at 888e775; the last row is the same bench with the earlier
detector. Before the buffers up reached 0.771 of VDD at ss and 0.826 at ff, 125 C and
0.665 V, and rose in 41 to 64 ps where it did reach 90% (doc/failures.rst, "Detector
outputs too weak for the pump and the storage bank"). The buffers add 32 transistors, so
the whole-loop deck has 1,737. The settling, pump, model and loop figures above were made
with the earlier detector and have not been run again: the settling bench at 888e775 stops
in its band search, before the detector, because the ring with junction geometry does not
yet reach its frequencies.

### CI time

`CI 345e2eb` took 61 minutes 2 s on 8 cores, 49 minutes 36 s of it for the rows and
11 minutes 14 s for the three faults, and 22,153 CPU s of bench time (6.15 hours). That is
over the 60 minutes and 6 CPU hours set for now and the 30 minutes that the specification
aims at, so `ci_time` stays open. The fault on the pump's copy reruns the model bench at
every corner, and in that run the ff bench started only once the ss bench was done. The
benches' own CPU figures:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 762 s | 644 s | 903 s |
| model | 378 s | 337 s | 465 s |
| pump | 710 s | 645 s | 812 s |
| storage | 637 s | 548 s | 654 s |
| bias | 9 s | 6 s | 10 s |
| drift | 627 s | 516 s | 604 s |
| vring | 399 s | 365 s | 467 s |
| powerup | 345 s | 439 s | 274 s |
| settle, 375 MHz | 1,593 s | 1,461 s | 1,639 s |
| settle, 250 MHz | 1,799 s | 1,976 s | 2,125 s |
| logic | 5 s | | |

Every settling run goes through now, its 48-cycle run beside the ten transistor cycles at
every corner, and the fit leaves out the storage bank. The settling benches take 10,593 CPU
s, the new vring and powerup benches 2,289 CPU s. The machine's load was 12.4 on its 8 cores
half an hour into the run.

The run before the replica's own feed:

`CI 5273c85` took 50 minutes 24 s on 8 cores and 17,673 CPU s of bench time (4.9 hours), and its faults 27 s. The benches' own CPU figures (the settling runs that stopped early are the sum of the decks that they ran):

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 615 s | 510 s | 740 s |
| model | 292 s | 267 s | 363 s |
| pump | 622 s | 567 s | 669 s |
| storage | 434 s | 412 s | 636 s |
| bias | 8 s | 7 s | 10 s |
| drift | 502 s | 404 s | 480 s |
| settle, 375 MHz | 1,429 s | 1,320 s | 1,495 s |
| settle, 250 MHz | 1,817 s (stopped) | 1,951 s (stopped) | 2,120 s |
| logic | 4 s | | |

Against CI f54359f below, the same benches take a third to a half of their CPU. With junction geometry on every device and the kit drivers on a 10 Ohm, 200 fF supply, the storage decks step at 4 ps at every corner (2.5 ps at ff before), the 48-cycle run at 5 ps at tt and ff and 4 ps at ss (at most Tout/50 at 375 MHz), and the tuning decks at the rule's limit for their fastest band. The ten transistor cycles and the kick decks keep their steps, because larger ones moved their figures (doc/failures.rst, "Steps and the reference driver with junction geometry"). The benches of one run also share the band searches of their subfolders. The run is still over the 30 minutes that the specification aims at, so `ci_time` stays open, and two settling runs stopped early, so a run where every bench goes through will take a little more.

The run before this revision, on bare devices:

`CI f54359f` is the CI run on a clean clone of commit f54359f, made as CI e00a8db was. It
took 109 minutes 55 s in all and 6,510 s for its rows on 8 cores, and ended SIGNOFF OPEN
with every failing row in `signoff/pending`. Every figure in its spec/values.csv is the
same as in CI e00a8db, so the tables above, which name CI e00a8db, hold for it too. The
faults (logic and divider) took 68 s after the rows. The benches' own CPU figures, each
counting every ngspice run that the bench waited for, on a machine with every core taken
(a load of 10 to 12):

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 1,197 s | 1,148 s | 1,496 s |
| model | 684 s | 783 s | 824 s |
| pump | 1,781 s | 1,737 s | 2,185 s |
| storage | 1,394 s | 1,354 s | 2,182 s |
| bias | 25 s | 30 s | 17 s |
| settle, 375 MHz | 3,281 s | 3,232 s | 4,802 s |
| settle, 250 MHz | 4,369 s | 4,277 s | 6,269 s |
| logic | 10 s | | |

They add up to 43,077 s (12.0 CPU hours), against 43,217 s in CI e00a8db. Benches of one
run now share a deck that they build alike (doc/failures.rst, "Band searches shared
between benches"): in CI f54359f nine choose_coarse decks were read from another bench's
run, 1,334 CPU s not spent, but the load was higher and the other decks took more CPU
seconds for the same time points. The settling bench at 250 MHz and ff ends the rows: it
starts 14 minutes into the run, once the model benches are done, and takes 94 minutes.

The run is far over the 30 minutes that the specification aims at and the 60 set for now,
so `ci_time` stays open. The decks step at 4 ps (2.5 ps at ff), under the rule's limit of
Tout/50 at 3.0 GHz, because fast internal edges on nodes with no junction capacitance (the
dummy taps and the storage bank's decision gates and delay lines) stall ngspice at larger
steps (doc/failures.rst, "Transistor decks stall above 4.4 ps" and "Behavioural settling
run at ff stalls at 4 and 3.33 ps"). A hand run of the tuning deck with junction geometry
on every device went through at 6.67 ps, the limit at 3.0 GHz, but the same geometry
slows the ring to 0.63 to 0.66 of its frequency (schematic, hand runs and a tuning run at
tt and ss on a copy with the geometry, doc/failures.rst, "Junction geometry and the step
stall"). The revised ring has the geometry on every device, and the first chunk of its
tuning deck at ff also went through at 6.66 ps (hand run). The tuning bench now steps at
the rule's limit for the fastest point that it reads, band 63 at code 32: 3.1, 3.6 and
2.6 ps at tt, ss and ff, 546, 450 and 637 CPU s (sim tuning, 83850ce). The other decks keep
their steps until each has been compared at the larger step. Step
changes that moved printed figures were taken back: the tuning decks at 4 ps at ss and the
fit and kick decks at 4 ps at tt (doc/failures.rst, "Tuning step at ss" and "Fit and
kick decks at the loop's step"). With junction geometry on every device, the storage
decks step at 4 ps at every corner, the 48-cycle behavioural run at 5 ps at tt and ff, and
the kit inverters that drive the decks take their supply through 10 Ohm to 200 fF
(doc/failures.rst, "Steps and the reference driver with junction geometry").

![Ring tuning at tt, first loop](doc/tuning_tt.png)
![Lock at tt, first loop](doc/lock_tt.png)

The two plots are from the first loop's run at commit 7119067 and have not been made
again on the width-switched ring.

## Registers

The register block of prism_ctrl runs on ref_clk and is reset with the sequencer, two
reference edges after rst_n rises. A write is taken at the reference edge where reg_we is
high. reg_rdata follows reg_addr with no clock. Bits not listed read 0.

| address | register | bits | field | reset | access |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | relock: a loss of lock starts a new search | 1 | read, write |
| 0x0 | CONTROL | 1 | restart: in the closed loop or after cal_fail, clears lol and cal_fail and starts a new search | 0 | write 1, reads 0 |
| 0x1 | STATUS | 0 | lock | 0 | read |
| 0x1 | STATUS | 1 | lol, sticky | 0 | read |
| 0x1 | STATUS | 2 | cal_done | 0 | read |
| 0x1 | STATUS | 3 | cal_fail, sticky | 0 | read |
| 0x1 | STATUS | 6:4 | state: 0 idle, 1 bias, 2 search, 3 bracket, 4 loop, 5 fail | 0 | read |
| 0x2 | BAND | 5:0 | band in use or under trial | 0 | read |
| 0x3 | BIAS_WAIT | 7:0 | reference cycles with bias_fast high (0 acts as 1) | 75 | read, write |
| 0x4 to 0x7 | | | held for the self-test monitor | | reads 0 |
| 0x8 to 0xF | | | unused | | reads 0 |

lol and cal_fail are cleared only by a reset or a restart. A write to BIAS_WAIT counts from
the next reference edge, so it must land before the bias wait it is meant for ends.

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. It judges what the project built against the
  locked limits in `signoff/prism_lanes.limits.toml`. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the pending list.
- ngspice 45 with OSDI and its shared library `libngspice.so`, which the closed-loop decks load
  to place their reference edges in the same run, and the ASAP7 kit under `PDK_ROOT` (BSIM-CMG
  models, cell netlists).
- Icarus Verilog and Yosys (with read_slang) for the logic bench.
- Python 3.11 with the packages of `requirements.txt` (numpy, pytest, cocotb).

## Use

Every target installs the Python packages first.

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/prism_lanes.toml`, whole; `.ci/run` calls it |
| `make loop` | whole transistor loop at tt, 375 MHz and 250 MHz reference, outside CI |
| `make settle` | settling run (behavioural ring stages and divider) and ten transistor cycles at tt |
| `make loop-corners` | whole transistor loop at ss and ff, both references, outside CI; logs in `build/loop-corners/` |
| `make tuning`, `make bias`, `make logic` | ring tuning, bias start-up and logic benches |
| `make pump` | proportional gain and kick balance at tt, ss and ff |
| `make charge` | net pump charge per reference cycle at zero error at tt, ss and ff |
| `make headroom` | pump headroom sweep at ss, the source of the pump_headroom limit |
| `make drift` | a locked ring held over temperature and supply at tt, ss and ff; `make drift-ring` holds iref fixed instead, for the bias trims |
| `make powerup` | the whole top level from a supply ramp at tt, ss and ff: ring, divider and preset checks |
| `make vring` | the top level against the fit deck and the ring alone at the lock points, with the detector pulsing as in lock |
| `make plots` | the PNG plots of `doc/`, from `doc/plots.py` |

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file: pfd, chargepump, storage_bank, ring, divider, bias, phase_buffer; `prism_lanes.sp` wires them and is included by the loop benches |
| `benches/` | block decks (pfd, divider, phase_buffer), the bench scripts (tuning, pump, storage, bias, model, settle, loop, drift, vring, powerup, logic) and the measurement code |
| `model/` | the sampled loop model, the tuning table, the start-up run and the Python twin of the sequencer |
| `rtl/` | prism_ctrl in SystemVerilog, one module a file |
| `verif/` | the cocotb bench of prism_ctrl on Icarus, closed around the loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests; `cases/` holds inputs we wrote, `faults/` the planted bugs |
| `doc/` | design review table, design failures, crossings and drift, loop model and storage bench notes, plots and the script that makes them |
