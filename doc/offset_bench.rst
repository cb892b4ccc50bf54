Slicer offset bench
===================

The slicer offset bench trims seeded slicers with cal_offset's searches, in both polarities of the
StrongARM's swap, and measures what offset each keeps at its operating threshold.
``python3 -m quoinrx.offset_bench --corner ss`` runs it by hand into ``build/slicer/ss``, and signoff
runs it as bench ``slicer`` through ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_DIR``.
It exits non-zero with one ``error:`` line when a simulation fails, a figure is missing or garbled, a
threshold is not bracketed within 0.8 mV, a decision is left unresolved, or an applied code is not
the solved code of the slicer's trims and the slope.

Circuit
-------

``benches/offset_trim.sp`` holds a half in trim: the far end at the pads through 50 ohm a side,
rx_term with its trim pin high, the CTLE at peaking code 0 with its inputs on the local 0.45 V, and
the half's four slicers on the CTLE's outputs. The other half's four sample-holds load the CTLE on
the opposite phase without their slicers. The far end sends PAM4 PRBS7 at 16 GBd, 0.4 V
differential into a matched load with 15 ps edges, as the lane's transmitter does. Each slicer has the
decoder's inverters as its load.

Each half has a bias block of its own at the corner's bias code, fed by a 20 µA reference, and its four
slicers take ``ibias_int`` and ``ibias_dac`` straight from the block as ``rx_top`` wires them. The chip
has one bias block for its eight slicers and the replica. A block per half gives its lines the kicks of
four slicers clocked together, as in the chip, where the two halves sample on opposite phases, and it
gives the reference run, which holds one half, the same lines as each seeded half. The CTLE keeps the
bench's own 80 µA reference. Each half drives its slicers' ``swap`` pin from a source through 1 kohm.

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
-0.33 to -14.85 mV. A forced StrongARM case, +15 mV on the StrongARM's ``Nin_p`` of an error slicer
alone, ran by hand on commit d2a43d7 in place of error_2 and was left at -1.82 mV (tt), -2.88 mV (ss)
and 0.25 mV (ff) with t0 and t1 of 4 and -5, 6 and -7, and 3 and -4. It is not a case of the bench,
because it took a seed's place in the mismatch run.

Trim and measurement
--------------------

The trim follows ``rtl/cal_offset.sv``. The low and error slicers are trimmed first, with the middle
and high slicers pinned at +63, then the middle slicer with low at -63, then the high slicer with
low and middle at -63, while the error slicer holds its trim. Each pass searches twice, first with
swap low, then with swap high and the same pins. Swap inverts every slicer's decision while the
StrongARM's offset keeps its sign, so the decision of the slicer under trim is inverted back while
swap is high, as the logic does. Each search runs seven steps from the top bit of a 7-bit
offset-binary code and clears the tested bit unless more than half the decisions are ones.
Offset-binary 0 is applied as -63. A slicer's search with swap low gives its trim t0 and the one with
swap high gives t1.

A step takes one decision, read 15 ps before the next hold edge, since every decision of a step is
the same in a noiseless transient. A decision still unresolved there is read again 12.5 ps before
the next latch edge, since the SR latch holds it until then and the logic takes it later. The codes
then change during the next integration, so the decision that follows is not counted, and the
command notes the number of such decisions. The logic counts its decisions from 8 ns after a code
change, while a bench step is one period, so the DAC's unit gate filter (about 5 ns) has settled
less here than in the chip.

A slicer's threshold at code a with swap low is a + p + S(1 + k|a|/1024) in codes, where p is the
pair's offset and S the StrongARM's, both referred to the input at code 0, and 1 + k|a|/1024 is
G(0)/G(a), G being the slicer's gain from its input to the StrongARM. Swap high turns the sign of the
S term. Both trims put the threshold at zero, so the operating code solves them for S and p and then
for the code whose threshold lands on the target code c. It is the logic model's solved code, in
integers with S and p in 1/64 codes:

.. math::

   S &= \operatorname{div}\bigl(-65536\,(t_0 - t_1),\ 2048 + k\,(|t_0| + |t_1|)\bigr) \\
   p &= \operatorname{div}\bigl(-64\,(t_0 + t_1),\ 2\bigr)
        - \operatorname{div}\bigl(S\,k\,(|t_0| - |t_1|),\ 2048\bigr) \\
   N &= 64\,c - p - S \\
   D &= \max\bigl(65536 + \operatorname{sgn}(N)\,S\,k,\ 32768\bigr) \\
   \mathrm{code} &= \operatorname{div}\bigl(N \operatorname{div}(2^{30}, D),\ 2^{20}\bigr)

The quotient div rounds half away from zero, sgn(0) is +1 and the code is clamped at ±63. D is 1 + S k
sgn(N)/1024 in 1/65536, with S in codes, and N is divided by it through its reciprocal in 2^-30, with D
held at a half. With k at 0 the code is c + t0. The deck computes the code in ngspice's vectors, which
hold these integers exactly, with floor and abs for the rounding. The targets are 0 for the middle
slicer, minus and plus 43/64 of the level, rounded as cal_level rounds it, for the low and high
slicers, and the level for the error slicer. The command first runs the gain bench at the corner's bias
code at 16 GBd and passes its ``strongarm_slope`` to the deck as k, as the training writes the corner's
measured slope into the register. Swap is low while the thresholds are measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Code
     - tt
     - ss
     - ff
   * - level, from the model bench's CI run on commit ea8908e
     - 50
     - 45
     - 42
   * - outer data thresholds
     - ±34
     - ±30
     - ±28
   * - integrator bias
     - 4
     - 6
     - 2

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
     - t0, the code that each search with swap low ended at.
   * - trim_swapped_seed_low_1 to trim_swapped_seed_high_3, trim_swapped_forced
     - t1, the code that each search with swap high ended at.
   * - limit_hits
     - The number of slicers with a search that ended at -63 or +63. A slicer at the end is still
       measured.
   * - strongarm_slope
     - k from the gain bench, in 1/1024 a code.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - offset_mv, limit 8
     - 5.32
     - 5.88
     - 5.63
   * - worst seed
     - low_3, -5.32
     - low_3, -5.88
     - high_2, -5.63
   * - offset_forced_mv, trim_forced, trim_swapped_forced
     - -1.82, 8, 8
     - -3.77, 8, 8
     - 2.64, 8, 8
   * - strongarm_slope
     - 16
     - 10
     - 25
   * - limit_hits
     - 0
     - 0
     - 0
   * - CPU minutes, whole command
     - 12.8
     - 13.4
     - 13.2
   * - wall minutes, whole command
     - 12.9
     - 13.4
     - 13.2

.. list-table:: Residual offset in mV, then t0 and t1
   :header-rows: 1
   :widths: 16 28 28 28

   * - Case
     - tt
     - ss
     - ff
   * - low_1
     - -1.35, -5, -3
     - 2.96, -5, -2
     - -4.02, -5, -3
   * - mid_1
     - -1.82, -7, 0
     - -2.22, -8, 1
     - -1.82, -6, 0
   * - high_1
     - -0.04, -5, 3
     - -0.40, -6, 4
     - -1.82, -4, 2
   * - error_1
     - 1.12, 8, -1
     - -0.04, 10, -3
     - 4.46, 7, -1
   * - low_2
     - -1.35, -1, 2
     - 3.82, -1, 2
     - -2.87, -1, 2
   * - mid_2
     - 0.65, 6, -4
     - -1.82, 7, -5
     - -0.99, 4, -3
   * - high_2
     - 2.18, -1, 0
     - 2.64, -1, 0
     - -5.63, -2, 0
   * - error_2
     - 1.12, -16, 4
     - 1.49, -20, 9
     - -1.47, -13, 2
   * - low_3
     - -5.32, 4, -10
     - -5.88, 7, -13
     - -0.99, 3, -8
   * - mid_3
     - -3.21, -5, 1
     - -1.82, -5, 1
     - -2.51, -4, 0
   * - high_3
     - -2.52, 0, -1
     - -3.77, 0, -1
     - -2.51, 0, -1
   * - forced
     - -1.82, 8, 8
     - -3.77, 8, 8
     - 2.64, 8, 8

Every column ran on commit e9ec80d with ``python3 -m quoinrx.offset_bench --corner``, the three
corners together, beside other simulations. At ss one trim decision was unresolved at its read and
settled when read again. Every residual is within 8 mV. The forced pair case ends at the same code in
both polarities.

An earlier version of the bench applied the first-order code c + t0 + round((t0 - t1) k|c|/2048). On
commit d2a43d7 it gave offset_mv of 3.52 mV at tt, 3.82 mV at ss and 6.70 mV at ff, with the same trims
as above. The solved code differs from it at high_1 at tt and ff, one code higher, and at low_3 at
every corner, two codes lower. It takes high_1 from -3.52 to -0.04 mV at tt and from -5.63 to -1.82 mV
at ff. At ff it takes low_3 from 6.70 to -0.99 mV, and the worst residual is now high_2, whose code is
unchanged. At tt and ss it takes low_3 from 1.78 to -5.32 mV and from 1.12 to -5.88 mV, so offset_mv
rises by 1.80 and 2.06 mV there. Every other residual is as before except mid_3 at tt, which moved by
0.31 mV at the same code beside low_3 in its half.

low_3 has the widest trims of each corner, 4 and -10 at tt and 7 and -13 at ss. Its residual moves 3.5
mV a code, which puts its zero near code -26.5 at tt and -20.3 at ss, while the solved arithmetic
without rounding gives -27.7 and -21.7. The excess comes from the trims and the gain line, not from the
rounding. Each search ends within one code of its threshold, and a t0 one code higher gives -27 and
-21. The line 1 + k|a|/1024 is fitted to the gain bench and not checked between the trims' codes and
the operating code, and at ff it lies 6.3% above the gain ratio at ±34. At ff low_3's zero lies near
-22.7, within 0.1 code of the solved arithmetic.
