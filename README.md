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
     |     ^            |   (Icp from the master)|Cp              ^
     |     |            +->[ window comparators ]-->[ 32 storage cells ]--s0..s31--+
     |     |                                                                        |
     |     +--fb<--[ TSPC /12 ]<--tap buffer on p0 <--[ ring: 4 differential stages, 64 bands b5..b0 ]
     |                  +--div4                       |  p0..p7
     |                                                +--> [ 8 phase buffers ] --> lanes, 8 x 20 fF
     +--> logic: sequencer with band search, lock detect, registers, self-test (not built yet)
          bias: filtered reference current into the band DAC, which sets the master
```

## Results

RESULTS_TABLE

Every figure is from the schematic (ngspice on the kit's BSIM-CMG models, wire loads of
0.15 fF a net, no layout). Rows not yet met, and every part not built yet, are listed in
`signoff/pending` with the reason; CI prints that list.

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. It judges what the project built against the
  locked limits in `signoff/prism_lanes.limits.toml`. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the pending list.
- ngspice 45 with OSDI, and the ASAP7 kit under `PDK_ROOT` (BSIM-CMG models, cell netlists).
- Python 3.11 with the packages of `requirements.txt` (numpy, pytest).

## Use

Both commands install the Python packages first.

| command | what it does |
|---|---|
| `make loop` | closed loop on transistors at tt, 375 MHz and 250 MHz reference |
| `make test` | unit tests of the measurement code, then `signoff run signoff/prism_lanes.toml`, whole |

`make tuning` and `make pump` run the ring tuning and the proportional-gain benches at tt.
`.ci/run` calls `make test`.

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file: pfd, chargepump, storage_bank, ring, divider, bias, phase_buffer; `prism_lanes.sp` wires them and is included by the loop bench |
| `benches/` | block decks (pfd, divider, phase_buffer, storage_bank), the tuning, pump and loop bench scripts, and the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code; `cases/` holds inputs we wrote |
| `doc/` | design review table, design failures, plots and the script that makes them |
