=========
Datasheet
=========

prism-lanes is two blocks. prism_lanes (circuits/prism_lanes.sp) is the analog clock
multiplier: bias, ring, detector, charge pump, storage bank, divider and eight phase buffers.
prism_ctrl (rtl/prism_ctrl.sv) is its control logic on the reference clock: the start-up
sequencer with the band search, lock and loss-of-lock detection, and the registers. The
integrator connects the two as below, supplies ref and rst_n, and takes lane0 to lane7 and the
status outputs.

::

    reference ------+---------------------------------------+
                    |                                       |
                    v  prism_lanes                          v  prism_ctrl
            +----------------+                      +----------------+
            | ref            |                      | ref_clk        |
            |           div4 |--------------------->| div4_clk       |
            |             fb |--------------------->| fb_clk         |
            | stup, stdn,    |--------------------->| stup, stdn,    |
            | top, bottom    |                      | top, bottom    |
            | bias_en,       |<---------------------| bias_en,       |
            | bias_fast      |                      | bias_fast      |
            | b5..b0         |<---------------------| band[5:0]      |
            | loop_en,preset |<---------------------| loop_en,preset |
            | rst            |<---------------------| div_rst        |
            |                |                      |          rst_n |<-- chip reset
            | lane0..lane7   |                      |          reg_* |<-> register bus
            +----------------+                      | lock, lol,     |
                    |                               | cal_done,      |--> status
                    v                               | cal_fail       |
          the lanes' clock inputs                   +----------------+

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply vdd
     - 0.7 V +-5%, one supply for prism_lanes
   * - junction temperature
     - -40 to 125 C
   * - reference
     - 250 to 375 MHz, full-swing CMOS
   * - output
     - 12 times the reference, 3.0 to 4.5 GHz, eight phases
   * - load on each lane output
     - the lane's own clock input, 20 fF as specified
   * - models
     - ASAP7 low-threshold FinFET, schematic with junction geometry and 0.15 fF on every
       net, no layout

The figures that the sign-off judges, with their status, are in the README (CI 99d987e). The
ones an integrator plans with: the range reaches 2.016 to 2.621 GHz at the bottom and 5.126 to
7.500 GHz at the top over the corners (schematic), the loop bandwidth is 12.17 to 13.13 MHz at
250 MHz and 16.94 to 18.79 MHz at 375 MHz (model), lock from reset takes at most 1.671 us
(model, band search included), and prism_lanes draws 2.374 mW at tt, locked at 4.5 GHz
(schematic, ten transistor cycles of the settling run, lane loads in the bench), all from CI
99d987e. Away from the corners the bottom of the range is highest with the passives 20% low, at
2.880 GHz at ss, 0.665 V, 125 C (CI 99d987e) and 2.810 GHz at ff, 0.665 V, 125 C (sim tuning at
0c06586), and the top reaches 5.174 GHz at ff, 0.735 V, -40 C with the passives 20% high (sim
tuning at 69f8e96), all schematic. doc/crossings.rst has these cases.

Pins of prism_lanes
===================

The port order is that of the subcircuit. Every input is a full-swing CMOS level at vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 32 32

   * - pin
     - dir
     - clock domain
     - function
     - driven by, drives
   * - ref
     - in
     - reference
     - reference clock into the detector, rising edges compared
     - the chip's reference buffer, the same net as prism_ctrl ref_clk
   * - bias_en
     - in
     - ref_clk, static
     - high enables the bias reference
     - prism_ctrl bias_en
   * - bias_fast
     - in
     - ref_clk, static
     - high bypasses the bias filter resistor during the bias wait
     - prism_ctrl bias_fast
   * - loop_en
     - in
     - ref_clk, static
     - low holds the detector in reset, so the pump is idle, and stops the storage bank's steps
     - prism_ctrl loop_en
   * - preset
     - in
     - ref_clk, static
     - high sets the storage bank to code 16 and clears its decisions and slot counter
     - prism_ctrl preset
   * - rst
     - in
     - asynchronous to the ring
     - high holds the divider in reset, with div4 and fb low
     - prism_ctrl div_rst
   * - b0 to b5
     - in
     - ref_clk
     - coarse band, b0 the least significant bit; b2 to b5 also set the window replica
     - prism_ctrl band[0] to band[5]
   * - lane0 to lane7
     - out
     - output, 3.0 to 4.5 GHz
     - the eight phases, each lagging the one before it by 45 degrees (lane k lags lane0 by
       k x 45 degrees)
     - phase buffers, each into its lane's own clock input
   * - div4
     - out
     - output / 4, asynchronous to ref
     - the ring divided by 4, 750 MHz to 1.125 GHz
     - divider, into prism_ctrl div4_clk
   * - fb
     - out
     - output / 12
     - the divider's feedback clock, at the reference rate in lock, high for one output cycle
       in twelve
     - divider, into the detector and prism_ctrl fb_clk
   * - stup, stdn
     - out
     - ref_clk
     - the storage bank's step requests of the last reference cycle (error outside the
       window, ahead or behind)
     - storage bank, into prism_ctrl stup and stdn
   * - top, bottom
     - out
     - ref_clk
     - the storage code at 32 (every cell set) or at 0
     - storage bank, into prism_ctrl top and bottom
   * - vdd, vss
     - supply
     -
     - 0.7 V and ground
     - the chip's analog supply

Each lane output drives its lane's input directly. prism_lanes adds no lane load of its own,
and the benches place 20 fF on each lane. Seven dummy taps on p1 to p7 match the divider tap
on p0, so every phase is loaded alike. The buffers give a duty cycle of 0.496 to 0.508 at
4.5 GHz (buffer deck at ss and ff on the circuits of 83850ce), and lane0 swings from -0.002
to 0.703 V at tt (sim powerup at 5aaa74b). The phase spacing row is not built yet.

The storage flags change once a reference cycle, a fraction of a cycle after the rising edge of
ref, because the bank's decisions are clocked by its arbiters and its code moves in the high
half of the cycle after a decision. prism_ctrl samples them at the next rising edge of
ref_clk without a synchronizer, so they are timed as inputs synchronous to ref_clk. div4 and fb
are asynchronous to ref_clk.

The divider counts from the first ring edge after rst falls, and rst must fall at least 16 ps
ahead of that edge. rst is asynchronous to the ring, so an edge inside the release ramp is left
for the next one, which moves fb by one output cycle and does no harm.

ref must be a clean clock. The detector's up flip-flop arms only while ref is low, and a low
phase of 20 ps was missed ("A runt first reference edge at ss and 375 MHz" in
doc/failures.rst), so a runt or glitch on ref is seen as a lost edge.

Pins of prism_ctrl
==================

prism_ctrl runs on ref_clk, except its div4 edge counter, which runs on div4_clk and reaches
the reference domain through a two-flop Gray-code crossing. Every output comes from a
flip-flop on ref_clk, except reg_rdata.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 32 30

   * - pin
     - dir
     - clock domain
     - function
     - driven by, drives
   * - ref_clk
     - in
     - reference
     - clocks the sequencer, lock detector and registers
     - the reference, the same net as prism_lanes ref
   * - div4_clk
     - in
     - asynchronous
     - the ring divided by 4, counted in the band search
     - prism_lanes div4
   * - fb_clk
     - in
     - asynchronous
     - held for the self-test monitor, not used yet
     - prism_lanes fb
   * - rst_n
     - in
     - asynchronous assert
     - active-low reset, released on the second edge of each clock
     - the chip's power-on reset
   * - stup, stdn, top, bottom
     - in
     - ref_clk
     - storage bank flags
     - prism_lanes stup, stdn, top, bottom
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - ref_clk
     - register access, a write taken at the rising edge where reg_we is high
     - the register bus
   * - reg_rdata[7:0]
     - out
     - none
     - follows reg_addr with no clock
     - the register bus
   * - bias_en, bias_fast
     - out
     - ref_clk
     - bias enable and filter bypass
     - prism_lanes bias_en, bias_fast
   * - band[5:0]
     - out
     - ref_clk
     - coarse band under trial or in use
     - prism_lanes b5 to b0
   * - loop_en, preset
     - out
     - ref_clk
     - loop release and storage preset
     - prism_lanes loop_en, preset
   * - div_rst
     - out
     - ref_clk
     - active high, holds the divider in reset from reset until the bias wait ends, and falls
       on a ref_clk edge before the band search starts
     - prism_lanes rst
   * - lock, lol, cal_done, cal_fail
     - out
     - ref_clk
     - status, also in STATUS
     - the chip

The flow must constrain the storage flags and the register inputs as synchronous to ref_clk and
treat div4_clk and fb_clk as asynchronous to it.

Start-up
========

rst_n is asserted at once and released through two flip-flops on each clock. Reference edges
below are counted from the release of rst_n, with the reset value of BIAS_WAIT (75).

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - reference edge
     - state
     - what happens
   * - in reset
     - idle
     - bias_en, bias_fast, loop_en, lock, lol, cal_done and cal_fail low, band 0, preset and
       div_rst high, CONTROL and BIAS_WAIT at their reset values
   * - 3
     - bias
     - bias_en and bias_fast rise. The bias starts with its filter bypassed.
   * - 78
     - search
     - bias_fast falls after BIAS_WAIT reference cycles. div_rst has fallen, and band 32 is the
       first trial. preset stays high and loop_en low.
   * - 78 to 330
     - search, bracket
     - six trials of a binary search, one a band bit from bit 5, then one bracket trial, each
       36 reference cycles. A trial skips its first 4 cycles and counts div4 rising edges over
       the next 32. A count of 96 or less (the ring at or below 12 times the reference) keeps
       the bit. The bracket trial measures the other band next to the target, and the band
       whose count is nearer 96 is kept.
   * - 330
     - loop
     - the chosen band is set, preset falls, loop_en and cal_done rise. The storage bank starts
       from code 16.
   * - 362 or later
     - loop
     - lock rises at the 32nd reference edge in a row with neither stup nor stdn.

With another BIAS_WAIT the loop is released at reference edge BIAS_WAIT + 255. The bias wait
must cover the bias's settling, which took 15, 26 and 8 reference cycles at 375 MHz at tt, ss
and ff (bias_settle, schematic, CI 99d987e). The model's worst lock time from reset, band
search and acquisition included, is 1.671, 1.665 and 1.649 us at tt, ss and ff (lock_time,
model, CI 99d987e), against 2 us. The count of one trial reaches the reference domain two
cycles late, so the ring has two cycles after a band change before its edges are counted.

Lock and loss of lock
=====================

Lock is built as follows (rtl/prism_lock_detect.sv and rtl/prism_sequencer.sv):

- lock rises after 32 reference cycles in a row without a step request, and falls when the loop
  leaves the closed state (a new search, a restart, calibration failure or reset).
- Loss of lock is a storage rail held for 256 reference cycles in a row with steps still
  requested toward it (top with stup, or bottom with stdn). lock falls and lol is set.
- At the outer end of the range (band 0 with bottom and stdn, or band 63 with top and stup) the
  same event sets cal_fail instead of searching again. The loop is left closed at that band,
  and lock stays low.
- Elsewhere, with CONTROL.relock set (its reset value), the event starts a new band search
  without a bias wait. With relock cleared the loop stays closed at its band, and lock can rise
  again after 32 step-free cycles.
- lol and cal_fail are sticky. Only a reset or a restart (CONTROL bit 1) clears them. A restart
  in the closed loop or after cal_fail starts a new search at once, without a bias wait.

The logic bench checks these cases against the Python twin of the sequencer at every reference
edge (verif/README.md), with no failed check in CI 345e2eb.

Not built yet, from the design review (doc/design_review.rst):

- lock does not fall when the reference stops or the loop hunts (T6). prism_ctrl runs on
  ref_clk, so with the reference stopped it stops with lock high, and a loop that steps often
  without holding a rail for 256 cycles keeps lock high. In the review's cases a reference
  stopped for 10 us after lock left lock high, and +-3% reference moves took 66 cycles of
  steps with lock high. The fix is lock falling on step requests crowding a window and a
  reference watchdog counted in div4 edges. Until it lands, lock alone does not show a lost
  reference.
- cal_fail is set only at the end bands (T7). Feedback stuck while div4 runs, or a gap in the
  tuning curve inside the range, restarts the search without end. In the review's case,
  feedback held at a rail started 11 searches with no cal_fail. The fix is cal_fail after
  three searches in a row without lock.
- The registers are reset with the sequencer (T10). A BIAS_WAIT written after the bias wait
  has ended is read back but never used, because a reset returns it to 75 and a restart skips
  the bias wait. The fix is a power-on reset for the registers and a bias wait on every
  restart.

Registers
=========

The registers run on ref_clk and leave reset with the sequencer, two reference edges after
rst_n rises, so a write before the third edge is lost. reg_rdata follows reg_addr with no clock.
Bits not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 46 8 16

   * - address
     - register
     - bits
     - field
     - reset
     - access
   * - 0x0
     - CONTROL
     - 0
     - relock: a loss of lock starts a new search
     - 1
     - read, write
   * - 0x0
     - CONTROL
     - 1
     - restart: in the closed loop or after cal_fail, clears lol and cal_fail and starts a new
       search, on the write's own edge
     - 0
     - write 1, reads 0
   * - 0x1
     - STATUS
     - 0
     - lock
     - 0
     - read
   * - 0x1
     - STATUS
     - 1
     - lol, sticky
     - 0
     - read
   * - 0x1
     - STATUS
     - 2
     - cal_done
     - 0
     - read
   * - 0x1
     - STATUS
     - 3
     - cal_fail, sticky
     - 0
     - read
   * - 0x1
     - STATUS
     - 6:4
     - state: 0 idle, 1 bias, 2 search, 3 bracket, 4 loop, 5 fail
     - 0
     - read
   * - 0x2
     - BAND
     - 5:0
     - band in use or under trial
     - 0
     - read
   * - 0x3
     - BIAS_WAIT
     - 7:0
     - reference cycles with bias_fast high (0 acts as 1)
     - 75
     - read, write
   * - 0x4 to 0x7
     -
     -
     - held for the self-test monitor
     -
     - reads 0
   * - 0x8 to 0xF
     -
     -
     - unused
     -
     - reads 0

A write to BIAS_WAIT counts from the next reference edge, so it must land before the bias wait
that it is meant for ends.
