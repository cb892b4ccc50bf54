Slicer offset bench
===================

The slicer offset bench trims seeded slicers with cal_offset's search and measures what offset each
keeps at its operating threshold. ``python3 -m quoinrx.offset_bench --corner ss`` runs it by hand
into ``build/slicer/ss``, and signoff runs it as bench ``slicer`` through ``$SIGNOFF_HEADER``,
``$SIGNOFF_NETLIST`` and ``$SIGNOFF_DIR``. It exits non-zero with one ``error:`` line when a
simulation fails, a figure is missing or garbled, a threshold is not bracketed within 0.8 mV or a
decision is unresolved at its read.

Circuit
-------

``benches/offset_trim.sp`` holds a half in trim: the far end at the pads through 50 ohm a side,
rx_term with its trim pin high, the CTLE at peaking code 0 with its inputs on the local 0.45 V, and
the half's four slicers on the CTLE's outputs. The other half's four sample-holds load the CTLE on
the opposite phase without their slicers. The far end sends PAM4 PRBS7 at 16 GBd, 0.4 V
differential into a matched load with 15 ps edges, as the lane's transmitter does. The bias block
runs at the corner's bias code, and each slicer has its own bias lines and decoder load as in the
table bench.

The command makes two runs of the deck. The reference run holds one half without mismatch, at the
operating codes from its operating point, and is never trimmed. The seeded run holds three halves.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Half
     - low
     - mid
     - high
     - error
   * - a
     - low_1
     - mid_1
     - high_1
     - error_1
   * - b
     - low_2
     - mid_2
     - high_2
     - error_2
   * - c
     - low_3
     - mid_3
     - high_3
     - forced

Each seed draws delvtrand for the integrator's input pair and the StrongARM's input, latch and load
pairs, 7.07 mV on each device, from numpy's generator seeded with the CRC-32 of the seed's name. The
integrator tails and the DAC cells stay nominal. The forced case sets +15 mV on the integrator's
``Nin_p`` and -15 mV on ``Nin_n``, an offset of -30 mV that the trim must reach with positive codes
on top of the outer level. At tt, +15 mV on ``Nin_p`` alone moved the middle slicer's threshold from
-0.33 to -14.85 mV.

Trim and measurement
--------------------

The trim follows ``rtl/cal_offset.sv``. The low and error slicers are trimmed first, with the middle
and high slicers pinned at +63, then the middle slicer with low at -63, then the high slicer with
low and middle at -63. Each search runs seven steps from the top bit of a 7-bit offset-binary code
and clears the tested bit unless more than half the decisions are ones. Offset-binary 0 is applied
as -63. A step takes one decision, read 15 ps before the next hold edge, since every decision of a
step is the same in a noiseless transient. The logic counts its decisions from 8 ns after a code
change, while a bench step is one period, so the DAC's unit gate filter (about 5 ns) has settled
less here than in the chip.

The operating codes are the trims plus 0 for the middle slicer, minus and plus 43/64 of the level,
rounded as cal_level rounds it, for the low and high slicers, and the level for the error slicer,
clamped at ±63.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Code
     - tt
     - ss
     - ff
   * - level, from the model bench's CI run on commit 36dc2a6
     - 50
     - 45
     - 42
   * - outer data thresholds
     - ±34
     - ±30
     - ±28
   * - integrator bias
     - 5
     - 6
     - 4

After the trim the seeded run starts a transient of its own from the operating point at the
operating codes, so the DAC has settled as it has in the chip once the level is trained. Each
slicer's threshold is then bracketed within 0.8 mV by the table bench's search, in at most 32
periods. A threshold not confirmed by two more decisions at the bracket's ends is kept with a note.
With the far end sending, the seeded decisions at ss reversed 24 times on 0.2 mV brackets and 11
times on 0.4 mV brackets, and left thresholds unconfirmed or unbracketed, while the same thresholds
agreed within 0.2 mV between the two runs. The search input is a DC source in series with each slicer's
inputs, so each slicer takes its own input while the four of a half still share the CTLE's output,
its kickback and the far end's leakage. A seed's residual offset is its threshold less the
reference's at the same slicer.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - offset_mv
     - The largest magnitude of the residuals over every seed and the forced case.
   * - offset_seed_low_1_mv to offset_seed_high_3_mv
     - Each seed's residual offset at its operating threshold, with its sign.
   * - offset_forced_mv
     - The forced case's residual.
   * - trim_seed_low_1 to trim_seed_high_3, trim_forced
     - The trim code that each search ended at.
   * - limit_hits
     - The number of searches that ended at -63 or +63. A seed at the end is still measured.

Results
-------

Schematic figures of ``python3 -m quoinrx.offset_bench --corner X`` on commit 96c4ffd.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - offset_mv, limit 8
     - 12.96
     - refused
     - 13.96
   * - worst seed
     - error_1, -12.96
     - 
     - error_1, -13.96
   * - offset_forced_mv, trim_forced
     - 0.65, 8
     - 
     - 6.07, 8
   * - limit_hits
     - 0
     - 
     - 0
   * - CPU minutes, whole command
     - 8.6
     - 9.3
     - 8.4

The row is missed at tt and ff by error_1. The trim cancels the offset at code 0, and the
StrongARM's offset reaches the input through a lower integrator gain at the outer thresholds. At ss
one trim decision of the seeded run was left unresolved, and the bench refuses the run. A hand run
of the reference deck at tt with +15 mV of delvtrand on the StrongARM's ``Nin_p`` of every slicer,
on commit 53bac13, moved the thresholds at codes -34, 0, 34 and 50 by -23.1, -15.1, -22.6 and
-26.8 mV, against -15.1, -14.4, -13.9 and -13.3 mV with it on the integrator's ``Nin_p``.
