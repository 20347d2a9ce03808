# Logic bench

prism_ctrl (rtl/) is checked in Icarus under cocotb with the loop closed around a behavioural
PLL. The PLL uses the sampled loop of model/loop.py and takes its oscillator frequency from a
synthetic tuning table. The Python twin of the sequencer, model/sequencer.py, runs beside the
RTL, and every output and the state are compared at every reference edge. The bench is
`make logic` (`signoff sim signoff/prism_lanes.toml logic`), and it prints `failures`,
`reset_unknowns` and `cpu_s` for the rows logic_bench and logic_reset.

## prism_ctrl

| module | file | contents |
|---|---|---|
| prism_ctrl | prism_ctrl.sv | top level |
| prism_reset_sync | prism_reset_sync.sv | reset released on the second clock edge, one for each clock |
| prism_div4_count | prism_div4_count.sv | div4 edge counter, Gray-coded into the reference domain |
| prism_sequencer | prism_sequencer.sv | bias wait, band search, bracket, loop release, relock, cal_fail |
| prism_lock_detect | prism_lock_detect.sv | lock after 32 step-free cycles, rail held for 256 cycles |
| prism_regs | prism_regs.sv | register block (see doc/datasheet.rst) |

| port | direction | clock | use |
|---|---|---|---|
| ref_clk | in | | reference, clocks all but the div4 counter |
| div4_clk | in | | ring output divided by 4, asynchronous to ref_clk |
| fb_clk | in | | held for the self-test monitor, unused |
| rst_n | in | async | asserted at once, released per clock through two flops |
| stup, stdn, top, bottom | in | ref_clk | storage bank flags, sampled at the reference edge |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | ref_clk | register access |
| reg_rdata[7:0] | out | | follows reg_addr |
| bias_en, bias_fast, band[5:0], loop_en, preset | out | ref_clk | to the bias, ring, PFD, pump and storage bank |
| lock, lol, cal_done, cal_fail | out | ref_clk | flags, also in STATUS |

The PFD and pump are held by loop_en low, so the PFD is reset for as long as the loop is open
and needs no reset output of its own. Yosys reads the RTL with read_slang and infers 103
flip-flops and no latch. The bench runs that synthesis and counts a latch as a failed check.

The storage flags are used at the reference edge without a synchronizer. They come from the
storage bank, whose register is clocked by the reference delayed past its arbiters, so they
settle within a fraction of a reference cycle. The flow must constrain them as inputs
synchronous to ref_clk and treat div4_clk as asynchronous to ref_clk.

## Timing the model shares

- The sequencer takes its first step (bias_en and bias_fast high) at the third reference
  edge after rst_n rises, because of the reset synchronizer.
- A trial counts the div4 edges of 32 reference cycles that end two edges before its own
  count window, because of the Gray-code crossing. The ring therefore has two reference
  cycles, not four, to settle after a band change.
- With the reset value of BIAS_WAIT (75), loop_en rises at the 330th reference edge after
  rst_n rises (2 + 1 + 75 + 252).

model/sequencer.py carries both delays (RESET_SYNC_CYCLES and COUNT_SYNC_CYCLES), so a model
that calls it once per reference cycle from reset gets the RTL's timing.

## Behavioural PLL

- The loop is model/loop.py's Loop with Kp 0.25, Rh Cp 1.6 ns, a window of +-1/8 UI, a step
  slot every 8 cycles and a latency of one cycle.
- While loop_en is low the storage code stays at 16 and the ring runs free at its band.
- When loop_en rises, the loop starts from the phase of the free-running divider against the
  reference, wrapped to +-6 UI.
- The comparator decisions of one reference edge, and the rails after its step, are sampled
  by the logic at the next edge.
- Each cycle's output phase advance is spread evenly over the cycle to place the div4 edges,
  in femtoseconds. A div4 edge that would land on a reference edge is moved by 1 fs.

The tuning table (tests/cases/tuning_synthetic.csv) is synthetic and shaped on the plan's
range, not taken from a simulation. The band centres (code 16) run linearly from 3.03 GHz at
band 0 to 4.47 GHz at band 63, and each band spans +-5.5% from code 0 to code 32, which is
0.344% a code. The range is 2.863 to 4.716 GHz, so a reference 10% outside 250 to 375 MHz
is out of range. The centres sit 1% inside 3.0 and 4.5 GHz, so that 250 MHz locks at band 0
and 375 MHz at band 63. Note that the table's band step (0.75% at band 0, 0.51% at band 63)
is finer than the ring's, so the boundary cases check the search and the bracket rather than
the residual that the ring will leave.

## Cases

The names R3 and R8 are findings of the first design review, and case 4 and case 5 are cases
of the second (Design review, serious findings). Every case also compares the RTL with
model/sequencer.py at every edge and counts any unknown output.

| case | reference | what is checked |
|---|---|---|
| reset | 312.5 MHz | outputs at their reset values before any clock with the flags undriven, no unknown output after reset, every register known, reset values of CONTROL and BIAS_WAIT |
| reset from every state | 225 MHz | reset asserted in IDLE, BIAS, SEARCH, BRACKET, LOOP and FAIL gives the reset values at once, and the start-up runs again |
| case 5, bias wait | 375 MHz | bias_fast high for exactly 75 cycles, band, preset and loop_en held until it falls, the first trial on the edge where it falls; again with BIAS_WAIT written to 120 |
| R3, four cases | 250.8, 256.1, 367.7, 375.4 MHz | target one div4 count below and above the boundary of bands 0 and 1 and of bands 62 and 63: lock within 2 us, residual within 2.8%, code off the rails at lock, no lol for 300 cycles |
| tie | 313.5 MHz | the first trial (band 32) counts exactly 96 and keeps its bit, so band 48 is tried next |
| lock flag | 312.5 MHz | lock rises at the 32nd step-free edge after loop_en, from the sampled flags alone |
| R8, two cases | 225, 412.5 MHz | cal_fail within 786 cycles of reset, loop left closed at band 0 or 63, no new search for 400 cycles |
| case 4, two cases | 250 to 375, 375 to 250 MHz | lock at band 0 (63), loss of lock after the move, a new search with no cal_fail, lock at band 63 (0) |
| relock disabled | 250 to 375 MHz | with relock cleared the loop stays closed at band 0 after lol, and a restart clears lol and locks at band 63 |

## Results

From `signoff sim signoff/prism_lanes.toml logic`: failures 0, reset_unknowns 0, cpu_s 10.5
(Icarus 13, cocotb 2.1.0). All 14 cases pass, and synthesis infers no latch.

| case | result |
|---|---|
| R3, 250.8 MHz | band 0, residual +0.67%, code 14 at lock, lock 1.50 us after reset |
| R3, 256.1 MHz | band 2, residual +0.08%, code 16, 1.52 us |
| R3, 367.7 MHz | band 61, residual +0.28%, code 15, 1.04 us |
| R3, 375.4 MHz | band 63, residual -0.78%, code 18, 1.00 us |
| tie, 313.5 MHz | count 96 at band 32, band 48 next, lock at band 32 |
| lock flag, 312.5 MHz | lock 58 cycles after loop_en, at the edge the flags predict, 1.24 us after reset |
| R8, 225 MHz | cal_fail after 707 cycles at band 0 |
| R8, 412.5 MHz | cal_fail after 723 cycles at band 63 |
| case 4, 250 to 375 MHz | lol 407 cycles after the move, lock again at band 63 |
| case 4, 375 to 250 MHz | lol 398 cycles after the move, lock again at band 0 |

The planted fault tests/faults/logic_swapped_rail.patch swaps the rails that mean calibration
failure. With it the bench gives 14 failed checks: the R8 cases keep searching and never set
cal_fail, and both case 4 runs end in cal_fail.
