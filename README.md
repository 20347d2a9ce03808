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
wire on every net and no layout. The corner figures come from `.ci/run` (the whole
`signoff run signoff/prism_lanes.toml`) at commit 7119067, which ended SIGNOFF OPEN; the
pump figures from `make pump` at commit b6770ee, whose circuits are the same. Rows that are not met or not built are
listed in `signoff/pending` with the reason, and CI prints that list.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | lowest frequency of any band | at most 3.0 GHz | 2.376 GHz | 2.132 GHz | no operating point |
| range_high | highest frequency of any band | at least 4.5 GHz | 5.643 GHz | 4.491 GHz (miss) | no operating point |
| band_overlap | worst overlap of adjacent bands | at least 5% | 7.48% | 5.60% | no operating point |
| lock_typical, lock_corners | largest phase error, last 16 of 48 cycles, 375 MHz | at most 0.2 UI | 0.058 UI | 4.5 GHz out of range | no operating point |
| lock_typical, lock_corners | the same, 250 MHz | at most 0.2 UI | 0.053 UI | 0.039 UI | no operating point |
| power | supply power locked at 4.5 GHz, buffers loaded | at most 12 mW | 1.88 mW | | |
| step_free_lock (project row) | storage steps in the last 16 cycles, 375 MHz / 250 MHz | 0 | 0 / 0 | out of range / 0 | no operating point |

ff has no figure yet: at -40 C the operating point of the bench decks does not converge
with the KLU solver, which the loop deck needs for its run time. ss misses 4.5 GHz by
0.2% at the top band. Both stay open for the corners.

| block figure (tt) | value | run |
|---|---|---|
| ring tuning, code 16: band 0, 32, 63 | 2.512, 4.395, 5.445 GHz | sign-off run, bench tuning |
| largest band step, smallest fine range (code 0 to 32) | 3.35%, 7.97% | sign-off run, bench tuning |
| Kp at the 3.0 / 4.5 GHz lock points, tt | 0.267 (band 4, code 18) / 0.240 (band 36, code 16) | `make pump`, commit 6930dc5 |
| Kp at the 3.0 / 4.5 GHz lock points, ss | 0.247 (band 10, code 17) / 0.211 (band 53, code 15) | `make pump`, commit 6930dc5 |
| Kp at codes 0 and 32 of the 4.5 GHz band, tt / ss | 0.237, 0.233 / 0.201, 0.197 | `make pump`, commit 6930dc5 |
| worst lead-lag kick mismatch, 0.1 and 0.5 UI, tt / ss | 2.0% / 5.3% | `make pump`, commit 6930dc5 |
| pump headroom at the top band during a 0.5 UI kick, tt / ss | 0.253 / 0.231 V | `make pump`, commit 6930dc5 |
| bias settling to 0.5% with the filter bypassed | 75 ns, 29 cycles at 375 MHz (46 at ss, against a wait of 75) | `make bias` |
| loop deck | 1,179 transistors | sign-off run, bench loop |
| loop run CPU time, 375 MHz / 250 MHz | 1,407 s / 1,991 s | sign-off run, bench loop |
| first-cycle phase error of the loop run, 375 / 250 MHz | 0.34 / 0.25 UI (0.5 UI intended) | sign-off run, bench loop |

The first cycle starts 0.34 UI (375 MHz) and 0.25 UI (250 MHz) late rather than 0.5 UI. The
pump's enable switches on just before the first reference edge, pulls the shared master
gate and speeds the ring for a moment, while the alignment run is made with the pump off.
The loop run at 250 MHz takes 33 CPU minutes, over the 30 minutes that the plan allows a
run; the plan's fallback is open in `signoff/pending`.

![Ring tuning at tt](doc/tuning_tt.png)
![Lock at tt](doc/lock_tt.png)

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
- ngspice 45 with OSDI, and the ASAP7 kit under `PDK_ROOT` (BSIM-CMG models, cell netlists).
- Icarus Verilog and Yosys (with read_slang) for the logic bench.
- Python 3.11 with the packages of `requirements.txt` (numpy, pytest, cocotb).

## Use

Every target installs the Python packages first.

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/prism_lanes.toml`, whole; `.ci/run` calls it |
| `make loop` | whole transistor loop at tt, 375 MHz and 250 MHz reference |
| `make settle` | settling run (behavioural ring stages and divider) and ten transistor cycles at tt |
| `make loop-corners` | whole transistor loop at ss and ff, both references, outside CI; logs in `build/loop-corners/` |
| `make tuning`, `make bias`, `make logic` | ring tuning, bias start-up and logic benches |
| `make pump` | proportional gain and kick balance at tt, ss and ff |
| `make headroom` | pump headroom sweep at ss, the source of the pump_headroom limit |
| `make drift` | drift of a locked ring over temperature and supply, outside CI |
| `make plots` | the PNG plots of `doc/`, from `doc/plots.py` |

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file: pfd, chargepump, storage_bank, ring, divider, bias, phase_buffer; `prism_lanes.sp` wires them and is included by the loop benches |
| `benches/` | block decks (pfd, divider, phase_buffer), the bench scripts (tuning, pump, storage, bias, model, settle, loop, drift, logic) and the measurement code |
| `model/` | the sampled loop model, the tuning table, the start-up run and the Python twin of the sequencer |
| `rtl/` | prism_ctrl in SystemVerilog, one module a file |
| `verif/` | the cocotb bench of prism_ctrl on Icarus, closed around the loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests; `cases/` holds inputs we wrote, `faults/` the planted bugs |
| `doc/` | design review table, design failures, crossings and drift, loop model and storage bench notes, plots and the script that makes them |
