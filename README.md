# prism-lanes

prism-lanes is the receive clock multiplier of a four-lane serial transceiver. It takes a
250 to 375 MHz reference, multiplies it by 12 and hands eight phases, 45 degrees apart, at
3.0 to 4.5 GHz to the lanes' clock inputs. It is a semi-digital PLL on the ASAP7
low-threshold FinFET models at 0.7 V +-5%, -40 to 125 C, pre-layout. The integral path is a
bank of 32 digital storage cells that switch unit current sources into the ring's supply
node, and the proportional path is a charge pump copied from the ring's own current sources,
whose charge reaches the ring supply through Rh and Cp. The pump current and the ring current
are mirrored from one master, so Kp = gamma Icp/Iring is a ratio of currents and the loop
bandwidth follows the reference. The IP is two blocks, the analog top level prism_lanes
(circuits/prism_lanes.sp) and its control logic prism_ctrl (rtl/).

```
                                   prism_lanes
ref -+->[ PFD ]--up,dn--+->[ charge pump ]--Rh--+--> vring (ring supply) <-- main feed + 32 unit sources
     |     ^            |                       Cp                                 ^
     |     |            +->[ window replica ]-->[ 32 storage cells ]--s0..s31------+
     |     |                                              |
     |     |                                              +--> stup, stdn, top, bottom
     |     +--fb--[ TSPC /12 ]<--tap on p0--[ ring: 4 differential stages, 64 bands ]
     |                |                              |  p0..p7
     |                +--> div4, fb                  +--> [ 8 phase buffers ] --> lane0..lane7
     |
     |     bias: filtered reference current into the band DAC, which sets the master
     |
     +--> prism_ctrl: bias wait, band search, lock and loss of lock, registers
            in:  div4, fb, stup, stdn, top, bottom
            out: bias_en, bias_fast, band (b5..b0), loop_en, preset, div_rst (to rst)
```

## Verdict of the last CI run

The last CI run is `CI 99d987e`, the CI run on a clean clone of commit 99d987e (`bash .ci/run`
with CI=true, an empty HOME and a read-only copy of shared/ beside it). It ended
**SIGNOFF OPEN** (exit 0): 47 of the 61 spec items met, every item that missed listed in
`signoff/pending`, and the faults 3 of 3 caught. It took 43 minutes 8 s on 8 cores and 4.88 CPU
hours of bench time.

SIGNOFF OPEN means that every row that failed or is not built is listed in `signoff/pending`
with its reason. It is not a sign-off. Only a last line of `SIGNOFF PASS` from `signoff run`
signs the IP off. `signoff` is a tool that the project needs on the machine (see Tools).

## Binding rows

These are the specification's rows. A schematic figure comes from ngspice on the kit's
BSIM-CMG models with junction geometry on every device and 0.15 fF of wire on every net, and no
layout. The settling run has the ring's stages and the divider behavioural, fitted at its
corner, and every other block on transistors. Status is from CI 99d987e, whose figures are in
the next table.

| row | limit | source | status |
|---|---|---|---|
| range_low | at most 3.0 GHz | schematic, tuning bench | met |
| range_high | at least 4.5 GHz | schematic, tuning bench | met |
| band_overlap | at least 5 % | schematic, tuning bench | met |
| bandwidth_250 | 10 to 15 MHz | model, Kp from a schematic kick | met |
| bandwidth_375 | 15 to 22.5 MHz | model, Kp from a schematic kick | met |
| peaking_250 | at most 2 dB | model | met on the H(z) peak alone, open for the integral path (below) |
| peaking_375 | at most 2 dB | model | met on the H(z) peak alone, open for the integral path (below) |
| lock_time | at most 2 us | model, band search included | met |
| jitter | at most 5 ps rms | model estimate | not built |
| ref_spur | at most -30 dBc | schematic, pump and detector bench | not built |
| phase_spacing | at most 4 ps at ss | schematic, fixed-seed mismatch | not built |
| power | at most 12 mW at tt, 4.5 GHz | schematic, ten transistor cycles | met |
| lock_typical | at most 0.2 UI at tt | settling run | met |
| lock_corners | at most 0.2 UI | settling run | met |
| lock_count | 0 cycles | schematic, ten transistor cycles | met |
| lock_correction | at least 0.5 of the step | schematic, ten transistor cycles | met |
| model_agreement | at most 20 % | ten transistor cycles against the model | missed at 250 MHz at tt and ss, and at 375 MHz at tt and ss |
| model_agreement_typical | at most 20 % | settling run against the model, tt | missed at both references |
| selftest | at most 1 count | logic bench against the model | not built |
| logic_bench | 0 failed checks | RTL in Icarus, closed around the model | met |
| logic_reset | 0 unknown outputs | RTL in Icarus | met |
| flow_setup_slack | at least 0 ns | OpenROAD flow on the logic | not built |
| flow_hold_slack | at least 0 ns | OpenROAD flow on the logic | not built |
| flow_violations | 0 | OpenROAD flow on the logic | not built |

The stretch row jitter_stretch (4 ps rms, model estimate) gates nothing and is not built.

## Every row

The figures are from `CI 99d987e`, all schematic (the lock rows from the settling run and the
ten transistor cycles). Where two references apply, the figure for each is given, in MHz. The
rows not met or not built are listed in `signoff/pending` with their reason, and CI prints that
list.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low | at most 3 GHz | 2.299 | 2.016 | 2.621 | met |
| range_high | at least 4.5 GHz | 6.18 | 5.126 | 7.5 | met |
| band_overlap | at least 5 % | 10.57 | 9.438 | 11.4 | met |
| bandwidth_250 | 10 to 15 MHz | 12.58 | 12.17 | 13.13 | met |
| bandwidth_375 | 15 to 22.5 MHz | 17.96 | 16.94 | 18.79 | met |
| peaking_250 | at most 2 dB | 0 | 0 | 0 | met |
| peaking_375 | at most 2 dB | 0 | 0 | 0 | met |
| lock_time | at most 2 us | 1.671 | 1.665 | 1.649 | met |
| jitter | at most 5 ps |  |  |  | not built |
| ref_spur | at most -30 dBc |  |  |  | not built |
| phase_spacing | at most 4 ps |  |  |  | not built |
| power | at most 12 mW | 2.373 (375) |  |  | met |
| lock_typical | at most 0.2 UI | 0.0484 (250), 0.0277 (375) |  |  | met |
| lock_corners | at most 0.2 UI | 0.0484 (250), 0.0277 (375) | 0.0297 (250), 0.0558 (375) | 0.0509 (250), 0.062 (375) | met |
| lock_count | at most 0 cycles | 0 (250), 0 (375) | 0 (250), 0 (375) | 0 (250), 0 (375) | met |
| lock_correction | at least 0.5 share | 1.172 (250), 1.25 (375) | 1.33 (250), 1.142 (375) | 1.127 (250), 1.025 (375) | met |
| model_agreement | at most 20 % | 32.05 (250), 23.59 (375) | 34.13 (250), 20.31 (375) | 13.71 (250), 15.4 (375) | missed |
| model_agreement_typical | at most 20 % | 33.45 (250), 21.64 (375) |  |  | missed |
| selftest | at most 1 counts |  |  |  | not built |
| logic_bench | at most 0 checks | 0 |  |  | met |
| logic_reset | at most 0 outputs | 0 |  |  | met |
| flow_setup_slack | at least 0 ns |  |  |  | not built |
| flow_hold_slack | at least 0 ns |  |  |  | not built |
| flow_violations | at most 0 violations |  |  |  | not built |
| bandwidth_375_typical | 15 to 22.5 MHz | 17.96 |  |  | met |
| range_low_small_passives | at most 3 GHz |  | 2.88 (R and C 0.8) |  | met |
| kp_low | at least 0.23 UI/UI | 0.2338 | 0.2058 | 0.2568 | missed |
| kp_high | at most 0.27 UI/UI | 0.2603 | 0.2444 | 0.2777 | missed |
| kick_balance | at most 5 % | 2.413 | 4.565 | 4.547 | met |
| pump_headroom | at least 0.245 V | 0.2854 | 0.2801 | 0.2971 | met |
| pump_charge | -0.5 to 0.5 fC | -0.2395 | 0.0109 | -0.3066 | met |
| pump_charge_hot | -0.5 to 0.5 fC |  |  | 0.2247 | met |
| storage_window_low | at least 0.1125 UI | 0.124 | 0.1215 | 0.1145 | met |
| storage_window_high | at most 0.1375 UI | 0.1349 | 0.1298 | 0.1431 | missed |
| storage_edge | at most 0 failures | 0 | 0 | 0 | met |
| storage_slot | at most 0 violations | 0 | 0 | 0 | met |
| storage_preset | at most 0 failures | 0 | 0 | 0 | met |
| storage_rails | at most 0 failures | 0 | 0 | 0 | met |
| storage_unit_step | at least 1.31 | 1.515 | 2.101 | 1.086 | missed |
| vring_stretch | at most 0.01 UI | 0.0011 | 0.00135 | 0.00161 | met |
| fit_agreement | -0.1 to 0.1 % | 0.00497 | 0.02742 | -0.00751 | met |
| settle_step_free | at most 0 steps | 0 (250), 0 (375) | 0 (250), 0 (375) | 0 (250), 0 (375) | met |
| settle_start_error | 0.48 to 0.52 UI | 0.4979 (250), 0.4981 (375) | 0.4987 (250), 0.5 (375) | 0.4972 (250), 0.4973 (375) | met |
| divider_ratio | 12 to 12 output cycles | 12 | 12 | 12 | met |
| divider_ratio_low | 12 to 12 output cycles | 12 | 12 | 12 | met |
| bias_settle | at most 75 cycles | 15 | 26 | 8 | met |
| bias_release | at most 0.5 % | 0.0193 | 0.025 | 0.0134 | met |
| range_low_margin | at most 2.85 GHz | 2.299 | 2.016 | 2.621 | met |
| range_high_margin | at least 4.75 GHz | 6.18 | 5.126 | 7.5 | met |
| overlap_margin | at least 6 % | 10.57 | 9.438 | 11.4 | met |
| band_step | at most 3.5 % | 2.826 | 3.046 | 3.005 | met |
| lock_window | at most 0.125 UI | 0.0484 (250), 0.0277 (375) | 0.0297 (250), 0.0558 (375) | 0.0509 (250), 0.062 (375) | met |
| pfd_offset | at most 3 ps | 1.082 | 1.44 | 0.7254 | met |
| pfd_offset_hot | at most 3 ps |  |  | 0.6823 | met |
| pfd_pump_offset | at most 3 ps | 2.202 | 2.649 | 2.227 | met |
| pfd_swing | at least 0.95 VDD | 1.017 | 1.012 | 1.015 | met |
| pfd_swing_hot | at least 0.95 VDD |  |  | 1.013 | met |
| pfd_rise | at most 20 ps | 7.509 | 10.74 | 5.67 | met |
| drift_hold | -2 to 2 % | -2.39 | 5.32 | 5.087 | missed |
| drift_reach | at least 0 % | 3.01 | 0.914 | 1.891 | met |
| startup_failures | at most 0 failures | 0 | 0 | 0 | met |

## Open items

Each has its entry in `signoff/pending`, and each finding is in doc/design_review.rst.

- The noise estimate (jitter), the spur bench (ref_spur), the spacing bench (phase_spacing),
  the self-test monitor (selftest) and the OpenROAD flow (flow rows) are not built.
- The peaking rows read the H(z) peak alone. With the bang-bang integral path the
  jitter-transfer gain is +3.0 dB at 250 MHz and +3.8 dB at 375 MHz at tt (design review,
  finding U10), against 2 dB, so they stay open (`peaking_integral_path`, finding T5).
- The model misses the transistors at 250 MHz at tt and ss, at 375 MHz at tt since the fit and
  the ten transistor cycles share one step, and at 375 MHz at ss (20.31%) since the bias trim
  moved the ss lock point (model_agreement, model_agreement_typical). Its frequency at the lock
  code is read 0.3% low (finding U10, doc/failures.rst, "Model agreement at ss after the bias
  trim").
- Kp spreads over the corners wider than the 0.23 to 0.27 window (kp_low, kp_high, findings T11
  and U8), and the first storage code steps the ring too far at ff (storage_unit_step).
- The storage window over eight seeds of the feed amplifier's offsets is too wide at the 4.5 GHz
  point at ff (storage_window_high 0.1431 UI against 0.1375). The window feed now settles
  before each firing, which met storage_edge and storage_window_low at ff and raised every
  window. A lighter last-stage load centres every corner, but then the tt 3.0 GHz lock run
  finds no operating point (doc/failures.rst, "Storage edge at ff with the window feed's
  recovery").
- The held ring moves by up to 5.32% over temperature and supply (drift_hold, schematic, CI
  99d987e), though the storage codes left after the search still reach past it at every corner
  (drift_reach). The
  ring's own rise with temperature differs by band and corner, and one coefficient of iref
  holds three of the six lock points within 2% (doc/bias.rst, finding U7).
- CI takes 43 minutes 8 s and 4.88 CPU hours, under the 60 minutes and 6 CPU hours set for now
  and over the 30 minutes that the specification aims at (`ci_time`, below).

## CI time

`CI 99d987e` took 43 minutes 8 s on 8 cores: 39 minutes 35 s for the rows and 3 minutes 22 s for
the three faults. Its benches used 17,568 CPU s (4.88 hours), against 19,235 s in CI 8e7f4ae,
with the tuning bench's run at ss with R and C 20% low (543 s) added.
The settling run steps at Tout/50 at ss and keeps a 5 ps cap at ff, every ring deck steps at
most 4 ps at ff in place of 2.5 ps, and the lock-point bench's vring runs and drift holds step
at the rule's limit. The kick decks keep 3 ps (2.5 ps at ff), which their 0.1 UI kicks need
(doc/failures.rst). No bench shares a deck or a result with another, so every deck is counted
where it runs. The benches' own CPU figures:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 576 s | 483 s (543 s with R and C 20% low) | 679 s |
| model | 202 s | 202 s | 214 s |
| lockpoint | 1,854 s | 1,747 s | 2,102 s |
| settle, 250 MHz | 1,212 s | 1,123 s | 1,497 s |
| settle, 375 MHz | 1,291 s | 1,197 s | 1,247 s |
| powerup | 352 s | 416 s | 284 s |
| charge | 25 s | 24 s | 25 s (23 s at 125 C, 0.665 V) |
| pfd | 39 s | 40 s | 46 s (37 s at 125 C, 0.665 V) |
| divider | 24 s | 24 s | 22 s |
| bias | 7 s | 6 s | 4 s |
| logic | 4 s |  |  |

## Datasheet

doc/datasheet.rst has the pins of prism_lanes and prism_ctrl with their clock domains and
drivers, the start-up sequence with its cycle counts, lock and loss-of-lock behaviour, and the
registers. Three points matter most when integrating the IP:

- prism_ctrl drives the divider's reset from its output div_rst into prism_lanes' rst, and
  prism_lanes' output fb (placed after div4 in the port list) drives prism_ctrl's fb_clk.
- Each lane output drives its lane's own clock input. prism_lanes holds no lane load, and the
  benches place 20 fF on each lane.
- lock does not yet fall on a lost reference, and a loop that cannot lock away from the end
  bands searches again without setting cal_fail (findings T6 and T7).

## Design notes

**Ring.** Four differential stages make p0 to p7, 45 degrees apart. The band bits switch stage
width along with current, so vring stays nearly flat over the bands. b0 and b1 switch current
alone. Every stage device is at l=20n with a keeper pair on every second unit, because junction
geometry slowed a longer stage below the range (doc/failures.rst, "Ring too slow with junction
geometry"). gamma still falls by 5 to 10% from band 0 to band 63 (sim tuning at 83850ce).

**Proportional path.** The pump's tail copies 7/32 of the ring's main feed and a quarter of
each unit source, so Icp/Iring follows the storage code within 2.2% (finding U8). Its charge
lands on Cp (1.5 pF) and relaxes into vring through Rh (1.07 kOhm), Rh Cp = 1.6 ns. The
detector drives the pump's switches and the storage bank through tapered, balanced buffers.

**Integral path.** A window replica of the ring stage, switched by b2 to b5, fires on every
pair of detector pulses and decides whether the error lies outside 1/8 UI. The bank steps at
most once in eight reference cycles, and its code moves in the cycle after the decision. The
replica runs from its own quarter copy of the ring's feed, held at vring by a shunt amplifier,
so vring carries only the ring and the pump (doc/failures.rst, "Window replica on its own
feed"). The amplifier's pair and mirror are m=128 for a 2.4 mV offset sigma, and floors under
its tail and shunt currents let vwin settle before the next firing at every band (doc/failures.rst,
"Storage edge at ff with the window feed's recovery"). preset sets code 16.

**Bias.** The reference holds the gate-source voltage of one nmos across a resistor, with a
start-up leg and a supply trim (doc/bias.rst). That nmos runs at a low current density, so iref
follows the resistors as R to a power of -1.17 to -1.41 and falls 12 to 26% from -40 to 125 C,
against the ring's own rise when hot (schematic, hand DC runs at 0c06586), and band 0 still
reaches 3.0 GHz with R and C 20% low (range_low_small_passives, 2.8799 GHz, schematic, CI
99d987e). The mirror gate is filtered at 0.8 MHz, and bias_fast bypasses the
filter during the bias wait.

**Divider.** A TSPC divide-by-12 on a tap buffer of p0, with a div4 output. Seven dummy taps give
p1 to p7 the tap's load.

**Lock rows.** The whole transistor loop takes too long for CI, so each corner and reference
has a settling run and ten transistor cycles in its place. The settling run goes 48 reference
cycles from two storage steps off the lock code with a 0.5 UI error, with the ring's stages and
the divider behavioural, fitted at that corner to the top level without the storage bank, and
every other block on transistors. The ten transistor cycles start in lock with a 0.5 UI step,
every block on transistors. The whole loop runs outside CI (`loop` bench) and has not been run
on the present circuits. The model takes its tuning table, Kp and Rh Cp from block benches of
the same CI run at the same corner.

**Charge pump.** Both dump switches steer into one node that a follower holds at vcp (a pair of m=16 with a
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

**Start-up.** The power-up bench ramps the supply of the whole top level from 0 with no
initial condition, and the ring, the divider and the storage preset start at every corner
(startup_failures). At ff and -40 C the loop decks start from a solve at 27 C
(doc/failures.rst, "Operating points at ff on the revised circuits").

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. It judges what the project built against the
  locked limits in `signoff/prism_lanes.limits.toml`. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off.
- ngspice 45 with OSDI and its shared library `libngspice.so`, which the closed-loop decks load
  to place their reference edges in the same run, and the ASAP7 kit under `PDK_ROOT` (BSIM-CMG
  models, cell netlists).
- Icarus Verilog and Yosys (with read_slang) for the logic bench.
- Python 3.11 with the packages of `requirements.txt` (numpy, pytest, cocotb).

## Use

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/prism_lanes.toml`, whole, as `.ci/run` does |
| `make unit` | unit tests |
| `signoff sim signoff/prism_lanes.toml BENCH --corner C` | one bench at one corner as CI runs it, BENCH a `[[bench]]` of the configuration; add `--at fref=250e6` or `--at fref=375e6` for a bench that needs a reference |
| `make logic` | the cocotb bench of prism_ctrl on Icarus and its synthesis check; exits non-zero on a missed check or an unknown output |
| `make loop` | whole transistor loop at tt, 250 and 375 MHz reference, outside CI |
| `make loop-corners` | whole transistor loop at ss and ff, both references, outside CI; logs in `build/loop-corners/` |
| `make settle` | settling run (behavioural ring stages and divider) and ten transistor cycles at tt |
| `make tuning`, `make bias` | ring tuning and bias start-up at tt |
| `make lockpoint` (also `make pump`, `storage`, `vring`, `drift`) | the lock-point bench at tt, ss and ff: one band search a corner, then from its picks Kp and kick balance, the storage window and unit step, the top level against the fit deck and the ring alone, and the locked ring held over temperature and supply; `make drift-ring` runs the search and the drift holds alone with iref fixed, for the bias trims |
| `make charge` | net pump charge per reference cycle at zero error at tt, ss and ff |
| `make headroom` | pump headroom sweep at ss, the source of the pump_headroom limit |
| `make powerup` | the whole top level from a supply ramp at tt, ss and ff: ring, divider and preset checks |
| `make plots` | the PNG plots of `doc/`, from `doc/plots.py` |

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file: pfd, chargepump, storage_bank, ring, divider, bias, phase_buffer; `prism_lanes.sp` wires them |
| `rtl/` | prism_ctrl in SystemVerilog, one module a file |
| `benches/` | block decks (pfd, divider, phase_buffer), the bench scripts named in `signoff/prism_lanes.toml` (tuning, lockpoint, headroom, bias, model, settle, loop, powerup, logic) and the measurement code |
| `model/` | the sampled loop model, the tuning table, the start-up run and the Python twin of the sequencer |
| `verif/` | the cocotb bench of prism_ctrl on Icarus, closed around the loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, with inputs we wrote in `cases/` and the planted bugs in `faults/` |
| `doc/` | datasheet, design review, failure notes, bias, crossings, loop model and storage bench notes |
