Logic
=====

The logic of quoinrx is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``rx_logic`` as its top. It runs on the word clock ck1, which is 1 GHz at 16 GBd and 500 MHz at
8 GBd, and its timing target is 1 GHz at both rates. Every flop is reset asynchronously while rst_n is low. The top takes
the two halves' demux outputs and the replica comparator L1, drives the peaking code, the rate bit,
the integrator bias code, trim, chop and the threshold code of every slicer, and holds the APB
register block, the training sequencer and the PRBS7 generator and checker.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - rx_word
     - 2:1 step from the 16 data and 8 error bits at 2 GHz to the 32-bit word and 16 error bits.
   * - rx_regs
     - APB register block.
   * - rx_ctrl
     - Training sequencer with a time-out on every step, ready, the flag and its status bits.
   * - cal_integrator
     - Integrator bias search on L1, once in each chopper polarity.
   * - cal_offset
     - Offset trim of every slicer with the CTLE input shorted.
   * - cal_level
     - Sign-sign search of the outer level on the error slicers, and the threshold codes.
   * - prbs7_gen
     - PRBS7 pattern, one 32-bit word a cycle.
   * - prbs7_check
     - Self-synchronising PRBS7 checker on the word, with lock and an error count.
   * - rx_logic
     - Top. It contains every module above and registers every output to the analog side.

Word capture
------------

rx_word captures the 2 GHz data in the middle of its 0.5 ns bit, on the falling edge of ck1 for
the earlier half-word and on the rising edge for the later one. The backend bench gives 203 ps of
setup and 236 ps of hold at the ck1 edge at tt, which covers a ck1 tree delay of about 100 ps.

Each half delivers four symbols as 12 bits, slot i holding msb, lsb and the error bit in bits
3i+2, 3i+1 and 3i. Symbol j of the word sits in word bits 2j+1 (msb) and 2j (lsb) with its error
bit in error bit j, symbol 0 being the oldest.

============== ====== ========== =========================================
Word symbols   Half   Slot       Set up before
============== ====== ========== =========================================
0, 2, 4, 6     a      j/2        the falling edge of ck1
1, 3, 5, 7     b      (j-1)/2    the falling edge of ck1
8, 10, 12, 14  a      (j-8)/2    the rising edge that registers the word
9, 11, 13, 15  b      (j-9)/2    the rising edge that registers the word
============== ====== ========== =========================================

A testbench therefore drives the word by setting half_a and half_b twice a cycle, after each edge
of ck1, from a model of the slicers that reads the codes on the outputs.

Ports of rx_logic
-----------------

Symbols are Gray coded (00 = -3, 01 = -1, 11 = +1, 10 = +3). The decoder gives msb = t_mid and
lsb = t_low xor t_high. A threshold code is a 6-bit magnitude and a sign, with sign 1 for a positive
threshold and code 0 sent as sign 1.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 56

   * - Port
     - Width
     - Direction
     - Function
   * - ck1
     - 1
     - in
     - Word clock.
   * - rst_n
     - 1
     - in
     - Asynchronous reset, active low.
   * - half_a, half_b
     - 12
     - in
     - Demux outputs of each half.
   * - l1
     - 1
     - in
     - Replica comparator decision, asynchronous to ck1 and synchronised by two flops. With chop
       low it reads 1 while the replica's end common mode lies above VREF.
   * - psel, penable, pwrite
     - 1
     - in
     - APB controls, clocked by ck1.
   * - paddr
     - 8
     - in
     - APB byte address.
   * - pwdata, prdata
     - 32
     - in, out
     - APB data.
   * - pready, pslverr
     - 1
     - out
     - pready is always high. pslverr answers an unknown address or a refused write.
   * - peaking
     - 3
     - out
     - CTLE peaking code.
   * - rate
     - 1
     - out
     - 1 at 8 GBd, doubling the integration capacitors.
   * - bias_code
     - 4
     - out
     - Integrator bias code.
   * - trim
     - 1
     - out
     - High during offset trim. rx_term then isolates the pads and ties the CTLE inputs to vcm.
   * - chop
     - 1
     - out
     - L1 chopper.
   * - {a,b}_{low,mid,high,error}_magnitude
     - 6
     - out
     - Threshold code magnitude of each slicer.
   * - {a,b}_{low,mid,high,error}_sign
     - 1
     - out
     - Threshold code sign of each slicer.
   * - ready
     - 1
     - out
     - Training done and the PRBS checker locked.
   * - flag
     - 1
     - out
     - A calibration ended at a code limit or a step timed out.
   * - pattern
     - 32
     - out
     - PRBS7 pattern for a transmitter or a loopback testbench.

Registers
---------

The register block answers the APB3 signals with PREADY always high, so every access takes two
cycles. An access to an unknown or unaligned address, a write to a read-only register and a write
of a value out of range answer PSLVERR and change nothing. Reads return 0 in the unused bits. The
slicer index i runs 0 to 7 over a low, a mid, a high, a error, b low, b mid, b high and b error,
and a code register holds the sign in bit 6 and the magnitude in bits 5 to 0.

.. list-table::
   :header-rows: 1
   :widths: 12 18 8 16 10 36

   * - Address
     - Name
     - Width
     - Access
     - Reset
     - Range
   * - 0x00
     - PEAKING
     - 3
     - read, write
     - 0
     - 0 to 7
   * - 0x04
     - RATE
     - 1
     - read, write
     - 0
     - 0 (16 GBd) or 1 (8 GBd)
   * - 0x08
     - CLOCK_STABLE
     - 2
     - read, write
     - 0
     - 1
   * - 0x0C
     - RATIO
     - 6
     - read, write
     - 43
     - 22 to 63
   * - 0x10
     - OVERRIDE
     - 9
     - read, write
     - 0
     - 0 to 511
   * - 0x14
     - BIAS_OVERRIDE
     - 4
     - read, write
     - 0
     - 0 to 15
   * - 0x18
     - STATUS
     - 11
     - read
     - 0
     -
   * - 0x1C
     - FLAG
     - 4
     - read
     - 0
     -
   * - 0x20
     - BIAS_CODE
     - 4
     - read
     - 8
     -
   * - 0x24
     - LEVEL
     - 6
     - read
     - 32
     -
   * - 0x28
     - PRBS_ERRORS
     - 16
     - read, write
     - 0
     - 0
   * - 0x40 + 4i
     - SLICER_OVERRIDE
     - 7
     - read, write
     - 0x40
     - 0 to 127
   * - 0x60 + 4i
     - CODE
     - 7
     - read
     - 0x40
     -
   * - 0x80 + 4i
     - TRIM
     - 7
     - read
     - 0x40
     -

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Register
     - Bits
     - Meaning
   * - CLOCK_STABLE
     - 0
     - Read 1 while training waits for the confirm. A write of 1 is the confirm.
   * - CLOCK_STABLE
     - 1
     - Read 1 while a confirm is held for the next rate write.
   * - RATIO
     - 5 to 0
     - Outer threshold as a fraction of the level in 1/64 steps. The range keeps it between the
       +1 and +3 levels.
   * - OVERRIDE
     - 0
     - BIAS_OVERRIDE takes the place of the searched bias code.
   * - OVERRIDE
     - i + 1
     - SLICER_OVERRIDE i takes the place of slicer i's code, in every step.
   * - STATUS
     - 0
     - Ready.
   * - STATUS
     - 1
     - Train failed, a step timed out.
   * - STATUS
     - 2
     - PRBS checker locked.
   * - STATUS
     - 6 to 4
     - Step.
   * - STATUS
     - 10 to 8
     - Step that timed out.
   * - FLAG
     - 0
     - Flag, the OR of the train-failed bit and bits 3 to 1.
   * - FLAG
     - 1, 2, 3
     - The bias, offset or level calibration ended at a code limit.
   * - PRBS_ERRORS
     - 15 to 0
     - Bit errors counted while locked, saturating. A write of 0 clears it.
   * - CODE
     - 6 to 0
     - Code applied to slicer i, override included.
   * - TRIM
     - 6 to 0
     - Offset trim of slicer i.

Training
--------

Training starts when rst_n rises. Its steps run in order, each with its own time-out, and ready
rises only when the PRBS checker has locked on the word with the trained thresholds, so the far end
must send PRBS7 during training. A closed eye therefore never reports ready. The cycles below were
counted in ``tests/cases/rx_logic_training.sv``, whose slicers are a behavioural model with a
140 mV outer level, 3.5 mV a code. The level step depends on the distance of the level from its
start code. A cycle is 1 ns at 16 GBd and 2 ns at 8 GBd.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 12 14 14

   * - Step
     - Action
     - Cycles
     - Time-out
     - 16 GBd (µs)
     - 8 GBd (µs)
   * - 0
     - clocks settle after reset
     - 64
     - fixed
     - 0.06
     - 0.13
   * - 1
     - hold for the clock-stable confirm after a rate write
     - 
     - none
     - 
     - 
   * - 2
     - integrator bias, two 4-step searches
     - 386
     - 768
     - 0.39 (0.77)
     - 0.77 (1.54)
   * - 3
     - offset trim, 21 steps of 16 cycles
     - 338
     - 1024
     - 0.34 (1.02)
     - 0.68 (2.05)
   * - 4
     - outer level, two phases
     - 943
     - 2048
     - 0.94 (2.05)
     - 1.89 (4.10)
   * - 5
     - thresholds applied, PRBS checker lock
     - 41
     - 256
     - 0.04 (0.26)
     - 0.08 (0.51)
   * - 6
     - ready
     - 
     - 
     - 
     - 
   * - 7
     - failed, a step timed out
     - 
     - 
     - 
     - 
   * -
     - reset to ready
     - 1774
     - 4160
     - 1.77 (4.16)
     - 3.55 (8.32)

The figures in parentheses are the time-outs. A step that times out stops training in step 7 with
ready low, sets the train-failed bit, records the step and raises the flag.

Writes during and after training
--------------------------------

* A write of the peaking code drops ready and reruns offset trim and the outer level, because the
  outer level and every threshold derived from it follow the CTLE's DC gain.
* A write of the rate drops ready and holds training in step 1 until the clock-stable confirm is
  written, because bias calibration at the old frequency ends at the wrong code. The platform may
  change the clock before or after the rate write, and confirms once the new clock is stable. A
  confirm written ahead of the rate write is held and used by that write. The whole training then
  reruns from step 0.
* A write of the ratio drops ready and reruns the outer level.
* A write that arrives before training has reached the step that it reruns changes nothing, since
  training will run that step anyway. After a time-out, a write reruns from the step that it names
  or from the failed step, whichever comes first.
* Overrides take effect at once and drop nothing.

Every write counts, so writing the same peaking code again reruns its calibration.

Calibrations
------------

The loop from the output registers through the DACs, the slicers, the demuxes and rx_word back to
the word takes 4 to 5 cycles, and the logic takes LOOP_CYCLES = 6 as its safe figure. Each
calibration that acts through the word adds its own registers to it and counts no decision before
that wait has passed since its last change, so no decision made before a change is ever counted
after it.

========================= ======================================= ==============
Calibration               Registers added                         Wait (cycles)
========================= ======================================= ==============
offset trim               output, word count                      8
outer level               outer threshold, code, output, count    10
PRBS checker lock         mismatch, count                         8
========================= ======================================= ==============

Integrator bias (cal_integrator)
  The search runs once with chop low and once with chop high. Each is a 4-step binary search of
  the 4-bit bias code starting at 8, in which a step sets its bit, waits 32 cycles and takes the
  majority of 16 L1 decisions. The bit is kept while the end common mode reads above VREF, and a
  tie of 8 in 16 drops it. The applied code is the mean of the two results rounded up, which
  cancels the L1 offset. The bias limit is set when either result is 0 or 15.

Offset trim (cal_offset)
  With trim high, every slicer sees zero input. Each data slicer of a half is trimmed in turn (low,
  mid, high), both halves at once, by a 7-step binary search of its signed code from -64 to 63
  (-64 is sent as -63). A step lasts 16 cycles and takes the majority of the 64 decisions in its
  last 8 words, and a tie of 32 lowers the code. The other two data slicers of the half are pinned
  at full scale, so the decoder passes the one under trim as follows. The error slicers are trimmed
  on their own error bits alongside the low slicers. The offset limit is set when a trim ends at
  -63 or 63.

  ============ ======= ======= ======= ==================
  Under trim   Low     Mid     High    Decision read
  ============ ======= ======= ======= ==================
  low          trial   +63     +63     lsb = t_low
  mid          -63     trial   +63     msb = t_mid
  high         -63     -63     trial   lsb = not t_high
  ============ ======= ======= ======= ==================

Outer level (cal_level)
  The level is a 6-bit code that starts at 32 and moves by one code at most once every 12 cycles,
  on the 32 samples of the last 2 words of each interval. The first phase counts every error bit
  and steps up by 7 for each sample above the level and down by 1 for each below, so the level
  moves up when more than 4 of the 32 lie above it and settles where one sample in eight does. It
  ends after 4 reversals of direction. The second phase counts only the symbols decided +3, with
  equal steps, so it settles at the median of the +3 cloud. After 64 updates of the second phase
  the level is set to the mean of those 64 levels, rounded. The level limit is set when the level
  ends at 0 or 63 or a threshold is clamped.

Thresholds
  After every level update the codes are recomputed from the level L, the ratio r and each
  slicer's trim T, clamped to ±63.

  ========= =========================
  Slicer    Code
  ========= =========================
  low       T - round(r L / 64)
  mid       T
  high      T + round(r L / 64)
  error     T + L
  ========= =========================

  Adding codes is right only where the DAC transfer is linear (design review, R2), and the ratio is
  set from the slicer bench's code-to-threshold table where it compresses.

PRBS7 generator and checker
---------------------------

The pattern is x^7 + x^6 + 1 from a register of seven ones, two consecutive bits a symbol with
the first as msb, and 16 symbols a word with symbol 0 first. prbs7_gen gives one word a cycle.
prbs7_check predicts each bit of the word from the bits 7 and 6 before it, across the word
boundary, so it needs no alignment, and judges each word two cycles after it arrives. It locks
after 32 consecutive words without a mismatch and unlocks after 4 consecutive words with one. An
all-zero word satisfies the recurrence and is never counted as clean. While locked, every
mismatch adds to the error count, and one wrong bit on the line gives 3 mismatches.

Verification
------------

``make lint`` runs ``verilator --lint-only -Wall`` on the whole hierarchy and passes with no
warning. ``make rtl`` compiles rx_logic with Icarus. The reset test,
``python3 -m quoinrx.logic``, compiles ``tests/cases/rx_logic_reset.sv`` with iverilog, runs it in
vvp with every input driven, and prints ``unknown_outputs``, the count of output bits that are X
or Z four cycles after reset. It also checks that the testbench reads as many output bits as
rx_logic declares. It exits non-zero with no figure if iverilog or vvp is missing or the run fails.
A copy of the RTL with ``tests/cases/logic_unreset_peaking.patch`` applied, a planted register
without reset, gives 3.

``tests/cases/rx_logic_training.sv`` closes the loops around the behavioural slicer model with
a loop delay of 3 cycles ahead of the word, slicer offsets from -30 to 18 mV and an L1 offset of
2.5 codes. The two words after each code change at the DACs read all ones during offset trim and
the level search, so a calibration that counted them would fail. L1 reads high and low on
alternate cycles while the replica sits exactly at VREF, so 16 decisions there tie at 8. The tests
in ``tests/test_logic.py`` check the training cycles, the bias code, trims within one code of each
offset, the level within one code of the +3 level and equal to the rounded mean of its last 64
updates, and the threshold codes. They also check the refused writes, the peaking, rate and
confirm sequences, the checker's count of a flipped bit, a closed eye that times out in step 5
with the flag raised, and zero words in the lock step, which never lock. A peaking write halfway
through the level's second phase must rerun a whole offset trim and end at the new level. The lock
step must last at least the checker's wait and its run of clean words. With the L1 offset removed
and the replica at VREF at code 9, both bias searches tie there and the applied code must be 8.
``tests/test_mutations.py`` applies the three planted changes of the RTL in
``tests/cases/mutations/`` (a tie that keeps the bit, no wait before the lock check, and a peaking
write ignored in the level step) to a copy, and each fails its test. The closed-loop testbench
around the project's model is described in Logic bench.
