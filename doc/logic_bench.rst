Logic bench
===========

The logic bench runs rx_logic in Icarus under cocotb with its loops closed around the model. Each
word cycle it drives half_a and half_b, the two halves' demux outputs, with the decisions that the
model's slicers make for the PRBS7 symbols sent, at the codes, trim and peaking code that rx_logic
drove, and drives l1 with the decision of the replica's L1 at the bias code and chopper state that
rx_logic drove. ``python3 -m quoinrx.logic_bench`` builds rx_logic, runs every case of
``quoinrx/logic_loop.py`` and the reset test of ``python3 -m quoinrx.logic``, and prints
``failures``, ``unknown_outputs`` and ``ready_us``, with one ``miss:`` line for each case that
failed, naming its corner and every check that failed. It exits non-zero with no figure when
iverilog, vvp or cocotb is missing, when a model parameter file is missing or garbled, or when the
simulator reports no case.

Model parameters
----------------

``python3 -m quoinrx.logic_cases --corner tt`` (ss, ff) runs the block benches that the model reads
at that corner and writes ``tests/cases/logic_model_tt.json`` (ss, ff), which names the command and
the commit that wrote it. It runs at most three ngspice at once, and took 18.3, 14.5 and 18.9 CPU minutes at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entry
     - Source
   * - channels
     - For the 20, 40 and 80 mm channels at 16 and 8 GBd and each peaking code, the cursors of the
       pulse at the model's best phase in mV a unit of level, pre-cursors included, and the code
       with the largest ISI-only eye. The CTLE transfers come from ``benches/ctle_ac.sp`` and the
       termination from ``benches/rx_term_trim.sp``.
   * - compression
     - The CTLE's large-signal curve from ``benches/ctle_compression.sp`` at each code chosen for
       20 and 40 mm. Any other code takes the curve of the nearest code measured.
   * - kickback, memory
     - ``benches/sample_hold.sp``, its ``kickback_ctle_mv_per_v`` and ``memory_mv_per_v``.
   * - table_codes, table_thresholds_mv
     - ``benches/slicer_dac.sp`` at the bias code that ``benches/bias_calibration.sp`` finds, at
       16 GBd. The threshold at code 0 is the slicer's offset without mismatch.
   * - slicer_noise_mv_rms
     - ``benches/slicer_noise.sp`` at that bias code. The bench takes the largest of the three.
   * - l1_input_mv
     - L1's differential input at its own clock edge at each of the 16 bias codes, from the
       replica of ``benches/replica.sp`` stepped through every code with chop low. At 8 GBd its
       clocks are stretched and the rate bit is set.

Slicer and replica model
------------------------

The input of a slicer is the cursor sum over the periodic pattern, passed through the compression
curve, with the kickback of the sample 2 UI back added and the hold node's memory of its own sample
before applied as in the statistical eye. A slicer decides 1 when its input plus noise exceeds the
threshold of its code from the table plus its offset, so a negative offset makes it decide high
early. The four slicers of a half share the specification's 0.5 mV rms input noise, and each adds
the slicer noise of its corner. With trim asserted the input is zero. Each slicer's offset is drawn
from a 10 mV sigma Gaussian from the case's seed unless the case forces it, and so is L1's.

L1 reads its input from the replica sweep at the applied bias code and rate bit, plus its offset
and the slicer noise, and gives 1 when the sum is positive. The chopper inverts the input and
leaves the offset. A code, the trim, the peaking code and the chopper reach the
demux outputs two cycles after the ck1 edge that registers them, and rx_word adds one more, so the
loop from a code register to the word is three cycles. The samples follow the channel at the
bench's clock rate, and the threshold table is the 16 GBd table at both rates.

Cases and bounds
----------------

A training case writes the model's peaking code for its channel after reset and waits for ready.
It then runs 256 cycles with ready held and the flag low, counts the symbol errors of the decisions
fed while ready, and reads every code, trim, the bias code and the level over APB.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Check
     - Bound
   * - ready
     - within 5 µs of the release of rst_n at 16 GBd, held for 256 cycles, flag low
   * - symbols after ready
     - no symbol error in the 256 cycles
   * - bias code
     - within 1 code of the code whose L1 input lies nearest zero
   * - trims
     - within 2 codes of the code that cancels the slicer's offset
   * - slicer codes
     - within 3 codes of the code that puts the slicer, offset included, halfway between the
       medians of the adjacent clouds, or for the error slicer at the median of the +3 cloud
   * - level
     - the mean of its last 64 updates, plus the error slicer's trim, within 1 code of the code that
       puts the error slicer, offset included, at the median of the +3 cloud, for each half

The level is sampled every cycle of step 4. Its updates fall on a fixed grid whose spacing is the
commonest distance between two changes, and each grid point counts as an update whether or not
the level moved there. Only the last change, which applies the logic's own average, may fall off
the grid, and a spacing shorter than the three-cycle loop is refused.

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Case
     - Corner
     - Sequence and its own checks
   * - train_20mm_tt, _ss, _ff
     - each
     - 20 mm channel, training checks
   * - train_40mm_tt
     - tt
     - 40 mm channel, training checks
   * - untrainable_80mm_ss
     - ss
     - 80 mm channel, 4416 cycles: ready never rises, the flag is high for the last 256 cycles and
       the status shows a failed step
   * - l1_offset_plus3_tt, _minus3_tt
     - tt
     - L1 offset of +30 and -30 mV, training checks
   * - error_offset_minus3_ff
     - ff
     - both error slicers at -30 mV, training checks
   * - peaking_write_tt
     - tt
     - after ready, the peaking code one step up: ready falls within 8 cycles, trim rises within 64,
       ready rises again, training checks at the new code
   * - rate_write_first_tt
     - tt
     - after ready, a rate write, the clock to 8 GBd 200 cycles later and the confirm 300 cycles after
       that: no trim, no ready and no code change before the confirm, then training checks at 8 GBd
   * - clock_confirm_first_tt
     - tt
     - after ready, the clock to 8 GBd, the confirm after 200 cycles and the rate write after 100
       more, then training checks at 8 GBd
   * - reset_mid_training_tt
     - tt
     - rst_n asserted 100 cycles into the offset trim: ready, trim, flag and the peaking code at their
       reset values, then training checks
   * - apb_errors_tt
     - tt
     - after ready, writes to an unknown address, a peaking code of 8, a rate of 2, a code register,
       a slicer override of 128 and a bias override of 16: each answers PSLVERR, no register moves
       and ready stays high

Results
-------

The figures below come from ``python3 -m quoinrx.logic_bench`` in the clean-clone CI run of commit
8ed000d, on the RTL and the model parameter files of that commit. They are model figures, and the
simulation took 131 s of wall time. It printed ``failures = 0``, ``unknown_outputs = 0`` and
``ready_us = 1.8327``. Ready is counted from the release of rst_n to its first rise at 16 GBd, and
the errors are the largest over the slicers of both halves, in codes.

.. list-table::
   :header-rows: 1
   :widths: 26 7 7 12 8 14 13 13

   * - Case
     - Corner
     - Result
     - Ready (µs)
     - Bias code
     - Level error
     - Trim error
     - Code error
   * - train_20mm_tt
     - tt
     - pass
     - 1.905
     - 5
     - 0.32
     - 1.04
     - 1.72
   * - train_20mm_ss
     - ss
     - pass
     - 1.833
     - 6
     - 0.14
     - 0.89
     - 0.92
   * - train_20mm_ff
     - ff
     - pass
     - 1.809
     - 2
     - 0.11
     - 0.82
     - 1.05
   * - train_40mm_tt
     - tt
     - pass
     - 1.761
     - 4
     - 0.26
     - 1.10
     - 2.08
   * - l1_offset_plus3_tt
     - tt
     - pass
     - 1.881
     - 5
     - 0.24
     - 0.77
     - 1.36
   * - l1_offset_minus3_tt
     - tt
     - pass
     - 1.881
     - 5
     - 0.12
     - 0.96
     - 1.61
   * - error_offset_minus3_ff
     - ff
     - pass
     - 1.773
     - 3
     - 0.02
     - 0.85
     - 1.07
   * - untrainable_80mm_ss
     - ss
     - pass
     -
     -
     -
     -
     -
   * - peaking_write_tt
     - tt
     - pass
     - 1.881
     - 5
     - 0.19
     - 0.66
     - 1.44
   * - rate_write_first_tt
     - tt
     - pass
     - 1.881
     - 6
     - 0.23
     - 0.77
     - 0.88
   * - clock_confirm_first_tt
     - tt
     - pass
     - 1.881
     - 6
     - 0.27
     - 0.92
     - 0.79
   * - reset_mid_training_tt
     - tt
     - pass
     - 1.881
     - 5
     - 0.55
     - 0.95
     - 0.99
   * - apb_errors_tt
     - tt
     - pass
     - 1.881
     - 5
     - 0.50
     - 1.01
     - 1.65

The codes and errors of peaking_write_tt and of the two rate cases are those of the second
training, at the new peaking code or at 8 GBd, which took 1.375 µs after the peaking write. On
the 80 mm channel at ss the lock step timed out with the flag raised and ready low.

error_offset_minus3_ff was a listed miss on the DAC line that followed the bias code, where its
level ran to code 63 and timed out. On the replica DAC line it trains.

Copies of the RTL with one planted change each were run on the cases that cover them. A rate write
that skips the clock confirm failed rate_write_first_tt, a bias search that keeps the first
polarity's code failed both L1 cases (codes 8 and 1 against 5), a peaking write that does not
retrain failed peaking_write_tt, and a peaking register that takes 8 failed apb_errors_tt. A level whose
second phase settles where one +3 sample in four lies above it moved the level error to 0.62 LSB
at tt and 0.82 LSB at ss, inside the 1 LSB bound, so the bound does not catch it on these clouds.

``tests/faults/level_ratio_scale.patch`` makes cal_level read the ratio register in 1/32 steps
instead of 1/64, so the outer thresholds leave the ratio's fraction of the level. Applied to a copy
of commit 150d391, ``python3 -m quoinrx.logic_bench`` printed ``failures = 12``: every training
case ended with ready low and step 5 failed, and only untrainable_80mm_ss, which expects no ready,
passed. Its ``[[fault]]`` entry names the logic bench row. The bench builds rx_logic from
``rtl/`` itself, so the entry needs no build.
